# abtgate: the map of the flow. `make` builds the library; `make check` signs it off.
# Each view and each check of the abtgate specification (section 6) is one target.
SHELL      := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
TOP        := $(abspath .)
B          := $(TOP)/build
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds sky130A)
endif
ifeq ($(FLOW_HOME),)
$(error FLOW_HOME is not set: it names OpenROAD-flow-scripts' flow folder)
endif
PYTHON     ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK_ROOT FLOW_HOME TOP B PYTHON
# The abtgate specification, read by K-sdc and the list of unmet figures: ../shared/specification.md
# beside the repository, or, in a clone of a local checkout (`git clone <checkout> <folder>`), beside the
# checkout it was cloned from. When neither holds it, the path beside the repository is passed on and
# the checks that read it fail (specification missing).
SPEC_ORIGIN  := $(shell git -C $(TOP) config --get remote.origin.url 2>/dev/null)
ABTGATE_SPEC := $(or $(firstword $(wildcard $(TOP)/../shared/specification.md \
                  $(if $(SPEC_ORIGIN),$(SPEC_ORIGIN)/../shared/specification.md))),$(TOP)/../shared/specification.md)
export ABTGATE_SPEC

# The cells of this release (specification, section 4). Central cells first (section 6).
LOGIC_CELLS := abtgate__mux2i_1 abtgate__mux2_1 abtgate__buf_1 abtgate__inv_1 abtgate__einvp_1
ROW_CELLS   := abtgate__conb_1 abtgate__tapvpwrvgnd_1 abtgate__fill_1 abtgate__fill_2 abtgate__fill_4 abtgate__fill_8
CELLS       := $(LOGIC_CELLS) $(ROW_CELLS)
CORNERS     := tt ss
export LOGIC_CELLS ROW_CELLS CELLS CORNERS

# The cells a check judges (specification, section 6, the order of the run): every cell of CELLS unless a
# step of `make check` names its own (signoff/steps.sh passes the step's STEP<n>_CELLS). Each check target
# judges `$(call check,<its list>)`; the views it is made from (cells, placements, Liberty) are built
# from the full lists. CHECK_ARRAYS=yes|no: whether K-drc-magic and K-drc-klayout judge the abutment arrays
# of all cells (section 2.3), which are library-wide (ARRAYS_STEP below).
CHECK_CELLS  ?= $(CELLS)
CHECK_ARRAYS ?= yes
export CHECK_CELLS CHECK_ARRAYS
check = $(filter $(CHECK_CELLS),$(1))
# first recipe line of a check: CHECK_CELLS names only cells of CELLS, CHECK_ARRAYS is yes or no, and the
# check has a cell to judge (a check that judges nothing fails)
check_guard = bad='$(filter-out $(CELLS),$(CHECK_CELLS))'; arr='$(strip $(CHECK_ARRAYS))'; \
  if [ -n "$$bad" ]; then echo "$(1): CHECK_CELLS names $$bad: not in CELLS"; exit 1; fi; \
  if [ "$$arr" != yes ] && [ "$$arr" != no ]; then echo "$(1): CHECK_ARRAYS is '$$arr': not yes or no"; exit 1; fi; \
  if [ -z '$(strip $(2))' ]; then echo "$(1): no cell to judge (CHECK_CELLS: $(CHECK_CELLS))"; exit 1; fi

short = $(patsubst abtgate__%,%,$(1))

.PHONY: all cells tech check clean
all: cells lib verilog

# ---------------------------------------------------------------- views per cell
# Layout, GDS, LEF and the two extracted netlists come from one Magic run of the recipe.
CELL_VIEWS = $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).gds)
cells: $(B)/tech/abtgate_tech.lef $(CELL_VIEWS) $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).json)

$(B)/tech/abtgate_tech.lef: tech/abtgate_site.lef tech/techlef.tcl
	mkdir -p $(@D)
	tclsh tech/techlef.tcl $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef tech/abtgate_site.lef $@

$(B)/cells/%.json: gen/info.tcl gen/row.tcl gen/tgmux.tcl
	mkdir -p $(@D)
	tclsh gen/info.tcl cells/$(call short,$(notdir $(*D)))/$(notdir $(*D)).tcl $@

# one Magic process generates and saves; gen/implants.py adds the implant bands to the GDS; a fresh
# Magic process extracts (toolchain notes)
$(B)/cells/%.gds: gen/row.tcl gen/tgmux.tcl gen/build_cell.tcl gen/implants.py gen/extract_cell.tcl gen/check_build.py
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(TOP)/gen/build_cell.tcl $(TOP)/cells/$(call short,$(notdir $(*D)))/$(notdir $(*D)).tcl $(notdir $(*D)) </dev/null > build.log 2>&1 || { tail -30 build.log; exit 1; }
	$(PYTHON) gen/implants.py $(@D) $(notdir $(*D)) >> $(@D)/build.log
	cd $(@D) && $(MAGIC) $(TOP)/gen/extract_cell.tcl $(notdir $(*D)) </dev/null > extract.log 2>&1 || { tail -30 extract.log; exit 1; }
	$(PYTHON) gen/check_build.py $(@D) $(notdir $(*D))

