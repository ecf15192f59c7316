"""K-arc (abtgate specification, section 6): one arc per cell at one table point, within 5 % or 2 ps.
The real build passes; a removed Liberty fails; a table edited just past 5 % up or down fails and just
inside passes; the 2 ps term: at an inv_1 table point moved to where 5 % is below 2 ps, Liberty values 2.1 ps
above and below the bench's fail and 1.9 ps above and below pass; a halved delay (P-libdelay, section 9, on every
logic cell at tt and ss, one case per step of `make check`) fails (edit descriptions in tests/cases/K-arc/). A
failing case must miss on the edited cells, arcs, corners and tables only."""
import json
import re
import sys
from pathlib import Path

import pytest

from conftest import case_names, case_tree, CASES, TOP, check_cells, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import caseedit  # noqa: E402
import karc  # noqa: E402

sys.path.insert(0, str(TOP / "signoff" / "lvs"))
import readers  # noqa: E402

REPORT = Path("build/reports/K-arc.txt")



pytestmark = pytest.mark.usefixtures("built_views")



def logic_cells():
    v = readers.make_database(TOP)[0]
    assert "LOGIC_CELLS" in v, "LOGIC_CELLS not in make's database"
    return v["LOGIC_CELLS"].split()


def test_every_logic_cell_has_its_arc():
    """Section 6, K-arc: one arc per cell; each logic cell names its arc in ARCS."""
    assert set(karc.ARCS) == set(logic_cells())


@pytest.mark.each_step
def test_karc_real_build_passes():
    p = make("K-arc")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-arc: PASS" in text
    assert "?->?" not in text
    # the logic cells of CHECK_CELLS (every cell, or a step's cells in `make check`), and no other
    arcs = {c: a for c, a in (("abtgate__mux2i_1", "I0->Y"), ("abtgate__mux2_1", "I1->X"), ("abtgate__buf_1", "A->X"),
                              ("abtgate__inv_1", "A->Y"), ("abtgate__einvp_1", "A->Z")) if c in check_cells()}
    assert arcs and set(arcs) == set(check_cells()) & set(logic_cells()), arcs
    assert set(re.findall(r"^  (?:tt|ss) (\S+) ", text, re.M)) == set(arcs)
    for corner in ("tt", "ss"):
        for cell, arc in arcs.items():
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert any(ln.startswith(f"  {corner} {cell} {arc} ") and f") {table}[2][2] " in ln
                           for ln in text.splitlines()), (corner, cell, table)


    # einvp_1's A -> Z is simulated with the output enabled (TE=1) only: the high-Z states do not sensitise it
    ein = [ln for ln in text.splitlines() if ln.startswith(("  tt abtgate__einvp_1 ", "  ss abtgate__einvp_1 "))]
    assert len(ein) == (8 if "abtgate__einvp_1" in arcs else 0), ein
    assert all("; TE=1; A " in ln for ln in ein), ein


def test_karc_missing_liberty_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib/abtgate__tt_025C_1v80.lib").unlink()
    p = make("K-arc", cwd=tree)
    assert p.returncode != 0
    assert "missing Liberty file" in (tree / REPORT).read_text()


def expected_misses(case_file):
    """(corner, cell, arc, table) of each table a case edits."""
    out = set()
    for e in json.loads(case_file.read_text())["edits"]:
        assert e["op"] in ("lib_table_scale", "lib_table_point"), e
        corner = re.match(r"lib/abtgate__(tt|ss)_", e["file"]).group(1)
        for t in (e["tables"] if e["op"] == "lib_table_scale" else [e["table"]]):
            out.add((corner, e["cell"], f"{e['related_pin']}->{e['pin']}", t))
    return out


ARC_LINE = re.compile(r"^  (?P<corner>\S+) (?P<cell>\S+) (?P<arc>\S+) \(.*\) (?P<table>\w+)\[\d\]\[\d\] slew (?P<slew>\S+) ns "
                      r"load (?P<load>\S+) pF: Liberty (?P<lib>\S+) ps, bench (?P<bench>\S+) ps \(.*\), (?P<diff>\S+) ps "
                      r"\((?P<pct>\S+) %\)(?: timing_sense contradicts the edges)? -> (?P<verdict>ok|MISS)$")


