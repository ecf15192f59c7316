#!/usr/bin/env python3
"""K-lib: each committed Liberty figure against the regenerated one (specification, section 6: within 1 % or
0.5 ps, whichever is larger).

usage: klib.py --committed lib --regen build/lib --corners tech/corners.tsv --corner-list "tt ss"
               [--cells "abtgate__mux2i_1 ..."] --report build/reports/K-lib.txt

--cells names the cells whose entries are compared (the check's cells of CHECK_CELLS, char/char.mk); the
library's own entries (header attributes, units, operating conditions, table templates) are compared on
every run; the entries of other cells are left out, and the report names the cells compared. Each cell
named must have entries in both files. Without --cells, every entry is compared.

Per corner of the list: both files must exist and parse completely (any unreadable text fails); their
entries (every attribute and every table figure, keyed by group path) must be the same set; strings must be
equal; numbers must be within reduce.allowed_difference of the regenerated value: time figures (ns) within
max(1 %, 0.5 ps), every other figure (capacitance, energy, leakage, voltages, axes) within 1 %. The header
comment of the committed file must name the tool, models, corner, netlists and commit, and hold no path
of this machine (the value of $PDK_ROOT or the repository folder). lib/ must hold no
other Liberty file. OpenSTA (`sta`) and OpenROAD then read each committed file; any warning or error, or a
cell count other than the file's, fails.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import liberty  # noqa: E402
import reduce  # noqa: E402
from cellinfo import read_corners  # noqa: E402


def compare(ref_flat, new_flat):
    """Compare two flattened Liberty files. ref = regenerated, new = committed.
    Returns (failures list of str, figures compared, worst ratio of difference to limit)."""
    fails = []
    count = 0
    worst = (0.0, None)
    for k in sorted(set(ref_flat) - set(new_flat)):
        fails.append(f"missing in the committed file: {k}")
    for k in sorted(set(new_flat) - set(ref_flat)):
        fails.append(f"extra in the committed file (not regenerated): {k}")
    for k in sorted(set(ref_flat) & set(new_flat)):
        r, n = ref_flat[k], new_flat[k]
        if r[0] != n[0]:
            fails.append(f"{k}: kind differs ({r[0]} regenerated, {n[0]} committed)")
            continue
        if r[0] == "str":
            count += 1
            if r[1] != n[1]:
                fails.append(f"{k}: {n[1]!r} committed, {r[1]!r} regenerated")
            continue
        rv, nv, kind = r[1], n[1], r[2]
        if len(rv) != len(nv):
            fails.append(f"{k}: {len(nv)} numbers committed, {len(rv)} regenerated")
            continue
        is_time = kind == "time"
        for idx, (a, b) in enumerate(zip(rv, nv)):
            count += 1
            lim = reduce.allowed_difference(a, is_time)
            d = abs(b - a)
            ratio = d / lim if lim > 0 else (0.0 if d == 0 else float("inf"))
            if ratio > worst[0]:
                worst = (ratio, f"{k}[{idx}]")
            if not reduce.within(a, b, is_time):
                unit = "ns" if is_time else ""
                fails.append(f"{k}[{idx}]: committed {b:.10g}{unit}, regenerated {a:.10g}{unit}, "
                             f"difference {d:.3g} > limit {lim:.3g} ({'time' if is_time else kind})")
    return fails, count, worst


def cell_of(key):
    """the cell of a flattened Liberty key (library(L)/cell(C)/...), or None for the library's own entries"""
    parts = key.split("/")
    if len(parts) > 1 and parts[1].startswith("cell(") and parts[1].endswith(")"):
        return parts[1][len("cell("):-1]
    return None


def only_cells(flat, cells):
    """the entries of flat that belong to the library itself or to a cell of cells"""
    return {k: v for k, v in flat.items() if cell_of(k) is None or cell_of(k) in cells}


