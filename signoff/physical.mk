# Physical sign-off checks (abtgate specification, section 6): K-drc-magic, K-drc-klayout, K-xor, K-lef,
# K-lefpin, and the placements the two DRC checks run on (section 2.3). Included by the top Makefile,
# which sets TOP, B, CELLS, MAGIC, PYTHON, PDK_ROOT and FLOW_HOME.
# Each check writes build/reports/<id>.txt and exits non-zero on a miss or when it cannot run.

PHYS_PL     := $(B)/placements
PHYS_RUN    := $(B)/run/phys
PHYS_TAP    := abtgate__tapvpwrvgnd_1
PHYS_NAMES   = $(foreach c,$(CELLS),place_$(call short,$(c))) array_r0mx array_mirror
# the placements the DRC checks judge: those of the cells of CHECK_CELLS, and the two abutment arrays of all
# cells when CHECK_ARRAYS is yes (the top Makefile); placements.txt always holds every placement
PHYS_CHECK_NAMES = $(foreach c,$(call check,$(CELLS)),place_$(call short,$(c))) \
                   $(if $(filter yes,$(CHECK_ARRAYS)),array_r0mx array_mirror)
PHYS_GDS     = $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).gds)
PHYS_JSON    = $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).json)
KLAYOUT     ?= klayout
PHYS_JOBS   ?= $(shell nproc)
PHYS_DECK   := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
PHYS_LYDRC  := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc
# the one line of sky130A.lydrc that switches its front-end rules (the kit ships it false)
PHYS_FEOL_OFF := ^FEOL *= *false\b
PHYS_FEOL_ON  := ^FEOL *= *true\b
PHYS_KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
                $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds

.PHONY: placements K-drc-magic K-drc-klayout K-xor K-lef K-lefpin

# ---------------------------------------------------------------- placements (Magic, then GDS by KLayout)
# each cell between two taps, and two abutment arrays (signoff/drc/placements.tcl); the flattened GDS of
# each is composed from the cells' own GDS (signoff/drc/place_gds.py says why).
placements: $(PHYS_PL)/placements.txt

$(PHYS_PL)/placements.txt: $(PHYS_GDS) $(PHYS_JSON) signoff/drc/placements.tcl signoff/drc/place_gds.py
	rm -rf $(PHYS_PL) && mkdir -p $(PHYS_PL)
	cd $(PHYS_PL) && PLACE_CELLS="$(CELLS)" PLACE_TAP=$(PHYS_TAP) PLACE_CELLDIR=../cells \
	  $(MAGIC) $(TOP)/signoff/drc/placements.tcl </dev/null > placements.log 2>&1 \
	  || { tail -20 placements.log; exit 1; }
	grep -q '^placements.tcl: wrote' $(PHYS_PL)/placements.log || { tail -20 $(PHYS_PL)/placements.log; exit 1; }
	$(PYTHON) signoff/drc/place_gds.py $(PHYS_PL) $(B)/cells

# ---------------------------------------------------------------- K-drc-magic
# one fresh Magic process per placement, loading only that placement (toolchain notes)
K-drc-magic: $(PHYS_PL)/placements.txt
	@$(call check_guard,K-drc-magic,$(PHYS_CHECK_NAMES))
	rm -rf $(PHYS_RUN)/drc-magic && mkdir -p $(PHYS_RUN)/drc-magic $(B)/reports
	cd $(PHYS_PL) && for p in $(PHYS_CHECK_NAMES); do \
	  DRC_CELL=$$p DRC_OUT=$(PHYS_RUN)/drc-magic/$$p.magic.txt $(MAGIC) $(TOP)/signoff/drc/magic_drc.tcl \
	    </dev/null > $(PHYS_RUN)/drc-magic/$$p.magic.log 2>&1 \
	    || { echo "magic exit status $$?" >> $(PHYS_RUN)/drc-magic/$$p.magic.log; rm -f $(PHYS_RUN)/drc-magic/$$p.magic.txt; }; \
	done
	$(PYTHON) signoff/drc/drc_report.py magic $(PHYS_PL) $(B)/cells $(PHYS_RUN)/drc-magic $(B)/reports/K-drc-magic.txt \
	  "$(strip $(PHYS_CHECK_NAMES))"

