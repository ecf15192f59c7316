# Select study: the select structure of the TG multiplexers

Written by char/explore/report.py from the results of `make select-study` (char/explore/study.py). Schematic rows: run `make select-study`, commit 14b7006. Layout rows: run `make select-study`, commit 14b7006. Breakdown: run `make select-study`, commit 14b7006.

Benches (the project's own, signoff/bench): S capacitance by K-scap's charge method (S ramps 0->VDD and VDD->0 in 100 ps, data held at 00/01/10/11, C = |Q|/VDD, the largest); S-toggle energy of section 7.2 (S rises and falls with the data both 0 and both 1, energy from VPWR and VPB, the larger); data->out and S->out delay, the largest over their edges, 0.1 ns input slew, 0.005 pF; tt, 25 C, 1.8 V. sky130_fd_sc_hd__mux2_1 is extracted from the kit's GDS by Magic and measured in the same runs: 4.119 fF, 8.531 fJ, 301.9 ps, 356.6 ps.

Schematic rows: char/explore/schematics.py, devices with the generator's junction sizes and wiring estimated from drawn lengths (the tech file's per-micron values). Layout rows: char/explore/layout_variants.tsv, each built by the project's generator and Magic-extracted with parasitic C (char/explore/build_variants.py); only the chosen cell (n036, the committed abtgate__mux2i_1) went through the sign-off checks, the other layout variants were built and extracted only.

| variant | netlist | S cap (fF) | / kit | S-toggle energy (fJ) | / kit | data->out (ps) | S->out (ps) | width (sites) |
|---|---|---|---|---|---|---|---|---|
| s-today: today's structure and sizes, today's wiring as estimated | schematic, estimated wiring | 4.182 | 1.015 | 8.770 | 1.028 | 106.9 | 169.7 | - |
| s-today-nowire: today's sizes, no wiring (devices only) | schematic, estimated wiring | 2.214 | 0.538 | 4.694 | 0.550 | 102.6 | 140.7 | - |
| s-n036-nowire: NMOS of the select inverter and switches 0.36 um, no wiring | schematic, estimated wiring | 2.041 | 0.496 | 4.379 | 0.513 | 100.1 | 136.2 | - |
| s-n036-todaywire: NMOS 0.36 um, today's wiring as estimated | schematic, estimated wiring | 4.009 | 0.973 | 8.412 | 0.986 | 104.3 | 164.9 | - |
| s-apart: today's sizes; S and SB apart, shortest S poly, shared M | schematic, estimated wiring | 2.928 | 0.711 | 6.859 | 0.804 | 103.3 | 153.6 | - |
| s-apart-n036: NMOS 0.36 um; S and SB apart, shortest S poly, shared M | schematic, estimated wiring | 2.755 | 0.669 | 6.531 | 0.766 | 100.9 | 149.2 | - |
| s-apart-n036-inv2: as s-apart-n036, select inverter N 0.42 / P 0.64 | schematic, estimated wiring | 3.107 | 0.754 | 7.103 | 0.833 | 101.0 | 134.3 | - |
| s-apart-n036-inv3: as s-apart-n036, select inverter N 0.65 / P 1.0 | schematic, estimated wiring | 3.877 | 0.941 | 8.372 | 0.981 | 100.8 | 129.5 | - |
| s-buffered: as s-apart-n036, S drives one 0.36/0.42 inverter; a second inverter makes the true select | schematic, estimated wiring | 1.393 | 0.338 | 16.075 | 1.884 | 99.3 | 192.2 | - |
| today: today's layout (commit f4f85df): select inverter and switches in the outer rows, stepped switch-0 gate, S and SB met1 tracks side by side, all devices 0.42 um | extracted layout | 4.583 | 1.113 | 10.786 | 1.264 | 117.2 | 193.7 | 9 |
| n042: the chosen structure with every select and switch NMOS 0.42 um (nfet_01v8); the select inverter needs 0.3 um more room | extracted layout | 3.341 | 0.811 | 7.774 | 0.911 | 111.1 | 172.0 | 8 |
| n036: the chosen cell: the chosen structure, select inverter and switch NMOS 0.36 um (special_nfet_01v8), select inverter 0.36/0.42 | extracted layout | 3.118 | 0.757 | 7.303 | 0.856 | 108.5 | 166.6 | 7 |
| inv064: the chosen cell with a stronger select inverter, PMOS 0.64 um | extracted layout | 3.444 | 0.836 | 7.970 | 0.934 | 108.5 | 149.9 | 8 |
| inv3: the chosen cell with the select inverter at the output inverter's sizes, 0.65/1.0 | extracted layout | 4.319 | 1.049 | 9.815 | 1.150 | 108.4 | 146.8 | 8 |

The schematic estimate of today's wiring (s-today) comes out 9 % under the extracted S capacitance and 19 % under the extracted energy (row `today`): the estimate ranks the variants, the extracted rows decide.

## Chosen: n036

The chosen structure with 0.36 um select and switch NMOS: 3.118 fF (0.757 of the kit's mux2_1) and 7.303 fJ (0.856), in 7 sites. Among the drawn variants the lowest S capacitance is n036's and the lowest S-toggle energy n036's. A stronger select inverter shortens S->out and costs both goal figures. The buffered select (S drives one inverter) has the lowest S capacitance of all rows but about twice the energy, which section 7.2 counts, so it was not drawn. The 0.36 um NMOS (section 2.5) is also what lets the select inverter sit in the inner rows beside the switches: with 0.42 um NMOS (n042) it needs 0.3 um more room.

## Where the chosen cell's S capacitance goes

Measured by the same charge bench on abtgate__mux2i_1's extracted netlist: 3.118 fF; on the same netlist with every extracted capacitor removed (the devices alone): 2.041 fF; the difference, 1.077 fF, is wiring and coupling. S touches no diffusion, so no junction capacitance is on it.

| part | fF | how it was read |
|---|---|---|
| devices: intrinsic gate | 1.445 | the devices alone (bench) less the two overlap rows below |
| devices: gate overlap of the 4 S-gated devices (cgso + cgdo + cgbo) | 0.477 | ngspice `show` of the kit's models at each device's W and L |
| devices: the select inverter's gate-drain overlap once more (SB swings opposite to S) | 0.119 | the same |
| junction | 0 | S has no diffusion |
| wiring to the substrate, the nwell and the rails (S-VNB, S-VPB, S-VGND, S-VPWR) | 0.569 | the extracted capacitors of net S (Magic, `ext2spice cthresh 0`) |
| coupling to SB, counted twice (SB swings opposite to S) | 0.354 | the extracted capacitors of net S (Magic, `ext2spice cthresh 0`) |
| coupling to M | 0.059 | the extracted capacitors of net S (Magic, `ext2spice cthresh 0`) |
| coupling to I0, I1 and the output | 0.037 | the extracted capacitors of net S (Magic, `ext2spice cthresh 0`) |
| sum of the wiring and coupling rows | 1.019 | against 1.077 from the two bench runs |

The wiring by layer, from the area and edge of the S net in Magic's extraction record (.ext), with the tech file's area and edge values as an upper bound of each layer's part (Magic gives part of the fringe to the neighbours instead):

| layer | area (um2) | edge (um) | at most (fF) |
|---|---|---|---|
| poly | 0.921 | 12.12 | 0.768 |
| li1 | 0.056 | 1.00 | 0.043 |
