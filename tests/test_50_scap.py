"""K-scap (abtgate specification, section 6): Liberty S capacitance against the charge bench, within
5 %. The real build passes; a removed or garbled Liberty fails; the Liberty values edited by +-5.5 %
fail and by +-4.5 % pass, at each corner (edit descriptions in tests/cases/K-scap/). Unit tests for
each "largest over the states" the bench computes."""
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



def test_kscap_real_build_passes():
    p = make("K-scap")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-scap: PASS" in text
    for corner in ("tt", "ss"):
        assert f"corner {corner}:" in text
    # three figures per corner, each against the Liberty
    assert text.count("abtgate__mux2i_1 S capacitance: Liberty") == 2
    assert text.count("abtgate__mux2i_1 S rise_capacitance: Liberty") == 2
    assert text.count("abtgate__mux2i_1 S fall_capacitance: Liberty") == 2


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


@pytest.mark.parametrize("case", sorted(p.name for p in (CASES / "K-scap" / "fail").glob("S_cap_*.json")))
def test_kscap_past_limit_fails(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-scap/fail/{case}")
    p = make("K-scap", cwd=tree)
    assert p.returncode != 0
    assert "RESULT K-scap: FAIL" in (tree / REPORT).read_text()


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
