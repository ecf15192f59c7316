# Figures: abtgate mux cells and tri-state inverters beside the kit cells (tt)

run: `make figures`, uncommitted (tree dirty, HEAD e0b6975). Written by signoff/bench/figures.py (specification, sections 5.3, 7.1, 7.2). Corner tt: models `sky130.lib.spice` section tt, 25 C, VDD 1.8 V. Every cell is a Magic-extracted layout with parasitic C, measured by the same benches in the same ngspice runs: ours from build/cells/<cell>/<cell>.pex.spice; the kit cells extracted at run time from the kit's GDS (sky130_fd_sc_hd__mux2_1: 12 devices, 57 capacitors; sky130_fd_sc_hd__mux2i_1: 10 devices, 71 capacitors; sky130_fd_sc_hd__einvp_1: 6 devices, 36 capacitors).

Benches: S capacitance by the K-scap charge bench (100 ps ramps of S, data held at 00/01/10/11, C = |Q|/VDD, largest over states and edges); S-toggle energy (section 7.2): S rises then falls with data both 0 and both 1, energy from the cell's VPWR+VPB source, the larger state; delays 50 %-50 % at input slew 0.1 ns (20-80 %) and 0.005 pF, largest over the edges. The kit's A0, A1, S stand for I0, I1, S; sky130_fd_sc_hd__mux2_1 does not invert, sky130_fd_sc_hd__mux2i_1 does. G-scap and G-sE are judged against sky130_fd_sc_hd__mux2_1 for every mux cell: met when ours <= kit.

## abtgate__mux2i_1 beside sky130_fd_sc_hd__mux2i_1 (same function)

| figure | abtgate__mux2i_1 | sky130_fd_sc_hd__mux2i_1 | ratio | verdict |
|---|---|---|---|---|
| S capacitance (rise / fall) | 3.118 fF (3.118 / 3.118) | 4.958 fF (4.958 / 4.949) | 0.629 | reported |
| S-toggle energy (data both 0 / both 1) | 7.303 fJ (7.132 / 7.303) | 13.704 fJ (13.565 / 13.704) | 0.533 | reported |
| area (width x height) | 11.189 um2 (3.36 x 3.33, 7 sites) | 10.010 um2 (3.68 x 2.72) | 1.118 | reported |
| delay I0->out, I1->out (data), largest of 4 edges | 108.5 ps | 157.8 ps | 0.688 | reported |
| delay S->out, largest of 4 edges | 166.6 ps | 217.3 ps | 0.767 | reported |

## abtgate__mux2i_1 beside sky130_fd_sc_hd__mux2_1 (the reference of G-scap and G-sE)

| figure | abtgate__mux2i_1 | sky130_fd_sc_hd__mux2_1 | ratio | verdict |
|---|---|---|---|---|
| G-scap (7.1): S capacitance (rise / fall) | 3.118 fF (3.118 / 3.118) | 4.119 fF (4.119 / 4.112) | 0.757 | met |
| G-sE (7.2): S-toggle energy (data both 0 / both 1) | 7.303 fJ (7.132 / 7.303) | 8.531 fJ (8.458 / 8.531) | 0.856 | met |
| area (width x height) | 11.189 um2 (3.36 x 3.33, 7 sites) | 11.261 um2 (4.14 x 2.72) | 0.994 | reported |
| delay I0->out, I1->out (data), largest of 4 edges | 108.5 ps | 301.9 ps | 0.359 | reported |
| delay S->out, largest of 4 edges | 166.6 ps | 356.6 ps | 0.467 | reported |

## abtgate__mux2_1 beside sky130_fd_sc_hd__mux2_1 (same function, the reference of G-scap and G-sE)

