#!/usr/bin/env python3
"""K-unmet: print the list of unmet figures (abtgate specification, section 10).

Every identifier of the specification's tables (cells C-*, checks K-*, figures G-*/R-*, faults P-*)
and the corners of section 3 is listed unless signoff/status.tsv marks it `built` with the evidence
that shows it. Rows marked `unmet` in status.tsv are listed with their reason. The list is empty only
when every identifier is built and every figure met.

Figures G-scap and G-sE (sections 7.1, 7.2) hold for each multiplexer cell. They are read from the
measured report build/reports/figures.tsv (written by `make figures`; one row per figure and cell:
id, ours, kit, ratio, verdict, cell). The multiplexer cells are those of LOGIC_CELLS (the environment
variable that the top Makefile exports, else the Makefile's own `LOGIC_CELLS :=` line) whose name
after `abtgate__` begins with `mux`, together with every cell named in the figures report. The cell
list does not come from the report alone, so a cell that the report leaves out is never read as met:
each figure is listed once per multiplexer cell that misses it, and once per multiplexer cell that has
no row ("not measured"); with no multiplexer cell at all, each figure is listed as not measured.

The TE capacitance of each tri-state inverter (abtgate__einvp_*) beside sky130_fd_sc_hd__einvp_1 is a
reported figure, not a gate (section 5.3): its row R-einvp-te-cap is read from
build/reports/figures-reported.tsv (same columns) and listed when it is not met or not measured.

Exit status: 0 when the list was printed (whatever it holds); 1 when it could not be made (the
specification, status.tsv, the figures report or the cell list is unreadable, or a line is unparsed).
usage: unmet.py [--spec PATH] [--status PATH] [--figures PATH] [--out PATH]
"""
import argparse
import os
import re
import sys
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent
ID = re.compile(r"\b([CKPGR]-[A-Za-z0-9_]+(?:-[A-Za-z0-9_]+)*)")
FIGURES = {"G-scap": ("fF", "7.1"), "G-sE": ("fJ", "7.2")}   # id -> (unit, section)
HEADER = ["id", "ours", "kit", "ratio", "verdict", "cell"]
# Reported figures that are no gate but whose miss goes on the list (issue of the release 0.1 cells):
# id -> (unit, what, kit cell, section). Read from build/reports/figures-reported.tsv (same columns as
# figures.tsv), one row per tri-state inverter cell (LOGIC_CELLS named abtgate__einvp_*).
REPORTED = {"R-einvp-te-cap": ("fF", "TE capacitance", "sky130_fd_sc_hd__einvp_1", "5.3")}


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


