# Upduo spine block: OpenROAD-flow-scripts with our platform, then the block's checks.
#
#   make -f flow/block/block.mk block        # everything below; PASS/FAIL per report
#   make -f flow/block/block.mk block-netlist  # the netlist against spec/block.spec (before routing)
#   make -f flow/block/block.mk block-flow   # platform + flow: 6_final.{gds,v,def,odb,sdc}; only
#                                            # after block-netlist passes
#   one check (runs verdict.py on its report): block-checks block-sdc block-sta block-taps
#                                              block-drc-magic block-drc-mr block-drc-lydrc block-lvs
#
# Included by the top Makefile (which then makes the cell GDS on demand).  Environment: PDK_ROOT
# (PDK=sky130A), FLOW_HOME, PYTHON_EXE.  Inputs: views/lef/upduo.{lef,tlef,tracks},
# views/lib/upduo__{tt_025C_1v80,ss_100C_1v60}.lib, views/cdl/upduo.cdl, build/gds/upd_*.gds;
# UPDUO_VIEWS and UPDUO_GDS_DIR may point elsewhere (stand-ins in a run folder).
# Outputs: build/block/results/upduo/upd_block/base/6_final.* (the flow's) and build/block/signoff/
# (reports).  As in flow/signoff: every report is written, failing or not, and ends with
# "result: PASS|FAIL" or "total: N"; flow/signoff/verdict.py decides from the contents.

UPDUO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_DIR := $(UPDUO_ROOT)/flow/block
BLOCK_WORK ?= $(UPDUO_ROOT)/build/block
BLOCK_PLATFORM ?= $(UPDUO_ROOT)/build/platform/upduo
BLOCK_RESULTS = $(BLOCK_WORK)/results/upduo/upd_block/base
BLOCK_SIGNOFF = $(BLOCK_WORK)/signoff
UPDUO_VIEWS ?= $(UPDUO_ROOT)/build/views
UPDUO_CDL ?= $(UPDUO_ROOT)/views/cdl/upduo.cdl
UPDUO_GDS_DIR ?= $(UPDUO_ROOT)/build/gds
UPDUO_SIGNOFF ?= $(UPDUO_ROOT)/flow/signoff
PYTHON_EXE ?= python3
NUM_CORES ?= $(shell nproc)
# Detailed-route seed (ORFS passes it as -or_seed); the other steps are deterministic.
OR_SEED ?= 42

# Our SITE and tracks: the platform reads these views (assemble.py).
BLOCK_TECH_VIEWS = $(UPDUO_VIEWS)/lef/upduo.tlef $(UPDUO_VIEWS)/lef/upduo.tracks
BLOCK_PLATFORM_SRC = $(wildcard $(addprefix $(UPDUO_ROOT)/flow/platform/upduo/,*.mk *.tcl *.py)) \
	$(UPDUO_ROOT)/spec/template.spec $(UPDUO_ROOT)/scripts/upduo/template.py $(BLOCK_TECH_VIEWS)
# The library's cells (spec/cells.tsv, every kind): the block's netlist uses every logic cell,
# the platform places the tap cell; each needs its GDS.
BLOCK_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' $(UPDUO_ROOT)/spec/cells.tsv)
BLOCK_CELL_INPUTS = $(UPDUO_VIEWS)/lef/upduo.lef $(UPDUO_VIEWS)/lib/upduo__tt_025C_1v80.lib \
	$(UPDUO_VIEWS)/lib/upduo__ss_100C_1v60.lib $(BLOCK_CELLS:%=$(UPDUO_GDS_DIR)/%.gds)
# From the top Makefile (it defines GEN and the rule for build/gds/<cell>.gds): make the cells first.
BLOCK_MADE_INPUTS := $(if $(GEN),$(BLOCK_CELLS:%=$(B)/gds/%.gds))
BLOCK_FLOW_INPUTS = $(BLOCK_MADE_INPUTS) $(BLOCK_PLATFORM)/.assembled $(BLOCK_CELL_INPUTS) \
	$(wildcard $(UPDUO_GDS_DIR)/upd_*.gds) $(BLOCK_DIR)/config.mk $(BLOCK_DIR)/upd_block.v $(BLOCK_DIR)/constraint.sdc \
	$(UPDUO_ROOT)/spec/cells.tsv
