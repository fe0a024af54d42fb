# Upduo -- the one driver of one set of products.
#
#   make          builds every product once under build/ (cells, arrangements, extracted netlists,
#                 Liberty per corner, LEF, Verilog, sign-off reports, FO4 and cycle tables, the
#                 block, the library report) and prints the report.  It never writes a tracked
#                 file: the regenerated views land in build/views/ and the report says how they
#                 differ from the committed views/.
#   make views    copies the regenerated views of build/views/ into views/ (the one target that
#                 writes tracked files; run it when a change of the views is meant).
#   make check    runs `make`, then the tests (ctest by CI stage), which read make's products.
#   make release  refuses while spec/unmet.tsv has a row.
#   make bench    the CPU seconds and work done of each simulation bench, per stage, cell and corner
#                 (runs them fresh into build/run/bench/; a benchmark that reports, never fails on
#                 seconds; docs/working.md).
# Each installs what it uses (scripts/install-deps.sh).  Both cores (or all that nproc gives) are
# used: make runs its jobs side by side, ctest its tests.
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
# A recipe that fails leaves no target behind: no product a check refused survives as up to
# date.  Nothing is .PRECIOUS, and no file is an intermediate that make would delete after use.
.DELETE_ON_ERROR:
.NOTINTERMEDIATE:
ifeq ($(filter notintermediate grouped-target,$(.FEATURES)),)
$(error GNU make 4.4 or later is needed (.NOTINTERMEDIATE, grouped targets); this is $(MAKE_VERSION))
endif
NPROC  := $(shell nproc)
MAKEFLAGS += --no-builtin-rules -j$(NPROC)

PDK ?= sky130A
export PDK
ifneq ($(PDK),sky130A)
$(error unknown kit '$(PDK)': Upduo supports sky130A (set PDK=sky130A))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error kit '$(PDK)' not found: PDK_ROOT='$(PDK_ROOT)' has no $(PDK)/libs.tech)
endif

PYTHON ?= $(or $(PYTHON_EXE),python3)
comma  := ,
space  := $(subst ,, )
# Products under B (absolute, so that the block's flow, which names files by absolute path,
# and this Makefile name each product alike).
B      := $(CURDIR)/build
GEN    := $(B)/cmake/upduo-gen
RULES  := tech/$(PDK).rules
TPL    := spec/template.spec
CDL    := views/cdl/upduo.cdl
GENARGS = --tech $(RULES) --template $(TPL) --cdl $(CDL)
export PYTHONPATH := $(CURDIR)/scripts$(if $(PYTHONPATH),:$(PYTHONPATH))

# Cells in CI order (spec/cells.tsv): all, and by stage.
CELLS      := $(shell awk '!/^\#/ && NF {print $$1}' spec/cells.tsv)
CELL_GDS   := $(CELLS:%=$(B)/gds/%.gds)
CELL_MAG   := $(CELLS:%=$(B)/mag/%.mag)
ROW_GDS    := $(CELLS:%=$(B)/gds/row_%.gds)
ROW_PLACE  := $(CELLS:%=$(B)/gds/row_%.place)
ARRAY_GDS  := $(B)/gds/array.gds
# the generator's sources (the tests' programs and lists are built by `make check`, below)
CXX_SRC    := $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt

# The regenerated views (scripts/upduo/products.py): build/views/ laid out as views/.
VIEWS_OUT  := $(B)/views
LEF_OUT    := $(VIEWS_OUT)/lef/upduo.lef
TLEF_OUT   := $(VIEWS_OUT)/lef/upduo.tlef
TRACKS_OUT := $(VIEWS_OUT)/lef/upduo.tracks
VLOG_OUT   := $(VIEWS_OUT)/verilog/upduo.v
CORNERS    := $(shell awk '!/^\#/ && NF {print $$1}' flow/char/corners.tsv)
VIEW_FILES := lef/upduo.lef lef/upduo.tlef lef/upduo.tracks verilog/upduo.v $(CORNERS:%=lib/upduo__%.lib)
# The block's flow reads these views and cells (flow/block/block.mk, flow/platform/upduo/config.mk)
# and works under B.
UPDUO_VIEWS    := $(VIEWS_OUT)
UPDUO_GDS_DIR  := $(B)/gds
BLOCK_WORK     := $(B)/block
BLOCK_PLATFORM := $(B)/platform/upduo

