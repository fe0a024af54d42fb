# Characterization: Liberty views and the FO4 and cycle reports.  Included from the top
# Makefile (which defines B, VIEWS_OUT, RC_DIR and the extraction rule; `make` runs at the
# repository root).
#
#   make char          build/views/lib/upduo__<corner>.lib for every corner of flow/char/corners.tsv
#                      (`make views` takes them into views/lib/)
#   make char-report   build/report/fo4.tsv (our cells and the kit reference, same bench)
#   make cycle-report  build/report/cycle.tsv (each dual-rail cell of cycle.tsv beside the kit
#                      cells that compute its rails, same cycle bench)
#
# Each output is a target of its inputs and its deck (the scripts that write the deck).  Our
# cells' R+C netlists are the sign-off's one extraction per top (build/extract/<cell>.rc.spice);
# the kit reference cells are extracted at run time into build/extract/kit/ and never committed.

CHAR_PY       ?= $(or $(PYTHON),$(PYTHON_EXE),python3)
CHAR_DIR      := flow/char
CHAR_CELLS    := $(shell awk '!/^\#/ && NF {print $$1}' $(CHAR_DIR)/cells.tsv)
CHAR_CORNERS  := $(shell awk '!/^\#/ && NF {print $$1}' $(CHAR_DIR)/corners.tsv)
CHAR_LOGIC    := $(shell awk '!/^\#/ && NF && $$2 == "logic" {print $$1}' $(CHAR_DIR)/cells.tsv)
CHAR_NETDIR   := $(RC_DIR)
CHAR_NETS     := $(CHAR_CELLS:%=$(CHAR_NETDIR)/%.rc.spice)
CHAR_LIBS     := $(CHAR_CORNERS:%=$(VIEWS_OUT)/lib/upduo__%.lib)
CHAR_REPORT   := $(B)/report/fo4.tsv
CHAR_DECK     := $(CHAR_DIR)/characterize.py $(CHAR_DIR)/charlib.py $(CHAR_DIR)/cells.tsv \
                 $(CHAR_DIR)/corners.tsv spec/template.spec scripts/upduo/kit.py \
                 scripts/upduo/runs.py scripts/upduo/spice.py
CHAR_FO4_DECK := $(CHAR_DIR)/fo4.py $(CHAR_DIR)/charlib.py $(CHAR_DIR)/cells.tsv \
                 $(CHAR_DIR)/corners.tsv scripts/upduo/kit.py scripts/upduo/runs.py \
                 scripts/upduo/spice.py

# Kit reference for the FO4 comparison: the kit's inv_1, benched with upd_inv_1's description.
CHAR_KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CHAR_KIT_REF  := sky130_fd_sc_hd__inv_1
CHAR_KIT_AS   := upd_inv_1
CHAR_KIT_NET  := $(RC_DIR)/kit/$(CHAR_KIT_REF).rc.spice
CHAR_KIT_LEF  := $(CHAR_KIT_LIB)/lef/sky130_fd_sc_hd.lef

# Cycle bench: our dual-rail cells (cycle.tsv) and the kit cells computing their rails.
CYCLE_TABLE   := $(CHAR_DIR)/cycle.tsv
CYCLE_REPORT  := $(B)/report/cycle.tsv
CYCLE_CELLS   := $(sort $(shell awk '!/^\#/ && NF {print $$1}' $(CYCLE_TABLE)))
CYCLE_REFS    := $(sort $(shell awk '!/^\#/ && NF {print $$3}' $(CYCLE_TABLE)))
CYCLE_DECK    := $(CHAR_DIR)/cycle.py $(CHAR_DIR)/charlib.py $(CHAR_DIR)/cells.tsv $(CYCLE_TABLE) \
                 $(CHAR_DIR)/corners.tsv scripts/upduo/kit.py scripts/upduo/runs.py \
                 scripts/upduo/spice.py

.PHONY: char char-report cycle-report
char: $(CHAR_LIBS)
char-report: $(CHAR_REPORT)
cycle-report: $(CYCLE_REPORT)

# every cell of cells.tsv at one corner; ngspice sessions one at a time (make runs the corners,
# and everything else, side by side: make -j)
$(VIEWS_OUT)/lib/upduo__%.lib: $(CHAR_NETS) $(CHAR_CELLS:%=$(B)/gds/%.gds) $(CHAR_DECK)
	@mkdir -p $(@D)
	$(CHAR_PY) $(CHAR_DIR)/characterize.py $* $@ --jobs 1 \
	  $(foreach c,$(CHAR_CELLS),$(c)=$(CHAR_NETDIR)/$(c).rc.spice)

# kit reference cells, extracted from the kit GDS at run time (build/ only)
$(RC_DIR)/kit/%.rc.spice: $(CHAR_KIT_LIB)/gds/sky130_fd_sc_hd.gds $(SO_EXTRACT) $(SO)/rc_sane.py
	@mkdir -p $(@D)
	bash flow/signoff/extract.sh $< $* rc $@ $(B)/run/extract/kit/$*

$(CHAR_REPORT): $(CHAR_LOGIC:%=$(CHAR_NETDIR)/%.rc.spice) $(CHAR_LOGIC:%=$(B)/gds/%.gds) \
                $(CHAR_KIT_NET) $(CHAR_KIT_LIB)/lef/sky130_fd_sc_hd.lef $(CHAR_FO4_DECK)
	$(CHAR_PY) $(CHAR_DIR)/fo4.py $@ \
	  $(foreach c,$(CHAR_LOGIC),$(c)=$(CHAR_NETDIR)/$(c).rc.spice) \
	  $(CHAR_KIT_REF)=$(CHAR_KIT_NET) --describe $(CHAR_KIT_REF)=$(CHAR_KIT_AS) \
	  --area $(CHAR_KIT_REF)=$(CHAR_KIT_LIB)/lef/sky130_fd_sc_hd.lef

# one ngspice session per corner: each dual-rail cell and its kit cells on the same bench; our
# areas from the regenerated LEF, the kit's from its LEF
$(CYCLE_REPORT): $(CYCLE_CELLS:%=$(CHAR_NETDIR)/%.rc.spice) $(CYCLE_REFS:%=$(RC_DIR)/kit/%.rc.spice) \
                 $(LEF_OUT) $(CHAR_KIT_LEF) $(CYCLE_DECK)
	$(CHAR_PY) $(CHAR_DIR)/cycle.py $@ \
	  $(foreach c,$(CYCLE_CELLS),$(c)=$(CHAR_NETDIR)/$(c).rc.spice) \
	  $(foreach r,$(CYCLE_REFS),$(r)=$(RC_DIR)/kit/$(r).rc.spice --area $(r)=$(CHAR_KIT_LEF))
