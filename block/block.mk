# The routed block (abtgate specification, section 8) and its checks K-block, K-sta, K-sdc (section 6).
#   make block   : adapt a run-time copy of the sky130hs platform, run OpenROAD-flow-scripts from the
#                  gate-level netlist to the merged GDS, then OpenRCX once per corner (one SPEF each)
#   make K-block : Magic DRC (full), the KLayout deck, netgen LVS of the merged GDS; netlist kept as written;
#                  OpenROAD's antenna check of the routed block; fill cells placed widest first
#   make K-sta   : OpenSTA at every corner of CORNERS with the committed Liberty and the corner's SPEF
#   make K-sdc   : the block's SDC, derates, limits and corner-RC pairs against the specification's text; the max
#                  capacitance OpenSTA applies to each driver pin against the Liberty's (section 8.4)
# Everything is built under build/block/; the reports are build/reports/K-*.txt.

BLK            := $(B)/block
BLOCK_PLATFORM := $(BLK)/platform
BLOCK_WORK     := $(BLK)/work
BLOCK_DESIGN   := clksel_bank
BLOCK_RESULTS  := $(BLOCK_WORK)/results/sky130hs/$(BLOCK_DESIGN)/base
BLOCK_LOGS     := $(BLOCK_WORK)/logs/sky130hs/$(BLOCK_DESIGN)/base
BLOCK_REPORTS  := $(BLOCK_WORK)/reports/sky130hs/$(BLOCK_DESIGN)/base
BLOCK_SRC      := block/clksel_bank.v block/clksel_bank.sdc block/config.mk block/pre_floorplan.tcl
BLOCK_CELL_DIR := $(B)/cells
BLOCK_LIB_DIR  := $(TOP)/lib
BLOCK_TECH_LEF := $(B)/tech/abtgate_tech.lef
BLOCK_SPEC     := $(ABTGATE_SPEC)
RCX_DIR        := $(PDK_ROOT)/sky130A/libs.tech/openlane
ORFS_PLATFORMS := $(FLOW_HOME)/platforms
BLOCK_TAP      := abtgate__tapvpwrvgnd_1
# Fill cells widest first (block/platform.py refuses another order): the flow's filler_placement fills each
# gap with these masters, and K-block checks on the routed block that every gap holds what a widest-first
# fill gives (block/fills.py). OpenROAD 26Q2's filler_placement, run on this block's 5_2_route.odb with the
# masters given narrowest first, also filled widest first (the same counts of each master as given widest
# first; measured once, with the netlist of this commit).
BLOCK_FILL     := abtgate__fill_8 abtgate__fill_4 abtgate__fill_2 abtgate__fill_1
BLOCK_BUF      := abtgate__buf_1
BLOCK_TIE      := abtgate__conb_1
# The cells that the block's LVS reads the extracted netlist of: every cell of the release that the routed
# netlist without taps and fills can hold (the logic cells and the tie cell, which is a row cell).
BLOCK_LVS_CELLS := $(filter-out $(BLOCK_TAP) $(BLOCK_FILL),$(CELLS))
# Tap distance of OpenROAD's tapcell (docs/row-template.md): taps 2 x 14 um apart along a row, alternate
# rows offset by 14 um, and rows share their wells pairwise, so a diffusion has a tap of its well within
# about 14 um, under the 15 um of the kit's latch-up rules LU.2/LU.3. K-block's flattened Magic DRC
# (full style) checks LU.2/LU.3 on the routed block.
BLOCK_TAP_DISTANCE := 14
REPORTS        := $(B)/reports

# Corner columns of tech/corners.tsv (specification, section 3): 5 = RC rules file, 7 = our Liberty name.
corner_col = $(strip $(shell awk -F'\t' '$$1 == "$(1)" { print $$$(2) }' $(TOP)/tech/corners.tsv))
block_lib  = $(BLOCK_LIB_DIR)/$(call corner_col,$(1),7).lib
block_rc   = $(RCX_DIR)/$(call corner_col,$(1),5)

