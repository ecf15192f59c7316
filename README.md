# abtgate

abtgate is a standard-cell library for SKY130 (sky130A): transmission-gate and tri-state multiplexers
for clock paths, with the inverter, buffer, tie, tap and fill cells a row needs. Its select pin is
often driven by a clock, so select (S) capacitance and S-toggle energy are what it minimises. The
whole requirement is the abtgate specification (`../shared/specification.md`, cited by section).

Every layout is drawn by a generator written in Magic Tcl (Magic 8.3, sky130A tech file, batch mode)
that calls Magic's sky130 device generators for `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8`, places the devices in the project's row template, wires li1 and met1,
labels pins and writes LEF. Liberty comes from the project's own ngspice runs on the Magic-extracted
netlists with parasitic capacitance. No kit cell is copied or renamed; only the process kit under
`$PDK_ROOT` is used.

## The two commands

```
make          # builds the library: layout, GDS, LEF, extracted netlists, Liberty (tt, ss), Verilog
make check    # runs every sign-off check and the planted faults, then prints the list of unmet figures
```

`bash .ci/run` installs what the checks use (Debian and PyPI packages), checks that the EDA tools
of the machine image are there, and runs `make check`. `make update-views` copies the regenerated
LEF, Liberty and Verilog views over the committed ones (committed views are generated, never edited).

## This release

| cell | function | sites | status |
|---|---|---|---|
| `abtgate__mux2i_1` | Y = !(S ? I1 : I0), CMOS transmission gates and an output inverter | 7 | built |
| `abtgate__mux2_1` | X = S ? I1 : I0, CMOS transmission gates and two output inverters | 9 | built |
| `abtgate__buf_1` | X = A | 5 | built |
| `abtgate__inv_1` | Y = !A | 3 | built |
| `abtgate__einvp_1` | Z = TE ? !A : high-Z; an enable inverter sharing the stack's rail contacts | 5 | built |
| `abtgate__conb_1` | HI = 1, LO = 0: each driven by a device whose gate a diode holds at the other rail | 3 | built |
| `abtgate__tapvpwrvgnd_1` | p+ tap to VGND, n+ tap to VPWR; pins VPWR and VGND | 1 | built |
| `abtgate__fill_1`, `fill_2`, `fill_4`, `fill_8` | rails, wells and implants only | 1, 2, 4, 8 | built |

Every other cell of section 4 is on the list of unmet figures, which `make check` prints last.

The two multiplexers share one select structure (`gen/tgmux.tcl`, `docs/select-structure.md`): the
select inverter in the inner rows of its own column, the switches in the outer rows with the data on
the outside, S and SB side by side only along the select inverter's own drain join, 0.36 µm NMOS (`sky130_fd_pr__special_nfet_01v8`, section 2.5).
`make select-study` measures the variants that led to it (`reports/select-study.md`).

## Layout of the repository

