#!/usr/bin/env python3
"""K-unmet: print the list of unmet figures (abtgate specification, section 10).

Every identifier of the specification's tables (cells C-*, checks K-*, figures G-*/R-*, faults P-*)
and the corners of section 3 is listed unless signoff/status.tsv marks it `built` with the evidence
that shows it. Figures G-scap and G-sE are read from the measured report build/reports/figures.tsv
(written by `make figures`): a figure whose row is missing is listed as not measured. Rows marked
`unmet` in status.tsv are listed with their reason. The list is empty only when every identifier is
built and every figure met.

Exit status: 0 when the list was printed (whatever it holds); 1 when it could not be made (the
specification, status.tsv or the figures report is unreadable or has an unparsed line).
usage: unmet.py [--spec PATH] [--status PATH] [--figures PATH] [--out PATH]
"""
import argparse
import os
import re
import sys
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent
ID = re.compile(r"\b([CKPGR]-[A-Za-z0-9_]+(?:-[A-Za-z0-9_]+)*)")
FIGURES = {"G-scap": "fF", "G-sE": "fJ"}


def spec_ids(text):
    """Identifiers in the order of the specification's table rows and numbered figure items."""
    ids = []
    for line in text.splitlines():
        if line.startswith("|") or re.match(r"^7\.\d", line):
            first = line.split("|")[1] if line.startswith("|") else line
            for m in ID.finditer(first):
                if m.group(1) not in ids:
                    ids.append(m.group(1))
    # corners of section 3 are rows too (release 0.3 ones are behind a make target)
    sec3 = text.split("## 3.")[1].split("## 4.")[0] if "## 3." in text else ""
    for m in re.finditer(r"^\| (tt|ss|ff|ss_cold) \|", sec3, re.M):
        ids.append(f"corner-{m.group(1)}")
    return ids


def read_status(path):
    rows = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split("\t")
        if len(parts) != 3 or parts[1] not in ("built", "unmet"):
            raise ValueError(f"{path}:{n}: unparsed line: {line!r}")
        if parts[0] in rows:
            raise ValueError(f"{path}:{n}: {parts[0]} listed twice")
        rows[parts[0]] = (parts[1], parts[2])
    return rows


def read_figures(path):
    """figures.tsv: id, ours, kit, ratio, verdict (met|unmet), one row per figure."""
    rows = {}
    p = Path(path)
    if not p.exists():
        return rows
    lines = p.read_text().splitlines()
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#") or line.startswith("id\t"):
            continue
        parts = line.split("\t")
        if len(parts) < 5 or parts[4] not in ("met", "unmet"):
            raise ValueError(f"{path}:{n}: unparsed line: {line!r}")
        rows[parts[0]] = parts
    return rows


def build_list(ids, status, figures):
    out = []
    for i in ids:
        if i in FIGURES:
            f = figures.get(i)
            if f is None:
                out.append((i, "not measured: no row in the figures report (make figures)"))
            elif f[4] != "met":
                u = FIGURES[i]
                out.append((i, f"not met: abtgate {f[1]} {u} against the kit's {f[2]} {u} (ratio {f[3]}; section 7 asks for at most 1)"))
            st = status.get(i)
            if st and st[0] == "unmet":
                out.append((i, st[1]))
            continue
        st = status.get(i)
        if st is None:
            out.append((i, "not built"))
        elif st[0] == "unmet":
            out.append((i, st[1]))
    for i, (state, why) in status.items():
        if i not in ids and state == "unmet":
            out.append((i, why))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", default=os.environ.get("ABTGATE_SPEC", str(TOP.parent / "shared" / "specification.md")))
    ap.add_argument("--status", default=str(TOP / "signoff" / "status.tsv"))
    ap.add_argument("--figures", default=str(TOP / "build" / "reports" / "figures.tsv"))
    ap.add_argument("--out", default=str(TOP / "build" / "reports" / "K-unmet.txt"))
    a = ap.parse_args()
    try:
        ids = spec_ids(Path(a.spec).read_text())
        if not ids:
            raise ValueError(f"{a.spec}: no identifiers found")
        rows = build_list(ids, read_status(a.status), read_figures(a.figures))
    except (OSError, ValueError, IndexError) as e:
        print(f"K-unmet: cannot make the list of unmet figures: {e}")
        return 1
    lines = [f"The list of unmet figures (abtgate specification, section 10): {len(rows)} rows"]
    lines += [f"  {i:<16} {why}" for i, why in rows]
    if not rows:
        lines.append("  (empty: every cell, check, fault and figure is built and met)")
    text = "\n".join(lines) + "\n"
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
