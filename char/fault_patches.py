#!/usr/bin/env python3
"""Writes the planted-fault and limit-case patches of tests/cases/K-lib and tests/cases/K-verilog from the
committed views (run by `make update-views`, after the views are copied).

The patches change committed generated files, so their context lines hold figures of the current views:
each new characterisation needs new patches, and this script writes them (every .patch of those folders; the
old ones are removed first, the edit descriptions *.json are left alone). Every patch starts with lines that
say what it is and what it changes: a planted fault (a case that must fail) begins "Deliberate test bug", a
limit case that must pass "Deliberate test edit"; a K-lib case that must fail then names, one per line
beginning "Expected in the K-lib report: ", the report lines of the entries it damages (klib_expected), and
tests/test_40_lib.py asserts them. `patch` skips those lines.

Written: for the first mux cell and the next logic cell, K-lib's limit cases and damaged files (lib_patches)
and K-verilog's changed and removed path (verilog_patches); per logic cell, P-libdelay where no case covers
the cell yet, and for a tri-state cell its enable and disable arcs, three_state and Z-state capacitance
(cell_lib_patches); every delay of every specify path +1 ps (cell_verilog_patches); for each tie cell of the
Liberty, its function and its model's constant inverted (tie_lib_patches, tie_verilog_patches).

usage: fault_patches.py --tt-lib lib/abtgate__tt_025C_1v80.lib --cells "abtgate__mux2i_1 abtgate__buf_1"
"""
import argparse
import difflib
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
TOP = HERE.parent

import liberty  # noqa: E402

NUM = r"-?\d+\.\d+(?:e[-+]\d+)?"
# the first words of a case: a planted fault (a case that must fail) is a deliberate test bug; a limit case that
# must pass is a deliberate test edit
WORDS = {"fail": "Deliberate test bug", "pass": "Deliberate test edit"}


class Lines:
    """Find lines of a file written by char/liberty.py (one group header or attribute per line)."""

    def __init__(self, text):
        self.lines = text.splitlines(keepends=True)

    def find(self, pattern, start=0, stop=None):
        stop = len(self.lines) if stop is None else stop
        for i in range(start, stop):
            if re.search(pattern, self.lines[i]):
                return i
        raise LookupError(f"no line matches {pattern!r} after line {start + 1}")

    def group_end(self, start):
        depth = 0
        for i in range(start, len(self.lines)):
            depth += self.lines[i].count("{") - self.lines[i].count("}")
            if depth == 0:
                return i
        raise LookupError(f"group from line {start + 1} not closed")

    def cell(self, name):
        a = self.find(rf'^\s*cell \("{name}"\) \{{')
        return a, self.group_end(a)

    def pin(self, cell, pin):
        a, b = self.cell(cell)
        p = self.find(rf'^\s*pin \("{pin}"\) \{{', a, b)
        return p, self.group_end(p)

    def timing_table(self, cell, out, related, table, timing_type="combinational"):
        """Index of the `values (` line of table `table` in the first timing group of cell/out from `related`
        with that timing_type."""
        a, b = self.pin(cell, out)
        i = a
        while True:
            t = self.find(r"^\s*timing \(\) \{", i, b)
            e = self.group_end(t)
            if any(f'related_pin : "{related}";' in ln for ln in self.lines[t:e]) and \
                    any(f'timing_type : "{timing_type}";' in ln for ln in self.lines[t:e]):
                tab = self.find(rf"^\s*{table} \(", t, e)
                return self.find(r"^\s*values \(", tab, e)
            i = e


def replace_value(line, col, fn):
    """The line with its col-th number replaced by fn(number), written as liberty.num writes it."""
    nums = list(re.finditer(NUM, line))
    m = nums[col]
    new = liberty.num(fn(float(m.group(0))))
    return line[:m.start()] + new + line[m.end():], float(m.group(0)), float(new)


