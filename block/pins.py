"""Prepare the merged GDS of the block for sign-off.

1. Copy the pin shapes of the routing layers (GDS datatype 16) to their drawing datatype (20): the flow's
   merged GDS has the block's pins on datatype 16 only (toolchain notes, OpenROAD-flow-scripts), and the
   KLayout deck and Magic's extraction read drawing shapes. Layers: li1 (67), met1..met5 (68..72).
2. Optionally write a flattened copy (one cell, every shape in place) for Magic's DRC in context.
usage: python3 block/pins.py IN.gds OUT.gds [FLAT.gds]
"""
import sys

import klayout.db as db

LAYERS = [67, 68, 69, 70, 71, 72]

if len(sys.argv) not in (3, 4):
    sys.exit(__doc__)
ly = db.Layout()
ly.read(sys.argv[1])
if len(ly.top_cells()) != 1:
    sys.exit(f"pins.py: {sys.argv[1]}: expected one top cell, found {len(ly.top_cells())}")
copied = 0
for layer in LAYERS:
    src = ly.find_layer(layer, 16)
    if src is None:
        continue
    dst = ly.layer(layer, 20)
    for cell in ly.each_cell():
        for shape in cell.shapes(src).each(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths):
            cell.shapes(dst).insert(shape)
            copied += 1
ly.write(sys.argv[2])
print(f"pins.py: {copied} pin shapes copied from datatype 16 to 20 ({sys.argv[2]})")
if len(sys.argv) == 4:
    top = ly.top_cell()
    top.flatten(-1, True)
    ly.cleanup()
    ly.write(sys.argv[3])
    print(f"pins.py: flattened {top.name} written ({sys.argv[3]})")
