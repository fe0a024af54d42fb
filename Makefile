# Upduo -- the one driver.  `make` builds the library and prints its report; `make check` runs
# the tests in CI order.  Each installs what it uses (scripts/install-deps.sh).
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
MAKEFLAGS += --no-builtin-rules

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
NPROC  := $(shell nproc)
B      := build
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
ARRAY_GDS  := $(B)/gds/array.gds
LIBS       := views/lib/upduo__tt_025C_1v80.lib views/lib/upduo__ss_100C_1v60.lib
CXX_SRC    := $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt tests/CMakeLists.txt $(wildcard tests/*/tests.cmake)

.PHONY: all deps build cells views report check release clean
all: report

deps:
	@bash scripts/install-deps.sh

# ---- C++ core ---------------------------------------------------------------------------------
$(B)/cmake/CMakeCache.txt: CMakeLists.txt
	cmake -S . -B $(B)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null

$(GEN): $(B)/cmake/CMakeCache.txt $(CXX_SRC)
	cmake -S . -B $(B)/cmake >/dev/null
	cmake --build $(B)/cmake -j$(NPROC)
	@touch $@

build: deps $(GEN)

# ---- cells and sign-off arrangements ----------------------------------------------------------
# The generators read their devices from the hand-written schematic (never write it).
$(B)/gds/%.gds $(B)/mag/%.mag &: $(GEN) $(RULES) $(TPL) $(CDL)
	$(GEN) $(GENARGS) --cell $* --gds $(B)/gds/$*.gds --mag $(B)/mag/$*.mag

$(B)/gds/row_%.gds: $(GEN) $(RULES) $(TPL) $(CDL)
	$(GEN) $(GENARGS) --row $* --gds $@ --magdir $(B)/mag/row_$* --place $(B)/gds/row_$*.place

$(ARRAY_GDS): $(GEN) $(RULES) $(TPL) $(CDL) spec/cells.tsv
	$(GEN) $(GENARGS) --array $(subst $(space),$(comma),$(strip $(CELLS))) --top array \
	  --gds $@ --magdir $(B)/mag/array --place $(B)/gds/array.place

cells: $(CELL_GDS) $(CELL_MAG) $(ROW_GDS) $(ARRAY_GDS)

# ---- views ------------------------------------------------------------------------------------
views/lef/upduo.lef: scripts/lef_views.py $(CELL_GDS) views/cdl/upduo.cdl $(TPL)
	$(PYTHON) scripts/lef_views.py write --out $@ $(CELLS)

# Our SITE and routing tracks, from the template alone (the kit's layers stay in the kit).
views/lef/upduo.tlef views/lef/upduo.tracks &: scripts/lef_views.py scripts/upduo/template.py $(TPL)
	$(PYTHON) scripts/lef_views.py write-tech --tlef views/lef/upduo.tlef --tracks views/lef/upduo.tracks

views/verilog/upduo.v: scripts/verilog_views.py $(LIBS) spec/cells.tsv
	$(PYTHON) scripts/verilog_views.py write --out $@

views: views/lef/upduo.lef views/lef/upduo.tlef views/lef/upduo.tracks views/verilog/upduo.v $(LIBS)


# Areas add their own targets (characterization, sign-off, block).
include $(wildcard flow/signoff/signoff.mk flow/char/char.mk flow/block/block.mk)

# ---- report -----------------------------------------------------------------------------------
# The report reads the FO4 and cycle tables (char.mk), the sign-off reports (signoff.mk) and the block's
# (block.mk); each is a target of its own inputs.
$(B)/report/library.txt: scripts/report.py scripts/upduo/unmet.py spec/unmet.tsv views/lef/upduo.lef $(CHAR_REPORT) \
                        $(CYCLE_REPORT) $(SO_REPORTS) $(BLOCK_REPORTS)
	$(PYTHON) scripts/report.py $@ $(SO_REPORTS) $(BLOCK_REPORTS)

report: deps cells views $(B)/report/library.txt
	@cat $(B)/report/library.txt

# ---- tests, in CI order; a later stage runs only after the earlier ones pass ------------------
check: deps cells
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