def specify_lines(src):
    """Indices of the specify paths of a model (the lines between `specify` and `endspecify`; a comment line
    may hold `=>` too)."""
    stripped = [ln.strip() for ln in src]
    if "specify" not in stripped:
        return []
    a = stripped.index("specify")
    b = stripped.index("endspecify", a)
    return [i for i in range(a + 1, b) if "=>" in src[i]]


KLIB_EXPECT = "Expected in the K-lib report: "


def klib_expected(path, old, new):
    """The lines K-lib (char/klib.py) writes for the committed file `new` (lines) against a regenerated file
    whose figures are those of `old`: the parser's error, or one line per entry that is missing, extra, a
    different string or a number past its limit (section 6: 1 % or 0.5 ps), keyed as liberty.flatten keys
    them. A limit case that must pass has none."""
    sys.path.insert(0, str(HERE))
    import reduce
    try:
        nflat = liberty.flatten(liberty.parse("".join(new), str(path))[0])
    except liberty.LibertyError as e:
        return [f"FAIL: {e}"]
    oflat = liberty.flatten(liberty.parse("".join(old), str(path))[0])
    out = [f"missing in the committed file: {k}" for k in sorted(set(oflat) - set(nflat))]
    out += [f"extra in the committed file (not regenerated): {k}" for k in sorted(set(nflat) - set(oflat))]
    for k in sorted(set(oflat) & set(nflat)):
        o, n = oflat[k], nflat[k]
        if o[0] == "str" or n[0] == "str":
            if o != n:
                out.append(f"{k}: {n[1]!r} committed")
            continue
        for idx, (a, b) in enumerate(zip(o[1], n[1])):
            if not reduce.within(a, b, o[2] == "time"):
                out.append(f"{k}[{idx}]: committed {b:.10g}")
    return out


def patch_text(header, path, old, new):
    diff = difflib.unified_diff(old, new, fromfile=f"a/{path}", tofile=f"b/{path}", n=3)
    body = "".join(diff)
    if not body:
        raise ValueError(f"patch for {path} changes nothing")
    return "".join(f"{h}\n" for h in header) + body


def write(dest, header, path, old, new):
    dest.parent.mkdir(parents=True, exist_ok=True)
    if str(path).endswith(".lib"):
        # K-lib's cases: a planted fault names the report lines of its damaged entries; a limit case that must
        # pass names none (it is inside the limit)
        want = klib_expected(path, old, new)
        if (dest.parent.name == "fail") != bool(want):
            raise ValueError(f"{dest.name}: {len(want)} K-lib report lines expected in a {dest.parent.name} case")
        header = list(header) + [KLIB_EXPECT + w for w in want]
    dest.write_text(patch_text(header, path, old, new))
    print(f"wrote {dest.relative_to(TOP)}")


