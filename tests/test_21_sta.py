"""K-sta: OpenSTA times the routed block at every corner with the committed Liberty, the corner's SPEF
and the block's SDC (abtgate specification, sections 6 and 8): no read error or warning, timing met,
no max transition, capacitance or fanout violation.

Most damaged cases below change only what K-sta's OpenSTA run reads (the SDC or a Liberty) in one copy of
the tree that holds the real tree's routed block (with_block): the changed file gets back the time of the
file it replaces, so that make reuses the copied routed block and SPEF and reruns OpenSTA alone (a few
seconds a case instead of a new place and route). The limits of each case are taken from the real run's
report (the worst slack, slew, fanout and load), so that each case sits just past, or just inside, its limit.
"""
import os
import re
import shutil
import sys

import pytest

from conftest import CASES, TOP, copy_tree, make
from test_20_block import report, with_block

FAIL = CASES / "K-sta" / "fail"
STA = TOP / "build" / "block" / "sta"
LIBS = {"tt": "abtgate__tt_025C_1v80.lib", "ss": "abtgate__ss_100C_1v60.lib"}
NUM = r"(-?[0-9]+(?:\.[0-9]+)?)"


def ksta():
    import importlib.util
    sys.path.insert(0, str(TOP / "block"))
    spec = importlib.util.spec_from_file_location("ksta", TOP / "block" / "ksta.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def corner_verdicts(text):
    return dict((c, v) for v, c in re.findall(r"^(PASS|FAIL) corner (\w+)$", text, flags=re.M))


def corner_lines(text, corner):
    """the report lines of one corner (its verdict line to the next corner's)"""
    m = re.search(rf"^(PASS|FAIL) corner {corner}\n(.*?)(?=^(PASS|FAIL) corner |^K-sta: )", text, flags=re.M | re.S)
    assert m, f"no corner {corner} in:\n{text}"
    return m.group(2).split("\n")


def misses(text, corner):
    return [x.strip()[len("miss: "):] for x in corner_lines(text, corner) if x.strip().startswith("miss: ")]


@pytest.fixture(scope="module")
def real_k_sta():
    """make K-sta on the real tree, once for this module; returns (make's result, the report)."""
    p = make("K-sta")
    return p, report(TOP / "build" / "reports", "K-sta")


def test_k_sta_passes_on_the_real_build(real_k_sta):
    p, text = real_k_sta
    assert p.returncode == 0, p.stdout[-4000:]
    assert corner_verdicts(text) == {"tt": "PASS", "ss": "PASS"}, text
    for c in ("tt", "ss"):
        lines = "\n".join(corner_lines(text, c))
        assert re.search(r"worst setup slack [0-9.]+ ns \(report_worst_slack\); least endpoint slack [0-9.]+ ns", lines)
        assert re.search(r"max capacitance of the constant outputs, which OpenSTA does not check: tie0/HI [0-9.e-]+ "
                         r"\(Liberty [0-9.]+\), tie0/LO", lines), lines
        for kind in ("max slew", "max fanout", "max capacitance"):
            assert re.search(rf"{kind}: worst pin \S+ .* MET; \d+ pins checked", lines), lines


# ---------------------------------------------------------------- the real run's values
def real_log(corner):
    f = STA / corner / "sta.log"
    assert f.is_file(), f"make K-sta on the real tree wrote no {f}"
    return f.read_text()


def section(log, name):
    m = re.search(rf"^@@ {name}\n(.*?)(?=^@@ )", log, flags=re.M | re.S)
    assert m, f"no section {name}"
    return m.group(1)


def real_rows(corner, kind):
    """{pin: (limit, value)} of one limit check of the real run at a corner"""
    rows = ksta().limit_rows(section(real_log(corner), "limits").split("\n"), kind)
    assert rows, f"no {kind} rows at {corner}"
    return {r[0]: (r[1], r[2]) for r in rows}


def real_worst_setup(corner):
    return float(re.search(r"^worst slack max " + NUM, real_log(corner), flags=re.M).group(1))


def real_net_cap(corner, pin):
    return ksta().net_drivers(section(real_log(corner), "nets").split("\n"))[pin][1]


# ---------------------------------------------------------------- one copy of the tree, OpenSTA rerun per case
@pytest.fixture(scope="module")
def sta_tree(tmp_path_factory, real_k_sta):
    tree = copy_tree(tmp_path_factory.mktemp("sta") / "tree")
    with_block(tree)
    return tree


def run_with(tree, edits):
    """Apply edits {relative path: function(text) -> damaged text} to the copy (deliberate test bugs made by
    this test; each file keeps its time, so make reruns OpenSTA only), run make K-sta, restore the files;
    return (make's result, the report)."""
    saved = {}
    try:
        for rel, fn in edits.items():
            f = tree / rel
            st = f.stat()
            saved[rel] = (f.read_text(), st)
            new = fn(saved[rel][0])
            assert new is not None and new != saved[rel][0], f"the edit found nothing to change in {rel}"
            f.write_text(new)
            os.utime(f, ns=(st.st_atime_ns, st.st_mtime_ns))
        p = make("K-sta", cwd=tree)
        text = report(tree / "build" / "reports", "K-sta")
        assert "flow.log" not in p.stdout and "openroad" not in p.stdout, "make reran the flow:\n" + p.stdout[-3000:]
        return p, text
    finally:
        for rel, (text, st) in saved.items():
            (tree / rel).write_text(text)
            os.utime(tree / rel, ns=(st.st_atime_ns, st.st_mtime_ns))


SDC = "block/clksel_bank.sdc"


def sdc_sub(pattern, repl):
    def fn(text):
        new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
        return new if n == 1 else None
    return fn


def lib_pin_cap(cell, pin, value):
    """A Liberty edit: the max_capacitance of one output pin of one cell set to value."""
    def fn(text):
        m = re.search(rf'cell \("{re.escape(cell)}"\)', text)
        if not m:
            return None
        z = re.compile(rf'(pin \("{re.escape(pin)}"\) \{{[^}}]*?max_capacitance : )[0-9.]+;').search(text, m.end())
        return text[:z.start()] + f"{z.group(1)}{value:.6f};" + text[z.end():] if z else None
    return fn


def test_k_sta_fails_on_a_setup_slack_just_below_zero_at_ss_only(sta_tree):
    """The period cut by the real ss worst setup slack plus 0.001 ns: the ss corner's worst setup slack is
    -0.001 ns (just past zero) and fails, naming it; tt still meets timing and passes."""
    period = round(2.5 - real_worst_setup("ss") - 0.001, 4)
    assert real_worst_setup("tt") - real_worst_setup("ss") > 0.01, "tt and ss no longer differ enough for this case"
    p, text = run_with(sta_tree, {SDC: sdc_sub(r"-period 2\.5$", f"-period {period}")})
    assert p.returncode != 0, text
    assert corner_verdicts(text) == {"tt": "PASS", "ss": "FAIL"}, text
    got = misses(text, "ss")
    assert any(re.fullmatch(r"setup slack -0\.00(09|10|11) ns < 0 \(report_worst_slack\)", m) for m in got), got
    assert any(re.fullmatch(r"setup: negative slack at \S+ -0\.00(09|10|11)(, .*)?", m) for m in got), got
    assert all(m.startswith("setup") for m in got), got


def test_k_sta_passes_a_setup_slack_just_above_zero(sta_tree):
    period = round(2.5 - real_worst_setup("ss") + 0.001, 4)
    p, text = run_with(sta_tree, {SDC: sdc_sub(r"-period 2\.5$", f"-period {period}")})
    assert p.returncode == 0, text
    assert corner_verdicts(text) == {"tt": "PASS", "ss": "PASS"}, text
    assert re.search(r"worst setup slack 0\.00(09|10|11) ns", "\n".join(corner_lines(text, "ss"))), text


def test_k_sta_fails_on_a_max_slew_just_below_the_ss_worst_slew(sta_tree):
    """max transition set 0.001 ns below the worst slew of the ss run (above tt's worst): every ss pin with
    a larger slew is named as a violation; tt passes."""
    ss, tt = real_rows("ss", "max slew"), real_rows("tt", "max slew")
    top = max(v for _, v in ss.values())
    limit = round(top - 0.001, 4)
    assert max(v for _, v in tt.values()) < limit, "tt's worst slew is not below ss's: no single-corner case"
    p, text = run_with(sta_tree, {SDC: sdc_sub(r"^set_max_transition 1\.5 ", f"set_max_transition {limit} ")})
    assert p.returncode != 0, text
    assert corner_verdicts(text) == {"tt": "PASS", "ss": "FAIL"}, text
    named = sorted(re.match(r"max slew violated at (\S+): ", m).group(1) for m in misses(text, "ss")
                   if m.startswith("max slew violated at "))
    assert named == sorted(p for p, (_, v) in ss.items() if v > limit), text
    assert any(m.startswith("limit violators: ") for m in misses(text, "ss")), text


def test_k_sta_passes_a_max_slew_just_above_the_worst_slew(sta_tree):
    limit = round(max(v for _, v in real_rows("ss", "max slew").values()) + 0.001, 4)
    p, text = run_with(sta_tree, {SDC: sdc_sub(r"^set_max_transition 1\.5 ", f"set_max_transition {limit} ")})
    assert p.returncode == 0 and corner_verdicts(text) == {"tt": "PASS", "ss": "PASS"}, text


def test_k_sta_fails_on_a_max_fanout_one_below_the_largest_fanout(sta_tree):
    rows = real_rows("tt", "max fanout")
    top = int(max(v for _, v in rows.values()))
    p, text = run_with(sta_tree, {SDC: sdc_sub(r"^set_max_fanout 10 ", f"set_max_fanout {top - 1} ")})
    assert p.returncode != 0, text
    assert corner_verdicts(text) == {"tt": "FAIL", "ss": "FAIL"}, text
    for c in ("tt", "ss"):
        named = sorted(re.match(r"max fanout violated at (\S+): ", m).group(1) for m in misses(text, c)
                       if m.startswith("max fanout violated at "))
        assert named == sorted(p for p, (_, v) in rows.items() if v > top - 1), text
        assert all(m.startswith(("max fanout violated at ", "limit violators: ")) for m in misses(text, c)), text


def test_k_sta_passes_a_max_fanout_equal_to_the_largest_fanout(sta_tree):
    top = int(max(v for _, v in real_rows("tt", "max fanout").values()))
    p, text = run_with(sta_tree, {SDC: sdc_sub(r"^set_max_fanout 10 ", f"set_max_fanout {top} ")})
    assert p.returncode == 0 and corner_verdicts(text) == {"tt": "PASS", "ss": "PASS"}, text


def worst_cap_pin(corner):
    rows = real_rows(corner, "max capacitance")
    pin = min(rows, key=lambda p: rows[p][0] - rows[p][1])
    return pin, real_net_cap(corner, pin)


def cell_of(pin):
    import netlist
    return netlist.read(TOP / "build" / "block" / "clksel_bank.v")["insts"][pin.split("/")[0]][0]


@pytest.mark.parametrize("delta,fails", [(-0.0001, True), (0.0001, False)], ids=["just-below-the-load", "just-above"])
def test_k_sta_max_capacitance_of_the_ss_liberty(sta_tree, delta, fails):
    """The ss Liberty's max_capacitance of the output pin with the least capacitance slack set 0.0001 pF
    below (fails, at ss only, naming each pin of that cell whose load is above it) or above (passes) the
    load of that pin in the real ss run."""
    pin, load = worst_cap_pin("ss")
    cell = cell_of(pin)
    p, text = run_with(sta_tree, {f"lib/{LIBS['ss']}": lib_pin_cap(cell, pin.split("/")[1], load + delta)})
    if not fails:
        assert p.returncode == 0 and corner_verdicts(text) == {"tt": "PASS", "ss": "PASS"}, text
        return
    assert p.returncode != 0 and corner_verdicts(text) == {"tt": "PASS", "ss": "FAIL"}, text
    named = [re.match(r"max capacitance violated at (\S+): ", m).group(1) for m in misses(text, "ss")
             if m.startswith("max capacitance violated at ")]
    assert pin in named and all(cell_of(n) == cell for n in named), text


@pytest.mark.parametrize("delta,fails", [(-0.0001, True), (0.0001, False)], ids=["just-below-the-load", "just-above"])
def test_k_sta_max_capacitance_of_a_constant_output(sta_tree, delta, fails):
    """The tie cell's HI output, which OpenSTA checks no max capacitance of: the ss Liberty's max_capacitance
    of abtgate__conb_1/HI set 0.0001 pF below (fails at ss, naming tie0/HI) or above (passes) the load of
    tie0/HI in the real ss run."""
    load = real_net_cap("ss", "tie0/HI")
    p, text = run_with(sta_tree, {f"lib/{LIBS['ss']}": lib_pin_cap("abtgate__conb_1", "HI", load + delta)})
    if not fails:
        assert p.returncode == 0 and corner_verdicts(text) == {"tt": "PASS", "ss": "PASS"}, text
        return
    assert p.returncode != 0 and corner_verdicts(text) == {"tt": "PASS", "ss": "FAIL"}, text
    assert [m for m in misses(text, "ss")] == [
        f"max capacitance violated at tie0/HI: {load:g} against {round(load + delta, 6):g} (constant output, the "
        f"Liberty's max_capacitance)"], text


def test_k_sta_fails_on_a_liberty_read_warning(sta_tree):
    """The ss Liberty garbled in the copy: one table row gets a sixth value, which OpenSTA reads with a
    warning; the warning alone must fail the check (at ss; tt passes)."""
    def garble(text):
        new, n = re.subn(r'(values\s*\(\s*"[^"]*)"', r'\1, 9.9"', text, count=1)
        return new if n == 1 else None
    p, out = run_with(sta_tree, {f"lib/{LIBS['ss']}": garble})
    assert p.returncode != 0, out
    assert corner_verdicts(out) == {"tt": "PASS", "ss": "FAIL"}, out
    assert any(m.startswith("log: Warning") for m in misses(out, "ss")), out


# ---------------------------------------------------------------- K-sta's judge on copies of the real logs
def judge(tmp_path, corner, edit):
    """block/ksta.py's check of one corner on a copy of the real run's folder, its log edited by edit."""
    run = tmp_path / corner
    shutil.copytree(STA / corner, run)
    log = run / "sta.log"
    new = edit(log.read_text())
    assert new is not None, "the edit found nothing to change"
    log.write_text(new)
    import netlist
    ports = netlist.read(TOP / "build" / "block" / "clksel_bank.v")["ports"]
    return ksta().check_corner(corner, run, [p for p, d in ports.items() if d == "output"])


def move_row_last(section_name, pattern):
    """An edit that moves the first row matching pattern to the end of its table (a reordered report)."""
    def fn(text):
        m = re.search(rf"^@@ {section_name}\n(.*?)(?=^@@ )", text, flags=re.M | re.S)
        body = m.group(1)
        r = re.search(pattern, body, flags=re.M)
        if not r:
            return None
        row = r.group(0)
        rest = body[:r.start()] + body[r.end():]
        block_end = rest.find("\n\n", r.start())
        block_end = len(rest) if block_end < 0 else block_end
        new = rest[:block_end] + "\n" + row.rstrip("\n") + rest[block_end:]
        return text[:m.start(1)] + new + text[m.end(1):]
    return fn


def test_worst_picks_the_least_slack_in_either_order():
    k = ksta()
    assert k.worst([("y5", -0.001), ("y7", 0.2)]) == ("y5", -0.001)
    assert k.worst([("y7", 0.2), ("y5", -0.001)]) == ("y5", -0.001)
    assert k.worst([("a", 0.3), ("b", 0.1), ("c", 0.2)]) == ("b", 0.1)
    with pytest.raises(ValueError):
        k.worst([])


def test_limit_rows_reads_each_row_of_a_check():
    """report_check_types rows: a row with its slack, a violated max fanout row whose slack OpenSTA leaves
    blank (its slack is the limit less the fanout), and a MET row without a slack, which is not read."""
    k = ksta()
    lines = ["max fanout", "", "Pin                                   Limit Fanout  Slack",
             "---------------------------------------------------------",
             "sbuf0/X                                   3      4        (VIOLATED)",
             "sbuf2/X                                   3      2      1 (MET)", "",
             "max capacitance", "tri0/Z  0.0076  0.0077  -0.0001 (VIOLATED)"]
    assert k.limit_rows(lines, "max fanout") == [("sbuf0/X", 3.0, 4.0, -1.0, "VIOLATED"),
                                                 ("sbuf2/X", 3.0, 2.0, 1.0, "MET")]
    assert k.limit_rows(lines, "max capacitance") == [("tri0/Z", 0.0076, 0.0077, -0.0001, "VIOLATED")]
    assert k.limit_rows(lines, "max slew") is None
    rows = k.limit_rows([x.replace("      1 (MET)", "        (MET)") for x in lines], "max fanout")
    assert rows[1][0] == "<line not read>", rows


NETS = """Net hi
 Pin capacitance: 0.002991-0.002993
 Wire capacitance: 0.000235
 Total capacitance: {total}
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 tie0/HI output (abtgate__conb_1)

Load pins
 mux9/S input (abtgate__mux2i_1) 0.002991-0.002993

Net a0
 Total capacitance: 0.006417
Driver pins
 a0 input port
"""


@pytest.mark.parametrize("total", ["0.003226-0.003228", "0.003228-0.003226", "0.003228"])
def test_net_drivers_takes_the_largest_capacitance_of_a_range(total):
    """The load judged against a constant output's max_capacitance is the larger end of the range that
    report_net prints, in either order."""
    got = ksta().net_drivers(NETS.format(total=total).split("\n"))
    assert got == {"tie0/HI": ("abtgate__conb_1", 0.003228), "a0": (None, 0.006417)}


def test_k_sta_names_the_worst_endpoint_when_it_is_listed_last(tmp_path, real_k_sta):
    """The setup endpoint of least slack moved to the end of its table: the report still names it."""
    log = real_log("ss")
    ends = re.findall(r"^(\S+) \(output\)\s+\S+\s+\S+\s+" + NUM + r" \(MET\)$",
                      section(log, "endpoints").split("max_delay/setup group")[1], flags=re.M)
    least = min(ends, key=lambda e: float(e[1]))
    assert float(ends[-1][1]) > float(least[1]), "the least slack is already last"
    info, fails = judge(tmp_path, "ss", move_row_last(
        "endpoints", rf"^{least[0]} \(output\)\s+2\.0000.*\n"))
    assert not fails, fails
    assert f"least endpoint slack {float(least[1]):.4f} ns at {least[0]}" in "\n".join(info), info


def test_k_sta_names_the_worst_limit_pin_when_it_is_listed_last(tmp_path, real_k_sta):
    """The max fanout pins of least slack (several may tie) moved to the end of their table: the report
    still names one of them, with that least slack."""
    rows = real_rows("ss", "max fanout")
    least = min(lm - v for lm, v in rows.values())
    pins = sorted(p for p, (lm, v) in rows.items() if lm - v == least)
    assert len(pins) < len(rows), "every fanout pin has the same slack"

    def edit(text):
        for pin in pins:
            text = move_row_last("limits", rf"^{re.escape(pin)}\s+\d+\s+\d+\s+\d+ \(MET\)\n")(text)
            if text is None:
                return None
        return text
    info, fails = judge(tmp_path, "ss", edit)
    assert not fails, fails
    line = [x.strip() for x in info if x.strip().startswith("max fanout: worst pin ")]
    assert len(line) == 1 and line[0].split()[4] in pins and f"slack {least:g})" in line[0], info


@pytest.mark.parametrize("slack,fails", [("-0.0001", True), ("0.0000", False)])
def test_k_sta_judges_a_worst_setup_slack_at_the_limit(tmp_path, real_k_sta, slack, fails):
    """The real ss log with the worst setup slack (report_worst_slack and its endpoint) set to -0.0001 ns
    (the least that OpenSTA's 4 digits print below zero: fails) or 0.0000 ns (passes)."""
    log = real_log("ss")
    old = float(re.search(r"^worst slack max " + NUM, log, flags=re.M).group(1))

    def edit(text):
        text = re.sub(r"^worst slack max \S+$", f"worst slack max {slack}", text, count=1, flags=re.M)
        i = text.index("max_delay/setup group")
        end, n = re.subn(rf"(\s){old:.4f} \(MET\)", rf"\g<1>{slack} ({'VIOLATED' if fails else 'MET'})", text[i:],
                         count=1)
        return text[:i] + end if n == 1 else None
    info, got = judge(tmp_path, "ss", edit)
    if fails:
        assert f"setup slack {float(slack):.4f} ns < 0 (report_worst_slack)" in got, got
    else:
        assert not got, got


def test_k_sta_fails_when_report_worst_slack_is_not_the_least_endpoint_slack(tmp_path, real_k_sta):
    log = real_log("ss")
    old = float(re.search(r"^worst slack max " + NUM, log, flags=re.M).group(1))
    info, got = judge(tmp_path, "ss", sdc_sub(r"^worst slack max \S+$", f"worst slack max {old + 0.01:.4f}"))
    assert len(got) == 1 and got[0].startswith(
        f"setup: report_worst_slack {old + 0.01:.4f} ns is not the least endpoint slack {old:.4f} ns ("), got


@pytest.mark.parametrize("case,edit,reason", [
    ("a garbled limit row", sdc_sub(r"^(sbuf0/X\s+)10(\s)", r"\g<1>1O\2"), "max fanout: line not read"),
    ("a garbled net line", sdc_sub(r"^ Total capacitance: ([0-9.]+)", r" Total capacitance: x\1"),
     "nets: net "),
    ("the nets section missing", sdc_sub(r"^@@ nets\n", ""), "report section 'nets' missing"),
])
def test_k_sta_fails_on_a_garbled_log(tmp_path, real_k_sta, case, edit, reason):
    info, got = judge(tmp_path, "ss", edit)
    assert any(m.startswith(reason) for m in got), got


# ---------------------------------------------------------------- inputs missing
def test_k_sta_fails_on_a_wrong_liberty_path(damaged):
    tree = damaged(FAIL / "liberty_path_ss.patch")
    reports = with_block(tree)
    p = make("K-sta", cwd=tree)
    assert p.returncode != 0
    text = report(reports, "K-sta")
    assert "K-sta: FAIL (stopped before the check ran" in text, text
    assert re.search(r"No rule to make target '\S*/lib/abtgate__ss_100C_1v50\.lib'", p.stdout), p.stdout[-3000:]


def test_k_sta_fails_without_the_sdc(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    reports = with_block(tree)
    (tree / "block" / "clksel_bank.sdc").unlink()
    p = make("K-sta", cwd=tree)
    assert p.returncode != 0
    text = report(reports, "K-sta")
    assert "K-sta: FAIL (stopped before the check ran" in text, text
    assert re.search(r"No rule to make target '\S*block/clksel_bank\.sdc'", p.stdout), p.stdout[-3000:]
