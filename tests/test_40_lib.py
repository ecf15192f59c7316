"""K-lib (abtgate specification, section 6: each committed Liberty figure against the regenerated one, within
1 % or 0.5 ps, whichever is larger) and the worst/least/greatest selections the characteriser writes into the
Liberty (char/reduce.py), each tested on unequal inputs in both orders.

Planted faults and limit cases: patches written by char/fault_patches.py for the first mux cell and buf_1,
and per cell for the tri-state and tie cells and P-libdelay (tests/cases/K-lib/*/*.patch), and edit
descriptions (tests/cases/K-lib/*/*.json, signoff/bench/caseedit.py) for mux2_1 and for P-libdelay; P-libdelay
runs on every logic cell at tt and at ss."""
import json
import os
from pathlib import Path
import re
import subprocess
import sys

import pytest

from conftest import CASES, TOP, case_paths, case_tree, copy_tree, make, make_var

sys.path.insert(0, str(TOP / "char"))
import liberty  # noqa: E402
import reduce  # noqa: E402
from boolexpr import Expr, arc_analysis, tristate_analysis  # noqa: E402

REPORT = "build/reports/K-lib.txt"
TT_LIB = "lib/abtgate__tt_025C_1v80.lib"


def _verdict(tree):
    path = tree / REPORT
    assert path.is_file(), f"{path} not written"
    return path.read_text()


# ------------------------------------------------------------------ the check on the real build (first: it
# brings build/lib up to date, so the copies below need no new characterisation)
@pytest.mark.each_step
def test_klib_real_build():
    p = make("K-lib")
    assert p.returncode == 0, p.stdout[-4000:]
    text = _verdict(TOP)
    assert "K-lib: PASS" in text
    assert text.count("PASS: every figure within its limit") == 2, text


# ------------------------------------------------------------------ planted faults and limit cases
FAIL = case_paths("K-lib/fail", "*.patch")
PASS = case_paths("K-lib/pass", "*.patch")


def test_cases_present():
    names = {p.stem for p in FAIL}
    assert {"P-libdelay", "plus-1.2pct", "minus-1.2pct", "time-plus-0.6ps", "time-minus-0.6ps",
            "truncated-table", "unparsed-line", "missing-entry", "extra-entry"} <= names, names
    assert {"plus-0.8pct", "minus-0.8pct", "time-plus-0.4ps", "time-minus-0.4ps"} <= {p.stem for p in PASS}
    # release 0.1's new logic cells: P-libdelay on each, on every arc kind of the tri-state cell; the tri-state
    # output's three_state and Z-state capacitance; the tie cell's function
    assert {"P-libdelay-inv_1", "P-libdelay-einvp_1", "P-libdelay-einvp_1-enable", "P-libdelay-einvp_1-disable",
            "einvp_1-three_state-inverted", "einvp_1-Z-capacitance-plus-1.2pct", "conb_1-function-inverted"} <= names
    assert "einvp_1-Z-capacitance-plus-0.8pct" in {p.stem for p in PASS}
    # a planted fault says it is a deliberate test bug and names the report lines of what it damages; a limit
    # case that must pass is a deliberate test edit and names none
    for p in FAIL:
        assert p.read_text().startswith("Deliberate test bug"), p
        assert _expected(p), p
    for p in PASS:
        assert p.read_text().startswith("Deliberate test edit"), p
        assert not _expected(p), p


EXPECT = "Expected in the K-lib report: "
LIBS = ("abtgate__tt_025C_1v80", "abtgate__ss_100C_1v60")


def _expected(patch):
    """the report lines a case names (char/fault_patches.py writes them into its first lines)"""
    head = patch.read_text().split("\n--- ", 1)[0]
    return [ln[len(EXPECT):] for ln in head.splitlines() if ln.startswith(EXPECT)]


def _sections(text):
    """{library: its part of the K-lib report}"""
    return {m.group(1): m.group(2) for m in re.finditer(r"^== (\S+)\n(.*?)(?=^== |^K-lib: )", text, re.M | re.S)}


def _differing_cells(section):
    return set(re.findall(r"^  (?:(?:missing|extra) in the committed file[^:]*: )?library\([^)]*\)/cell\(([^)]*)\)/",
                          section, re.M))


