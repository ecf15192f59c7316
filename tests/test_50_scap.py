"""K-scap (abtgate specification, section 6): Liberty S capacitance against the charge bench, within
5 %. The cells are those whose JSON names a select pin: the mux cells (S) and einvp_1 (TE, measured with A
held at 0 and 1). The real build passes; a removed or garbled Liberty fails; the Liberty values edited by
+-5.5 % fail and by +-4.5 % pass, for each such cell at each corner (edit descriptions in
tests/cases/K-scap/; for einvp_1, whose Liberty and bench differ by up to 3 %, the edits land at +-5.5 % and
+-4.5 % of the bench's figure); rise_capacitance alone and fall_capacitance alone edited past the limit (mux2i_1
at tt, mux2_1 at ss); a failing case misses on the edited cell, corner and figures only. Unit
tests for each "largest over the states" the bench computes."""
import json
import re
import sys
from pathlib import Path

import pytest

from conftest import case_names, case_tree, CASES, TOP, check_cells, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import benchlib  # noqa: E402
import caseedit  # noqa: E402
import measure  # noqa: E402

REPORT = Path("build/reports/K-scap.txt")
ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


pytestmark = pytest.mark.usefixtures("built_views")



MUX_CELLS = ("abtgate__mux2i_1", "abtgate__mux2_1")
SELECT = {"abtgate__mux2i_1": ("S", ["I0", "I1"]), "abtgate__mux2_1": ("S", ["I0", "I1"]), "abtgate__einvp_1": ("TE", ["A"])}


@pytest.mark.each_step
def test_kscap_real_build_passes():
    p = make("K-scap")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-scap: PASS" in text
    for corner in ("tt", "ss"):
        assert f"corner {corner}:" in text
    # the cells of CHECK_CELLS with a select pin (every cell, or a step's cells in `make check`)
    select = {c: v for c, v in SELECT.items() if c in check_cells()}
    assert select
    # three figures per corner and cell, each against the Liberty; every data state x 2 edges measured
    for cell, (pin, data) in select.items():
        assert text.count(f"{cell} {pin} capacitance: Liberty") == 2, cell
        assert text.count(f"{cell} {pin} rise_capacitance: Liberty") == 2, cell
        assert text.count(f"{cell} {pin} fall_capacitance: Liberty") == 2, cell
        states = " ".join(f"{d}=[01]" for d in data)
        assert len(re.findall(rf"^  {cell} {pin} (?:rise|fall) {states}: ", text, re.M)) == 2 * 2 * 2 ** len(data), cell
    # the cells measured are those with a select pin, no other
    assert set(re.findall(r"^  (\S+) \S+ capacitance: ", text, re.M)) == set(select)


