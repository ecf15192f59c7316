# Figures: abtgate mux cells beside sky130_fd_sc_hd__mux2_1 (tt)

Written by signoff/bench/figures.py; run: `make figures`, commit 444f8a7. Corner tt: models `sky130.lib.spice` section tt, 25 C, VDD 1.8 V. Both cells are Magic-extracted layouts with parasitic C (ours: build/cells/<cell>/<cell>.pex.spice; the kit cell: extracted at run time from the kit's GDS with `ext2spice lvs; ext2spice cthresh 0`, 12 devices, 57 capacitors), measured by the same benches in one ngspice run each.

Benches: S capacitance, the K-scap charge bench (S ramps 0->VDD and VDD->0 in 100 ps, data held at 00/01/10/11, Q integrated to 2 ns after the ramp, C = |Q|/VDD, largest over states and edges). S-toggle energy (section 7.2): S rises then falls (100 ps ramps, 3 ns apart) with data held both 0 and both 1, energy from the cell's VPWR+VPB source over each edge (ramp start to 2 ns after), the larger state reported; the S source's own energy is not counted. Delays: 50 %-50 %, input ramp 20-80 % 0.1 ns, load 0.005 pF (the block's figures, section 8.2); the kit cell's pins A0, A1, S, X stand for I0, I1, S and our output (ours inverts, the kit's does not).

| figure | cell | ours | sky130_fd_sc_hd__mux2_1 | ours/kit | verdict |
|---|---|---|---|---|---|
| G-scap (7.1): S capacitance | abtgate__mux2i_1 | 4.583 fF | 4.119 fF | 1.113 | unmet (goal: ours <= kit) |
| G-sE (7.2): S-toggle energy | abtgate__mux2i_1 | 10.786 fJ | 8.531 fJ | 1.264 | unmet (goal: ours <= kit) |
| area (JSON width x height; kit LEF SIZE) | abtgate__mux2i_1 | 14.3856 um2 (4.32 x 3.33) | 11.2608 um2 (4.14 x 2.72) | 1.277 | reported |
| delay I0->out (A0->X), largest of 2 edges | abtgate__mux2i_1 | 116.8 ps | 296.0 ps | 0.395 | reported |
| delay S->out, largest of 4 edges | abtgate__mux2i_1 | 193.7 ps | 356.6 ps | 0.543 | reported |
| S-toggle energy per data state (both 0 / both 1) | abtgate__mux2i_1 | 10.697 / 10.786 fJ | 8.458 / 8.531 fJ | | reported |
| S rise / fall capacitance | abtgate__mux2i_1 | 4.583 / 4.583 fF | 4.119 / 4.112 fF | | reported |

Delay edges (ours | kit):

- abtgate__mux2i_1 I0 rise, S=0 I1=0: out fall 112.7 ps, slew 48.5 ps | kit out rise 166.6 ps, slew 73.5 ps
- abtgate__mux2i_1 I0 fall, S=0 I1=0: out rise 116.8 ps, slew 56.2 ps | kit out fall 296.0 ps, slew 75.4 ps
- abtgate__mux2i_1 S rise, I0=0 I1=1: out fall 156.5 ps, slew 44.7 ps | kit out rise 170.2 ps, slew 73.6 ps
- abtgate__mux2i_1 S fall, I0=0 I1=1: out rise 193.7 ps, slew 56.4 ps | kit out fall 356.6 ps, slew 70.8 ps
- abtgate__mux2i_1 S rise, I0=1 I1=0: out rise 117.5 ps, slew 55.3 ps | kit out fall 350.3 ps, slew 70.9 ps
- abtgate__mux2i_1 S fall, I0=1 I1=0: out fall 162.6 ps, slew 43.8 ps | kit out rise 253.9 ps, slew 73.7 ps

build/reports/figures.tsv: one row per figure (id, ours, kit, ratio, verdict, cell), the mux cell with the largest ratio; fF for G-scap, fJ for G-sE; ratio = ours/kit; verdict met when ours <= kit.