BLOCK_LEFS := $(foreach c,$(CELLS),$(BLOCK_CELL_DIR)/$(c)/$(c).lef)
BLOCK_GDS  := $(foreach c,$(CELLS),$(BLOCK_CELL_DIR)/$(c)/$(c).gds)
BLOCK_LIBS := $(foreach k,$(CORNERS),$(call block_lib,$(k)))
BLOCK_SPEF := $(foreach k,$(CORNERS),$(BLK)/rcx/$(k).spef)

ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(TOP)/block/config.mk \
       WORK_HOME=$(BLOCK_WORK) BLOCK_PLATFORM=$(BLOCK_PLATFORM) TOP=$(TOP)

.PHONY: block K-block K-sta K-sdc
block: $(BLK)/flow.done $(BLOCK_SPEF) $(BLK)/$(BLOCK_DESIGN).pg.v

# ---------------------------------------------------------------- platform copy (run time, never committed)
$(BLOCK_PLATFORM)/config.mk: block/platform.py block/block.mk tech/corners.tsv $(BLOCK_TECH_LEF) $(BLOCK_LEFS) $(BLOCK_GDS) $(BLOCK_LIBS)
	$(PYTHON) block/platform.py $(BLOCK_PLATFORM) src=$(ORFS_PLATFORMS)/sky130hs klayout_src=$(ORFS_PLATFORMS)/sky130hd \
	  tech_lef=$(BLOCK_TECH_LEF) cell_lefs="$(BLOCK_LEFS)" cell_gds="$(BLOCK_GDS)" \
	  libs="$(foreach k,$(CORNERS),$(k):$(call block_lib,$(k)))" tap_cell=$(BLOCK_TAP) \
	  tap_distance=$(BLOCK_TAP_DISTANCE) fill_cells="$(BLOCK_FILL)" buf_cell=$(BLOCK_BUF) tie_cell=$(BLOCK_TIE)

# ---------------------------------------------------------------- floorplan to GDS, in a fresh work folder
$(BLK)/flow.done: $(BLOCK_PLATFORM)/config.mk $(BLOCK_SRC)
	rm -rf $(BLOCK_WORK) $@; mkdir -p $(BLOCK_WORK)
	cd $(BLOCK_WORK) && $(ORFS) synth floorplan place cts route finish > $(BLK)/flow.log 2>&1 \
	  || { tail -40 $(BLK)/flow.log; exit 1; }
	$(PYTHON) block/stage_times.py $(BLOCK_LOGS) > $(BLK)/stage_times.txt
	cat $(BLK)/stage_times.txt
	test -s $(BLOCK_RESULTS)/6_final.gds && test -s $(BLOCK_RESULTS)/6_final.odb && test -s $(BLOCK_RESULTS)/6_final.v
	touch $@

# ---------------------------------------------------------------- per-corner SPEF (OpenRCX, one run each) and netlists
$(BLK)/rcx/%.spef: $(BLK)/flow.done block/rcx.tcl tech/corners.tsv
	mkdir -p $(@D)
	test -n "$(call corner_col,$*,5)" || { echo "no RC rules for corner $* in tech/corners.tsv"; exit 1; }
	cd $(@D) && ODB=$(BLOCK_RESULTS)/6_final.odb RULES=$(call block_rc,$*) SPEF=$@ CORNER=$* \
	  openroad -no_init -no_splash -threads 2 -exit $(TOP)/block/rcx.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

$(BLK)/$(BLOCK_DESIGN).pg.v: $(BLK)/flow.done block/write_netlists.tcl
	cd $(BLK) && ODB=$(BLOCK_RESULTS)/6_final.odb OUT=$(BLK)/$(BLOCK_DESIGN) REMOVE="$(BLOCK_TAP) $(BLOCK_FILL)" \
	  openroad -no_init -no_splash -threads 2 -exit $(TOP)/block/write_netlists.tcl > write_netlists.log 2>&1 \
	  || { tail -20 write_netlists.log; exit 1; }
	test -s $@ && test -s $(BLK)/$(BLOCK_DESIGN).v && test -s $(BLK)/$(BLOCK_DESIGN).all.v