def read_figures(path, known=None):
    """figures.tsv: {(id, cell): (ours, kit, ratio text, verdict)}. A missing file gives no rows (every
    figure then reads as not measured); a line that is not a full row of a known figure is an error.
    known: the figure ids the file may hold (FIGURES by default; REPORTED for figures-reported.tsv)."""
    known = FIGURES if known is None else known
    rows = {}
    p = Path(path)
    if not p.exists():
        return rows
    for n, line in enumerate(p.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split("\t")
        if parts == HEADER:
            continue
        if len(parts) != 6 or parts[0] not in known or parts[4] not in ("met", "unmet") \
                or not re.fullmatch(r"abtgate__\w+", parts[5]):
            raise ValueError(f"{path}:{n}: unparsed line: {line!r}")
        try:
            ours, kit, ratio = float(parts[1]), float(parts[2]), float(parts[3])
        except ValueError:
            raise ValueError(f"{path}:{n}: unparsed number in {line!r}")
        # rounding keeps order, so a met row never shows ours above kit, nor an unmet one below it
        if (parts[4] == "met" and (ours > kit or ratio > 1)) or (parts[4] == "unmet" and (ours < kit or ratio < 1)):
            raise ValueError(f"{path}:{n}: verdict {parts[4]} contradicts its numbers: {line!r}")
        key = (parts[0], parts[5])
        if key in rows:
            raise ValueError(f"{path}:{n}: {parts[0]} of {parts[5]} listed twice")
        rows[key] = (ours, kit, parts[3], parts[4])
    return rows


def logic_cells(makefile=TOP / "Makefile"):
    """LOGIC_CELLS from the environment (exported by the top Makefile), else from the Makefile's line."""
    env = os.environ.get("LOGIC_CELLS", "").split()
    if env:
        return env
    m = re.findall(r"^LOGIC_CELLS\s*:?=\s*(.*?)\s*$", Path(makefile).read_text(), re.M)
    if len(m) != 1 or not m[0].split():
        raise ValueError(f"{makefile}: no single LOGIC_CELLS line, and LOGIC_CELLS is not set")
    return m[0].split()


def mux_cells(logic, figures):
    """The multiplexer cells: those of LOGIC_CELLS named abtgate__mux*, then any other cell of the report."""
    out = [c for c in logic if c.split("__", 1)[-1].startswith("mux")]
    for _, c in figures:
        if c not in out:
            out.append(c)
    return out


def ratio_text(ratio, text):
    r = f"{ratio:.3f}"
    return text if r == "1.000" else r


def cell_rows(i, cells, rows, where, missed):
    """The list's rows of figure i over `cells`: "not measured" for a cell with no row in `rows` (where: the
    file it is read from), and missed(cell, ours, kit, ratio text) for a cell whose verdict is not met.
    One loop for the goals of figures.tsv and the reported figures of figures-reported.tsv; the caller gives
    the wording."""
    out = []
    for c in cells:
        f = rows.get((i, c))
        if f is None:
            out.append((i, f"not measured: no row for {c} in {where} (make figures)"))
        elif f[3] != "met":
            ours, kit, rt, _ = f
            out.append((i, missed(c, ours, kit, ratio_text(float(rt), rt))))
    return out


def figure_rows(i, cells, figures):
    unit, sec = FIGURES[i]
    if not cells:
        return [(i, "not measured: no multiplexer cell among LOGIC_CELLS")]
    return cell_rows(i, cells, figures, "the figures report",
                     lambda c, ours, kit, r: f"not met: {c} {ours:.3f} {unit} against the kit's mux2_1 {kit:.3f} "
                                             f"{unit} (ratio {r}; section {sec} asks for at most 1)")


def einvp_cells(logic, reported):
    """The tri-state inverter cells: those of LOGIC_CELLS named abtgate__einvp_*, then any other cell of the
    reported-figures file."""
    out = [c for c in logic if c.split("__", 1)[-1].startswith("einvp_")]
    for _, c in reported:
        if c not in out:
            out.append(c)
    return out


def reported_rows(reported, cells):
    """A row per reported figure and tri-state inverter cell that is not measured or not met."""
    out = []
    for i, (unit, what, kit_cell, sec) in REPORTED.items():
        out += cell_rows(i, cells, reported, "the reported figures",
                         lambda c, ours, kit, r: f"not met (a reported figure, no gate): {c}'s {what} {ours:.3f} "
                                                 f"{unit} against {kit_cell}'s {kit:.3f} {unit} (ratio {r}; section {sec})")
    return out


def build_list(ids, status, figures, cells, reported=None, tri_cells=()):
    out = []
    for i in ids:
        if i in FIGURES:
            out += figure_rows(i, cells, figures)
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
    out += reported_rows(reported or {}, tri_cells)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", default=os.environ.get("ABTGATE_SPEC", str(TOP.parent / "shared" / "specification.md")))
    ap.add_argument("--status", default=str(TOP / "signoff" / "status.tsv"))
    ap.add_argument("--figures", default=str(TOP / "build" / "reports" / "figures.tsv"))
    ap.add_argument("--reported", default=str(TOP / "build" / "reports" / "figures-reported.tsv"))
    ap.add_argument("--out", default=str(TOP / "build" / "reports" / "K-unmet.txt"))
    a = ap.parse_args()
    try:
        ids = spec_ids(Path(a.spec).read_text())
        if not ids:
            raise ValueError(f"{a.spec}: no identifiers found")
        figures = read_figures(a.figures)
        reported = read_figures(a.reported, REPORTED)
        logic = logic_cells()
        rows = build_list(ids, read_status(a.status), figures, mux_cells(logic, figures), reported,
                          einvp_cells(logic, reported))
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