def point_edits_judged(text, case_file):
    """The K-arc report line of each table a lib_table_point edit of the case set (the 2 ps term's cases): judged at
    the edited slew and load, on the bench value the case was written against (bench_ps, within 0.05 ps: a
    different value means the extracted netlist changed and the case needs its values again), with the Liberty at
    bench_ps + offset_ps. Returns [(edit, line match)]."""
    out = []
    for e in json.loads(case_file.read_text())["edits"]:
        if e["op"] != "lib_table_point":
            continue
        corner = re.match(r"lib/abtgate__(tt|ss)_", e["file"]).group(1)
        arc = f"{e['related_pin']}->{e['pin']}"
        ms = [m for m in map(ARC_LINE.match, text.splitlines()) if m and (m["corner"], m["cell"], m["arc"], m["table"])
              == (corner, e["cell"], arc, e["table"])]
        assert len(ms) == 1, (e["table"], ms)
        m = ms[0]
        assert float(m["slew"]) == e["index_1"] and float(m["load"]) == e["index_2"], m.group(0)
        assert abs(float(m["bench"]) - e["bench_ps"]) <= 0.05, \
            f"bench {m['bench']} ps, the case was written against {e['bench_ps']} ps: {m.group(0)}"
        assert abs(float(m["lib"]) - (e["bench_ps"] + e["offset_ps"])) <= 0.006, m.group(0)
        # the relative term alone would fail it: 5 % of the bench value is below the offset (the 2 ps term decides)
        assert abs(float(m["pct"])) > 5.0 and 0.05 * float(m["bench"]) < 2.0, m.group(0)
        out.append((e, m))
    return out