| folder | what |
|---|---|
| `tech/` | the SITE and well layers of the technology LEF (`abtgate_site.lef`, `techlef.tcl`), the corners of section 3 (`corners.tsv`) |
| `gen/` | the generator: `row.tcl` (row template, device placement via Magic's generators, wiring and pin procedures), `tgmux.tcl` (the TG multiplexers' select structure), `build_cell.tcl`, `implants.py` (implant bands into the GDS), `extract_cell.tcl`, `info.tcl` |
| `cells/<name>/` | per cell: the recipe (`<cell>.tcl`, procedures `info`, `_defaults`, `_check`, `_draw`), the schematic written as source (`<cell>.spice`), and the generated, committed LEF and Verilog model |
| `char/` | ngspice characterisation and the Liberty writer; `char/explore/` the select study (`make select-study`) |
| `lib/` | committed Liberty, one file per corner |
| `signoff/` | the checks: DRC, LVS, XOR, LEF, benches, the list of unmet figures (`unmet.py`, `status.tsv`) |
| `block/` | the routed block: gate-level netlist, SDC, the run-time adaptation of the sky130hs platform |
| `tests/` | pytest tests; `tests/cases/<check>/pass` and `fail` hold the inputs and planted-fault patches |
| `docs/` | `row-template.md` (section 2.2), `select-structure.md` (the multiplexers' select structure), `sc-devices.md` (Magic's standard-cell FETs, measured), `interfaces.md` (file names shared by the parts), `klayout-drc.md` (the kit's two KLayout decks as K-drc-klayout runs them) |

## The checks (section 6)

Each is a make target that writes `build/reports/<id>.txt` and exits non-zero on a miss, on a
missing input or on a report it cannot parse (Magic, KLayout and netgen exit 0 on failure, so every
report is parsed). Each judges the cells of `CHECK_CELLS` (every cell unless a step of `make check`
names its own). `make check` runs them through the tests in `tests/`, in the order below.

| target | what it runs |
|---|---|
| `K-build` | regenerates every cell from its recipe into a fresh folder and reads back each view |
| `K-drc-magic` | Magic DRC, style `drc(full)`, on each cell between two tap cells and on an abutment array in R0 and MX rows |
| `K-drc-klayout` | the kit's `sky130A_mr.drc` with front-end, back-end and off-grid groups, and `sky130A.lydrc` from a run-time copy with its front-end rules on (transistor width, difftap.2 and difftap.2b), same placements |
| `K-lvs` | netgen with the kit's set-up, extracted layout against the schematic; property errors fail; pin order compared |
| `K-sim` | ngspice on the extracted netlist, every input combination and single-input transition at tt and ss, against the Verilog model |
| `K-dc` | tie outputs of conb_1 under a 10 µA load (HI ≥ VDD − 0.05 V, LO ≤ 0.05 V); tap and fill: DC rail-to-rail current |
| `K-hiz` | einvp_1 with TE off: Z held through 10 kΩ to each rail while A toggles; leakage, DC deviation (≤ 18 mV) and transient disturbance (≤ 0.18 V) at tt and ss |
| `K-lef`, `K-lefpin` | committed LEF equals the regenerated one; every LEF pin shape lies on a labelled shape of its net |
| `K-lib`, `K-verilog` | committed Liberty against a regenerated one; Verilog specify delays taken from the Liberty |
| `K-arc`, `K-scap` | separate benches: one arc per cell at a table point; select capacitance (S of the muxes, TE of einvp_1) by charge measurement |
| `K-entries` | separate bench: every Liberty entry type of section 5.2 of each logic cell and conb_1 at one table point (index_1[2], index_2[3]: every output energy of the library is several fJ there), both corners: pin and Z-state capacitance, every timing group's tables (the largest over its sensitising states) and the group set against the function, three_state_enable/disable, output and input-pin internal power, leakage per state, max_capacitance, function and three_state at DC, the order of each rise/fall pair; tap and fill stated to have no signal pin (`signoff/bench/kentries.py`, `tests/test_52_entries.py`) |
| `K-xor` | KLayout XOR of diff, tap, poly, li1 and met1 against every cell of sky130_fd_sc_hd and the high-speed library's GDS |
| `K-block`, `K-sta`, `K-sdc` | the routed block (every row cell; two einvp_1 on one tri-state net; conb_1 tying used inputs; fills widest first): merged-GDS DRC and LVS, OpenROAD's antenna check; OpenSTA at tt and ss (every pin's slew, fanout and capacitance; the tie cell's loads against the Liberty); SDC, derates, limits (the max capacitance applied to each driver pin against the Liberty's) and corner–RC pairs against section 8 |
| `K-unmet` | prints the list of unmet figures (section 10) |

### The order of the run (section 6)

