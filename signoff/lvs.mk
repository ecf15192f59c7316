# K-lvs (abtgate specification, section 6): netgen LVS of each cell with the kit's set-up, Magic's
# extracted netlist (build/cells/<cell>/<cell>.lvs.spice) of each cell of CHECK_CELLS against the schematic written as source
# (cells/<short>/<cell>.spice); pins must match by name and by order. A cell with no devices (tap,
# fill) is compared by the nets of its ports and bodies: Magic's .ext of the same extraction
# (build/cells/<cell>/<cell>.ext) against the schematic's `*.net` lines, reading the resistance classes
# of Magic's tech file. Driver: signoff/lvs/k_lvs.py.
LVS_SETUP      := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
LVS_MAGIC_TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
LVS_RUN        := $(B)/run/lvs
LVS_REPORT     := $(B)/reports/K-lvs.txt
LVS_SCHEMATICS := $(foreach c,$(CELLS),cells/$(call short,$(c))/$(c).spice)
LVS_SCRIPTS    := signoff/lvs/k_lvs.py signoff/lvs/netgen_report.py signoff/lvs/spice_netlist.py \
                  signoff/lvs/body_nets.py

# The schematics are prerequisites (a missing one is reported by the driver, not by make). The
# extracted netlists come from the cell views: they are brought up to date by a sub-make whose
# failure is recorded in the report, so the report is always rewritten, never left stale.
.PHONY: K-lvs
K-lvs: $(wildcard $(LVS_SCHEMATICS)) $(LVS_SCRIPTS)
	rm -f $(LVS_REPORT)
	@$(call check_guard,K-lvs,$(call check,$(CELLS)))
	mkdir -p $(B)/reports $(LVS_RUN)
	rc=0; $(MAKE) --no-print-directory $(CELL_VIEWS) > $(LVS_RUN)/views.log 2>&1 || rc=$$?; \
	$(PYTHON) signoff/lvs/k_lvs.py --cells "$(call check,$(CELLS))" --top $(TOP) --build $(B) --setup $(LVS_SETUP) \
	  --magic-tech $(LVS_MAGIC_TECH) --run $(LVS_RUN) --report $(LVS_REPORT) --views-rc $$rc --views-log $(LVS_RUN)/views.log
