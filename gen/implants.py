#!/usr/bin/env python3
"""Add a cell's implant bands to its GDS (docs/row-template.md: the nsdm and psdm bands of the row
template, and the implants that Magic draws around a diffusion, carried to the cell's sides).

The generator (gen/build_cell.tcl) writes <cell>.implants, one rectangle per line,
`nsdm|psdm x0 y0 x1 y1` in um; this adds each rectangle to the top cell of <cell>.gds on the kit's
layers (nsdm 93/44, psdm 94/20; SkyWater SKY130 GDS Layers) and rewrites the GDS. A line that does not
parse, a rectangle outside the cell's row (x below 0 or past the FIXED_BBOX width, y past the wells),
a GDS with no single top cell named <cell>, or an empty list is an error (exit 1): every cell of the
row template has at least its two bands.
usage: implants.py <cell build folder> <cell>
"""
import re
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"nsdm": (93, 44), "psdm": (94, 20)}
NUM = r"-?\d+(?:\.\d+)?"
LINE = re.compile(rf"^(nsdm|psdm) ({NUM}) ({NUM}) ({NUM}) ({NUM})$")


def read_rects(path):
    rects = []
    for n, ln in enumerate(Path(path).read_text().splitlines(), 1):
        m = LINE.match(ln.strip())
        if not m:
            raise ValueError(f"{path}:{n}: unparsed line {ln!r}")
        x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{path}:{n}: empty rectangle {ln!r}")
        rects.append((m.group(1), x0, y0, x1, y1))
    if not rects:
        raise ValueError(f"{path}: no implant rectangle")
    return rects


def main(folder, cell):
    d = Path(folder)
    gds, lst = d / f"{cell}.gds", d / f"{cell}.implants"
    rects = read_rects(lst)
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        raise ValueError(f"{gds}: top cells {[t.name for t in tops]}, expected one named {cell}")
    top = tops[0]
    bbox = top.dbbox()
    for layer, x0, y0, x1, y1 in rects:
        if x0 < -1e-6 or x1 > bbox.right + 1e-6 or y0 < bbox.bottom - 1e-6 or y1 > bbox.top + 1e-6:
            raise ValueError(f"{lst}: {layer} {x0} {y0} {x1} {y1} lies outside the cell {bbox}")
        li = ly.layer(*LAYERS[layer])
        top.shapes(li).insert(db.DBox(x0, y0, x1, y1))
    ly.write(str(gds))
    print(f"implants.py: {len(rects)} implant rectangles added to {gds.name}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError) as e:
        print(f"implants.py: {e}", file=sys.stderr)
        sys.exit(1)
