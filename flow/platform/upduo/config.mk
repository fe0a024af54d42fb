# Upduo platform for OpenROAD-flow-scripts.
# The flow reads the copy that assemble.py puts in build/platform/upduo (PLATFORM_DIR), next to
# the files it derives from the kit (upduo_tech.tlef, layer_rc.tcl, rcx_*.rules, upduo.lyt).
# UPDUO_ROOT (the repository) comes from flow/block/block.mk; the views are the ones `make`
# regenerated (build/views/); UPDUO_VIEWS and UPDUO_GDS_DIR may point elsewhere (a run folder's
# stand-in views) for experiments.
export PROCESS = 130

UPDUO_VIEWS ?= $(UPDUO_ROOT)/build/views
UPDUO_GDS_DIR ?= $(UPDUO_ROOT)/build/gds

#-----------------------------------------------------
# Tech / cells
#-----------------------------------------------------
export TECH_LEF = $(PLATFORM_DIR)/upduo_tech.tlef
export SC_LEF = $(UPDUO_VIEWS)/lef/upduo.lef
export GDS_FILES = $(sort $(wildcard $(UPDUO_GDS_DIR)/upd_*.gds)) $(ADDITIONAL_GDS)
export PLACE_SITE = upduo_site

# Corners: name, Liberty, and the kit RC set paired with it (spec/block.spec corner_rc).
export CORNERS = tt_025C_1v80 ss_100C_1v60
export TT_025C_1V80_LIB_FILES = $(UPDUO_VIEWS)/lib/upduo__tt_025C_1v80.lib
export SS_100C_1V60_LIB_FILES = $(UPDUO_VIEWS)/lib/upduo__ss_100C_1v60.lib
export LIB_FILES = $(TT_025C_1V80_LIB_FILES) $(SS_100C_1V60_LIB_FILES) $(ADDITIONAL_LIBS)
export UPDUO_CORNER_RC = tt_025C_1v80:nom ss_100C_1v60:max
# Extraction at finish (ORFS reads one SPEF for all corners); flow/block/sta.tcl extracts each
# corner with its own set.
export RCX_RULES = $(PLATFORM_DIR)/rcx_nom.rules

#-----------------------------------------------------
# Cells the library has and has not
#-----------------------------------------------------
# The tap cell is a well tie, also the one-site filler (the library has no fill cell), and
# nothing for the resizer to use.
export TAP_CELL_NAME = upd_tap_1
export FILL_CELLS = upd_tap_1
export DONT_USE_CELLS = upd_tap_1
# No buffer, tie cell, clock buffer or diode exists yet.  The steps that need one are off or
# find nothing to do (revisit when the library has them):
#   timing-driven placement, port buffering and the floorplan's repair_timing stop with
#   RSZ-0022 "no buffers found" (REMOVE_ABC_BUFFERS=1: the floorplan removes buffers instead);
#   resize's repair_design and clock_tree_synthesis: see no_buffers.tcl;
#   repair after global route and after CTS; tie fanout (the netlists have no constants);
#   antenna repair (no diode: flow/block/check_flow.py fails on any antenna violation).
# None of these is a check: sign-off (DRC, LVS, STA limits) runs on the result as it is.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_buffers.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_buffers.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

#-----------------------------------------------------
# Floorplan / PDN / place / route
#-----------------------------------------------------
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export UPDUO_PDN_STRAP_WIDTH ?= 1.6
export UPDUO_PDN_STRAP_PITCH ?= 18.4
export UPDUO_PDN_STRAP_OFFSET ?= 4.6
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met4

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/upduo.lyt

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
