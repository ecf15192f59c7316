#!/usr/bin/env python3
"""Flattened GDS of each placement, composed from the cells' own GDS (K-drc-klayout's input).

Usage: place_gds.py PLACEMENT_DIR CELL_DIR

Reads PLACEMENT_DIR/placements.json and each placement's .mag (both written by placements.tcl in Magic),
checks that the .mag instances are the manifest's (cell, orientation, abutment-box corner), that the
instances of a row abut without gap or overlap, and that in each array every ordered pair of symbols
(cell, mirrored or not) sits side by side in a row of each orientation. It then writes
PLACEMENT_DIR/<name>.gds: each cell's own GDS (CELL_DIR/<cell>/<cell>.gds, as written by the generator)
placed at the .mag transform and flattened into one top cell named <name>.

The GDS is composed here and not written by Magic's `flatten` + `gds write`: on the kit cells used while
the checks were written, the Magic-flattened GDS lost most of the standard-cell area marker (areaid.sc,
81/4) and the prBoundary, which change the rule values the KLayout deck applies; the block's GDS is
also a merge of the cells' own GDS. Writes PLACEMENT_DIR/placements.txt; exit 1 on any problem.
"""
import itertools
import json
import os
import sys
from pathlib import Path

import klayout.db as db

# Magic transform (a b d e) -> KLayout fixpoint rotation/mirror code
ROT = {(1, 0, 0, 1): db.Trans.R0, (0, -1, 1, 0): db.Trans.R90, (-1, 0, 0, -1): db.Trans.R180,
       (0, 1, -1, 0): db.Trans.R270, (1, 0, 0, -1): db.Trans.M0, (0, 1, 1, 0): db.Trans.M45,
       (-1, 0, 0, 1): db.Trans.M90, (0, -1, -1, 0): db.Trans.M135}
# orientation names of placements.tcl (DEF: R0 = N, MX = FS, MY = FN, R180 = S)
ORIENT = {(1, 0, 0, 1): "R0", (1, 0, 0, -1): "MX", (-1, 0, 0, 1): "MY", (-1, 0, 0, -1): "R180"}
LAMBDA_UM = 0.01      # sky130A Magic lambda (2 internal units of 0.005 um)
DBU = 0.001


def fail(msg):
    print(f"place_gds.py: ERROR: {msg}", file=sys.stderr)
    sys.exit(1)


def read_mag_uses(path):
    """[(cell, inst, (a, b, c, d, e, f) in um)] of the `use` records of a .mag file."""
    scale = LAMBDA_UM
    uses = []
    cur = None
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "magic":
        fail(f"{path} is not a Magic file")
    if lines[-1].strip() != "<< end >>":
        fail(f"{path} does not end with '<< end >>' (truncated?)")
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0] == "magscale":
            scale = LAMBDA_UM * int(t[1]) / int(t[2])
        elif t[0] == "use":
            cur = [t[1], t[2], None]
            uses.append(cur)
        elif t[0] == "transform":
            if cur is None or cur[2] is not None:
                fail(f"{path}: transform outside a use record: {ln}")
            v = [int(x) for x in t[1:7]]
            cur[2] = (v[0], v[1], v[2] * scale, v[3], v[4], v[5] * scale)
        elif t[0] == "array":
            fail(f"{path}: arrayed use records are not expected: {ln}")
    for u in uses:
        if u[2] is None:
            fail(f"{path}: use {u[0]} {u[1]} has no transform")
    return [tuple(u) for u in uses]


