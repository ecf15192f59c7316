#!/usr/bin/env python3
"""K-lef (abtgate specification, section 6): the committed LEF equals the regenerated LEF, identical text.

Usage: klef.py REPORT TOP BUILD_CELLS CELL...

For each cell, compares TOP/cells/<short>/<cell>.lef (committed) with BUILD_CELLS/<cell>/<cell>.lef
(written by Magic's `lef write` in `make cells`) byte for byte. Nothing is stripped: Magic 8.3.629's
`lef write` puts no date or time in the file (its header is VERSION, NOWIREEXTENSIONATPIN, DIVIDERCHAR,
BUSBITCHARS). Writes REPORT with the first differing lines; exit 1 on a difference or a missing file.
"""
import difflib
import sys
from pathlib import Path


def main():
    if len(sys.argv) < 5:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    rep, top, built, cells = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4:]
    lines = ["K-lef: committed cells/<short>/<cell>.lef against the regenerated build/cells/<cell>/<cell>.lef",
             "limit: identical (specification, section 6); compared byte for byte, nothing stripped", ""]
    fails = 0
    for c in cells:
        short = c.removeprefix("abtgate__")
        a = top / "cells" / short / f"{c}.lef"
        b = built / c / f"{c}.lef"
        missing = [str(p) for p in (a, b) if not p.is_file()]
        if missing:
            lines.append(f"{c}: FAIL, missing {', '.join(missing)}")
            fails += 1
            continue
        ta, tb = a.read_bytes(), b.read_bytes()
        if not tb.strip():
            lines.append(f"{c}: FAIL, {b} is empty")
            fails += 1
        elif ta == tb:
            lines.append(f"{c}: identical ({len(ta.splitlines())} lines)")
        else:
            fails += 1
            d = list(difflib.unified_diff(ta.decode(errors="replace").splitlines(),
                                          tb.decode(errors="replace").splitlines(),
                                          str(a.relative_to(top)), str(b), n=1, lineterm=""))
            lines.append(f"{c}: FAIL, differs ({sum(1 for x in d if x[:1] in '+-') - 2} lines changed)")
            lines.extend("  " + x for x in d[:40])
    lines.append("")
    lines.append(f"RESULT: {'FAIL' if fails else 'PASS'} ({len(cells) - fails} of {len(cells)} cells identical)")
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