.PHONY: all deps build cells views report check release clean bench
all: report

deps:
	@bash scripts/install-deps.sh

# ---- C++ core ---------------------------------------------------------------------------------
$(B)/cmake/CMakeCache.txt: CMakeLists.txt | deps
	cmake -S . -B $(B)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null

# (+: cmake's own make takes its jobs from this make's job slots)
$(GEN): $(B)/cmake/CMakeCache.txt $(CXX_SRC) | deps
	cmake -S . -B $(B)/cmake >/dev/null
	+cmake --build $(B)/cmake
	@touch $@

build: deps $(GEN)

# ---- cells and sign-off arrangements ----------------------------------------------------------
# The generators read their devices from the hand-written schematic (never write it).  An
# arrangement's .place file is written with its GDS.
$(B)/gds/%.gds $(B)/mag/%.mag &: $(GEN) $(RULES) $(TPL) $(CDL)
	$(GEN) $(GENARGS) --cell $* --gds $(B)/gds/$*.gds --mag $(B)/mag/$*.mag

$(B)/gds/row_%.gds $(B)/gds/row_%.place &: $(GEN) $(RULES) $(TPL) $(CDL)
	$(GEN) $(GENARGS) --row $* --gds $(B)/gds/row_$*.gds --magdir $(B)/mag/row_$* --place $(B)/gds/row_$*.place

$(ARRAY_GDS) $(B)/gds/array.place &: $(GEN) $(RULES) $(TPL) $(CDL) spec/cells.tsv
	$(GEN) $(GENARGS) --array $(subst $(space),$(comma),$(strip $(CELLS))) --top array \
	  --gds $(ARRAY_GDS) --magdir $(B)/mag/array --place $(B)/gds/array.place

cells: $(CELL_GDS) $(CELL_MAG) $(ROW_GDS) $(ROW_PLACE) $(ARRAY_GDS) $(B)/gds/array.place

# ---- views, regenerated into build/views/ -----------------------------------------------------
$(LEF_OUT): scripts/lef_views.py $(CELL_GDS) $(CDL) $(TPL)
	@mkdir -p $(@D)
	$(PYTHON) scripts/lef_views.py write --out $@ $(CELLS)

# Our SITE and routing tracks, from the template alone (the kit's layers stay in the kit).
$(TLEF_OUT) $(TRACKS_OUT) &: scripts/lef_views.py scripts/upduo/template.py $(TPL)
	@mkdir -p $(@D)
	$(PYTHON) scripts/lef_views.py write-tech --tlef $(TLEF_OUT) --tracks $(TRACKS_OUT)

# specify delays from the typical corner's regenerated Liberty (char.mk writes it)
$(VLOG_OUT): scripts/verilog_views.py $(VIEWS_OUT)/lib/upduo__tt_025C_1v80.lib spec/cells.tsv $(CDL)
	@mkdir -p $(@D)
	$(PYTHON) scripts/verilog_views.py write --lib $(VIEWS_OUT)/lib/upduo__tt_025C_1v80.lib --out $@

# Areas add their own targets (characterization, sign-off, block).
include $(wildcard flow/signoff/signoff.mk flow/char/char.mk flow/block/block.mk)

# How the regenerated views differ from the committed ones (the report prints it; the tests judge
# the committed views against the regenerated ones themselves).
$(B)/report/views.txt: scripts/views_diff.py $(VIEW_FILES:%=$(VIEWS_OUT)/%) $(VIEW_FILES:%=views/%)
	$(PYTHON) scripts/views_diff.py $@ $(VIEWS_OUT) views $(VIEW_FILES)

