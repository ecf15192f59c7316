# K-lvs

`make K-lvs` (signoff/lvs.mk) checks each cell of `CELLS`: Magic's extracted netlist
`build/cells/<cell>/<cell>.lvs.spice` against the schematic written as source `cells/<short>/<cell>.spice`
(specification, section 6, K-lvs: "circuits match uniquely with no property errors; pins match by name
and by order"). Report: `build/reports/K-lvs.txt`, one section per cell; netgen's files per cell in
`build/run/lvs/<cell>/`.

Per cell, all four must pass:
1. `spice_netlist.py` reads both netlists itself: one `.subckt <cell>`, its `.ends`, device lines only;
   anything else (cut file, unknown directive, second subcircuit) fails.
2. The two `.subckt` port lists compared as text, name by name and position by position.
3. `netgen -batch lvs` with `$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl` (pins by name).
4. `netgen -batch lvs` of positional wrappers `.subckt lvswrap p1..pN` / `Xlvswrap p1..pN <cell>`
   around each netlist: a port swapped on either `.subckt` line fails the wrapper's pin matching.

`netgen_report.py` decides each netgen run from its report, its `-json` file and its standard output;
every line must be one it knows, the report must end with `Final result: Circuits match uniquely.` and
`.`, every table row must agree, and no JSON entry may hold bad nets, bad elements or properties.

What was measured on this machine (netgen 1.5.321, Magic 8.3.629), in build/run/lvs-dev:
- MOS tolerance of the set-up: schematic W 0.424221 against layout 0.42 passed, 0.424222 failed
  (2|a-b|/(a+b) = 0.99997 % and 1.00002 %). With a property error netgen still prints
  `Final result: Circuits match uniquely.`, then `Property errors were found.`.
- A cell with no devices on either side (fill, tap): netgen's final result is `Verify:  cell ... has no
  elements and/or nodes.  Not checked.`, which is not a verdict. K-lvs then decides the cell by steps
  1, 2 and 4 (the wrapper holds one instance, so netgen does decide it) and says so in the report.
- netgen prints `Cell pin lists are equivalent.` even when a pin table holds `(no matching pin)` rows,
  and its JSON then shows equal pin lists; K-lvs reads the rows and compares the port lists as text.
- Magic `ext2spice lvs` of a cell without devices writes `.subckt <cell> <ports>` and `.ends`. Ports
  that are electrically shorted keep one name per net: a scratch tap with VGND, VNB, VPB, VPWR ports,
  VPB tied to VPWR and VNB to VGND, came out as `.subckt t_tap VNB VPB`. With `ext2spice short
  resistor` all four ports stay and each short is written `R0 VPB VPWR 0.000000`; netgen matches
  that against a schematic with `R1 VPWR VPB 0` (both tried). The project's tap has only VGND and VPWR
  ports, so its extraction keeps both names.
- A cut netlist: netgen writes `Missing .ENDS statement on subcircuit.` to its standard output only
  and makes a device class from the cut name; step 1 fails such a file before netgen is read.

`readers.py` lists which make targets, derived files and scripts read a file; the P-wl and P-ports
tests use it to show which other checks read the damaged schematic (tests/test_15_lvs.py).
A script whose text names `.spice` files but that only targets outside every check run (neither a
K-* target, `check`, nor a prerequisite of one) is counted as accounted for: the select study's
`char/explore/study.py`, run by `make select-study` alone, writes its own netlists and reads no
schematic. A test shows that once a check reaches such a script, it is reported again.
