"""K-entries (abtgate specification, section 6): every Liberty entry type of section 5.2 compared at one table
point with a separate bench (signoff/bench/kentries.py). The real build is judged; a removed, garbled or
unreadable input fails; each planted case of tests/cases/K-entries/fail (an edit description turned into a
patch by signoff/bench/caseedit.py) must make exactly its damaged items miss, with their reasons, while every
other item of the same run keeps the verdict it has on the undamaged tree; the cases of .../pass (just inside
a limit) must leave every verdict as it is. The selections the bench makes (largest, least, slowest, the order
of a pair) are unit-tested on unequal inputs in both orders."""
import json
import re
import sys
from pathlib import Path

import pytest

from conftest import CASES, TOP, case_names, case_tree, check_cells, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import kentries as ke  # noqa: E402

REPORT = Path("build/reports/K-entries.txt")
LINE = re.compile(r"^  (tt|ss) (\S+) (\S+) ([^@]+?) @([^:]+): Liberty (.*) -> (ok|MISS \((.*)\))$")
FAIL = case_names("K-entries/fail", "*.json")
PASS = case_names("K-entries/pass", "*.json")
SIMULATED = re.compile(r"^corner (tt|ss): .*; (\d+) requests, (\d+) simulated in this run", re.M)

pytestmark = pytest.mark.usefixtures("built_views")


def parse(text):
    """{'corner cell where entry': (verdict, reason, line)} of a K-entries report; every item line must parse."""
    out = {}
    for ln in text.splitlines():
        if not ln.startswith("  "):
            continue
        m = LINE.match(ln)
        assert m, f"unparsed report line: {ln!r}"
        key = " ".join(m.group(1, 2, 3, 4))
        assert key not in out, f"two report lines for {key}"
        out[key] = ("ok" if m.group(7) == "ok" else "MISS", m.group(8) or "", ln)
    return out


@pytest.fixture(scope="module")
def baseline():
    """The undamaged tree's verdicts (results stored by request in build/kentries/, so the damaged copies
    re-judge without simulating)."""
    p = make("K-entries")
    text = (TOP / REPORT).read_text()
    assert "RESULT K-entries:" in text, p.stdout[-3000:]
    return parse(text)


# ---------------------------------------------------------------------------------------------- real build
@pytest.mark.each_step
def test_kentries_real_build_passes():
    p = make("K-entries")
    text = (TOP / REPORT).read_text()
    items = parse(text)
    misses = [v[2] for v in items.values() if v[0] == "MISS"]
    assert p.returncode == 0 and "RESULT K-entries: PASS" in text and not misses, "\n".join(misses)[-6000:]


@pytest.mark.each_step
def test_kentries_report_covers_every_entry_type(baseline):
    """Every cell of CHECK_CELLS is judged at both corners, with every entry type its Liberty pins have; tap
    and fill cells are stated to have no signal pin."""
    cells = check_cells()
    text = (TOP / REPORT).read_text()
    assert re.search(r"^table point: index_1\[2\], index_2\[3\]", text, re.M)
    judged = {k.split()[1] for k in baseline}
    assert judged == set(cells), (judged, cells)
    need = {
        "abtgate__mux2i_1": ["pin:I0 capacitance", "pin:I0 rise_capacitance", "pin:I0 fall_capacitance",
                             "timing:S->Y:positive_unate:combinational cell_rise",
                             "timing:S->Y:negative_unate:combinational fall_transition", "timing:Y groups",
                             "power:S->Y rise_power", "power:S->Y fall_power", r"power:S[!I0&!I1] rise_power",
                             r"leakage[I0&I1&S] leakage_power", "pin:Y max_capacitance", "pin:Y function"],
        "abtgate__mux2_1": ["timing:S->X:positive_unate:combinational cell_fall", "power:I1->X fall_power",
                            "pin:X max_capacitance", "pin:X function"],
        "abtgate__buf_1": ["timing:A->X:positive_unate:combinational rise_transition", "pin:A capacitance"],
        "abtgate__inv_1": ["timing:A->Y:negative_unate:combinational cell_rise", "power:A->Y rise_power"],
        "abtgate__einvp_1": ["timing:TE->Z:positive_unate:three_state_enable cell_rise",
                             "timing:TE->Z:negative_unate:three_state_disable cell_fall", "pin:Z capacitance",
                             "pin:Z function+three_state", "power:TE->Z[!A] rise_power", "power:A[!TE] fall_power"],
        "abtgate__conb_1": ["pin:HI max_capacitance", "pin:LO max_capacitance", "pin:HI function",
                            "cell leakage_power"],
    }
    for corner in ("tt", "ss"):
        for cell in cells:
            for item in need.get(cell, ["cell pins"] if re.search(r"tapvpwrvgnd|fill_", cell) else []):
                assert f"{corner} {cell} {item}" in baseline, (corner, cell, item)
            if re.search(r"tapvpwrvgnd|fill_", cell):
                ln = baseline[f"{corner} {cell} cell pins"][2]
                assert "no signal pin" in ln and ln.endswith("-> ok"), ln