| figure | abtgate__mux2_1 | sky130_fd_sc_hd__mux2_1 | ratio | verdict |
|---|---|---|---|---|
| G-scap (7.1): S capacitance (rise / fall) | 3.122 fF (3.122 / 3.121) | 4.119 fF (4.119 / 4.112) | 0.758 | met |
| G-sE (7.2): S-toggle energy (data both 0 / both 1) | 7.281 fJ (7.119 / 7.281) | 8.531 fJ (8.458 / 8.531) | 0.853 | met |
| area (width x height) | 14.386 um2 (4.32 x 3.33, 9 sites) | 11.261 um2 (4.14 x 2.72) | 1.277 | reported |
| delay I0->out, I1->out (data), largest of 4 edges | 167.1 ps | 301.9 ps | 0.553 | reported |
| delay S->out, largest of 4 edges | 224.3 ps | 356.6 ps | 0.629 | reported |

## Delay edges

Each input edge: output edge, delay, 20-80 % slew; ours, then the kit cells.

- I0 rise, S=0 I1=0: abtgate__mux2i_1 fall 105.8 ps / 47.2 ps; mux2i_1 fall 87.4 ps / 60.7 ps; mux2_1 rise 166.6 ps / 73.5 ps
- I0 fall, S=0 I1=0: abtgate__mux2i_1 rise 108.2 ps / 55.4 ps; mux2i_1 rise 154.4 ps / 179.5 ps; mux2_1 fall 296.0 ps / 75.4 ps
- I1 rise, S=1 I0=0: abtgate__mux2i_1 fall 108.5 ps / 46.4 ps; mux2i_1 fall 90.8 ps / 62.7 ps; mux2_1 rise 169.0 ps / 73.6 ps
- I1 fall, S=1 I0=0: abtgate__mux2i_1 rise 105.0 ps / 55.6 ps; mux2i_1 rise 157.8 ps / 199.3 ps; mux2_1 fall 301.9 ps / 75.6 ps
- S rise, I0=0 I1=1: abtgate__mux2i_1 fall 139.8 ps / 42.5 ps; mux2i_1 fall 88.7 ps / 60.9 ps; mux2_1 rise 170.2 ps / 73.6 ps
- S fall, I0=0 I1=1: abtgate__mux2i_1 rise 166.6 ps / 54.8 ps; mux2i_1 rise 203.9 ps / 169.7 ps; mux2_1 fall 356.6 ps / 70.8 ps
- S rise, I0=1 I1=0: abtgate__mux2i_1 rise 108.3 ps / 54.5 ps; mux2i_1 rise 217.3 ps / 169.4 ps; mux2_1 fall 350.3 ps / 70.9 ps
- S fall, I0=1 I1=0: abtgate__mux2i_1 fall 150.5 ps / 42.1 ps; mux2i_1 fall 156.5 ps / 58.0 ps; mux2_1 rise 253.9 ps / 73.7 ps

- I0 rise, S=0 I1=0: abtgate__mux2_1 rise 148.1 ps / 55.0 ps; mux2_1 rise 166.6 ps / 73.5 ps
- I0 fall, S=0 I1=0: abtgate__mux2_1 fall 167.1 ps / 40.2 ps; mux2_1 fall 296.0 ps / 75.4 ps
- I1 rise, S=1 I0=0: abtgate__mux2_1 rise 150.5 ps / 55.0 ps; mux2_1 rise 169.0 ps / 73.6 ps
- I1 fall, S=1 I0=0: abtgate__mux2_1 fall 164.4 ps / 40.2 ps; mux2_1 fall 301.9 ps / 75.6 ps
- S rise, I0=0 I1=1: abtgate__mux2_1 rise 179.0 ps / 54.8 ps; mux2_1 rise 170.2 ps / 73.6 ps
- S fall, I0=0 I1=1: abtgate__mux2_1 fall 224.3 ps / 40.2 ps; mux2_1 fall 356.6 ps / 70.8 ps
- S rise, I0=1 I1=0: abtgate__mux2_1 fall 163.9 ps / 40.2 ps; mux2_1 fall 350.3 ps / 70.9 ps
- S fall, I0=1 I1=0: abtgate__mux2_1 rise 183.8 ps / 54.8 ps; mux2_1 rise 253.9 ps / 73.7 ps

## Design target of the abtgate__mux2i_1 redraw

A project decision (signoff/bench/figures.py), reported here and never judged as a gate: it changes no verdict and no exit status.