def main():
    if len(sys.argv) != 3:
        fail("usage: place_gds.py PLACEMENT_DIR CELL_DIR")
    pdir, cdir = Path(sys.argv[1]), Path(sys.argv[2])
    cells = os.environ.get("CELLS", "").split()
    if not cells:
        fail("CELLS is not set")
    man_path = pdir / "placements.json"
    try:
        man = json.loads(man_path.read_text())
    except (OSError, ValueError) as e:
        fail(f"cannot read {man_path}: {e}")
    unit = man["unit_um"]
    size = {}
    for c in cells:
        js = cdir / c / f"{c}.json"
        try:
            j = json.loads(js.read_text())
        except (OSError, ValueError) as e:
            fail(f"cannot read {js}: {e}")
        size[c] = (round(j["width"] / unit), round(j["height"] / unit))
    H = {h for _, h in size.values()}
    if len(H) != 1:
        fail(f"cells have different heights: {sorted(H)}")
    H = H.pop()
    expected = {f"place_{c.removeprefix('abtgate__')}" for c in cells} | {"array_r0mx", "array_mirror"}
    names = [p["name"] for p in man["placements"]]
    if set(names) != expected or len(names) != len(expected):
        fail(f"placements {sorted(names)} are not the expected {sorted(expected)}")

    # each cell's own GDS, read once
    src = {}
    for c in cells:
        g = cdir / c / f"{c}.gds"
        ly = db.Layout()
        try:
            ly.read(str(g))
        except Exception as e:  # noqa: BLE001 - any read error is a failure
            fail(f"cannot read {g}: {e}")
        if not ly.has_cell(c):
            fail(f"{g} has no cell {c}")
        src[c] = ly

    out = [f"# placements for K-drc-magic and K-drc-klayout, composed from {cdir}",
           f"# cells: {' '.join(cells)}; row height {H * unit:.3f} um"]
    for p in man["placements"]:
        name = p["name"]
        mag = pdir / f"{name}.mag"
        if not mag.is_file():
            fail(f"missing {mag}")
        uses = read_mag_uses(mag)
        insts = p["instances"]
        if len(uses) != len(insts):
            fail(f"{mag}: {len(uses)} use records, manifest has {len(insts)}")
        by_inst = {u[1]: u for u in uses}
        rows = {}
        for i in insts:
            c, o = i["cell"], i["orient"]
            u = by_inst.get(i["inst"])
            if u is None or u[0] != c:
                fail(f"{mag}: instance {i['inst']} of {c} not found")
            a, b, cx, d, e, fy = u[2]
            if ORIENT.get((a, b, d, e)) != o:
                fail(f"{mag}: {i['inst']} transform {u[2]} is not {o}")
            w, h = size[c]
            # abutment box (0,0)-(w,h) through the transform: its lower-left corner
            xs = [a * x + b * y + cx / unit for x, y in ((0, 0), (w, h))]
            ys = [d * x + e * y + fy / unit for x, y in ((0, 0), (w, h))]
            if (round(min(xs)), round(min(ys))) != (i["x"], i["y"]):
                fail(f"{mag}: {i['inst']} at {min(xs), min(ys)} not at manifest {i['x'], i['y']}")
            rows.setdefault(i["y"], []).append((i["x"], w, c, o))
        # rows: abutting, on the row grid
        pairs = {}
        for y, r in sorted(rows.items()):
            if y % H:
                fail(f"{name}: row at y={y} is off the row grid")
            r.sort()
            for (x1, w1, c1, o1), (x2, w2, c2, o2) in zip(r, r[1:]):
                if x1 + w1 != x2:
                    fail(f"{name}: {c1} at x={x1 * unit:.3f} and {c2} at x={x2 * unit:.3f} do not abut")
            kind = "R0" if (y // H) % 2 == 0 else "MX"
            if any((o in ("R0", "MY")) != (kind == "R0") for _, _, _, o in r):
                fail(f"{name}: row at y={y * unit:.3f} mixes orientations of R0 and MX rows")
            for (_, _, c1, o1), (_, _, c2, o2) in zip(r, r[1:]):
                pairs.setdefault(kind, set()).add(((c1, o1 in ("MY", "R180")), (c2, o2 in ("MY", "R180"))))
        line = f"{name}: {len(insts)} instances in {len(rows)} rows"
        if name.startswith("array_"):
            mirror = name == "array_mirror"
            syms = [(c, m) for c in cells for m in ((False, True) if mirror else (False,))]
            need = set(itertools.product(syms, syms))
            for kind in ("R0", "MX"):
                miss = need - pairs.get(kind, set())
                if miss:
                    fail(f"{name}: {kind} rows lack {len(miss)} abutting pairs, e.g. {sorted(miss)[:3]}")
            line += (f"; every ordered pair of {len(syms)} symbols ({len(need)} pairs) abuts in R0 rows"
                     f" and in MX rows")
        else:
            seq = [c for _, _, c, _ in sorted(rows[0])]
            tap = os.environ.get("PLACE_TAP", "abtgate__tapvpwrvgnd_1")
            cell = [c for c in cells if f"place_{c.removeprefix('abtgate__')}" == name][0]
            if seq != [tap, cell, tap]:
                fail(f"{name}: row is {seq}, not tap, {cell}, tap")
            line += f": {tap}, {cell}, {tap} abutted"

        # compose and flatten
        ly = db.Layout()
        ly.dbu = DBU
        top = ly.create_cell(name)
        copied = {}
        for c in {i["cell"] for i in insts}:
            cc = ly.create_cell(c)
            cc.copy_tree(src[c].cell(c))
            copied[c] = cc.cell_index()
        for i in insts:
            a, b, cx, d, e, fy = by_inst[i["inst"]][2]
            t = db.Trans(ROT[(a, b, d, e)], round(cx / DBU), round(fy / DBU))
            top.insert(db.CellInstArray(copied[i["cell"]], t))
        top.flatten(-1, True)
        for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
            if ly.is_valid_cell_index(ci):
                ly.delete_cell(ci)
        bb = top.dbbox()
        ly.write(str(pdir / f"{name}.gds"))
        line += f"; GDS {bb.width():.3f} x {bb.height():.3f} um"
        out.append(line)
    (pdir / "placements.txt").write_text("\n".join(out) + "\n")
    print("\n".join(out))


if __name__ == "__main__":
    main()
