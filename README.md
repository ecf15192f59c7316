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
| `abtgate__tapvpwrvgnd_1` | p+ tap to VGND, n+ tap to VPWR | 1 | built |
| `abtgate__fill_1` | rails, wells and implants only | 1 | built |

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
report is parsed). `make check` runs them through the tests in `tests/`, in the specification's order.

| target | what it runs |
|---|---|
| `K-build` | regenerates every cell from its recipe into a fresh folder and reads back each view |
| `K-drc-magic` | Magic DRC, style `drc(full)`, on each cell between two tap cells and on an abutment array in R0 and MX rows |
| `K-drc-klayout` | the kit's `sky130A_mr.drc` with front-end, back-end and off-grid groups, and `sky130A.lydrc` from a run-time copy with its front-end rules on (transistor width, difftap.2 and difftap.2b), same placements |
| `K-lvs` | netgen with the kit's set-up, extracted layout against the schematic; property errors fail; pin order compared |
| `K-sim` | ngspice on the extracted netlist, every input combination and single-input transition at tt and ss, against the Verilog model |
| `K-dc` | tap and fill: DC rail-to-rail current |
| `K-lef`, `K-lefpin` | committed LEF equals the regenerated one; every LEF pin shape lies on a labelled shape of its net |
| `K-lib`, `K-verilog` | committed Liberty against a regenerated one; Verilog specify delays taken from the Liberty |
| `K-arc`, `K-scap` | separate benches: one arc per cell at a table point; S capacitance by charge measurement |
| `K-xor` | KLayout XOR of diff, tap, poly, li1 and met1 against every cell of sky130_fd_sc_hd and the high-speed library's GDS |
| `K-block`, `K-sta`, `K-sdc` | the routed block: merged-GDS DRC and LVS; OpenSTA at tt and ss; SDC, derates, limits and corner–RC pairs against section 8 |
| `K-unmet` | prints the list of unmet figures (section 10) |

## Figures

From `reports/figures.md`, written by `make figures` in the CI run of commit 444f8a7 (tt; both cells
Magic-extracted with parasitic capacitance and measured by the same benches; the kit cell
`sky130_fd_sc_hd__mux2_1` is extracted from the kit's GDS at run time):

| figure | abtgate__mux2i_1 | sky130_fd_sc_hd__mux2_1 | ratio | |
|---|---|---|---|---|
| S capacitance (G-scap, section 7.1) | 4.583 fF | 4.119 fF | 1.113 | not met |
| S-toggle energy (G-sE, section 7.2) | 10.786 fJ | 8.531 fJ | 1.264 | not met |
| area | 14.39 µm² (9 sites) | 11.26 µm² | 1.277 | |
| I0 → output delay, 0.1 ns slew, 0.005 pF | 116.8 ps | 296.0 ps | 0.395 | |
| S → output delay, same point | 193.7 ps | 356.6 ps | 0.543 | |

Both goal figures are missed and stay on the list of unmet figures. The kit cell's PMOS are
`pfet_01v8_hvt`; ours are `pfet_01v8`, which is also why our cell is faster and leaks more.

`reports/benchmark.md`: `.ci/run` took 877 s with the process pinned to 2 cores (`taskset -c 0,1`,
commit 444f8a7; `nproc` 2), and 783 s and 880 s on all 8 cores (commits efa739c, 49aa039); it lists the slowest test
steps, the block flow's stage times and the characterisation times.