| term | value | limit | |
|---|---|---|---|
| S capacitance / sky130_fd_sc_hd__mux2_1's | 0.757 (3.118 fF against 4.119 fF) | at most 0.80 | reached |
| S-toggle energy / sky130_fd_sc_hd__mux2_1's | 0.856 (7.303 fJ against 8.531 fJ) | at most 0.90 | reached |
| data->Y delay / sky130_fd_sc_hd__mux2_1's | 0.359 (108.5 ps against 301.9 ps) | below 1.00 | reached |
| S->Y delay / sky130_fd_sc_hd__mux2_1's | 0.467 (166.6 ps against 356.6 ps) | below 1.00 | reached |
| width | 7 sites | at most 8 sites | reached |

# Tri-state inverters beside sky130_fd_sc_hd__einvp_1 (tt)

Section 5.3: the kit cell of the same function, measured by the same benches on its Magic-extracted layout in the same ngspice runs. TE capacitance by the K-scap charge bench on TE (100 ps ramps, A held at 0 and at 1, largest over the A states and edges); TE-toggle energy: with A held at 0, then at 1, TE falls then rises (100 ps ramps, 3 ns apart), output unloaded, energy from the cell's VPWR+VPB source over both edges, the TE source excluded, the larger A state; delays 50 %-50 % at input slew 0.1 ns (20-80 %) and 0.005 pF: A->Z with TE=1, and TE->Z enable (Z held at !A by its load while TE is low, A changed, TE rises), each the largest of its two edges. Every figure is reported, none is a gate; the TE capacitance beside the kit's is row R-einvp-te-cap of build/reports/figures-reported.tsv.

## abtgate__einvp_1 beside sky130_fd_sc_hd__einvp_1 (same function)

| figure | abtgate__einvp_1 | sky130_fd_sc_hd__einvp_1 | ratio | verdict |
|---|---|---|---|---|
| TE capacitance (rise / fall) | 2.603 fF (2.603 / 2.510) | 2.820 fF (2.820 / 2.778) | 0.923 | reported (R-einvp-te-cap: met) |
| TE-toggle energy (A=0 / A=1) | 7.561 fJ (7.422 / 7.561) | 8.927 fJ (8.921 / 8.927) | 0.847 | reported |
| area (width x height) | 7.992 um2 (2.4 x 3.33, 5 sites) | 6.256 um2 (2.3 x 2.72) | 1.277 | reported |
| delay A->Z (TE=1), largest of 2 edges | 134.4 ps | 155.1 ps | 0.866 | reported |
| delay TE->Z (enable), largest of 2 edges | 161.0 ps | 187.4 ps | 0.859 | reported |

Edges (output edge, delay, 20-80 % slew; ours, then the kit cell):

- A rise, TE=1: abtgate__einvp_1 fall 80.1 ps / 57.9 ps; einvp_1 fall 78.2 ps / 55.4 ps
- A fall, TE=1: abtgate__einvp_1 rise 134.4 ps / 134.3 ps; einvp_1 rise 155.1 ps / 143.3 ps
- TE rise, A 1->0 while TE=0 (Z rises): abtgate__einvp_1 rise 161.0 ps / 134.2 ps; einvp_1 rise 187.4 ps / 143.4 ps
- TE rise, A 0->1 while TE=0 (Z falls): abtgate__einvp_1 fall 82.3 ps / 54.1 ps; einvp_1 fall 79.5 ps / 51.3 ps

build/reports/figures.tsv: one row per figure and mux cell (id, ours, kit, ratio, verdict, cell); kit is sky130_fd_sc_hd__mux2_1; fF for G-scap, fJ for G-sE; ratio = ours/kit; verdict met when ours <= kit.
build/reports/figures-reported.tsv: the same columns, one R-einvp-te-cap row per tri-state inverter (TE capacitance in fF beside sky130_fd_sc_hd__einvp_1's; verdict met when ours <= kit); a reported figure, kept out of figures.tsv because signoff/unmet.py reads only G-scap and G-sE rows there.