@pytest.mark.parametrize("patch", FAIL, ids=lambda p: p.stem)
def test_klib_fails_on(damaged, patch):
    """Each planted fault fails K-lib for the reason its first lines name (the report line of each damaged
    entry, or the parser's error), in the tt Liberty it edits; no other cell is named and the ss Liberty,
    which the patch leaves alone, passes."""
    want = _expected(patch)
    assert want, f"{patch.name} names no expected report line"
    tree = damaged(patch)
    p = make("K-lib", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "K-lib: FAIL" in text
    sec = _sections(text)
    assert set(sec) == set(LIBS), text[:2000]
    tt = sec["abtgate__tt_025C_1v80"]
    lines = [ln.strip() for ln in tt.splitlines()]
    for w in want:
        assert any(ln.startswith(w) for ln in lines), f"{w!r} not in the tt part of the report:\n{tt[:3000]}"
    named = {c for w in want for c in re.findall(r"/cell\(([^)]*)\)/", w)}
    assert _differing_cells(tt) == named, tt[:3000]
    assert "PASS: every figure within its limit" in sec["abtgate__ss_100C_1v60"], sec["abtgate__ss_100C_1v60"]


@pytest.mark.parametrize("patch", PASS, ids=lambda p: p.stem)
def test_klib_passes_inside_limit(damaged, patch):
    tree = damaged(patch)
    p = make("K-lib", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    assert "K-lib: PASS" in _verdict(tree)


JSON_FAIL = case_paths("K-lib/fail", "*.json")
JSON_PASS = case_paths("K-lib/pass", "*.json")


def _edited(case):
    """(library name, cell) of each edit of a case."""
    out = set()
    for e in json.loads(case.read_text())["edits"]:
        out.add((Path(e["file"]).stem, e["cell"]))
    return out


@pytest.mark.parametrize("case", JSON_FAIL, ids=lambda p: p.stem)
def test_klib_fails_on_described_edit(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-lib/fail/{case.name}")
    p = make("K-lib", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "K-lib: FAIL" in text
    # the differences named are in the edited library and cell only; the other library passes
    diffs = re.findall(r"^  library\(([^)]*)\)/cell\(([^)]*)\)/", text, re.M)
    assert diffs and set(diffs) == _edited(case), set(diffs)
    libs = {lib for lib, _ in _edited(case)}
    for lib in LIBS:
        if lib not in libs:
            # a single-item case (e.g. an edit at ss only): the library it leaves alone is the committed file
            # itself, and passes
            assert (tree / "lib" / f"{lib}.lib").read_bytes() == (TOP / "lib" / f"{lib}.lib").read_bytes(), lib
            assert re.search(rf"== {lib}\n[^=]*\nPASS: every figure within its limit", text), lib


def test_an_edit_at_ss_only_is_a_case():
    """Item 7 of issue 8 (section 9's single-item rule): K-lib has a planted fault at ss only, beside a tt
    Liberty left alone (test_klib_fails_on_described_edit asserts that the ss item misses and tt passes)."""
    ss_only = [c for c in JSON_FAIL if {lib for lib, _ in _edited(c)} == {"abtgate__ss_100C_1v60"}]
    assert ss_only, [c.name for c in JSON_FAIL]


@pytest.mark.parametrize("case", JSON_PASS, ids=lambda p: p.stem)
def test_klib_passes_described_edit_inside_limit(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-lib/pass/{case.name}")
    p = make("K-lib", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    assert "K-lib: PASS" in _verdict(tree)


def test_p_libdelay_on_every_logic_cell():
    """Section 9: P-libdelay runs on every cell it applies to (every logic cell has timing arcs), at each corner
    (tt and ss): every (library, cell) pair has a case (issue 8, item 8)."""
    sys.path.insert(0, str(TOP / "signoff" / "lvs"))
    import readers
    logic = readers.make_database(TOP)[0]["LOGIC_CELLS"].split()
    have = set()
    for c in JSON_FAIL:
        if c.stem.startswith("P-libdelay"):
            have |= _edited(c)
    # each generated patch names its cell in its header and its library in its file name
    for p in (CASES / "K-lib" / "fail").glob("P-libdelay*.patch"):
        text = p.read_text()
        libs = {Path(f).stem for f in re.findall(r"^\+\+\+ b/(\S+)", text, re.M)}
        have |= {(lib, c) for lib in libs for c in re.findall(r"abtgate__\w+", text.split("\n---")[0])}
    want = {(lib, c) for lib in ("abtgate__tt_025C_1v80", "abtgate__ss_100C_1v60") for c in logic}
    assert want <= have, sorted(want - have)


def test_json_cases_say_what_they_are():
    for c in JSON_FAIL:
        assert json.loads(c.read_text())["comment"][0].startswith("Deliberate test bug"), c
    for c in JSON_PASS:
        assert json.loads(c.read_text())["comment"][0].startswith("Deliberate test edit"), c


def test_klib_fails_with_committed_lib_removed(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / TT_LIB).unlink()
    p = make("K-lib", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    assert "missing" in _verdict(tree)


def test_klib_fails_with_stray_committed_lib(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib" / "abtgate__nokit_025C_1v80.lib").write_text((tree / TT_LIB).read_text())
    p = make("K-lib", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "FAIL: Liberty files in lib/ that are not regenerated: abtgate__nokit_025C_1v80.lib" in text, text[:3000]
    # the two regenerated libraries themselves pass
    assert text.count("PASS: every figure within its limit") == 2, text[:3000]


def test_klib_fails_on_a_machine_path_in_the_header(tmp_path):
    """section 5.2: the header names no path of the machine; the committed files name the models by
    $PDK_ROOT, and a header that spells out this machine's $PDK_ROOT fails K-lib"""
    for f in (TOP / "lib").glob("*.lib"):
        head = f.read_text().split("*/", 1)[0]
        assert "models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" in head, f
    tree = copy_tree(tmp_path / "tree")
    lib = tree / TT_LIB
    text = lib.read_text()
    assert text.count("models: $PDK_ROOT/") == 1
    lib.write_text(text.replace("models: $PDK_ROOT/", f"models: {os.environ['PDK_ROOT']}/", 1))
    p = make("K-lib", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    assert "the header comment names this machine's path" in _verdict(tree)


# ------------------------------------------------------------------ what the committed Liberty holds
def _cells(path):
    top, _ = liberty.parse_file(TOP / path)
    return {g.args[0]: g for g in top.find("cell")}


@pytest.mark.parametrize("lib", ["lib/abtgate__tt_025C_1v80.lib", "lib/abtgate__ss_100C_1v60.lib"])
def test_every_cell_in_each_liberty(lib):
    """Section 5.2: one Liberty per corner for the library: every cell of CELLS, no other."""
    assert set(_cells(lib)) == set(make_var("CELLS").split())


@pytest.mark.parametrize("lib", ["lib/abtgate__tt_025C_1v80.lib", "lib/abtgate__ss_100C_1v60.lib"])
@pytest.mark.parametrize("cell,out,data,invert", [
    pytest.param("abtgate__mux2i_1", "Y", ("I0", "I1"), True, marks=pytest.mark.cells("abtgate__mux2i_1")),
    pytest.param("abtgate__mux2_1", "X", ("I0", "I1"), False, marks=pytest.mark.cells("abtgate__mux2_1"))])
def test_mux_arcs_per_sense(lib, cell, out, data, invert):
    """Section 5.2: no timing group has `when`; S has one arc per sense (positive_unate and negative_unate, as
    the kit's mux2_1), each data input one arc of its sense; one output internal_power group per related pin,
    without `when`; each group's comment names the sensitising states whose largest value it holds."""
    c = _cells(lib)[cell]
    o = {p.args[0]: p for p in c.find("pin")}[out]
    data_sense = "negative_unate" if invert else "positive_unate"
    got = sorted((t.attr("related_pin"), t.attr("timing_sense"), t.attr("when")) for t in o.find("timing"))
    assert got == sorted([(data[0], data_sense, None), (data[1], data_sense, None),
                          ("S", "positive_unate", None), ("S", "negative_unate", None)]), got
    assert sorted((g.attr("related_pin"), g.attr("when")) for g in o.find("internal_power")) == \
        [(data[0], None), (data[1], None), ("S", None)]
    text = (TOP / lib).read_text()
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[:body.index("\n    cell (") if "\n    cell (" in body else len(body)]
    assert body.count("largest over the sensitising states") == 4 + 3, cell


@pytest.mark.parametrize("lib", ["lib/abtgate__tt_025C_1v80.lib", "lib/abtgate__ss_100C_1v60.lib"])
@pytest.mark.cells("abtgate__einvp_1")
def test_tristate_cell_entries(lib):
    """Section 5.2 for einvp_1: function and three_state, Z-state capacitance, A -> Z, three_state_enable and
    three_state_disable from TE (with the kit's senses), TE and A capacitance, the internal power of TE's edges
    per state of A and of A with Z in high-Z, leakage per input state, max_capacitance on Z."""
    c = _cells(lib)["abtgate__einvp_1"]
    pins = {p.args[0]: p for p in c.find("pin")}
    z = pins["Z"]
    assert z.attr("direction") == "output" and z.attr("function") == "!A" and z.attr("three_state") == "!TE"
    assert 0.0005 < float(z.attr("capacitance")) < 0.01
    assert float(z.attr("max_capacitance")) > 0.0005
    timing = {(t.attr("related_pin"), t.attr("timing_type")): t for t in z.find("timing")}
    assert set(timing) == {("A", "combinational"), ("TE", "three_state_enable"), ("TE", "three_state_disable")}
    assert timing[("A", "combinational")].attr("timing_sense") == "negative_unate"
    assert timing[("TE", "three_state_enable")].attr("timing_sense") == "positive_unate"
    assert timing[("TE", "three_state_disable")].attr("timing_sense") == "negative_unate"
    for t in timing.values():
        assert t.attr("when") is None
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert len(t.find(kind)) == 1, (t.attr("timing_type"), kind)
    dis = timing[("TE", "three_state_disable")]
    for kind in ("cell_rise", "cell_fall"):
        i1, i2, rows = liberty.table(dis.find(kind)[0])
        # no load axis; a value may be negative (ss, 0 -> Z at slow TE: the NMOS pair's current has fallen to
        # 10 % before TE reaches 50 %), as the kit's tables hold negative delays too
        assert len(i1) == 5 and i2 is None and len(rows) == 1 and all(abs(v) < 1.0 for v in rows[0])
    # 1 -> Z goes through the enable inverter (TE -> TEB -> PMOS), 0 -> Z does not: the slower one
    rise = liberty.table(dis.find("cell_rise")[0])[2][0]
    fall = liberty.table(dis.find("cell_fall")[0])[2][0]
    assert all(f > r for r, f in zip(rise, fall)), (rise, fall)
    power = {(g.attr("related_pin"), g.attr("when")) for g in z.find("internal_power")}
    assert power == {("A", None), ("TE", "!A"), ("TE", "A")}
    for p in ("A", "TE"):
        assert pins[p].attr("direction") == "input"
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert 0.0005 < float(pins[p].attr(a)) < 0.01
    assert [g.attr("when") for g in pins["A"].find("internal_power")] == ["!TE"]
    assert pins["TE"].find("internal_power") == []
    assert sorted(g.attr("when") for g in c.find("leakage_power")) == ["!A&!TE", "!A&TE", "A&!TE", "A&TE"]


@pytest.mark.parametrize("lib", ["lib/abtgate__tt_025C_1v80.lib", "lib/abtgate__ss_100C_1v60.lib"])
@pytest.mark.cells("abtgate__conb_1", "abtgate__fill_1", "abtgate__fill_2", "abtgate__fill_4", "abtgate__fill_8")
def test_tie_and_fill_cells(lib):
    """conb_1: HI = "1", LO = "0", no input, no timing or internal power, one leakage state, pg_pins, related
    pins and max_capacitance on each output; fill cells: area, leakage and pg_pins only."""
    cells = _cells(lib)
    c = cells["abtgate__conb_1"]
    pins = {p.args[0]: p for p in c.find("pin")}
    assert {n: p.attr("function") for n, p in pins.items()} == {"HI": "1", "LO": "0"}
    for p in pins.values():
        assert p.attr("direction") == "output" and p.find("timing") == [] and p.find("internal_power") == []
        assert p.attr("related_power_pin") == "VPWR" and p.attr("related_ground_pin") == "VGND"
        assert float(p.attr("max_capacitance")) > 0.0005
    assert c.find("leakage_power") == [] and c.attr("cell_leakage_power") is not None
    assert {g.args[0] for g in c.find("pg_pin")} == {"VGND", "VNB", "VPB", "VPWR"}
    for n in ("fill_1", "fill_2", "fill_4", "fill_8"):
        f = cells[f"abtgate__{n}"]
        assert f.find("pin") == [] and {g.args[0] for g in f.find("pg_pin")} == {"VGND", "VNB", "VPB", "VPWR"}
        assert float(f.attr("cell_leakage_power")) == 0.0


# ------------------------------------------------------------------ the parser reads all or nothing
def test_parser_rejects_garbage():
    text = (TOP / TT_LIB).read_text()
    liberty.flatten(liberty.parse(text)[0])
    for bad in (text.replace('values ("', 'values ("x, ', 1), text[:-3],
                text.replace('delay_model : "table_lookup";', 'delay_model : "table_lookup"', 1),
                text.replace("cell (", "cell ((", 1),
                text.replace('("scalar") {\n                    values ("0.0000000000");',
                             '("scalar") {\n                    values ("0.0000000000, 0.0000000000");', 1)):
        with pytest.raises(liberty.LibertyError):
            liberty.flatten(liberty.parse(bad)[0])


# ------------------------------------------------------------------ worst/least/greatest selections
def test_largest_over_states_both_orders():
    assert reduce.largest({"!I0&!I1": 0.002, "I0&I1": 0.003}) == ("I0&I1", 0.003)
    assert reduce.largest({"I0&I1": 0.003, "!I0&!I1": 0.002}) == ("I0&I1", 0.003)
    assert reduce.largest({"!I0&!I1": 0.003, "I0&I1": 0.002}) == ("!I0&!I1", 0.003)
    assert reduce.largest({"I0&I1": 0.002, "!I0&!I1": 0.003}) == ("!I0&!I1", 0.003)


def test_worst_table_is_the_largest_per_point_both_orders():
    """An arc without `when` holds at each point the largest value over its sensitising states (5.2)."""
    a = [[0.10, 0.30], [0.20, 0.05]]
    b = [[0.20, 0.10], [0.10, 0.40]]
    assert reduce.worst_table([a, b]) == [[0.20, 0.30], [0.20, 0.40]]
    assert reduce.worst_table([b, a]) == [[0.20, 0.30], [0.20, 0.40]]
    assert reduce.worst_table([a]) == a
    with pytest.raises(ValueError):
        reduce.worst_table([a, [[1.0, 2.0]]])
    with pytest.raises(ValueError):
        reduce.worst_table([])


def test_worst_over_states_names_the_state_both_orders():
    """The largest over the sensitising states at each point, and the state that gave it, whichever state is
    listed first (5.2; the state is written in a comment of the arc)."""
    a = [[0.10, 0.30], [0.20, 0.05]]
    b = [[0.20, 0.10], [0.10, 0.40]]
    best = [[0.20, 0.30], [0.20, 0.40]]
    assert reduce.worst_over_states([("!I1&!S", a), ("I1&!S", b)]) == (best, [["I1&!S", "!I1&!S"],
                                                                              ["!I1&!S", "I1&!S"]])
    assert reduce.worst_over_states([("I1&!S", b), ("!I1&!S", a)]) == (best, [["I1&!S", "!I1&!S"],
                                                                              ["!I1&!S", "I1&!S"]])
    with pytest.raises(ValueError):
        reduce.worst_over_states([])


def test_internal_energy_takes_half_cv2_off_each_edge():
    """Output internal power (5.2): supply energy of the edge less 1/2 C_load VDD^2, on the rise and the fall
    alike, so that rise plus fall is the cycle's energy less C_load VDD^2."""
    c, vdd = 0.01, 1.8
    half = 0.5 * c * vdd * vdd
    assert reduce.internal_energy(0.05, c, vdd) == pytest.approx(0.05 - half)
    assert reduce.internal_energy(0.002, c, vdd) == pytest.approx(0.002 - half)
    cycle = reduce.internal_energy(0.05, c, vdd) + reduce.internal_energy(0.002, c, vdd)
    assert cycle == pytest.approx(0.052 - c * vdd * vdd)
    assert reduce.internal_energy(0.05, 0.0, vdd) == 0.05


def test_select_arcs_one_per_sense():
    """An input positive in some states and negative in others has one arc per sense without `when`, as the
    kit's mux2_1 writes S (5.2); each arc lists every state of its sense; a unate pin has one arc over all its
    sensitising states."""
    sys.path.insert(0, str(TOP / "char"))
    import characterise

    class Cell:
        inputs = ["I0", "I1", "S"]
        three_state = {}
        functions = {"Y": Expr("!((I0&!S) | (I1&S))")}
    arcs = characterise.Bench.arcs(None, Cell, "Y")
    got = [(a["pin"], a["sense"], a["states"], a["when"]) for a in arcs]
    assert got == [("I0", "negative_unate", [{"I1": 0, "S": 0}, {"I1": 1, "S": 0}], None),
                   ("I1", "negative_unate", [{"I0": 0, "S": 1}, {"I0": 1, "S": 1}], None),
                   ("S", "positive_unate", [{"I0": 1, "I1": 0}], None),
                   ("S", "negative_unate", [{"I0": 0, "I1": 1}], None)]


def test_tristate_analysis_of_einvp():
    """einvp_1 (Z = !A, high-Z when !TE): A -> Z sensitised by TE = 1 alone; TE enables on its rise, to 1 with
    A = 0 and to 0 with A = 1; A switches Z between high-Z and driven in no state."""
    f, hiz = Expr("!A"), Expr("!TE")
    a = arc_analysis(f, ["A", "TE"], "A", hiz)
    assert a["negative"] == [{"TE": 1}] and a["positive"] == [] and a["blocked"] == [{"TE": 0}]
    assert arc_analysis(f, ["A", "TE"], "TE", hiz)["positive"] == []
    assert tristate_analysis(f, hiz, ["A", "TE"], "TE") == [{"state": {"A": 0}, "enable": 1, "value": 1},
                                                            {"state": {"A": 1}, "enable": 1, "value": 0}]
    assert tristate_analysis(f, hiz, ["A", "TE"], "A") == []
    # an active-low enable (einvn): TE_B enables on its fall
    assert [t["enable"] for t in tristate_analysis(f, Expr("TE_B"), ["A", "TE_B"], "TE_B")] == [0, 0]


def test_pin_capacitance_is_the_larger_both_orders():
    assert reduce.pin_capacitance(0.0045, 0.0046) == 0.0046
    assert reduce.pin_capacitance(0.0046, 0.0045) == 0.0046


def test_worst_transition_is_the_slowest_both_orders():
    assert reduce.worst_transition([1.2, 1.6]) == 1.6
    assert reduce.worst_transition([1.6, 1.2]) == 1.6


def test_max_capacitance_rounds_down():
    assert reduce.round_down(0.17759) == pytest.approx(0.1775)
    assert reduce.round_down(0.17751) == pytest.approx(0.1775)
    assert reduce.round_down(0.0500049) == pytest.approx(0.05)


def test_secant_step_heads_for_the_target():
    # transition rising with load: a load between the two when the target lies between their transitions
    c = reduce.secant_step(0.05, 0.6, 0.15, 1.3, 1.0)
    assert 0.05 < c < 0.15
    c = reduce.secant_step(0.15, 1.3, 0.05, 0.6, 1.0)
    assert 0.05 < c < 0.15


def test_klib_limit_is_the_larger_of_1pct_and_half_a_ps():
    # 1 % of 0.2 ns = 2 ps > 0.5 ps; 1 % of 0.02 ns = 0.2 ps < 0.5 ps
    assert reduce.allowed_difference(0.2, True) == pytest.approx(0.002)
    assert reduce.allowed_difference(0.02, True) == pytest.approx(0.0005)
    assert reduce.allowed_difference(0.02, False) == pytest.approx(0.0002)
    assert reduce.within(0.02, 0.0204, True) and not reduce.within(0.02, 0.0206, True)
    assert reduce.within(0.0204, 0.02, True) and not reduce.within(0.0206, 0.02, True)
    assert not reduce.within(0.2, 0.2025, True) and reduce.within(0.2, 0.2015, True)
    assert reduce.within(0.003, 0.00303, False) and not reduce.within(0.003, 0.00304, False)


def test_cell_leakage_is_the_mean():
    assert reduce.mean([1.0, 3.0]) == 2.0
    assert reduce.mean([3.0, 1.0]) == 2.0


def header_commit_problem(text):
    """None when the header's commit line names a commit of this repository whose characteriser (char.mk's
    CHAR_CODE) is HEAD's; else the reason."""
    head = text.split("*/", 1)[0]
    m = re.findall(r"^\s*commit: (.*?)\s*$", head, re.M)
    if len(m) != 1:
        return f"{len(m)} commit lines in the header"
    if not re.fullmatch(r"[0-9a-f]{7,40}", m[0]):
        return f"commit line {m[0]!r} names no commit"
    if subprocess.run(["git", "cat-file", "-e", f"{m[0]}^{{commit}}"], cwd=TOP,
                      stderr=subprocess.DEVNULL).returncode != 0:
        return f"commit {m[0]} is not in this repository"
    code = make_var("CHAR_CODE").split()
    if not code:
        return "CHAR_CODE is empty"
    p = subprocess.run(["git", "diff", "--stat", m[0], "HEAD", "--", *code], cwd=TOP, stdout=subprocess.PIPE,
                       text=True)
    if p.returncode != 0 or p.stdout.strip():
        return f"the characteriser changed since {m[0]}: {p.stdout.strip()}"
    return None


@pytest.mark.parametrize("lib", ["lib/abtgate__tt_025C_1v80.lib", "lib/abtgate__ss_100C_1v60.lib"])
def test_header_names_a_commit_with_this_characteriser(lib):
    """Section 5.2: the header names the commit that made the file. The committed file's commit line is a
    commit of this repository's history (never "uncommitted"), and the characteriser's code there is the code
    of HEAD, so the file was made by the characteriser it is checked against."""
    assert header_commit_problem((TOP / lib).read_text()) is None


def test_header_commit_check_fails_on_bad_lines():
    text = (TOP / "lib/abtgate__tt_025C_1v80.lib").read_text()
    line = re.search(r"^\s*commit: .*$", text, re.M).group(0)
    assert "names no commit" in header_commit_problem(
        text.replace(line, "   commit: uncommitted (working tree differs from 6c34a0e)", 1))
    assert "not in this repository" in header_commit_problem(text.replace(line, "   commit: 0123456", 1))
    assert "0 commit lines" in header_commit_problem(text.replace(line, "", 1))
    # 1ac06d4 (release 0.1) holds the characteriser before the per-sense arcs
    assert "the characteriser changed since 1ac06d4" in header_commit_problem(text.replace(line, "   commit: 1ac06d4", 1))


def test_unloaded_output_is_1_af_in_ngspice(tmp_path):
    """The characteriser's load commands, sent to ngspice, give the capacitance asked for: 1 aF for an unloaded
    output (a scale suffix after an exponent, "1e-06p", is read by ngspice's alter as 1e-06 F) and the table's
    load in pF otherwise."""
    import characterise

    class Cell:
        outputs = ["Y", "Z"]
        kind = "logic"
    cmds = characterise.Bench._loads(characterise.Bench, 0, Cell, {"Z": 0.0095394})
    (tmp_path / "a.cir").write_text("* loads\nv1 a 0 1\ncl0_y a 0 1p\ncl0_z a 0 1p\n.end\n")
    p = subprocess.run(["ngspice", "-p", "a.cir"], cwd=tmp_path, text=True, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, input="\n".join(cmds + ["show cl0_y : capacitance",
                                                                         "show cl0_z : capacitance", "quit"]) + "\n")
    got = [float(x) for x in re.findall(r"^capacitance\s+(\S+)", p.stdout, re.M)]
    assert len(got) == 2, p.stdout
    assert got[0] == pytest.approx(1e-18) and got[1] == pytest.approx(0.0095394e-12), got


# ------------------------------------------------------------------ K-lib's largest difference (char/klib.py)
@pytest.mark.parametrize("order", [1, -1])
def test_klib_largest_difference_both_orders(order):
    """The report's largest difference relative to its limit is the largest one, whichever entry comes first
    (keys sorted either way: the larger difference on the first key, then on the second); min in place of
    max would name the smaller."""
    import klib
    big, small = 0.9, 0.3      # differences as fractions of the 1 % limit
    vals = (big, small) if order == 1 else (small, big)
    ref = {"library(x)/cell(c)/pin(A)/capacitance": ("num", [0.002], "cap"),
           "library(x)/cell(c)/pin(B)/capacitance": ("num", [0.002], "cap")}
    new = {k: ("num", [v[1][0] * (1 + 0.01 * d)], "cap") for (k, v), d in zip(sorted(ref.items()), vals)}
    fails, count, worst = klib.compare(ref, new)
    want = sorted(ref)[0 if order == 1 else 1]
    assert not fails and count == 2
    assert worst[0] == pytest.approx(big) and worst[1] == f"{want}[0]", worst
    # and past the limit: the largest is still named, and only the entry past it fails
    new2 = dict(new)
    k2 = sorted(ref)[1 if order == 1 else 0]
    new2[k2] = ("num", [0.002 * 1.012], "cap")
    fails, _, worst = klib.compare(ref, new2)
    assert worst[1] == f"{k2}[0]" and worst[0] == pytest.approx(1.2), worst
    assert len(fails) == 1 and fails[0].startswith(f"{k2}[0]: committed 0.002024"), fails
