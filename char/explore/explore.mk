# The select study (docs/select-structure.md, reports/select-study.md). Not a check: `make check` does not
# run it; `make select-study` is run when the select structure changes, and its report is committed
# with the run that made it named in it.
#   make select-study   schematic variants (char/explore/schematics.py) and layout variants
#                       (char/explore/layout_variants.tsv, built by char/explore/build_variants.py),
#                       measured by the project's benches beside sky130_fd_sc_hd__mux2_1; the chosen
#                       cell's S capacitance broken down; reports/select-study.md
EXPLORE := char/explore

.PHONY: select-study
select-study: $(B)/cells/abtgate__mux2i_1/abtgate__mux2i_1.gds
	$(PYTHON) $(EXPLORE)/study.py schematic
	$(PYTHON) $(EXPLORE)/build_variants.py
	$(PYTHON) $(EXPLORE)/study.py layout $$(cat $(B)/explore/lay/specs.txt)
	$(PYTHON) $(EXPLORE)/study.py breakdown $(B)/explore/lay/n036
	$(PYTHON) $(EXPLORE)/study.py report
