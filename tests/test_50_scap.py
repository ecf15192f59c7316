"""K-scap (abtgate specification, section 6): Liberty S capacitance against the charge bench, within
5 %. The real build passes; a removed or garbled Liberty fails; the Liberty values edited by +-5.5 %
fail and by +-4.5 % pass, for each mux cell (mux2i_1, mux2_1) at each corner (edit descriptions in
tests/cases/K-scap/); a failing case misses on the edited cell, corner and figures only. Unit tests for
each "largest over the states" the bench computes."""
import json
import re
import sys
from pathlib import Path

import pytest

from conftest import case_tree, CASES, TOP, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import benchlib  # noqa: E402
import caseedit  # noqa: E402
import measure  # noqa: E402

REPORT = Path("build/reports/K-scap.txt")


pytestmark = pytest.mark.usefixtures("built_views")



MUX_CELLS = ("abtgate__mux2i_1", "abtgate__mux2_1")


def test_kscap_real_build_passes():
    p = make("K-scap")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-scap: PASS" in text
    for corner in ("tt", "ss"):
        assert f"corner {corner}:" in text
    # three figures per corner and mux cell, each against the Liberty; 4 data states x 2 edges measured
    for cell in MUX_CELLS:
        assert text.count(f"{cell} S capacitance: Liberty") == 2, cell
        assert text.count(f"{cell} S rise_capacitance: Liberty") == 2, cell
        assert text.count(f"{cell} S fall_capacitance: Liberty") == 2, cell
        assert len(re.findall(rf"^  {cell} S (?:rise|fall) I0=[01] I1=[01]: ", text, re.M)) == 16, cell
    # the cells measured are the mux cells, no other
    assert set(re.findall(r"^  (\S+) S capacitance: ", text, re.M)) == set(MUX_CELLS)


def test_kscap_missing_liberty_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib/abtgate__ss_100C_1v60.lib").unlink()
    p = make("K-scap", cwd=tree)
    assert p.returncode != 0
    assert "missing Liberty file" in (tree / REPORT).read_text()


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


@pytest.mark.parametrize("case", sorted(p.name for p in (CASES / "K-scap" / "fail").glob("S_cap_*.json")))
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


@pytest.mark.parametrize("case", sorted(p.name for p in (CASES / "K-scap" / "pass").glob("S_cap_*.json")))
def test_kscap_inside_limit_passes(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-scap/pass/{case}")
    p = make("K-scap", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]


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
