"""The fill of the routed block: every row covered edge to edge, every gap filled widest first.

usage: python3 block/fills.py PLACEMENT "FILL_CELLS"
  PLACEMENT is written by block/placement.tcl from the final database; FILL_CELLS are the block's fill
  masters (block/block.mk, widest first). A gap is a maximal run of abutting fill instances between two
  other instances or a row end. Widest first means each gap holds the masters a greedy fill by width
  gives: as many of the widest as fit, then of the next, and so on. Also checked: no instance overlaps
  another or leaves its row, no part of a row is left empty, and every fill master is used at least
  once (abtgate specification, section 8.1: the block holds every row cell of the release).
Prints the counts and each miss; the last line is "PASS fills: ..." or "FAIL fills: ..."; exits 1 on a miss.
"""
import re
import sys
from pathlib import Path


class PlacementError(Exception):
    pass


def read(path):
    rows, insts, end, dbu = [], [], None, None
    for n, line in enumerate(Path(path).read_text().split("\n"), 1):
        w = line.split()
        if not w:
            continue
        if w[0] == "dbu" and len(w) == 2 and w[1].isdigit():
            dbu = int(w[1])
        elif w[0] == "row" and len(w) == 6 and all(re.fullmatch(r"-?\d+", x) for x in w[2:]):
            rows.append((w[1], *map(int, w[2:])))
        elif w[0] == "inst" and len(w) == 7 and all(re.fullmatch(r"-?\d+", x) for x in w[3:6]):
            insts.append((w[1], w[2], int(w[3]), int(w[4]), int(w[5]), w[6]))
        elif w[0] == "END" and len(w) == 3 and w[1].isdigit() and w[2].isdigit():
            end = (int(w[1]), int(w[2]))
        else:
            raise PlacementError(f"{path}: line {n} not read: {line[:80]}")
    if end is None:
        raise PlacementError(f"{path}: no END line (the dump did not finish)")
    if end != (len(rows), len(insts)):
        raise PlacementError(f"{path}: END says {end[0]} rows and {end[1]} instances, {len(rows)} and "
                             f"{len(insts)} read")
    if dbu is None or not rows or not insts:
        raise PlacementError(f"{path}: no dbu line, no row or no instance")
    return dbu, rows, insts


def greedy(width, sizes):
    """{master: count} of a widest-first fill of width; sizes is [(master, width)] widest first."""
    out = {}
    for m, w in sizes:
        out[m], width = width // w, width % w
    if width:
        return None
    return {m: n for m, n in out.items() if n}


def check(dbu, rows, insts, fills):
    lines, misses = [], []
    widths = {}
    for _, master, _, _, w, _ in insts:
        if master in fills:
            if widths.setdefault(master, w) != w:
                raise PlacementError(f"{master}: two widths")
    missing = [f for f in fills if f not in widths]
    for f in missing:
        misses.append(f"fill master {f} not used in the block")
    sizes = sorted(((m, w) for m, w in widths.items()), key=lambda x: -x[1])
    used = {f: 0 for f in fills}
    gaps = 0
    placed = set()
    for name, xlo, ylo, xhi, yhi in rows:
        on = sorted((x, x + w, iname, master) for iname, master, x, y, w, _ in insts if y == ylo)
        placed.update(i[2] for i in on)
        pos, run = xlo, []

        def close_run():
            nonlocal gaps
            if not run:
                return
            gaps += 1
            width = sum(b - a for a, b, _, _ in run)
            have = {}
            for _, _, _, m in run:
                have[m] = have.get(m, 0) + 1
            want = greedy(width, sizes)
            if have != want:
                misses.append(f"row {name}: gap at x {run[0][0] / dbu:.3f} um, {width / dbu:.3f} um wide, filled "
                              f"{' '.join(f'{m}x{n}' for m, n in sorted(have.items()))}; widest first is "
                              f"{' '.join(f'{m}x{n}' for m, n in sorted(want.items())) if want else 'none'}")
            run.clear()

        for a, b, iname, master in on:
            if a < pos:
                misses.append(f"row {name}: {iname} at x {a / dbu:.3f} um overlaps the instance before it")
            elif a > pos:
                misses.append(f"row {name}: empty from x {pos / dbu:.3f} to {a / dbu:.3f} um")
                close_run()
            if b > xhi:
                misses.append(f"row {name}: {iname} ends at x {b / dbu:.3f} um, past the row end")
            if master in fills:
                used[master] += 1
                run.append((a, b, iname, master))
            else:
                close_run()
            pos = max(pos, b)
        close_run()
        if pos < xhi:
            misses.append(f"row {name}: empty from x {pos / dbu:.3f} to {xhi / dbu:.3f} um")
    for iname, master, x, y, w, _ in insts:
        if iname not in placed:
            misses.append(f"instance {iname} ({master}) at y {y / dbu:.3f} um is on no row")
    lines.append(f"rows: {len(rows)}; instances: {len(insts)}; gaps filled: {gaps}")
    lines.append("fill masters, widest first: " + " ".join(f"{m} ({w / dbu:.2f} um) x{used[m]}" for m, w in sizes))
    return lines, misses


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    fills = sys.argv[2].split()
    try:
        dbu, rows, insts = read(sys.argv[1])
        lines, misses = check(dbu, rows, insts, fills)
    except (OSError, PlacementError) as e:
        print(f"FAIL fills: not read: {e}")
        return 1
    for x in lines:
        print(x)
    for m in misses:
        print(f"miss: {m}")
    print(f"{'PASS' if not misses else 'FAIL'} fills: {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