`make check` (and so `.ci/run`) runs the checks in three steps, defined in the top `Makefile`
(`STEP1_CELLS`, `STEP2_CELLS`, `STEP3_CELLS`, `ARRAYS_STEP`; `STEP1_TESTS` and `STEP3_TESTS` are every
test file) and run by `signoff/steps.sh`. Each step is one pytest process with its own report
`build/reports/pytest-step<n>.xml`, given `CHECK_CELLS` (the step's cells), `ABT_STEP=<n>` and
`CHECK_ARRAYS` (`yes` in step 3 alone). Each check target judges only the cells of its list that
`CHECK_CELLS` names (`$(call check,...)` in the `Makefile` and its fragments; outside `make check`,
`CHECK_CELLS` is every cell); the views it reads are still built for every cell (`make cells`,
`make lib` characterises every cell, `build/placements/placements.txt` holds every placement). A check
left with no cell to judge fails. `tests/conftest.py` keeps each step's tests and deselects the others
(none is skipped):

- the tests of the routed block (`BLOCK_TESTS`: `test_20_block`, `test_21_sta`, `test_22_sdc`) run in
  step 1, whatever row cells their cases name;
- a test whose name or parameters name a cell (`mux2i_1` or `abtgate__mux2i_1`; a parameter that is a
  case file of `tests/cases/` naming the cell's full name in its text), or that is marked `cells(...)`,
  runs in that cell's step; one naming cells of two steps fails collection;
- a test marked `each_step` (a check on the real build that judges every cell) runs in steps 1 and 3,
  each time judging that step's cells, its expectations taken from `CHECK_CELLS`;
- a test marked `arrays` (it needs the abutment arrays of all cells) runs in step 3;
- every other test runs in step 1.

`tests/test_03_order.py` collects the suite as steps 1 and 3 and plainly, and checks that the two steps
together keep every test, that no test naming a step-3 cell is in step 1 and none naming a central cell
in step 3. A step with a miss ends the run there, and the run prints which later steps did not run and
why. The list of unmet figures (`signoff/unmet.py`, K-unmet) and the closing line
`tests: N passed, N failed` (`signoff/tally.py`, counted over the reports of the steps that ran) are
printed after the steps on every run.

| step | cells | checks |
|---|---|---|
| 1 | the central cells mux2i_1, mux2_1 and, for row cells, the routed block | on mux2i_1 and mux2_1: K-build, K-drc-magic and K-drc-klayout (each cell between two taps), K-xor, K-lef, K-lefpin, K-lvs, K-sim, K-lib (the two cells' entries, with the library's own entries: header, units, operating conditions, templates; OpenSTA and OpenROAD read each file), K-verilog, K-arc, K-scap, K-entries, the row template (`test_01_template`); their planted faults and limit cases on these cells (P-space, P-lefpin, P-wl, P-ports, P-swap-io, P-cut-sb, P-libdelay, ...); K-block, K-sta, K-sdc (`test_20_block`, `test_21_sta`, `test_22_sdc`); the figures (`make figures`, which measures einvp_1 beside the kit's einvp_1 too: it is no check of `CHECK_CELLS`); the tests that name no cell: removed or garbled inputs, the report readers, the select page, the unmet list, the order of the run |
| 2 | sequential cells with their Liberty arcs | none: the library has no sequential cell, and the run prints `step 2, sequential cells with their Liberty arcs: no members in this library (specification, section 6)` |
| 3 | buf_1, inv_1, einvp_1, conb_1, tapvpwrvgnd_1, fill_1, fill_2, fill_4, fill_8, and the abutment arrays of all cells | the same real-build checks on these cells (K-build, K-drc-magic and K-drc-klayout with the arrays `array_r0mx` and `array_mirror` of section 2.3, K-xor, K-lef, K-lefpin, K-lvs, K-sim, K-lib, K-verilog, K-arc, K-scap on einvp_1's TE, K-entries (with conb_1's tie outputs; tap and fill have no signal pin), the row template); K-dc (tie, tap and fill cells) and K-hiz (einvp_1); the planted faults and limit cases on these cells (P-wl, P-ports, P-contact, P-lefpin, P-libdelay, ...) |

The abutment arrays hold every cell, so they are judged in step 3, the step that brings the more
cells; a miss of buf_1 there ends the run in step 3, after the central cells passed. A cell added to
`CELLS` is put into one of the steps (`tests/test_03_order.py` fails otherwise).

## Figures

From `reports/figures.md`, written by `make figures` in the CI run of commit e2c074c for the mux cells
and at commit 15b8172 (same mux figures) with einvp_1 added (tt; every cell
Magic-extracted with parasitic capacitance and measured by the same benches in the same runs; the kit
cells are extracted from the kit's GDS at run time). G-scap and G-sE (sections 7.1, 7.2) are judged
against `sky130_fd_sc_hd__mux2_1` for both cells:

| figure | abtgate__mux2i_1 | abtgate__mux2_1 | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hd__mux2i_1 |
|---|---|---|---|---|
| S capacitance (G-scap) | 3.118 fF (0.757 of mux2_1: met) | 3.122 fF (0.758: met) | 4.119 fF | 4.958 fF |
| S-toggle energy (G-sE) | 7.303 fJ (0.856 of mux2_1: met) | 7.281 fJ (0.853: met) | 8.531 fJ | 13.704 fJ |
| area | 11.19 µm² (7 sites) | 14.39 µm² (9 sites) | 11.26 µm² | 10.01 µm² |
| data → output delay, largest edge, 0.1 ns slew, 0.005 pF | 108.5 ps | 167.1 ps | 301.9 ps | 157.8 ps |
| S → output delay, same point | 166.6 ps | 224.3 ps | 356.6 ps | 217.3 ps |

The design target of the mux2i_1 redraw (S capacitance at most 0.80 and S-toggle energy at most 0.90 of
the kit's mux2_1, both delays below it, at most 8 sites) is reached on every term (`reports/figures.md`).
The kit cells' PMOS are `pfet_01v8_hvt`; ours are `pfet_01v8`, which is also why our cells are faster
and leak more. Where the select capacitance goes, and the variants that were measured before this
structure was chosen, are in `reports/select-study.md` (`make select-study`, commit 14b7006).

abtgate__einvp_1 beside `sky130_fd_sc_hd__einvp_1` (same benches, `reports/figures.md`, commit 15b8172):
TE capacitance 2.603 fF against 2.820 fF (0.923; R-einvp-te-cap, a reported figure: met), TE-toggle
energy with A held 7.561 fJ against 8.927 fJ (0.847), A → Z 134.4 ps against 155.1 ps, TE → Z (enable)
161.0 ps against 187.4 ps, area 7.99 µm² (5 sites) against 6.26 µm² (1.277).

`reports/benchmark.md`: `.ci/run` took 3049 s (50.8 min) with the process pinned to 2 cores
(`taskset -c 0,1`, commit ed17c25; `nproc` 2), nothing else running on the machine, 815 tests in the
three steps of section 6; it lists the slowest test steps, the block flow's stage times and the
characterisation times. Earlier runs: ab371e5, 2667 s (545 tests, a second clone on the other six cores);
e2c074c, 2589 s (309 tests).
