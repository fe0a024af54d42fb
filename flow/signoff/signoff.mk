# Sign-off reports (included by the top Makefile).  Each report is a target of its inputs, its
# script and the kit deck it runs; a failing check still leaves its report (the recipe records
# the failure there), and `make signoff` decides pass/fail from the reports' contents.
#   build/signoff/<top>/drc_magic.rpt  drc_mr.rpt  drc_lydrc.rpt  lvs.rpt
#   build/signoff/<top>/function_tt_025C_1v80.rpt  function_ss_100C_1v60.rpt
# <top>: row_<cell> for every cell of spec/cells.tsv, and array.  Work folders: build/run/signoff/make/.
#   build/signoff/<cell>/pincap_tt_025C_1v80.rpt  for every logic cell of spec/cells.tsv (the lone
#   cell's extracted pin capacitance against its schematic's, limits in spec/pincap.spec)
# and the R+C netlists they simulate, one extraction per top (also the lone cells, which the
# characterization reads, and the kit's reference cells, char.mk):
#   build/extract/<top>.rc.spice

SO          := flow/signoff
SO_RUN      := $(B)/run/signoff/make
SO_TOPS     := $(CELLS:%=row_%) array
SO_KIT      := $(PDK_ROOT)/$(PDK)/libs.tech
SO_MAGICRC  := $(SO_KIT)/magic/$(PDK).magicrc
SO_EXTRACT  := $(SO)/extract.sh $(SO)/extract.tcl $(SO)/load_top.tcl $(SO)/pin_cover.py $(SO)/common.sh $(SO_MAGICRC) $(RULES) \
               $(SO)/canonical.py scripts/upduo/spice.py
SO_CORNERS  := tt_025C_1v80 ss_100C_1v60
SO_REPORTS  := $(foreach t,$(SO_TOPS),$(addprefix $(B)/signoff/$(t)/,drc_magic.rpt drc_mr.rpt drc_lydrc.rpt \
                 lvs.rpt $(SO_CORNERS:%=function_%.rpt)))
SO_LOGIC    := $(shell awk '!/^\#/ && NF && $$2 == "logic" {print $$1}' spec/cells.tsv)
SO_REPORTS  += $(SO_LOGIC:%=$(B)/signoff/%/pincap_tt_025C_1v80.rpt)
RC_DIR      := $(B)/extract

.PHONY: signoff
signoff: $(SO_REPORTS)
	@$(PYTHON) $(SO)/verdict.py $(SO_REPORTS)

$(B)/signoff/%/drc_magic.rpt: $(B)/gds/%.gds $(SO)/drc_magic.sh $(SO)/drc_magic.tcl $(SO)/load_top.tcl $(SO)/common.sh $(SO_MAGICRC)
	@mkdir -p $(@D)
	$(SO)/drc_magic.sh $< $* $@ $(SO_RUN)/$*/drc_magic || true

$(B)/signoff/%/drc_mr.rpt: $(B)/gds/%.gds $(SO)/drc_klayout.sh $(SO)/lyrdb_summary.py $(SO_KIT)/klayout/drc/sky130A_mr.drc
	@mkdir -p $(@D)
	$(SO)/drc_klayout.sh $< $* mr $@ $(SO_RUN)/$*/drc_mr || true

$(B)/signoff/%/drc_lydrc.rpt: $(B)/gds/%.gds $(SO)/drc_klayout.sh $(SO)/lyrdb_summary.py $(SO_KIT)/klayout/drc/sky130A.lydrc
	@mkdir -p $(@D)
	$(SO)/drc_klayout.sh $< $* lydrc $@ $(SO_RUN)/$*/drc_lydrc || true

$(B)/signoff/%/schematic.spice: $(B)/gds/%.place views/cdl/upduo.cdl $(SO)/place.py scripts/upduo/spice.py
	@mkdir -p $(@D)
	$(PYTHON) $(SO)/place.py spice $< views/cdl/upduo.cdl $@

$(B)/signoff/%/lvs.rpt: $(B)/gds/%.gds $(B)/signoff/%/schematic.spice $(SO)/lvs.sh $(SO)/lvs_check.py $(SO)/netgen_setup.py scripts/upduo/spice.py $(SO_EXTRACT) \
                        $(SO_KIT)/netgen/$(PDK)_setup.tcl
	$(SO)/lvs.sh $< $* $(B)/signoff/$*/schematic.spice $@ $(SO_RUN)/$*/lvs || true

SO_FUNCTION_DEPS = $(B)/gds/%.gds $(B)/gds/%.place views/cdl/upduo.cdl $(VLOG_OUT) $(SO)/function.py \
                   $(SO)/place.py $(SO)/lvs_check.py scripts/upduo/gate.py scripts/upduo/spice.py $(SO_EXTRACT) \
                   $(SO_KIT)/combined/sky130.lib.spice

# One R+C extraction of each top serves everything that simulates it: both corners' function
# tests, the pin-capacitance gate, the characterization, and the tests' own benches.
# extract.sh refuses a netlist with a negative capacitor (rc_sane.py); a refused netlist never
# stays behind (.DELETE_ON_ERROR, and extract.sh writes it only once accepted).
$(RC_DIR)/%.rc.spice: $(B)/gds/%.gds $(SO_EXTRACT) $(SO)/rc_sane.py
	@mkdir -p $(@D)
	bash $(SO)/extract.sh $< $* rc $@ $(B)/run/extract/$*

$(B)/signoff/%/function_tt_025C_1v80.rpt: $(SO_FUNCTION_DEPS) $(RC_DIR)/%.rc.spice
	@mkdir -p $(@D)
	$(PYTHON) $(SO)/function.py $* tt_025C_1v80 --gds $< --rc $(RC_DIR)/$*.rc.spice --verilog $(VLOG_OUT) --report $@ --run $(SO_RUN)/$*/function_tt || true

$(B)/signoff/%/function_ss_100C_1v60.rpt: $(SO_FUNCTION_DEPS) $(RC_DIR)/%.rc.spice
	@mkdir -p $(@D)
	$(PYTHON) $(SO)/function.py $* ss_100C_1v60 --gds $< --rc $(RC_DIR)/$*.rc.spice --verilog $(VLOG_OUT) --report $@ --run $(SO_RUN)/$*/function_ss || true

# the pin-capacitance gate of a lone logic cell: its inputs and its deck (pincap.py writes the
# bench; the corner is parsed from the name; the limits are spec/pincap.spec)
SO_PINCAP_DEPS = $(B)/gds/%.gds $(RC_DIR)/%.rc.spice views/cdl/upduo.cdl spec/pincap.spec $(SO)/pincap.py scripts/upduo/gate.py \
                 scripts/upduo/corner.py scripts/upduo/cdl.py scripts/upduo/tables.py scripts/upduo/runs.py \
                 scripts/upduo/kit.py scripts/upduo/spice.py $(SO_KIT)/combined/sky130.lib.spice

$(B)/signoff/%/pincap_tt_025C_1v80.rpt: $(SO_PINCAP_DEPS)
	@mkdir -p $(@D)
	$(PYTHON) $(SO)/pincap.py $* tt_025C_1v80 --gds $< --rc $(RC_DIR)/$*.rc.spice --report $@ --run $(SO_RUN)/$*/pincap_tt || true
