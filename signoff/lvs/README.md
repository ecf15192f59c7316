# K-lvs

`make K-lvs` (signoff/lvs.mk) checks each cell of `CELLS`: Magic's extracted netlist
`build/cells/<cell>/<cell>.lvs.spice` against the schematic written as source `cells/<short>/<cell>.spice`
(specification, section 6, K-lvs: "circuits match uniquely with no property errors; pins match by name
and by order"). Report: `build/reports/K-lvs.txt`, one section per cell; netgen's files per cell in
`build/run/lvs/<cell>/`.

Per cell, all of these must pass:
1. `spice_netlist.py` reads both netlists itself: one `.subckt <cell>`, its `.ends`, device lines and the cell's `*.net` lines only;
   anything else (cut file, unknown directive, second subcircuit) fails.
2. The two `.subckt` port lists compared as text, name by name and position by position.
3. `netgen -batch lvs` with `$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl` (pins by name).
4. `netgen -batch lvs` of positional wrappers `.subckt lvswrap p1..pN` / `Xlvswrap p1..pN <cell>`
   around each netlist: a port swapped on either `.subckt` line fails the wrapper's pin matching.
5. A cell with no devices on either side (tap, fill): the nets of its ports and bodies
   (`body_nets.py`; specification, section 6, K-lvs: "for a cell with no devices (tap, fill), the ports
   that its extracted layout joins into one net are compared with the schematic's"; "a tap whose well
   or substrate tap is missing fails"). See "Cells with no devices" below.

## Cells with no devices

Layout: Magic's `build/cells/<cell>/<cell>.ext`, written by the extraction (`gen/extract_cell.tcl`,
`extract all`) whose `ext2spice lvs` is `<cell>.lvs.spice`. Its `port`, `node`, `substrate` and
`equiv` records give the nets. The bodies are named as in section 4 of the specification: `VPB` is
every node with area in the n-well resistance class, `VNB` the substrate node (the p-substrate and
p-well) and every node with area in the p-well class. The classes are the `resist` lines of Magic's tech
file (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, `LVS_MAGIC_TECH`) for the .ext's style and
variant, `ngspice()`: 24 classes, n-well the third; they must equal the .ext's `resistclasses` line.
The .ext and the .lvs.spice must be one extraction: each .ext net that holds ports has exactly one of
them on the .lvs.spice `.subckt` line (Magic keeps one name per net).

Schematic: the `.subckt` ports, the bodies `VPB` and `VNB`, and the cell's `*.net NAME NAME ...` lines
inside its `.subckt` (a comment to every other SPICE reader, netgen included): each lists names that
are one net; a name on no such line is a net by itself. The tap cell's schematic says
`*.net VGND VNB` and `*.net VPWR VPB`; a fill cell's has no such line (four separate nets). A name that
is no port and no body, a name on two lines, or a `*.net` line in a cell with devices fails.

The two partitions must be equal; a body in no net of the layout (no n-well) or in two nets (a split
well) fails. Every .ext record must be one the reader knows (`timestamp version tech style scale
resistclasses port node substrate equiv cap`); any other record fails the cell.

`netgen_report.py` decides each netgen run from its report, its `-json` file and its standard output;
every line must be one it knows, the report must end with `Final result: Circuits match uniquely.` and
`.`, every table row must agree, and no JSON entry may hold bad nets, bad elements or properties.

What was measured on this machine (netgen 1.5.321, Magic 8.3.629), in build/run/lvs-dev:
- MOS tolerance of the set-up: schematic W 0.424221 against layout 0.42 passed, 0.424222 failed
  (2|a-b|/(a+b) = 0.99997 % and 1.00002 %). With a property error netgen still prints
  `Final result: Circuits match uniquely.`, then `Property errors were found.`.
- A cell with no devices on either side (fill, tap): netgen's final result is `Verify:  cell ... has no
  elements and/or nodes.  Not checked.`, which is not a verdict. K-lvs then decides the cell by steps
  1, 2, 4 (the wrapper holds one instance, so netgen does decide it) and 5, and says so in the report.
- Steps 1, 2 and 4 alone passed a tap cell without its n+ tap: Magic `ext2spice lvs` wrote the same
  `.subckt abtgate__tapvpwrvgnd_1 VGND VPWR` / `.ends` for the clean tap and for copies of its recipe
  with the n+ tap's contact, the p+ tap's contact, the n+ tap or the p+ tap removed (build/run/lvs-dev).
  The .ext files of those copies differ: the clean tap has `node "VPWR"` holding the n-well area and
  `substrate "VGND"`; without the n+ tap contact or the n+ tap, the n-well is a node of its own,
  `node "w_n38_332#"` (type nw), and `VPWR` holds no n-well area; without the p+ tap contact the
  substrate record is `substrate "a_31_64#"` (the floating p+ tap), without the p+ tap
  `substrate "VSUBS"`. A fill_1 copy with the tap's n+ tap added has `equiv "VPWR" "VPB"` and node
  `VPWR` holding the n-well area; its .lvs.spice drops VPWR from the port list (`VGND VNB VPB`); with
  the p+ tap added, `substrate "VNB"` and `equiv "VNB" "VGND"`. The planted faults
  (tests/cases/P-contact/fail) and damaged fills (tests/cases/K-lvs/fail/fill_1_*.patch) are these
  copies.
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