# ---------------------------------------------------------------- K-drc-klayout
# two kit decks on every placement, one KLayout process per placement and deck (PHYS_JOBS at a time,
# signoff/drc/klayout_deck.sh), outputs in
# build/run/phys/drc-klayout/{mr,lydrc}/<placement>.{lyrdb,klayout.log}:
#   1. sky130A_mr.drc with its front-end, back-end and off-grid groups switched on (-rd switches);
#   2. sky130A.lydrc, which has no run-time switch and ships with `FEOL = false`: it runs from a copy
#      made here under build/ (never committed) with that line set to true. The copy is refused unless
#      the line is found exactly once in the kit's file. This deck takes the layout's top cell.
K-drc-klayout: $(PHYS_PL)/placements.txt
	@$(call check_guard,K-drc-klayout,$(PHYS_CHECK_NAMES))
	rm -rf $(PHYS_RUN)/drc-klayout $(B)/reports/K-drc-klayout.txt
	mkdir -p $(PHYS_RUN)/drc-klayout/mr $(PHYS_RUN)/drc-klayout/lydrc $(B)/reports
	for f in $(PHYS_DECK) $(PHYS_LYDRC); do test -f $$f || { echo "K-drc-klayout: missing $$f"; exit 1; }; done
	n=$$(grep -c '$(PHYS_FEOL_OFF)' $(PHYS_LYDRC) || true); [ "$$n" = 1 ] || { \
	  echo "K-drc-klayout: cannot switch the front-end rules of $(PHYS_LYDRC) on: the line" \
	       "'$(PHYS_FEOL_OFF)' is there $$n times, not once"; exit 1; }
	sed 's/$(PHYS_FEOL_OFF)/FEOL = true/' $(PHYS_LYDRC) > $(PHYS_RUN)/drc-klayout/sky130A_feol.lydrc
	n=$$(grep -c '$(PHYS_FEOL_ON)' $(PHYS_RUN)/drc-klayout/sky130A_feol.lydrc || true); [ "$$n" = 1 ] || { \
	  echo "K-drc-klayout: the copy of sky130A.lydrc has 'FEOL = true' $$n times, not once"; exit 1; }
	for p in $(PHYS_CHECK_NAMES); do echo mr $$p; echo lydrc $$p; done | \
	  KLAYOUT=$(KLAYOUT) PHYS_PL=$(PHYS_PL) PHYS_RUN_KL=$(PHYS_RUN)/drc-klayout PHYS_DECK=$(PHYS_DECK) \
	  xargs -P $(PHYS_JOBS) -n 2 signoff/drc/klayout_deck.sh
	$(PYTHON) signoff/drc/drc_report.py klayout $(PHYS_PL) $(B)/cells $(PHYS_RUN)/drc-klayout $(B)/reports/K-drc-klayout.txt \
	  "$(strip $(PHYS_CHECK_NAMES))"

# ---------------------------------------------------------------- K-xor
K-xor: $(PHYS_GDS)
	@$(call check_guard,K-xor,$(call check,$(CELLS)))
	mkdir -p $(B)/reports
	$(PYTHON) signoff/xor/kxor.py $(B)/reports/K-xor.txt \
	  $(foreach c,$(call check,$(CELLS)),$(B)/cells/$(c)/$(c).gds) -- $(PHYS_KIT_GDS)

# ---------------------------------------------------------------- K-lef, K-lefpin
# the regenerated LEF is written with the GDS by the cell rule of the top Makefile
K-lef: $(PHYS_GDS)
	@$(call check_guard,K-lef,$(call check,$(CELLS)))
	mkdir -p $(B)/reports
	$(PYTHON) signoff/lef/klef.py $(B)/reports/K-lef.txt $(TOP) $(B)/cells $(call check,$(CELLS))

K-lefpin: $(PHYS_GDS)
	@$(call check_guard,K-lefpin,$(call check,$(CELLS)))
	mkdir -p $(B)/reports
	$(PYTHON) signoff/lef/klefpin.py $(B)/reports/K-lefpin.txt $(TOP) $(B)/cells $(call check,$(CELLS))