def test_kscap_missing_liberty_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib/abtgate__ss_100C_1v60.lib").unlink()
    p = make("K-scap", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-scap: FAIL" in text
    assert re.search(r"missing Liberty file \S*abtgate__ss_100C_1v60\.lib", text), text


def test_kscap_garbled_liberty_value_fails(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-scap/fail/garbled_value.json")
    p = make("K-scap", cwd=tree)
    assert p.returncode != 0
    assert "is not a number" in (tree / REPORT).read_text()


def report_misses(text):
    """(corner, cell, pin, figure) of each MISS line of a K-scap report."""
    out, corner = set(), None
    for ln in text.splitlines():
        m = re.match(r"^corner (\S+): ", ln)
        if m:
            corner = m.group(1)
        if ln.endswith("-> MISS"):
            m = re.match(r"^  (\S+) (\S+) (\w+): Liberty ", ln)
            assert m and corner, ln
            out.add((corner,) + m.groups())
    return out


def edited(case_file):
    out = set()
    for e in json.loads(case_file.read_text())["edits"]:
        corner = re.match(r"lib/abtgate__(tt|ss)_", e["file"]).group(1)
        out |= {(corner, e["cell"], e["pin"], a) for a in e["attrs"]}
    return out


def cases(kind):
    return case_names(f"K-scap/{kind}", "*_cap_*.json")


@pytest.mark.parametrize("case", cases("fail"))
def test_kscap_past_limit_fails(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-scap/fail/{case}")
    p = make("K-scap", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-scap: FAIL" in text
    # each edited figure misses, and nothing else does
    assert report_misses(text) == edited(CASES / "K-scap" / "fail" / case)


def test_every_mux_cell_has_cases():
    """Past and inside the limit, both signs, both corners, for each mux cell."""
    for kind, pcts in (("fail", (1.055, 0.945)), ("pass", (1.045, 0.955))):
        have = set()
        for f in (CASES / "K-scap" / kind).glob("S_cap_*.json"):
            for e in json.loads(f.read_text())["edits"]:
                have.add((e["cell"], re.match(r"lib/abtgate__(tt|ss)_", e["file"]).group(1), e["factor"]))
        assert {(c, k, f) for c in MUX_CELLS for k in ("tt", "ss") for f in pcts} <= have, kind
    # einvp_1: one case per corner, side and limit, each editing the three TE figures
    for kind, pct in (("fail", "5.5"), ("pass", "4.5")):
        for corner in ("tt", "ss"):
            for side in ("plus", "minus"):
                f = CASES / "K-scap" / kind / f"TE_cap_einvp_1_{corner}_{side}{pct}pct.json"
                assert f.is_file(), f
                assert edited(f) == {(corner, "abtgate__einvp_1", "TE", a) for a in ATTRS}, f


def test_rise_only_and_fall_only_cases():
    """Item 7 of issue 8: one case edits rise_capacitance alone and one fall_capacitance alone, so that each edge's
    figure is the only miss of its run (test_kscap_past_limit_fails asserts the misses equal the edited figures)."""
    single = {}
    for f in (CASES / "K-scap" / "fail").glob("*_cap_*.json"):
        ed = edited(f)
        if len(ed) == 1:
            single[f.name] = next(iter(ed))[3]
    assert {"rise_capacitance", "fall_capacitance"} <= set(single.values()), single


@pytest.mark.parametrize("case", cases("pass"))
def test_kscap_inside_limit_passes(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-scap/pass/{case}")
    p = make("K-scap", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    text = (tree / REPORT).read_text()
    assert "RESULT K-scap: PASS" in text and not report_misses(text)
    # the edited figures were judged: each has its ok line at its corner
    for corner, cell, pin, attr in edited(CASES / "K-scap" / "pass" / case):
        block = text.split(f"corner {corner}:", 1)[1].split("\ncorner ", 1)[0]
        assert re.search(rf"^  {cell} {pin} {attr}: Liberty .* -> ok$", block, re.M), (corner, cell, attr)


# ------------------------------------------------------------------ "largest over the states"
def per_state(rise_values, fall_values):
    out = [({"I0": k // 2, "I1": k % 2}, True, v) for k, v in enumerate(rise_values)]
    out += [({"I0": k // 2, "I1": k % 2}, False, v) for k, v in enumerate(fall_values)]
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_rise_and_fall_capacitance_are_largest_over_states(order):
    rise = [1.0e-15, 3.0e-15, 2.0e-15, 1.5e-15][::order]
    fall = [2.5e-15, 0.5e-15, 1.0e-15, 2.0e-15][::order]
    d = measure.summarise_cap(per_state(rise, fall))
    assert d["rise_capacitance"] == 3.0e-15
    assert d["fall_capacitance"] == 2.5e-15
    assert d["capacitance"] == 3.0e-15


@pytest.mark.parametrize("rise,fall", [(2e-15, 1e-15), (1e-15, 2e-15)])
def test_capacitance_is_larger_of_rise_and_fall(rise, fall):
    d = measure.summarise_cap(per_state([rise] * 4, [fall] * 4))
    assert d["capacitance"] == 2e-15


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_largest(values):
    assert benchlib.largest(values) == 2.0


def test_largest_of_nothing_fails():
    with pytest.raises(benchlib.BenchError):
        benchlib.largest([])