def lib_patches(tt_lib, cells):
    rel = tt_lib.resolve().relative_to(TOP)
    text = tt_lib.read_text()
    L = Lines(text)
    src = L.lines
    base = TOP / "tests" / "cases" / "K-lib"
    mux = next((c for c in cells if "mux" in c), cells[0])
    buf = next((c for c in cells if c != mux), cells[-1])
    top, _ = liberty.parse(text, str(tt_lib))
    out_pin = next(p.args[0] for p in top.find("cell", mux)[0].find("pin") if p.attr("direction") == "output")
    in_pins = [p.args[0] for p in top.find("cell", mux)[0].find("pin") if p.attr("direction") == "input"]
    sel = in_pins[-1]

    def edited(index, col, fn):
        new = list(src)
        new[index], a, b = replace_value(src[index], col, fn)
        return new, a, b

    # P-libdelay: one delay halved (cell_rise of mux data arc at the table's centre, row 2, column 2)
    v = L.timing_table(mux, out_pin, in_pins[0], "cell_rise") + 2
    new, a, b = edited(v, 2, lambda x: x / 2)
    write(base / "fail" / "P-libdelay.patch",
          ["Deliberate test bug (planted fault P-libdelay, abtgate specification section 9): one Liberty",
           f"delay halved: {mux} {in_pins[0]}->{out_pin} cell_rise at index_1[2], index_2[2] of the tt Liberty,",
           f"{a} ns -> {b} ns. K-lib must fail."], rel, src, new)

    # non-time figures just past and just inside 1 %
    a0, a1 = L.pin(mux, sel)
    rc = L.find(r"^\s*rise_capacitance :", a0, a1)
    lk = L.find(r"^\s*value :", *L.cell(mux))
    for sub, idx, factor, what in (("fail", rc, 1.012, "rise_capacitance"), ("pass", rc, 1.008, "rise_capacitance"),
                                   ("fail", lk, 0.988, "first leakage_power value"),
                                   ("pass", lk, 0.992, "first leakage_power value")):
        new, a, b = edited(idx, 0, lambda x, f=factor: x * f)
        pct = (factor - 1) * 100
        name = f"{'plus' if pct > 0 else 'minus'}-{abs(pct):.1f}pct.patch"
        verdict = "must fail (past 1 %)" if sub == "fail" else "must pass (inside 1 %)"
        write(base / sub / name,
              [f"{WORDS[sub]}: {mux} {what if 'leak' in what else sel + ' ' + what} of the tt Liberty",
               f"multiplied by {factor} ({pct:+.1f} %): {a} -> {b}. K-lib {verdict}."], rel, src, new)

    # a time figure below 50 ps (1 % of it is below 0.5 ps): the smallest transition of the timing tables of
    # the logic cells (rise_transition and fall_transition at index_1[0], index_2[0]; a delay can lie near
    # zero, and a three_state_disable arc's transitions are the kit's scalar 0, not a measured figure)
    best = None
    for cell in cells:
        c0, c1 = L.cell(cell)
        i = c0
        while True:
            try:
                t = L.find(r"^\s*timing \(\) \{", i, c1)
            except LookupError:
                break
            e = L.group_end(t)
            if any('timing_type : "three_state_disable";' in ln for ln in src[t:e]):
                i = e
                continue
            for tab in ("rise_transition", "fall_transition"):
                vl = L.find(rf"^\s*values \(", L.find(rf"^\s*{tab} \(", t, e), e)
                for r in range(5):
                    for col, x in enumerate(float(y) for y in re.findall(NUM, src[vl + r])):
                        if 0 < x and (best is None or x < best[0]):
                            rp = src[t:e]
                            related = next(ln.split('"')[1] for ln in rp if "related_pin" in ln)
                            best = (x, vl + r, col, f"{cell} {related} {tab} at index_1[{r}], index_2[{col}]")
            i = e
    first, v, vcol, where = best
    if not first < 0.05:
        raise ValueError(f"no time figure below 0.05 ns (smallest {first} ns at {where})")
    for sub, dt in (("fail", 0.0006), ("fail", -0.0006), ("pass", 0.0004), ("pass", -0.0004)):
        new, a, b = edited(v, vcol, lambda x, d=dt: x + d)
        name = f"time-{'plus' if dt > 0 else 'minus'}-{abs(dt) * 1000:.1f}ps.patch"
        verdict = "must fail (past 0.5 ps, and 1 % of the figure is less)" if sub == "fail" \
            else "must pass (inside 0.5 ps)"
        write(base / sub / name,
              [f"{WORDS[sub]}: {where} of the tt Liberty changed by",
               f"{dt * 1000:+.1f} ps: {a} ns -> {b} ns (1 % of it is {a * 10:.3f} ps). K-lib {verdict}."],
              rel, src, new)

    # a truncated table: the last row of a values table removed, the table closed after row 3
    v = L.timing_table(mux, out_pin, sel, "rise_transition")
    new = list(src)
    new[v + 3] = src[v + 3].replace(", \\\n", ");\n")
    del new[v + 4]
    write(base / "fail" / "truncated-table.patch",
          [f"Deliberate test bug: the last row of {mux} {sel}->{out_pin} rise_transition removed from the tt",
           "Liberty (4 rows for 5 slews). K-lib must fail."], rel, src, new)

    # a line that is not Liberty
    a0, _ = L.cell(buf)
    new = list(src)
    new.insert(a0 + 1, "        this line is not Liberty\n")
    write(base / "fail" / "unparsed-line.patch",
          [f"Deliberate test bug: a line that is not Liberty inserted in {buf} of the tt Liberty.",
           "K-lib must fail."], rel, src, new)

    # an entry removed, an entry added
    p0, p1 = L.pin(mux, out_pin)
    mc = L.find(r"^\s*max_capacitance :", p0, p1)
    new = list(src)
    del new[mc]
    write(base / "fail" / "missing-entry.patch",
          [f"Deliberate test bug: max_capacitance of {mux} {out_pin} removed from the tt Liberty.",
           "K-lib must fail."], rel, src, new)
    ar = L.find(r"^\s*area :", *L.cell(buf))
    new = list(src)
    new.insert(ar + 1, src[ar].replace(src[ar].strip(), 'dont_use : "true";'))
    write(base / "fail" / "extra-entry.patch",
          [f"Deliberate test bug: an attribute (dont_use) added to {buf} in the tt Liberty, which the",
           "regenerated Liberty does not have. K-lib must fail."], rel, src, new)