# The one target that writes tracked files: take the regenerated views.
views: $(VIEW_FILES:%=$(VIEWS_OUT)/%)
	@for f in $(VIEW_FILES); do \
	  if cmp -s $(VIEWS_OUT)/$$f views/$$f; then echo "views: $$f unchanged"; \
	  else cp $(VIEWS_OUT)/$$f views/$$f; echo "views: took $$f"; fi; \
	done

# ---- report -----------------------------------------------------------------------------------
# The report reads the views (above), the FO4 and cycle tables (char.mk), the sign-off reports
# (signoff.mk) and the block's (block.mk); each is a target of its own inputs.
$(B)/report/library.txt: scripts/report.py scripts/upduo/unmet.py spec/unmet.tsv $(LEF_OUT) $(B)/report/views.txt \
                        $(CHAR_REPORT) $(CYCLE_REPORT) $(SO_REPORTS) $(BLOCK_REPORTS)
	$(PYTHON) scripts/report.py $@ $(SO_REPORTS) $(BLOCK_REPORTS)

# The order of work under make -j: first the quick inputs that the long simulations read (the
# cells, the lone cells' and the kit cells' netlists, the LEF), then (.WAIT) the longest jobs at
# once -- the array's R+C extraction, the characterization per corner, the FO4 and cycle tables --
# and the rest as job slots free up.
FIRST   := cells $(LEF_OUT) $(CHAR_NETS) $(CHAR_KIT_NET) $(CYCLE_REFS:%=$(RC_DIR)/kit/%.rc.spice)
LONGEST := $(RC_DIR)/array.rc.spice $(CHAR_LIBS) $(CHAR_REPORT) $(CYCLE_REPORT)
report: deps $(FIRST) .WAIT $(LONGEST) $(B)/report/library.txt
	@cat $(B)/report/library.txt

# ---- bench: CPU seconds and work done of the simulation benches ---------------------------------
# A benchmark that reports, not a timed test: nothing fails on seconds.  Each stage's script runs
# fresh on make's R+C netlists into build/run/bench/ (never into the products) with
# UPDUO_BENCH_LOG set; each session's CPU seconds (scripts/upduo/bench.py) become one line per
# (stage, cell, corner), `bench <stage> <cell> <corner> cpu_s=<s> points=<n>`, printed sorted.
# A stage that wrote no line fails the target.  The independent twins read make's reports and the
# committed Liberty, as their tests do.  Stages run side by side (make -j).
BENCH_RUN    := $(B)/run/bench
BENCH_LOG    := $(BENCH_RUN)/bench.log
BENCH_STAGES := char indep fo4 fo4_indep cycle cycle_indep
BENCH_ENV     = UPDUO_BENCH_LOG=$(BENCH_LOG) OMP_NUM_THREADS=1
.PHONY: bench bench-start $(BENCH_STAGES:%=bench-%)
bench-start:
	@rm -rf $(BENCH_RUN) && mkdir -p $(BENCH_RUN) && : > $(BENCH_LOG)
bench-char: bench-start $(CHAR_NETS) $(CHAR_CELLS:%=$(B)/gds/%.gds) $(CHAR_DECK)
	for c in $(CHAR_CORNERS); do \
	  $(BENCH_ENV) $(CHAR_PY) $(CHAR_DIR)/characterize.py $$c $(BENCH_RUN)/char/upduo__$$c.lib --jobs 1 \
	    $(foreach x,$(CHAR_CELLS),$(x)=$(CHAR_NETDIR)/$(x).rc.spice) --run $(BENCH_RUN)/char/$$c || exit 1; \
	done
