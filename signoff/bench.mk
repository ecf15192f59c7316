# Independent benches (abtgate specification, section 6: K-sim, K-dc, K-scap, K-arc, K-hiz) and the figures of
# sections 5.3, 7.1, 7.2 beside the kit's mux2_1, mux2i_1 and einvp_1. Included by the top Makefile. Each check writes
# build/reports/<id>.txt and exits non-zero on a miss (signoff/bench/*.py). The benches read the
# extracted netlists and JSON of `make cells`, the committed Liberty (lib/) and the committed Verilog
# models (cells/<short>/<cell>.v); none of them reads or imports the characteriser (char/).
BENCH        := $(TOP)/signoff/bench
BENCH_VIEWS   = $(foreach c,$(1),$(B)/cells/$(c)/$(c).gds $(B)/cells/$(c)/$(c).json)
export BENCH_JOBS ?= 2

.PHONY: K-sim K-dc K-scap K-arc K-hiz K-entries figures bench
bench: K-sim K-dc K-scap K-arc K-hiz K-entries

# each check judges the cells of its list that CHECK_CELLS names (the top Makefile): the benches read
# LOGIC_CELLS and ROW_CELLS, narrowed here for the check's own recipe; the views it reads are still made for
# the full lists. A list left empty fails the bench (benchlib.env_list). `figures` is no check: all its cells.
K-sim K-scap K-arc K-hiz: export LOGIC_CELLS := $(call check,$(LOGIC_CELLS))
K-dc: export ROW_CELLS := $(call check,$(ROW_CELLS))

K-sim: $(call BENCH_VIEWS,$(LOGIC_CELLS))
	@$(call check_guard,K-sim,$(LOGIC_CELLS))
	$(PYTHON) $(BENCH)/ksim.py

K-dc: $(call BENCH_VIEWS,$(ROW_CELLS))
	@$(call check_guard,K-dc,$(ROW_CELLS))
	$(PYTHON) $(BENCH)/kdc.py

K-scap: $(call BENCH_VIEWS,$(LOGIC_CELLS))
	@$(call check_guard,K-scap,$(LOGIC_CELLS))
	$(PYTHON) $(BENCH)/kscap.py

K-arc: $(call BENCH_VIEWS,$(LOGIC_CELLS))
	@$(call check_guard,K-arc,$(LOGIC_CELLS))
	$(PYTHON) $(BENCH)/karc.py

# tri-state cells of LOGIC_CELLS (JSON three_state): enable off, output forced through 10 kOhm to each rail
K-hiz: $(call BENCH_VIEWS,$(LOGIC_CELLS))
	@$(call check_guard,K-hiz,$(LOGIC_CELLS))
	$(PYTHON) $(BENCH)/khiz.py

# writes reports/figures.md (committed), build/reports/figures.tsv (read by signoff/unmet.py) and
# build/reports/figures-reported.tsv (the TE capacitance of each tri-state inverter beside the kit's einvp_1)
figures: $(call BENCH_VIEWS,$(LOGIC_CELLS))
	$(PYTHON) $(BENCH)/figures.py

# K-entries: every Liberty entry type of section 5.2 at one table point (signoff/bench/kentries.py). It judges
# the logic cells and the row cells of CHECK_CELLS: conb_1's tie outputs (function, max_capacitance), and the
# tap and fill cells, which have no signal pin (the report says so). Results are kept by request in
# build/kentries/<corner>.json, so a Liberty changed only in its values is judged without a new simulation.
K-entries: export LOGIC_CELLS := $(call check,$(LOGIC_CELLS))
K-entries: export ROW_CELLS := $(call check,$(ROW_CELLS))
K-entries: $(call BENCH_VIEWS,$(LOGIC_CELLS) $(ROW_CELLS))
	@$(call check_guard,K-entries,$(LOGIC_CELLS) $(ROW_CELLS))
	$(PYTHON) $(BENCH)/kentries.py