# The flow runs one step at a time (ORFS fails under make -j): no jobserver is passed on.
BLOCK_ORFS = cd $(BLOCK_WORK) && env TMPDIR=/tmp MAKEFLAGS= $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(BLOCK_DIR)/config.mk PLATFORM_DIR=$(BLOCK_PLATFORM) WORK_HOME=$(BLOCK_WORK) \
	UPDUO_ROOT=$(UPDUO_ROOT) UPDUO_VIEWS=$(UPDUO_VIEWS) UPDUO_CDL=$(UPDUO_CDL) UPDUO_GDS_DIR=$(UPDUO_GDS_DIR) \
	NUM_CORES=$(NUM_CORES) OR_SEED=$(OR_SEED) PYTHON_EXE=$(PYTHON_EXE)
BLOCK_VERDICT = $(PYTHON_EXE) $(UPDUO_SIGNOFF)/verdict.py
# The netlist's check before routing (check_netlist.py); outside signoff/, which the flow's rule
# clears.  Its stamp exists only while the report's verdict is PASS.
BLOCK_NETLIST_RPT = $(BLOCK_WORK)/netlist_check.rpt
BLOCK_NETLIST_OK = $(BLOCK_WORK)/netlist_check.pass
BLOCK_REPORTS = $(BLOCK_NETLIST_RPT) $(addprefix $(BLOCK_SIGNOFF)/,flow_checks.rpt sdc_check.rpt sta_check.rpt taps.rpt \
	drc_magic.rpt drc_mr.rpt drc_lydrc.rpt lvs.rpt)

.PHONY: block block-kit block-platform block-netlist block-flow block-checks block-sdc block-sta \
	block-taps block-drc-magic block-drc-mr block-drc-lydrc block-lvs block-clean

block: $(BLOCK_REPORTS)
	@$(BLOCK_VERDICT) $(BLOCK_REPORTS)

block-kit:
	@[ "$${PDK:-sky130A}" = sky130A ] || { echo "block.mk: unknown kit '$$PDK' (Upduo supports sky130A)" >&2; exit 2; }
	@[ -d "$(PDK_ROOT)/sky130A/libs.tech" ] || { echo "block.mk: kit 'sky130A' not found under PDK_ROOT=$(PDK_ROOT)" >&2; exit 2; }
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "block.mk: no OpenROAD-flow-scripts at FLOW_HOME=$(FLOW_HOME)" >&2; exit 2; }

$(BLOCK_PLATFORM)/.assembled: $(BLOCK_PLATFORM_SRC) | block-kit
	rm -rf $(BLOCK_PLATFORM)
	$(PYTHON_EXE) $(UPDUO_ROOT)/flow/platform/upduo/assemble.py $(BLOCK_PLATFORM) --views $(UPDUO_VIEWS)
	touch $@

block-platform: $(BLOCK_PLATFORM)/.assembled

# The netlist against the function spec/block.spec states, before routing (the routed block's LVS
# compares the layout with the netlist that was routed, so it cannot see a netlist damaged before):
# drivers, floating inputs, rail pairs, and the function over every code, with the cells'
# functions from the Liberty the flow reads.  The flow starts only when the verdict is PASS.
$(BLOCK_NETLIST_RPT): $(BLOCK_DIR)/upd_block.v $(UPDUO_ROOT)/spec/block.spec $(UPDUO_ROOT)/spec/cells.tsv \
		$(UPDUO_VIEWS)/lib/upduo__tt_025C_1v80.lib $(BLOCK_DIR)/check_netlist.py $(BLOCK_DIR)/v2spice.py \
		$(addprefix $(UPDUO_ROOT)/scripts/upduo/,blockspec.py cells.py liberty.py) $(UPDUO_ROOT)/flow/char/charlib.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(BLOCK_DIR)/check_netlist.py $@ --netlist $(BLOCK_DIR)/upd_block.v \
	  --spec $(UPDUO_ROOT)/spec/block.spec --cells $(UPDUO_ROOT)/spec/cells.tsv \
	  --lib $(UPDUO_VIEWS)/lib/upduo__tt_025C_1v80.lib > /dev/null || true