# ---------------------------------------------------------------- checks
# Each check target removes its old report and runs <check>-run. When that stops before its parser wrote
# a verdict (an input missing or not built), the report gets a FAIL line saying so; the target fails.
define block_check
	@rm -f $(REPORTS)/$(1).txt; mkdir -p $(REPORTS)
	@$(MAKE) --no-print-directory $(1)-run || { grep -qE '^$(1): (PASS|FAIL)' $(REPORTS)/$(1).txt 2>/dev/null \
	  || echo "$(1): FAIL (stopped before the check ran: an input is missing or could not be built; see the make output)" >> $(REPORTS)/$(1).txt; exit 1; }
endef

K-sdc:
	$(call block_check,K-sdc)

# Section 8.4's max capacitance per the Liberty: at each corner OpenSTA lists the limit that the block's SDC
# and the corner's Liberty give each driver pin of the source netlist (block/sdc_limits.tcl); block/ksdc.py
# compares each with the Liberty's max_capacitance of that pin.
.PHONY: K-sdc-run
K-sdc-run:
	rm -rf $(BLK)/sdc
	for kl in $(foreach k,$(CORNERS),$(k):$(call block_lib,$(k))); do \
	  k=$${kl%%:*}; lib=$${kl#*:}; d=$(BLK)/sdc/$$k; mkdir -p $$d; \
	  rc=0; ( cd $$d && LIB=$$lib NETLIST=$(TOP)/block/clksel_bank.v DESIGN=$(BLOCK_DESIGN) SDC=$(TOP)/block/clksel_bank.sdc \
	    sta -no_init -no_splash -exit $(TOP)/block/sdc_limits.tcl > limits.log 2>&1 ) || rc=$$?; \
	  echo $$rc > $$d/rc; \
	done
	$(PYTHON) block/ksdc.py $(REPORTS)/K-sdc.txt $(BLOCK_SPEC) block/clksel_bank.sdc block/clksel_bank.v \
	  $(foreach k,$(CORNERS),rc=$(k):$(call block_rc,$(k))) $(foreach k,$(CORNERS),lib=$(k):$(call block_lib,$(k))) \
	  $(foreach k,$(CORNERS),limits=$(k):$(BLK)/sdc/$(k))

K-sta:
	$(call block_check,K-sta)

.PHONY: K-sta-run
K-sta-run: $(BLOCK_SPEF) $(BLK)/$(BLOCK_DESIGN).pg.v block/sta.tcl block/ksta.py block/netlist.py
	rm -rf $(BLK)/sta
	for kl in $(foreach k,$(CORNERS),$(k):$(call block_lib,$(k))); do \
	  k=$${kl%%:*}; lib=$${kl#*:}; d=$(BLK)/sta/$$k; mkdir -p $$d; \
	  printf '%s\n' "Liberty $$lib" "netlist $(BLK)/$(BLOCK_DESIGN).v" "SPEF $(BLK)/rcx/$$k.spef" \
	    "SDC $(TOP)/block/clksel_bank.sdc" > $$d/inputs.txt; \
	  grep '^rcx.tcl: corner' $(BLK)/rcx/$$k.log >> $$d/inputs.txt || true; \
	  rc=0; ( cd $$d && LIB=$$lib NETLIST=$(BLK)/$(BLOCK_DESIGN).v DESIGN=$(BLOCK_DESIGN) SPEF=$(BLK)/rcx/$$k.spef \
	    SDC=$(TOP)/block/clksel_bank.sdc sta -no_init -no_splash -exit $(TOP)/block/sta.tcl > sta.log 2>&1 ) || rc=$$?; \
	  echo $$rc > $$d/rc; \
	done
	$(PYTHON) block/ksta.py $(REPORTS)/K-sta.txt $(BLK)/$(BLOCK_DESIGN).v $(foreach k,$(CORNERS),$(k)=$(BLK)/sta/$(k))

K-block:
	$(call block_check,K-block)

# Each sign-off step records its exit code in <step>.rc; block/kblock.py reads every report and decides.
SIGNOFF := $(BLK)/signoff
step = > $(1).log 2>&1 && echo 0 > $(1).rc || echo $$? > $(1).rc
.PHONY: K-block-run
K-block-run: $(BLK)/flow.done $(BLK)/$(BLOCK_DESIGN).pg.v block/pins.py block/drc_magic.tcl block/extract.tcl \
             block/lvs.tcl block/netlist.py block/kblock.py block/antenna.tcl block/antenna.py block/placement.tcl \
             block/fills.py $(foreach c,$(BLOCK_LVS_CELLS),$(B)/cells/$(c)/$(c).lvs.spice)
	rm -rf $(SIGNOFF); mkdir -p $(SIGNOFF)/extract
	cd $(SIGNOFF) && $(PYTHON) $(TOP)/block/pins.py $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DESIGN).gds \
	  $(BLOCK_DESIGN)_flat.gds $(call step,pins)
	cd $(SIGNOFF) && GDS=$(BLOCK_DESIGN).gds CELL=$(BLOCK_DESIGN) REPORT=drc_hier.txt \
	  $(MAGIC) $(TOP)/block/drc_magic.tcl < /dev/null $(call step,drc_hier)
	cd $(SIGNOFF) && GDS=$(BLOCK_DESIGN)_flat.gds CELL=$(BLOCK_DESIGN) REPORT=drc_flat.txt \
	  $(MAGIC) $(TOP)/block/drc_magic.tcl < /dev/null $(call step,drc_flat)
	cd $(SIGNOFF) && klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
	  -rd input=$(BLOCK_DESIGN).gds -rd top_cell=$(BLOCK_DESIGN) -rd report=klayout.lyrdb \
	  -rd feol=true -rd beol=true -rd offgrid=true -rd thr=2 $(call step,klayout)
	cd $(SIGNOFF)/extract && GDS=../$(BLOCK_DESIGN).gds CELL=$(BLOCK_DESIGN) OUT=$(SIGNOFF)/$(BLOCK_DESIGN).lvs.spice \
	  $(MAGIC) $(TOP)/block/extract.tcl < /dev/null $(call step,../extract)
	cd $(SIGNOFF) && LAYOUT=$(BLOCK_DESIGN).lvs.spice VERILOG=$(BLK)/$(BLOCK_DESIGN).pg.v CELL=$(BLOCK_DESIGN) \
	  SCHEMATICS="$(foreach c,$(BLOCK_LVS_CELLS),$(B)/cells/$(c)/$(c).lvs.spice)" \
	  SETUP=$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl OUT=lvs.out \
	  netgen -batch source $(TOP)/block/lvs.tcl < /dev/null $(call step,lvs)
	cd $(SIGNOFF) && $(PYTHON) $(TOP)/block/netlist.py $(TOP)/block/clksel_bank.v $(BLK)/$(BLOCK_DESIGN).all.v \
	  "$(BLOCK_TAP) $(BLOCK_FILL)" "$(CELLS)" > netlist.txt 2> netlist.log && echo 0 > netlist.rc || echo $$? > netlist.rc
# OpenROAD's antenna check (section 6: 0 violations), read by block/antenna.py: a check_antennas -verbose run
# on the final database, and the flow's own last check after detailed routing (drt_antennas.log, empty when
# clean) with the route log that holds its counts. A copy that fails leaves the file missing: K-block fails.
	cd $(SIGNOFF) && ODB=$(BLOCK_RESULTS)/6_final.odb REPORT=antenna.rpt \
	  openroad -no_init -no_splash -threads 2 -exit $(TOP)/block/antenna.tcl $(call step,antenna)
	cp $(BLOCK_REPORTS)/drt_antennas.log $(SIGNOFF)/flow_antenna.rpt 2>/dev/null || true
	cp $(BLOCK_LOGS)/5_2_route.log $(SIGNOFF)/flow_route.log 2>/dev/null || true
	cd $(SIGNOFF) && ODB=$(BLOCK_RESULTS)/6_final.odb OUT=placement.txt \
	  openroad -no_init -no_splash -threads 2 -exit $(TOP)/block/placement.tcl $(call step,placement)
	cd $(SIGNOFF) && $(PYTHON) $(TOP)/block/fills.py placement.txt "$(BLOCK_FILL)" > fills.txt 2> fills.log \
	  && echo 0 > fills.rc || echo $$? > fills.rc
	printf '%s\n' $(BLOCK_LVS_CELLS) > $(SIGNOFF)/lvs_cells.txt
	$(PYTHON) block/kblock.py $(REPORTS)/K-block.txt $(SIGNOFF) $(BLOCK_DESIGN) $(BLK)/stage_times.txt \
	  $(BLK)/$(BLOCK_DESIGN).pg.v