def cell_lib_patches(tt_lib, cells, covered):
    """Per-cell K-lib patches of the logic cells: P-libdelay (section 9) on every logic cell that has no
    P-libdelay case yet (`covered`: the first mux cell's P-libdelay.patch and the edit
    descriptions P-libdelay-<short>.json), on its first combinational arc; for a tri-state cell also on its
    three_state_enable and three_state_disable arcs, its three_state expression changed, and its output
    capacitance in the Z state just past and just inside 1 %; for a tie cell, an output's function changed."""
    rel = tt_lib.resolve().relative_to(TOP)
    text = tt_lib.read_text()
    L = Lines(text)
    src = L.lines
    base = TOP / "tests" / "cases" / "K-lib"
    top, _ = liberty.parse(text, str(tt_lib))

    def edited(index, col, fn):
        new = list(src)
        new[index], a, b = replace_value(src[index], col, fn)
        return new, a, b

    def halve(cell, out, related, table, timing_type, col, dest, what):
        v = L.timing_table(cell, out, related, table, timing_type)
        row = 2 if col is not None else 0
        new, a, b = edited(v + row, 2, lambda x: x / 2)
        write(base / "fail" / dest,
              ["Deliberate test bug (planted fault P-libdelay, abtgate specification section 9): one Liberty",
               f"delay halved: {cell} {related}->{out} {what} {table} at index_1[2]"
               + (", index_2[2]" if col is not None else "") + " of the tt Liberty,",
               f"{a} ns -> {b} ns. K-lib must fail."], rel, src, new)

    for cell in cells:
        short = cell.split("__", 1)[1]
        g = top.find("cell", cell)[0]
        outs = [p for p in g.find("pin") if p.attr("direction") == "output"]
        if cell not in covered:
            for o in outs:
                comb = [t for t in o.find("timing") if t.attr("timing_type") == "combinational"]
                if comb:
                    halve(cell, o.args[0], comb[0].attr("related_pin"), "cell_rise", "combinational", 2,
                          f"P-libdelay-{short}.patch", "(combinational)")
                    break
            else:
                raise ValueError(f"{cell}: no combinational arc for P-libdelay")
        for o in outs:
            z = o.args[0]
            ts = o.attr("three_state")
            if ts is None:
                continue
            tri = [t for t in o.find("timing") if t.attr("timing_type") == "three_state_enable"]
            if not tri:
                raise ValueError(f"{cell}: tri-state output {z} has no three_state_enable arc")
            te = tri[0].attr("related_pin")
            halve(cell, z, te, "cell_fall", "three_state_enable", 2, f"P-libdelay-{short}-enable.patch",
                  "three_state_enable")
            halve(cell, z, te, "cell_fall", "three_state_disable", None, f"P-libdelay-{short}-disable.patch",
                  "three_state_disable (1 -> Z)")
            p0, p1 = L.pin(cell, z)
            i = L.find(r'^\s*three_state : "', p0, p1)
            new = list(src)
            new[i] = src[i].replace(f'"{ts}"', f'"!({ts})"')
            write(base / "fail" / f"{short}-three_state-inverted.patch",
                  [f"Deliberate test bug: the three_state expression of {cell} {z} inverted in the tt Liberty",
                   f'("{ts}" -> "!({ts})"). K-lib must fail (strings must be equal).'], rel, src, new)
            cap = L.find(r"^\s*capacitance :", p0, p1)
            for sub, factor in (("fail", 1.012), ("pass", 1.008)):
                new, a, b = edited(cap, 0, lambda x, f=factor: x * f)
                pct = (factor - 1) * 100
                verdict = "must fail (past 1 %)" if sub == "fail" else "must pass (inside 1 %)"
                write(base / sub / f"{short}-{z}-capacitance-plus-{pct:.1f}pct.patch",
                      [f"{WORDS[sub]}: {cell} {z} capacitance (in the Z state) of the tt Liberty",
                       f"multiplied by {factor} ({pct:+.1f} %): {a} -> {b}. K-lib {verdict}."], rel, src, new)