$(BLOCK_NETLIST_OK): $(BLOCK_NETLIST_RPT)
	@rm -f $@
	@$(BLOCK_VERDICT) $< || { echo "block.mk: the netlist fails its check before routing ($<): the flow does not start" >&2; exit 1; }
	@touch $@

block-netlist: $(BLOCK_NETLIST_OK)

# The whole flow, from the netlist as given to the merged GDS, from a clean work folder
# whenever any input changed (ORFS does not track its config or the platform scripts).
$(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_RESULTS)/6_final.def &: \
		$(BLOCK_FLOW_INPUTS) | block-kit $(BLOCK_NETLIST_OK)
	rm -rf $(BLOCK_WORK)/results $(BLOCK_WORK)/logs $(BLOCK_WORK)/reports $(BLOCK_WORK)/objects $(BLOCK_SIGNOFF)
	mkdir -p $(BLOCK_WORK)
	$(BLOCK_ORFS) finish
	@for f in 6_final.gds 6_final.v 6_final.sdc 6_final.def 6_final.odb; do \
	  [ -s $(BLOCK_RESULTS)/$$f ] || { echo "block.mk: the flow wrote no $$f" >&2; exit 1; }; done

block-flow: $(BLOCK_RESULTS)/6_final.gds

# The flow's own reports: no error, placement/route DRC/antenna clean, core filled, every cell of
# spec/cells.tsv in the block, netlist kept.
$(BLOCK_SIGNOFF)/flow_checks.rpt: $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/check_flow.py $(BLOCK_DIR)/v2spice.py \
		$(BLOCK_DIR)/upd_block.v $(UPDUO_ROOT)/spec/cells.tsv $(UPDUO_ROOT)/scripts/upduo/deffile.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(BLOCK_DIR)/check_flow.py $(BLOCK_WORK) $(BLOCK_DIR)/upd_block.v $@ $(UPDUO_ROOT)/spec/cells.tsv || true

# Constraints and corners of the input and of the flow's final SDC against spec/block.spec,
# every port of the netlist covered, the driving cell a logic cell of spec/cells.tsv.
$(BLOCK_SIGNOFF)/sdc_check.rpt: $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_DIR)/constraint.sdc $(UPDUO_ROOT)/spec/block.spec \
		$(UPDUO_ROOT)/tests/block/check_sdc.py $(UPDUO_ROOT)/flow/platform/upduo/config.mk $(BLOCK_DIR)/config.mk \
		$(BLOCK_DIR)/upd_block.v $(BLOCK_DIR)/v2spice.py $(UPDUO_ROOT)/spec/cells.tsv $(UPDUO_CDL) \
		$(UPDUO_ROOT)/scripts/upduo/blockspec.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(UPDUO_ROOT)/tests/block/check_sdc.py --verilog $(BLOCK_DIR)/upd_block.v \
	  --sdc $(BLOCK_DIR)/constraint.sdc --sdc $(BLOCK_RESULTS)/6_final.sdc \
	  --cells $(UPDUO_ROOT)/spec/cells.tsv --cdl $(UPDUO_CDL) > $@ || true

# STA of each corner with its RC set, in the flow's environment (ORFS `run`), then its verdict.
$(BLOCK_SIGNOFF)/sta_check.rpt: $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/sta.tcl $(BLOCK_DIR)/check_sta.py \
		$(UPDUO_ROOT)/spec/block.spec $(BLOCK_DIR)/upd_block.v $(BLOCK_DIR)/v2spice.py \
		$(UPDUO_ROOT)/scripts/upduo/blockspec.py
	rm -rf $(BLOCK_SIGNOFF)/sta
	mkdir -p $(BLOCK_SIGNOFF)/sta
	$(BLOCK_ORFS) run RUN_SCRIPT=$(BLOCK_DIR)/sta.tcl RUN_LOG_NAME_STEM=7_sta \
	  UPDUO_STA_DIR=$(BLOCK_SIGNOFF)/sta > $(BLOCK_SIGNOFF)/sta/sta.log 2>&1 || true
	$(PYTHON_EXE) $(BLOCK_DIR)/check_sta.py $(BLOCK_SIGNOFF)/sta $(UPDUO_ROOT)/spec/block.spec \
	  $(BLOCK_DIR)/upd_block.v > $@ || true

