# Interfaces between the parts of the flow

This page fixes the names that the generator, the characteriser, the checks and the block share.
Every path is relative to the repository top. `build/` is made by `make` and never committed.

## Cells
- The cell list is `CELLS` in the top `Makefile` (full names, e.g. `abtgate__mux2i_1`).
  Logic cells (inputs and outputs) are `LOGIC_CELLS`; the cells with no logic (specification, section 6,
  K-dc: the tie cell `abtgate__conb_1`, the tap cell and the fill cells) are `ROW_CELLS`.
  `kind` in the JSON: `logic`, `tristate` (einvp_1), `tie`, `tap`, `fill`.
- Source per cell, in `cells/<short>/` (`<short>` is the name after `abtgate__`):
  - `<cell>.tcl`: the recipe (procedures `abtgate::<short>::info`, `_defaults`, `_check`, `_draw`).
  - `<cell>.spice`: the schematic, written as source, read by K-lvs alone. Its `.subckt` line has the
    port order of the recipe: signal inputs, then `VGND VNB VPB VPWR` (the tap cell: `VGND VPWR`),
    then outputs (the kit's order). A cell with no devices states which of its ports and bodies are one
    net by `*.net NAME NAME ...` comment lines inside its `.subckt` (the tap: `*.net VGND VNB`,
    `*.net VPWR VPB`); netgen reads them as comments.
  - `<cell>.lef`, `<cell>.v`: generated views, committed (K-lef, K-verilog compare them). The Verilog
    model always lists the power ports, in the schematic's port order; its logic does not read them.
- Built per cell, in `build/cells/<cell>/`:
  - `<cell>.json`: metadata from the recipe's `info` and `_defaults` procedures: `name`, `sites`,
    `width`, `height` (µm), `inputs`, `outputs`, `function` (output -> Liberty expression), `select`,
    `three_state` (tri-state output -> Liberty expression of its high-Z condition; empty otherwise),
    `ports` (inputs, supplies, outputs).
  - `<cell>.mag`, `<cell>.gds`: layout (Magic; the GDS written by Magic, then the implant bands of
    `<cell>.implants` added by `gen/implants.py`).
  - `<cell>.implants`: the cell's nsdm and psdm rectangles (um), written by the generator.
  - `<cell>.lef`: LEF written by Magic, with the cell's mcon cuts added as obstructions.
  - `<cell>.ext`: Magic's extraction record of the same run; K-lvs reads it for the cells with no
    devices (which nets the ports, the nwell and the substrate fall into, signoff/lvs/body_nets.py).
  - `<cell>.lvs.spice`: Magic extraction for LVS (`ext2spice lvs`), devices only.
  - `<cell>.pex.spice`: Magic extraction with parasitic capacitance (`ext2spice lvs; ext2spice cthresh 0`),
    ports in the schematic's order. This is the netlist that characterisation and K-sim/K-arc/K-scap use.
- Technology LEF: `build/tech/abtgate_tech.lef` (SITE `abtgate_site`, 0.48 x 3.33 µm, plus the routing
  layers), made from `tech/` at build time.

## Corners
`tech/corners.tsv` holds section 3 of the specification as a tab-separated table (corner, model
section, temperature, VDD, RC rules file, kit Liberty, our Liberty name, release); every tool reads it. Liberty files: `lib/abtgate__tt_025C_1v80.lib`, `lib/abtgate__ss_100C_1v60.lib`
(committed); regenerated copies in `build/lib/`.

## Simulation
- Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section from the corner; the deck holds
  the literal path.
- Each ngspice run has its own folder under `build/run/<worker>/` with a `.spiceinit`
  (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`) and runs as
  `OMP_NUM_THREADS=1 ngspice -b deck.cir`.

## Checks
- Each check is a make target named after its identifier (`make K-lvs`, ...). It writes
  `build/reports/<id>.txt` and exits non-zero on any miss, a missing input or an unparsed report.
  It judges the cells of its list that `CHECK_CELLS` names (default: `CELLS`; each step of `make check`
  passes its own, top `Makefile`), and fails when none is left; K-drc-magic and K-drc-klayout judge the
  abutment arrays when `CHECK_ARRAYS` is `yes` (the default; step 3 of `make check`).
- Tests are in `tests/` (pytest). A planted fault is a patch in `tests/cases/<check>/fail/` applied to a
  copy of the tree by the test; passing inputs sit beside it in `tests/cases/<check>/pass/`.
- Names the tests rely on: P-space patches are `tests/cases/P-space/fail/<short>_*.patch` (one per cell
  of `CELLS`); P-lefpin patches `tests/cases/K-lefpin/fail/<short>_<PIN>_moved.patch`; each K-build fail patch
  has an `Expected in the build log:` line naming the generator's message; each P-wl fail patch has a
  pass patch for the same device and size (just inside netgen's tolerance). P-swap-io and P-cut-sb are
  patches to the generator in `tests/cases/P-swap-io/fail/` and `tests/cases/P-cut-sb/fail/`.