@pytest.mark.cells("abtgate__einvp_1")
def test_karc_three_state_missing_from_liberty_fails(damaged, tmp_path):
    """einvp_1's Liberty pin Z without its three_state: the enabled states cannot be chosen, so K-arc fails."""
    tree = case_tree(damaged, tmp_path, "K-arc/fail/einvp_three_state_removed.json")
    p = make("K-arc", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-arc: FAIL" in text and "disagrees with the JSON three_state" in text


@pytest.mark.parametrize("case", case_names("K-arc/fail", "*.json", exclude=("einvp_three_state_removed.json",)))
def test_karc_edited_table_fails(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-arc/fail/{case}")
    p = make("K-arc", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-arc: FAIL" in text
    want = expected_misses(CASES / "K-arc" / "fail" / case)
    got = set()
    for ln in text.splitlines():
        if ln.endswith("-> MISS"):
            m = re.match(r"^  (\S+) (\S+) (\S+) \(.*\) (\w+)\[\d\]\[\d\] ", ln)
            assert m, ln
            got.add(m.groups())
    # every edited table misses, and nothing else does
    assert got == want, (got, want)
    # the 2 ps term's cases: each edited point misses just past 2 ps, on its side
    for e, m in point_edits_judged(text, CASES / "K-arc" / "fail" / case):
        assert m["verdict"] == "MISS" and 2.0 < abs(float(m["diff"])) < 2.2, m.group(0)
        assert (float(m["diff"]) > 0) == (e["offset_ps"] > 0), m.group(0)


def test_every_logic_cell_has_a_p_libdelay_case():
    """Section 9: P-libdelay runs on every cell it applies to (every cell with a timing arc), at each corner: each
    (corner, logic cell) has a halved delay table in a case (one case per step of `make check`: the mux cells; buf_1,
    inv_1 and einvp_1), which test_karc_edited_table_fails runs and asserts to miss on each edited table."""
    have = set()
    for f in (CASES / "K-arc" / "fail").glob("P-libdelay_*.json"):
        for e in json.loads(f.read_text())["edits"]:
            assert e["factor"] == 0.5 and len(e["tables"]) == 1 and e["tables"][0].startswith("cell_"), (f.name, e)
        have |= {(corner, c) for corner, c, _, _ in expected_misses(f)}
    assert {(corner, c) for corner in ("tt", "ss") for c in logic_cells()} <= have, sorted(have)


@pytest.mark.parametrize("case", case_names("K-arc/pass", "*.json"))
def test_karc_edited_inside_limit_passes(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-arc/pass/{case}")
    p = make("K-arc", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    text = (tree / REPORT).read_text()
    assert "RESULT K-arc: PASS" in text and "-> MISS" not in text
    # each edited table was judged (ok); the 2 ps term's cases: just inside 2 ps, on its side
    lines = [m for m in map(ARC_LINE.match, text.splitlines()) if m]
    for corner, cell, arc, table in expected_misses(CASES / "K-arc" / "pass" / case):
        assert any((m["corner"], m["cell"], m["arc"], m["table"], m["verdict"]) == (corner, cell, arc, table, "ok")
                   for m in lines), (corner, cell, table)
    for e, m in point_edits_judged(text, CASES / "K-arc" / "pass" / case):
        assert m["verdict"] == "ok" and 1.8 < abs(float(m["diff"])) < 2.0, m.group(0)
        assert (float(m["diff"]) > 0) == (e["offset_ps"] > 0), m.group(0)


def test_2ps_term_has_cases_on_each_side():
    """Section 6, K-arc (within 5 % or 2 ps, whichever is larger): the 2 ps term is exercised by planted Liberty
    values at a table point where 5 % is below 2 ps, 2.1 ps past (fails) and 1.9 ps inside (passes), above and
    below the bench's value."""
    have = set()
    for kind in ("fail", "pass"):
        for f in (CASES / "K-arc" / kind).glob("*.json"):
            have |= {(kind, e["offset_ps"]) for e in json.loads(f.read_text())["edits"] if e["op"] == "lib_table_point"}
    assert have == {("fail", 2.1), ("fail", -2.1), ("pass", 1.9), ("pass", -1.9)}, have


@pytest.mark.parametrize("lib_v,meas_v,ok", [
    (105e-12, 100e-12, True), (105.1e-12, 100e-12, False), (94.9e-12, 100e-12, False),
    (21.9e-12, 20e-12, True), (22.1e-12, 20e-12, False), (17.9e-12, 20e-12, False)])
def test_limit_is_5_percent_or_2_ps(lib_v, meas_v, ok):
    assert karc.within(lib_v, meas_v) is ok


def test_largest_over_states_both_orders():
    """K-arc compares a table of an arc without `when` with the largest over its sensitising states (5.2)."""
    a = {"state": {"I1": 0, "S": 0}, "meas": 120e-12}
    b = {"state": {"I1": 1, "S": 0}, "meas": 131e-12}
    assert karc.largest_measured([a, b]) is b
    assert karc.largest_measured([b, a]) is b
    with pytest.raises(Exception):
        karc.largest_measured([])


def test_stored_output_key_follows_the_netlist_not_its_path(tmp_path):
    """measure.deck_key: the same deck and netlist content give the same key wherever the netlist lies (a copy
    of the tree reads the stored output of the real run); a changed netlist, a changed deck line or a missing
    netlist give another key or none (ngspice runs again)."""
    import measure as ms
    a, b = tmp_path / "a.spice", tmp_path / "copy" / "a.spice"
    b.parent.mkdir()
    a.write_text(".subckt x a b\nr1 a b 1k\n.ends\n")
    b.write_text(a.read_text())
    deck = ["* title", ".include {}", "v1 n 0 1", ".end"]
    k1 = ms.deck_key([ln.format(a) for ln in deck])
    assert k1 == ms.deck_key([ln.format(b) for ln in deck])
    b.write_text(".subckt x a b\nr1 a b 2k\n.ends\n")
    assert ms.deck_key([ln.format(b) for ln in deck]) != k1
    assert ms.deck_key([ln.format(a) for ln in deck[:2] + ["v1 n 0 1.1", ".end"]]) != k1
    assert ms.deck_key([ln.format(tmp_path / "gone.spice") for ln in deck]) is None