# Latch-up tap distance on the placed rows: every n (p) diffusion within LU.2 (LU.3) of the rule
# table of a p-tap (n-tap) contact of its well band, from the DEF and the cells' GDS.
$(BLOCK_SIGNOFF)/taps.rpt: $(BLOCK_RESULTS)/6_final.def $(BLOCK_DIR)/check_taps.py $(UPDUO_ROOT)/scripts/upduo/deffile.py \
		$(UPDUO_ROOT)/tech/sky130A.rules $(UPDUO_ROOT)/spec/cells.tsv $(BLOCK_CELLS:%=$(UPDUO_GDS_DIR)/%.gds)
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(BLOCK_DIR)/check_taps.py $< $(UPDUO_GDS_DIR) $@ $(UPDUO_ROOT)/spec/cells.tsv || true

# Sign-off views of the routed block: GDS with pins also on drawing, SPICE of 6_final.v.
$(BLOCK_SIGNOFF)/upd_block.gds: $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/signoff_gds.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(BLOCK_DIR)/signoff_gds.py $< $@

$(BLOCK_SIGNOFF)/upd_block.spice: $(BLOCK_RESULTS)/6_final.v $(UPDUO_CDL) $(BLOCK_DIR)/v2spice.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $(BLOCK_DIR)/v2spice.py $< $(UPDUO_CDL) $@

# DRC and LVS with the shared wrappers (flow/signoff/README.md).
$(BLOCK_SIGNOFF)/drc_magic.rpt: $(BLOCK_SIGNOFF)/upd_block.gds $(UPDUO_SIGNOFF)/drc_magic.sh $(UPDUO_SIGNOFF)/drc_magic.tcl
	$(UPDUO_SIGNOFF)/drc_magic.sh $< upd_block $@ $(BLOCK_SIGNOFF)/run/drc_magic || true

$(BLOCK_SIGNOFF)/drc_%.rpt: $(BLOCK_SIGNOFF)/upd_block.gds $(UPDUO_SIGNOFF)/drc_klayout.sh $(UPDUO_SIGNOFF)/lyrdb_summary.py
	$(UPDUO_SIGNOFF)/drc_klayout.sh $< upd_block $* $@ $(BLOCK_SIGNOFF)/run/drc_$* || true

$(BLOCK_SIGNOFF)/lvs.rpt: $(BLOCK_SIGNOFF)/upd_block.gds $(BLOCK_SIGNOFF)/upd_block.spice $(UPDUO_SIGNOFF)/lvs.sh \
		$(UPDUO_SIGNOFF)/lvs_check.py $(UPDUO_SIGNOFF)/netgen_setup.py $(UPDUO_SIGNOFF)/extract.sh $(UPDUO_SIGNOFF)/extract.tcl \
		$(UPDUO_SIGNOFF)/canonical.py
	$(UPDUO_SIGNOFF)/lvs.sh $< upd_block $(BLOCK_SIGNOFF)/upd_block.spice $@ $(BLOCK_SIGNOFF)/run/lvs || true

block-checks: $(BLOCK_SIGNOFF)/flow_checks.rpt
	@$(BLOCK_VERDICT) $<
block-sdc: $(BLOCK_SIGNOFF)/sdc_check.rpt
	@$(BLOCK_VERDICT) $<
block-sta: $(BLOCK_SIGNOFF)/sta_check.rpt
	@$(BLOCK_VERDICT) $<
block-taps: $(BLOCK_SIGNOFF)/taps.rpt
	@$(BLOCK_VERDICT) $<
block-drc-magic: $(BLOCK_SIGNOFF)/drc_magic.rpt
	@$(BLOCK_VERDICT) $<
block-drc-mr: $(BLOCK_SIGNOFF)/drc_mr.rpt
	@$(BLOCK_VERDICT) $<
block-drc-lydrc: $(BLOCK_SIGNOFF)/drc_lydrc.rpt
	@$(BLOCK_VERDICT) $<
block-lvs: $(BLOCK_SIGNOFF)/lvs.rpt
	@$(BLOCK_VERDICT) $<

block-clean:
	rm -rf $(BLOCK_WORK) $(BLOCK_PLATFORM)
