#!/usr/bin/env python3
"""K-build, per cell: every view that the generator and the extraction write exists, is not empty
and names the cell (abtgate specification, section 6, K-build). Magic exits 0 after errors, so the
build step reads its outputs instead of trusting an exit code.
usage: check_build.py <cell build folder> <cell>"""
import re
import sys
from pathlib import Path


def main(folder, cell):
    d = Path(folder)
    bad = []
    for ext in ("mag", "gds", "lef", "implants", "lvs.spice", "pex.spice"):
        f = d / f"{cell}.{ext}"
        if not f.is_file() or f.stat().st_size == 0:
            bad.append(f"{f.name}: missing or empty")
    if not bad:
        lef = (d / f"{cell}.lef").read_text()
        if not re.search(rf"^MACRO {re.escape(cell)}\s*$", lef, re.M) or "SITE abtgate_site" not in lef:
            bad.append(f"{cell}.lef: no MACRO {cell} on SITE abtgate_site")
        for ext in ("lvs.spice", "pex.spice"):
            t = (d / f"{cell}.{ext}").read_text()
            if not re.search(rf"^\.subckt {re.escape(cell)}\s", t, re.M) or not re.search(r"^\.ends", t, re.M):
                bad.append(f"{cell}.{ext}: no .subckt {cell} ... .ends")
        log = (d / "build.log").read_text(errors="replace") if (d / "build.log").exists() else ""
        if "build_cell:" in log:
            bad.append("build.log reports a generator error")
        if not re.search(rf"^implants\.py: \d+ implant rectangles added to {re.escape(cell)}\.gds$", log, re.M):
            bad.append("build.log does not show gen/implants.py adding the implant bands to the GDS")
    for b in bad:
        print(f"K-build {cell}: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: check_build.py <folder> <cell>")
    sys.exit(main(sys.argv[1], sys.argv[2]))