# ---------------------------------------------------------------------------------------------- inputs
def test_kentries_missing_liberty_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib/abtgate__ss_100C_1v60.lib").unlink()
    p = make("K-entries", cwd=tree)
    text = (tree / REPORT).read_text()
    assert p.returncode != 0 and "RESULT K-entries: FAIL" in text and "missing Liberty file" in text


def test_kentries_garbled_liberty_fails(tmp_path):
    """An unparsed line in the committed Liberty fails the check (nothing is judged from a half-read file)."""
    tree = copy_tree(tmp_path / "tree")
    f = tree / "lib/abtgate__tt_025C_1v80.lib"
    t = f.read_text()
    i = t.index('cell ("abtgate__inv_1") {')
    f.write_text(t[:i] + "this line is not liberty\n    " + t[i:])
    p = make("K-entries", cwd=tree)
    text = (tree / REPORT).read_text()
    assert p.returncode != 0 and "RESULT K-entries: FAIL" in text and "cannot run" in text and "unparsed" in text


@pytest.mark.cells("abtgate__inv_1")
def test_kentries_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__inv_1/abtgate__inv_1.pex.spice").unlink()
    p = make("K-entries", cwd=tree, env={"CHECK_CELLS": "abtgate__inv_1"})
    text = (tree / REPORT).read_text()
    assert p.returncode != 0 and "missing extracted netlist" in text


# ---------------------------------------------------------------------------------------------- planted cases
def run_case(damaged, tmp_path, kind, case):
    tree = case_tree(damaged, tmp_path, f"K-entries/{kind}/{case}")
    p = make("K-entries", cwd=tree)
    text = (tree / REPORT).read_text()
    return p, text, json.loads((CASES / "K-entries" / kind / case).read_text())


def check_verdicts(base, got, spec, kind):
    """The expected items miss with their reasons (fail) or are ok (pass); every other item keeps its baseline
    verdict; no item of the baseline disappears unless an expected pattern marked "gone" names it (an item whose
    name the damage changes, such as a timing group whose timing_sense is flipped)."""
    exp = [(re.compile(e["item"]), re.compile(e["reason"])) for e in spec["expect"] if not e.get("gone")]
    gone = [re.compile(e["item"]) for e in spec["expect"] if e.get("gone")]
    for pat in gone:   # items the damage renames (a flipped timing_sense): in the undamaged run, not in this one
        assert any(pat.fullmatch(k) for k in base) and not any(pat.fullmatch(k) for k in got), pat.pattern

    def expected(key):
        return [r for pat, r in exp if pat.fullmatch(key)] + [p for p in gone if p.fullmatch(key)]
    for pat, reason in exp:
        hits = [(k, v) for k, v in got.items() if pat.fullmatch(k)]
        assert hits, f"no report item matches {pat.pattern}"
        if kind == "fail":
            assert any(v[0] == "MISS" and reason.search(v[1]) for k, v in hits), \
                f"{pat.pattern}: no MISS with reason /{reason.pattern}/:\n" + "\n".join(v[2] for k, v in hits)
        else:
            assert all(v[0] == "ok" for k, v in hits), "\n".join(v[2] for k, v in hits)
    for k, v in got.items():
        if kind == "fail" and expected(k):
            continue
        assert k in base, f"item not in the undamaged run: {v[2]}"
        assert v[0] == base[k][0], f"verdict changed by the case:\n  now  {v[2]}\n  was  {base[k][2]}"
    for k in base:
        assert k in got or expected(k), f"item gone from the damaged run: {base[k][2]}"


def simulated(text):
    n = [int(m.group(3)) for m in SIMULATED.finditer(text)]
    assert len(n) == 2, text[:2000]
    return sum(n)


@pytest.mark.parametrize("case", FAIL)
def test_kentries_planted_case_fails(damaged, tmp_path, case, baseline):
    p, text, spec = run_case(damaged, tmp_path, "fail", case)
    assert spec["comment"][0].startswith("Deliberate test bug")
    assert p.returncode != 0 and "RESULT K-entries: FAIL" in text, text[-3000:]
    check_verdicts(baseline, parse(text), spec, "fail")
    assert simulated(text) <= spec["max_simulated"], "the case re-simulated requests that did not change"


@pytest.mark.parametrize("case", PASS)
def test_kentries_inside_limit_keeps_verdicts(damaged, tmp_path, case, baseline):
    p, text, spec = run_case(damaged, tmp_path, "pass", case)
    check_verdicts(baseline, parse(text), spec, "pass")
    assert (p.returncode == 0) == all(v[0] == "ok" for v in baseline.values()), text[-3000:]
    assert simulated(text) == 0


@pytest.mark.cells("abtgate__buf_1")
def test_kentries_one_corner_damaged_other_untouched(damaged, tmp_path, baseline):
    """A case that edits the ss Liberty only: every tt line is the undamaged run's, word for word."""
    p, text, spec = run_case(damaged, tmp_path, "fail", "rise_transition_buf_1_ss_halved.json")
    got = parse(text)
    tt_now = {k: v[2] for k, v in got.items() if k.startswith("tt ")}
    tt_was = {k: v[2] for k, v in baseline.items() if k.startswith("tt ")}
    assert tt_now == tt_was
    assert any(v[0] == "MISS" for k, v in got.items() if k.startswith("ss abtgate__buf_1 "))