# the other views come from the same two Magic runs
$(B)/cells/%.mag $(B)/cells/%.ext $(B)/cells/%.lef $(B)/cells/%.lvs.spice $(B)/cells/%.pex.spice: $(B)/cells/%.gds ;

.SECONDEXPANSION:
$(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).gds): cells/$$(call short,$$(notdir $$(@D)))/$$(notdir $$(@D)).tcl
$(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).json): cells/$$(call short,$$(notdir $$(@D)))/$$(notdir $$(@D)).tcl

tech: $(B)/tech/abtgate_tech.lef

# committed LEF views: copies of the generator's LEF (K-lef compares them); other fragments add theirs
.PHONY: update-views
update-views:: cells
	for c in $(CELLS); do cp $(B)/cells/$$c/$$c.lef cells/$${c#abtgate__}/$$c.lef; done

# K-build (section 6): each cell of CHECK_CELLS regenerated from source into a fresh folder, each view
# read back; -k: a cell that fails to build does not stop the others, each cell is judged on its own
KBUILD_CELLS = $(call check,$(CELLS))
.PHONY: K-build
K-build:
	@$(call check_guard,K-build,$(KBUILD_CELLS))
	rm -rf $(B)/kbuild && mkdir -p $(B)/reports
	rc=0; $(MAKE) -k --no-print-directory B=$(B)/kbuild $(B)/kbuild/tech/abtgate_tech.lef \
	  $(foreach c,$(KBUILD_CELLS),$(B)/kbuild/cells/$(c)/$(c).gds $(B)/kbuild/cells/$(c)/$(c).json) \
	  > $(B)/reports/K-build.log 2>&1 || rc=$$?; \
	  { echo "K-build: make $(call short,$(KBUILD_CELLS)) into build/kbuild exit $$rc"; \
	    for c in $(KBUILD_CELLS); do $(PYTHON) gen/check_build.py $(B)/kbuild/cells/$$c $$c && echo "$$c: views regenerated" || rc=1; done; \
	    echo "verdict: $$([ $$rc = 0 ] && echo pass || echo FAIL)"; } | tee $(B)/reports/K-build.txt; \
	  grep -q '^verdict: pass$$' $(B)/reports/K-build.txt

# ---------------------------------------------------------------- fragments, one per part of the flow
-include char/char.mk
-include signoff/physical.mk
-include signoff/lvs.mk
-include signoff/bench.mk
-include block/block.mk
-include char/explore/explore.mk

# ---------------------------------------------------------------- sign-off
# The order of the checks (specification, section 6), run by signoff/steps.sh: each step is one pytest
# process over the test files of STEP<n>_TESTS, given CHECK_CELLS=$(STEP<n>_CELLS), ABT_STEP=<n> and
# CHECK_ARRAYS (yes in ARRAYS_STEP alone); tests/conftest.py keeps the step's tests (README.md, "The
# checks"): those naming a cell of the step, the checks that judge every cell (marked each_step, judging
# the step's cells), the abutment arrays' tests in ARRAYS_STEP, and every other test in step 1. A step
# with a miss ends the run there.
# Step 1: the central cells and, for row cells, the routed block (tests/test_20_block.py, test_21_sta.py,
# test_22_sdc.py). Step 2: sequential cells with their Liberty arcs; this library has none. Step 3: the
# other cells, and the abutment arrays of all cells (section 2.3), which hold them. A new cell goes into
# one of the steps (tests/test_03_order.py).
STEP1_CELLS := abtgate__mux2i_1 abtgate__mux2_1
STEP2_CELLS :=
STEP3_CELLS := abtgate__buf_1 abtgate__inv_1 abtgate__einvp_1 abtgate__conb_1 abtgate__tapvpwrvgnd_1 \
               abtgate__fill_1 abtgate__fill_2 abtgate__fill_4 abtgate__fill_8
ARRAYS_STEP := 3
# the routed block's tests judge the block, whatever cells their names or cases name: step 1
BLOCK_STEP  := 1
BLOCK_TESTS := tests/test_20_block.py tests/test_21_sta.py tests/test_22_sdc.py
CHECK_TESTS  = $(sort $(wildcard tests/test_*.py))
STEP1_TESTS  = $(CHECK_TESTS)
STEP3_TESTS  = $(CHECK_TESTS)
PYTEST      := $(PYTHON) -m pytest -p no:cacheprovider -rfE --durations=40

# The steps, then the list of unmet figures (printed on every run, section 10) and the closing count
# over the steps that ran.
check:
	mkdir -p $(B)/reports; rm -f $(B)/reports/pytest*.xml $(B)/reports/tally.txt
	STEP1_CELLS="$(STEP1_CELLS)" STEP1_TESTS="$(STEP1_TESTS)" STEP2_CELLS="$(STEP2_CELLS)" \
	  STEP3_CELLS="$(STEP3_CELLS)" STEP3_TESTS="$(STEP3_TESTS)" ARRAYS_STEP="$(ARRAYS_STEP)" \
	  PYTEST="$(PYTEST)" bash signoff/steps.sh

clean:
	rm -rf $(B)