bench-indep: bench-start $(CHAR_NETS) tests/char/independent.py
	for c in $(CHAR_CORNERS); do \
	  $(BENCH_ENV) $(CHAR_PY) tests/char/independent.py measure views/lib/upduo__$$c.lib \
	    $(BENCH_RUN)/indep/$$c.json --corner $$c \
	    $(foreach x,$(CHAR_CELLS),$(x)=$(CHAR_NETDIR)/$(x).rc.spice --area $(x)=views/lef/upduo.lef) \
	    --run $(BENCH_RUN)/indep/$$c || exit 1; \
	done
bench-fo4: bench-start $(CHAR_LOGIC:%=$(CHAR_NETDIR)/%.rc.spice) $(CHAR_LOGIC:%=$(B)/gds/%.gds) $(CHAR_KIT_NET) $(CHAR_FO4_DECK)
	$(BENCH_ENV) $(CHAR_PY) $(CHAR_DIR)/fo4.py $(BENCH_RUN)/fo4/fo4.tsv \
	  $(foreach c,$(CHAR_LOGIC),$(c)=$(CHAR_NETDIR)/$(c).rc.spice) \
	  $(CHAR_KIT_REF)=$(CHAR_KIT_NET) --describe $(CHAR_KIT_REF)=$(CHAR_KIT_AS) \
	  --area $(CHAR_KIT_REF)=$(CHAR_KIT_LEF) --run $(BENCH_RUN)/fo4
bench-fo4_indep: bench-start $(CHAR_REPORT) tests/char/fo4_independent.py
	$(BENCH_ENV) $(CHAR_PY) tests/char/fo4_independent.py measure $(BENCH_RUN)/fo4_indep/figs.json \
	  --report $(CHAR_REPORT) --run $(BENCH_RUN)/fo4_indep
bench-cycle: bench-start $(CYCLE_CELLS:%=$(CHAR_NETDIR)/%.rc.spice) $(CYCLE_REFS:%=$(RC_DIR)/kit/%.rc.spice) \
             $(LEF_OUT) $(CHAR_KIT_LEF) $(CYCLE_DECK)
	$(BENCH_ENV) $(CHAR_PY) $(CHAR_DIR)/cycle.py $(BENCH_RUN)/cycle/cycle.tsv \
	  $(foreach c,$(CYCLE_CELLS),$(c)=$(CHAR_NETDIR)/$(c).rc.spice) \
	  $(foreach r,$(CYCLE_REFS),$(r)=$(RC_DIR)/kit/$(r).rc.spice --area $(r)=$(CHAR_KIT_LEF)) \
	  --run $(BENCH_RUN)/cycle
bench-cycle_indep: bench-start $(CYCLE_REPORT) tests/char/cycle_independent.py
	$(BENCH_ENV) $(CHAR_PY) tests/char/cycle_independent.py measure $(BENCH_RUN)/cycle_indep/figs.json \
	  --report $(CYCLE_REPORT) --run $(BENCH_RUN)/cycle_indep
bench: deps $(BENCH_STAGES:%=bench-%)
	@$(PYTHON) scripts/upduo/bench.py $(BENCH_LOG) $(BENCH_STAGES)

# ---- tests, in CI order; a later stage runs only after the earlier ones pass ------------------
# The tests read what `make` made (above); they run only their own work.  The cmake build first
# brings the test programs and ctest's list up to date (it reconfigures when a tests.cmake changed).
check: all
	+cmake --build $(B)/cmake
	@for s in 1 2 3; do \
	  echo "== stage $$s"; \
	  ctest --test-dir $(B)/cmake -L "^stage$$s$$" -j$(NPROC) --output-on-failure --no-tests=ignore || exit 1; \
	done

release:
	@rows=$$(awk 'NR > 1 && NF' spec/unmet.tsv | wc -l); \
	if [ $$rows -gt 0 ]; then echo "release refused: spec/unmet.tsv has $$rows row(s) not yet met or built:"; cat spec/unmet.tsv; exit 1; fi
	$(MAKE) check
	@echo "release: every figure met"

clean:
	rm -rf $(B)