def tie_lib_patches(tt_lib, ties):
    """A tie cell's output function changed (K-lib: strings must be equal)."""
    rel = tt_lib.resolve().relative_to(TOP)
    L = Lines(tt_lib.read_text())
    src = L.lines
    for cell in ties:
        short = cell.split("__", 1)[1]
        a, b = L.cell(cell)
        i = L.find(r'^\s*function : "[01]";', a, b)
        m = re.search(r'function : "([01])";', src[i])
        new = list(src)
        new[i] = src[i].replace(f'"{m.group(1)}"', f'"{1 - int(m.group(1))}"')
        write(TOP / "tests" / "cases" / "K-lib" / "fail" / f"{short}-function-inverted.patch",
              [f"Deliberate test bug: the first output function of the tie cell {cell} in the tt Liberty changed",
               f'from "{m.group(1)}" to "{1 - int(m.group(1))}". K-lib must fail (the parser reads a constant function',
               "as a number: 0 against 1 is past the 1 % limit)."],
              rel, src, new)


def cell_verilog_patches(cells):
    """Per-cell K-verilog patches: every delay of every specify path of each logic cell of `cells` 1 ps longer, one
    patch each (`<short>-<src>-<dst>-<delay>-plus-1ps.patch`; a pin with one path per sense adds `-positive` or `-negative`, a
    conditional path its index)."""
    base = TOP / "tests" / "cases" / "K-verilog" / "fail"
    for cell in cells:
        short = cell.split("__", 1)[1]
        rel = Path("cells") / short / f"{cell}.v"
        src = (TOP / rel).read_text().splitlines(keepends=True)
        paths = specify_lines(src)
        if not paths:
            raise ValueError(f"{rel}: no specify path")
        seen = {}
        for i in paths:
            m = re.search(r"\((\w+) ([+-]?)=> (\w+)\) = \(([^)]*)\);", src[i])
            n = len(m.group(4).split(","))
            names = ["rise", "fall"] if n == 2 else ["t01", "t10", "t0Z", "tZ1", "t1Z", "tZ0"]
            pair = f"{m.group(1)}-{m.group(3)}"
            # a pin with a path per sense (the select of a mux): the sense names the patch
            pol = {"+": "-positive", "-": "-negative", "": ""}[m.group(2)]
            twice = sum(1 for j in paths if re.search(rf"\({m.group(1)} [+-]?=> {m.group(3)}\)", src[j])) > 1
            key = pair + (pol if twice else "")
            seen[key] = seen.get(key, 0) + 1
            tag = key + (f"-if{seen[key]}" if src[i].strip().startswith("if") else "")
            for col in range(n):
                new = list(src)
                # NUM needs a decimal point: a condition's 1'b0 is not one of the line's numbers
                new[i], a, b = replace_value(src[i], col, lambda x: x + 0.001)
                write(base / f"{short}-{tag}-{names[col]}-plus-1ps.patch",
                      [f"Deliberate test bug: delay {names[col]} of the specify path {m.group(1)} -> {m.group(3)} of "
                       f"{cell} 1 ps longer than the", f"Liberty's ({a} -> {b} ns). K-verilog must fail."],
                      rel, src, new)


