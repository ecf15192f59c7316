#!/usr/bin/env python3
"""K-xor (abtgate specification, section 6): no cell equal to a kit cell.

Usage: kxor.py REPORT OUR.gds... -- KIT_LIBRARY.gds...

For each of our cells (the top cell named like the file) and every cell of each kit library GDS, the
layers diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20 are flattened and merged on a 1 nm grid.
Alignment: both cells are moved so that the lower-left corner of the bounding box of the five layers
together sits at (0, 0). This does not depend on where a cell has its origin, so a copy placed at the
same origin, or shifted, aligns the same way. The kit cell is compared as drawn (R0) and mirrored: about
the x axis (MX), about the y axis (MY) and both (R180), each re-aligned at its lower-left corner.
A cell is equal to a kit cell when the XOR of every one of the five layers is empty in one orientation.
Every pair is XORed (no pre-filter), so the smallest XOR area per cell is over all kit cells (the smallest
total over the five layers; the first pair found keeps a tie). The report names, for each cell, that nearest
kit cell and orientation, the XOR area of each layer, and the layers on which the two differ: a cell that
differs from a kit cell on one layer only, by one small shape, is not equal to it.
Writes REPORT; exit 1 when a cell equals a kit cell, or an input is missing or unreadable.
"""
import sys
import time
from pathlib import Path

import klayout.db as db

LAYERS = [("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
GRID_UM = 0.001
ORIENTS = [("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("R180", db.Trans.R180)]


class Bad(Exception):
    pass


def read_layout(path):
    if not Path(path).is_file():
        raise Bad(f"missing {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:  # noqa: BLE001 - any read error fails the check
        raise Bad(f"cannot read {path}: {e}") from e
    return ly


def cell_layers(ly, cell):
    """five merged regions of a cell (flattened), on a 1 nm grid"""
    mag = db.ICplxTrans(ly.dbu / GRID_UM)
    regs = []
    for _, l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li), mag)
        r.merge()
        regs.append(r)
    return regs


def aligned(regs, trans=db.Trans.R0):
    """apply an orientation, then move the lower-left corner of the joint bounding box to (0, 0)"""
    t = db.Trans(trans, 0, 0)
    out = [r.transformed(t) for r in regs]
    bb = db.Box()
    for r in out:
        bb += r.bbox()
    if bb.empty():
        return out
    m = db.Trans(-bb.left, -bb.bottom)
    return [r.transformed(m) for r in out]


def xor_areas(a, b):
    """the XOR area of each of the five layers (in grid units squared) of two aligned cells"""
    return [(x ^ y).area() for x, y in zip(a, b)]


def judge(our, libs):
    """our: [(name, aligned regions)]; libs: [(library name, [(kit cell, regions)])].
    Returns ({name: (total area, [area per layer], 'library:kit cell', orientation)} of the nearest kit cell
    (the smallest total XOR area), [one line per equal pair])."""
    best = {n: None for n, _ in our}
    equal = []
    for lib, cells in libs:
        for kname, kregs in cells:
            variants = [(o, aligned(kregs, t)) for o, t in ORIENTS]
            for name, oregs in our:
                for o, kr in variants:
                    per = xor_areas(oregs, kr)
                    area = sum(per)
                    if area == 0:
                        equal.append(f"{name} equals {lib}:{kname} ({o})")
                    if best[name] is None or area < best[name][0]:
                        best[name] = (area, per, f"{lib}:{kname}", o)
    return best, equal


def verdict_line(name, near):
    """the report line of one cell: its nearest kit cell, the XOR area per layer, the layers that differ"""
    area, per, k, o = near
    um2 = GRID_UM * GRID_UM
    layers = ", ".join(f"{ln} {a * um2:.6f}" for (ln, _, _), a in zip(LAYERS, per))
    differ = [ln for (ln, _, _), a in zip(LAYERS, per) if a > 0]
    judged = "EQUAL (every layer's XOR empty)" if not differ else \
        f"not equal to any kit cell: differs on {' '.join(differ)}"
    return (f"{name}: smallest XOR area {area * um2:.4f} um2, against {k} ({o}); XOR per layer (um2): {layers}; "
            f"{judged}")


def main():
    args = sys.argv[1:]
    if len(args) < 4 or "--" not in args:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    rep = Path(args[0])
    ours = args[1:args.index("--")]
    kits = args[args.index("--") + 1:]
    t0 = time.time()
    lines = ["K-xor: KLayout XOR of diff 65/20, tap 65/44, poly 66/20, li1 67/20, met1 68/20",
             "limit: no cell equal to a kit cell (specification, section 6); equal = every layer's XOR empty",
             "alignment: lower-left corner of the joint bounding box of the five layers at (0, 0), kit cell "
             "as drawn and mirrored (R0, MX, MY, R180); every pair compared, no pre-filter", ""]
    bad, equal = [], []
    try:
        our = []
        for g in ours:
            name = Path(g).stem
            ly = read_layout(g)
            if not ly.has_cell(name):
                raise Bad(f"{g} has no cell {name}")
            regs = cell_layers(ly, ly.cell(name))
            if all(r.is_empty() for r in regs):
                raise Bad(f"{name} has none of the five layers")
            our.append((name, aligned(regs)))
        libs = []
        for g in kits:
            ly = read_layout(g)
            cells = [(c.name, cell_layers(ly, c)) for c in ly.each_cell()]
            if not cells:
                raise Bad(f"{g} holds no cell")
            libs.append((Path(g).name, cells))
            lines.append(f"kit library {Path(g).name}: {len(cells)} cells compared")
        lines.append("")
        best, equal = judge(our, libs)
        for name, _ in our:
            lines.append(verdict_line(name, best[name]))
    except Bad as e:
        bad.append(str(e))
    lines.append("")
    lines.append(f"run time {time.time() - t0:.1f} s")
    if bad:
        lines.append(f"RESULT: FAIL (check did not run to the end: {'; '.join(bad)})")
    elif equal:
        lines.append(f"RESULT: FAIL ({len(equal)} equal pairs)")
        lines.extend(f"  {e}" for e in equal)
    else:
        lines.append(f"RESULT: PASS (no cell of {len(ours)} equal to any kit cell)")
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if bad or equal else 0)


if __name__ == "__main__":
    main()