def tool_read(tool, path, rundir, ncells):
    """`tool` (sta or openroad) reads the Liberty; returns a list of problems (empty when it read the file
    with no warning or error and found all `ncells` cells)."""
    rundir.mkdir(parents=True, exist_ok=True)
    script = rundir / f"read_{path.stem}_{tool}.tcl"
    script.write_text(f"read_liberty {{{path.resolve()}}}\n"
                      "puts \"KLIB_READ_DONE [llength [get_lib_cells *]]\"\nexit\n")
    try:
        p = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)], stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        return [f"{tool} could not run: {e}"]
    out = p.stdout
    probs = [ln for ln in out.splitlines() if "warning" in ln.lower() or "error" in ln.lower()]
    done = [ln for ln in out.splitlines() if ln.startswith("KLIB_READ_DONE")]
    if not done:
        probs.append(f"{tool} did not finish reading (no KLIB_READ_DONE line)")
    elif done[0].split()[-1] != str(ncells):
        probs.append(f"{tool} read {done[0].split()[-1]} cells, the file has {ncells}")
    if p.returncode != 0:
        probs.append(f"{tool} exited with {p.returncode}")
    return probs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--committed", required=True)
    ap.add_argument("--regen", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--corner-list", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--run", default="build/run/char/K-lib")
    ap.add_argument("--cells", default=None)
    args = ap.parse_args()
    cells = None if args.cells is None else args.cells.split()

    lines = ["K-lib: committed Liberty (lib/) against the regenerated one (build/lib/)",
             "limit (specification, section 6): within 1 % or 0.5 ps, whichever is larger. Applied: time figures "
             "(ns: delays, transitions, slew axes, max_transition) max(1 % of the regenerated value, 0.0005 ns); "
             "all other figures (capacitance, energy, leakage, load axes, voltages) 1 % of the regenerated value.",
             "cells compared: " + ("every cell of the files" if cells is None else " ".join(cells) +
                                   " (and the library's own entries)"),
             ""]
    ok = True
    if cells is not None and not cells:
        ok = False
        lines.append("FAIL: no cell named to compare (--cells is empty)")
    try:
        corners = read_corners(args.corners)
        wanted = args.corner_list.split()
        if not wanted:
            raise ValueError("empty corner list")
        names = [corners[c]["lib"] for c in wanted]
    except (OSError, KeyError, ValueError) as e:
        lines.append(f"FAIL: cannot read the corners: {e}")
        names, ok = [], False
    committed_dir, regen_dir = Path(args.committed), Path(args.regen)
    extra = sorted(p.name for p in committed_dir.glob("*.lib") if p.stem not in names) \
        if committed_dir.is_dir() else []
    if extra:
        ok = False
        lines.append(f"FAIL: Liberty files in {committed_dir}/ that are not regenerated: {', '.join(extra)}")
    for name in names:
        cpath, rpath = committed_dir / f"{name}.lib", regen_dir / f"{name}.lib"
        lines.append(f"== {name}")
        try:
            ctop, ccom = liberty.parse_file(cpath)
            rtop, _ = liberty.parse_file(rpath)
            cflat, rflat = liberty.flatten(ctop), liberty.flatten(rtop)
        except (liberty.LibertyError, OSError) as e:
            ok = False
            lines.append(f"FAIL: {e}")
            continue
        absent = []
        if cells is not None:
            for c in cells:
                for flat, which in ((cflat, "committed"), (rflat, "regenerated")):
                    if not any(cell_of(k) == c for k in flat):
                        absent.append(f"cell {c} has no entry in the {which} file")
            cflat, rflat = only_cells(cflat, cells), only_cells(rflat, cells)
        if liberty.header_comment(ccom) is None:
            ok = False
            lines.append(f"FAIL: {cpath}: no header comment naming {', '.join(liberty.HEADER_FIELDS)}")
        else:
            # section 5.2: the header holds no path of the machine that made the file
            here = [p for p in {os.environ.get("PDK_ROOT", ""), str(Path(cpath).resolve().parent.parent)}
                    if len(p) > 1 and p in liberty.header_comment(ccom)]
            if here:
                ok = False
                lines.append(f"FAIL: {cpath}: the header comment names this machine's path {here[0]}")
        fails, count, worst = compare(rflat, cflat)
        fails = absent + fails
        ncells = len(ctop.find("cell"))
        lines.append(f"entries {len(cflat)} (committed), {len(rflat)} (regenerated); figures compared {count}; "
                     f"cells {ncells}")
        if worst[1]:
            lines.append(f"largest difference relative to its limit: {worst[0]:.3f} at {worst[1]}")
        if count == 0:
            fails.append("no figure compared")
        if fails:
            ok = False
            lines.append(f"FAIL: {len(fails)} differences")
            lines += ["  " + f for f in fails[:200]]
            if len(fails) > 200:
                lines.append(f"  ... {len(fails) - 200} more")
        else:
            lines.append("PASS: every figure within its limit, no entry missing or extra")
        for tool, label in (("sta", "OpenSTA"), ("openroad", "OpenROAD")):
            probs = tool_read(tool, cpath, Path(args.run), ncells)
            if probs:
                ok = False
                lines.append(f"FAIL: {label} read_liberty {cpath}:")
                lines += ["  " + p for p in probs[:20]]
            else:
                lines.append(f"{label} read_liberty {cpath}: no warning, no error, {ncells} cells")
    if not names:
        ok = False
    lines.append("")
    lines.append("K-lib: " + ("PASS" if ok else "FAIL"))
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-40:]) if not ok else "\n".join(ln for ln in lines if not ln.startswith("  ")))
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