def tie_verilog_patches(ties):
    """A tie cell's model with an output's constant changed: the committed model then differs from the
    regenerated one."""
    base = TOP / "tests" / "cases" / "K-verilog" / "fail"
    for cell in ties:
        short = cell.split("__", 1)[1]
        rel = Path("cells") / short / f"{cell}.v"
        src = (TOP / rel).read_text().splitlines(keepends=True)
        i = next(i for i, ln in enumerate(src) if re.search(r"assign \w+ = 1'b[01];", ln))
        m = re.search(r"1'b([01])", src[i])
        new = list(src)
        new[i] = src[i].replace(f"1'b{m.group(1)}", f"1'b{1 - int(m.group(1))}")
        write(base / f"{short}-constant-inverted.patch",
              [f"Deliberate test bug: {src[i].strip()} of the tie cell {cell} written as {new[i].strip()}.",
               "K-verilog must fail (the model differs from the one regenerated from the Liberty)."], rel, src, new)


def verilog_patches(cells):
    base = TOP / "tests" / "cases" / "K-verilog" / "fail"
    mux = next((c for c in cells if "mux" in c), cells[0])
    short = mux.split("__", 1)[1]
    rel = Path("cells") / short / f"{mux}.v"
    src = (TOP / rel).read_text().splitlines(keepends=True)
    paths = specify_lines(src)
    if len(paths) < 2:
        raise ValueError(f"{rel}: fewer than two specify paths")
    new = list(src)
    new[paths[0]], a, b = replace_value(src[paths[0]], 0, lambda x: x + 0.001)
    write(base / "delay-changed.patch",
          [f"Deliberate test bug: the first specify path of {mux} gets a rise delay 1 ps longer than the",
           f"Liberty's ({a} -> {b} ns). K-verilog must fail."], rel, src, new)
    new = list(src)
    gone = src[paths[-1]].strip()
    del new[paths[-1]]
    write(base / "path-removed.patch",
          [f"Deliberate test bug: the last specify path of {mux} removed ({gone}).",
           "K-verilog must fail."], rel, src, new)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tt-lib", required=True)
    ap.add_argument("--cells", required=True, help="logic cells")
    args = ap.parse_args()
    cells = args.cells.split()
    liberty.parse_file(args.tt_lib)
    # every .patch of these folders is written here: old ones go first, so none is left from an earlier view
    for sub in ("K-lib/fail", "K-lib/pass", "K-verilog/fail"):
        for old in (TOP / "tests" / "cases" / sub).glob("*.patch"):
            old.unlink()
    lib_patches(Path(args.tt_lib), cells)
    verilog_patches(cells)
    # P-libdelay is covered for the first mux cell by P-libdelay.patch and for others by edit descriptions
    described = {p.stem.split("-", 2)[2]
                 for p in (TOP / "tests" / "cases" / "K-lib" / "fail").glob("P-libdelay-*.json")}
    mux = next((c for c in cells if "mux" in c), cells[0])
    covered = {mux} | {c for c in cells if c.split("__", 1)[1] in described}
    cell_lib_patches(Path(args.tt_lib), cells, covered)
    cell_verilog_patches(cells)
    # tie cells: the cells of the Liberty with output pins and no input pin
    top, _ = liberty.parse_file(args.tt_lib)
    ties = [g.args[0] for g in top.find("cell")
            if any(p.attr("direction") == "output" for p in g.find("pin"))
            and not any(p.attr("direction") == "input" for p in g.find("pin"))]
    tie_lib_patches(Path(args.tt_lib), ties)
    tie_verilog_patches(ties)


if __name__ == "__main__":
    main()