def test_every_entry_type_has_a_halved_case():
    types = {"capacitance", "rise_capacitance", "fall_capacitance", "cell_rise", "cell_fall", "rise_transition",
             "fall_transition", "three_state_enable", "three_state_disable", "rise_power", "fall_power",
             "input_power", "leakage", "max_capacitance", "z_capacitance"}
    halved = {n.split("_halved")[0] for n in FAIL if "_halved" in n}
    have = {t for t in types if any(h.startswith(t + "_") for h in halved)}
    assert have == types, types - have
    flipped = {re.search(r"sense_flipped_(\w+?_1)_", n).group(1) for n in FAIL if n.startswith("sense_flipped_")}
    assert flipped == {"mux2i_1", "mux2_1", "buf_1", "inv_1", "einvp_1"}


# ---------------------------------------------------------------------------------------------- limits and selections
@pytest.mark.parametrize("lib_v,meas_v,ok", [
    (105e-12, 100e-12, True), (105.1e-12, 100e-12, False), (94.9e-12, 100e-12, False), (95.1e-12, 100e-12, True),
    (21.9e-12, 20e-12, True), (22.1e-12, 20e-12, False), (17.9e-12, 20e-12, False), (18.1e-12, 20e-12, True)])
def test_time_limit_is_5_percent_or_2_ps(lib_v, meas_v, ok):
    assert ke.within_t(lib_v, meas_v) is ok


@pytest.mark.parametrize("lib_v,meas_v,ok", [
    (1.0999, 1.0, True), (1.1001, 1.0, False), (0.8999, 1.0, False), (0.9001, 1.0, True),
    (-1.0999, -1.0, True), (-1.1001, -1.0, False), (1e-18, 0.0, False)])
def test_capacitance_energy_limit_is_10_percent(lib_v, meas_v, ok):
    assert ke.within_ce(lib_v, meas_v) is ok


@pytest.mark.parametrize("order", [0, 1])
def test_worst_and_least_pick_the_right_end(order):
    per = [("a", 1.0), ("b", 3.0), ("c", 2.0)]
    per = per if order == 0 else per[::-1]
    assert ke.worst(per) == (3.0, "b")
    assert ke.least(per) == (1.0, "a")
    neg = [("a", -5.0), ("b", -1.0)]
    neg = neg if order == 0 else neg[::-1]
    assert ke.worst(neg) == (-1.0, "b") and ke.least(neg) == (-5.0, "a")


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_is_the_largest_transition(order):
    v = [("edge 1", 1.2e-9), ("edge 2", 1.5e-9)]
    assert ke.slowest(v if order == 0 else v[::-1]) == (1.5e-9, "edge 2")


@pytest.mark.parametrize("order", [0, 1])
def test_judge_largest_compares_with_the_largest_state(order):
    per = [("s0", 1.0), ("s1", 2.0)]
    per = per if order == 0 else per[::-1]
    assert ke.judge_largest("cap", 2.0, per)[0] is True
    ok, why, w, st = ke.judge_largest("cap", 1.0, per)
    assert not ok and "smallest" in why and (w, st) == (2.0, "s1")
    ok, why, w, st = ke.judge_largest("time", 3.0, per)
    assert not ok and "above the largest" in why


@pytest.mark.parametrize("a,b,o", [(2.0, 1.0, ">"), (1.0, 2.0, "<"), (1.0105, 1.0, ">"), (1.0, 1.0105, "<"),
                                   (1.0095, 1.0, "="), (1.0, 1.0095, "=")])
def test_pair_order_both_ways(a, b, o):
    """The order is decided past K-lib's 1 % of the larger (section 6), on each side."""
    assert ke.pair_order("cap", a, b) == o


@pytest.mark.parametrize("a,b,o", [(100.0e-12, 98.9e-12, ">"), (98.9e-12, 100.0e-12, "<"),
                                   (100.0e-12, 99.1e-12, "="), (20.0e-12, 19.45e-12, ">"),
                                   (20.0e-12, 19.55e-12, "=")])
def test_pair_order_of_times_1_percent_or_half_a_ps(a, b, o):
    assert ke.pair_order("time", a, b) == o


@pytest.mark.parametrize("lib,bench,ok", [((2.0, 1.0), (2.0, 1.0), True), ((1.0, 2.0), (2.0, 1.0), False),
                                          ((2.0, 1.0), (1.0, 2.0), False), ((1.0, 2.0), (1.0, 2.0), True),
                                          ((1.0, 1.03), (1.03, 1.0), False), ((1.0, 1.005), (1.005, 1.0), True)])
def test_judge_pair_order_as_written(lib, bench, ok):
    good, txt = ke.judge_pair("cap", lib[0], lib[1], bench[0], bench[1])
    assert good is ok, txt
    if bench == (1.005, 1.0):
        assert "equal within 1 %" in txt
