"""K-hiz (abtgate specification, section 6): tri-state cells, enable off, output forced to each rail through
10 kOhm while the data input toggles; DC deviation <= 18 mV, transient disturbance <= 0.18 V. The real build
passes; the judging function flips just past each limit, on either side of the rail; a leak or a coupling
added to a copy of einvp_1's extracted netlist fails at the one corner and forced rail it pushes past the
limit while the rest pass, and just inside passes (edit descriptions in tests/cases/K-hiz/); a missing or
emptied netlist and a garbled or removed three_state fail."""
import re
import sys
from pathlib import Path

import pytest

from conftest import case_tree, TOP, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import benchlib  # noqa: E402
import khiz  # noqa: E402

REPORT = Path("build/reports/K-hiz.txt")
CELL = "abtgate__einvp_1"

# the cells of K-hiz (the tri-state cells): every test here runs in their step of `make check` (tests/conftest.py)
pytestmark = [pytest.mark.usefixtures("built_views"), pytest.mark.cells(CELL)]


def verdicts(text):
    """{(corner, cell, output, rail): (DC verdict, transient verdict, line verdict)} of a K-hiz report."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^(tt|ss) (\S+) (\S+) \(.*\) forced to (VPWR|VGND) through 10 kOhm: DC deviation [\d.]+ mV "
                     r"\(limit 18 mV\) (ok|MISS); transient disturbance [\d.]+ mV \(limit 180 mV\) (ok|MISS) -> (ok|MISS)$", ln)
        if m:
            out[m.group(1, 2, 3, 4)] = m.group(5, 6, 7)
    return out


ALL = {(c, CELL, "Z", r) for c in ("tt", "ss") for r in ("VPWR", "VGND")}


def test_khiz_real_build_passes():
    p = make("K-hiz")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-hiz: PASS" in text
    v = verdicts(text)
    assert set(v) == ALL, v
    assert all(x == ("ok", "ok", "ok") for x in v.values()), v
    # leakage (current out of Z through the 10 kOhm) read per data state, and one toggle per rail and corner
    assert len(re.findall(r"^    DC A=[01]: Z .* current out of Z [-+][\d.]+ pA$", text, re.M)) == 8
    assert len(re.findall(r"^    transient A toggled .* peak \|V\(Z\) - V\((VPWR|VGND)\)\| [\d.]+ mV", text, re.M)) == 4


def test_khiz_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / f"build/cells/{CELL}/{CELL}.pex.spice").unlink()
    p = make("K-hiz", cwd=tree)
    assert p.returncode != 0
    assert "missing extracted netlist" in (tree / REPORT).read_text()


@pytest.mark.parametrize("case,why", [("netlist_emptied.json", "no .subckt"),
                                      ("three_state_garbled.json", "unparsed expression"),
                                      ("three_state_unknown_pin.json", "names TEN, not an input"),
                                      ("three_state_removed.json", "kind tristate, but no three_state")])
def test_khiz_garbled_input_fails(damaged, tmp_path, case, why):
    tree = case_tree(damaged, tmp_path, f"K-hiz/fail/{case}")
    p = make("K-hiz", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-hiz: FAIL" in text and why in text, text


@pytest.mark.parametrize("case,miss,kind", [("leak_Z_to_VPWR_960k.json", ("tt", CELL, "Z", "VGND"), "dc"),
                                            ("coupling_A_Z_0p55fF.json", ("tt", CELL, "Z", "VPWR"), "tr")])
def test_khiz_one_corner_one_rail_fails(damaged, tmp_path, case, miss, kind):
    """A damage just past one limit at tt on one forced rail: that item misses on that limit alone; the
    other rail and the other corner pass."""
    tree = case_tree(damaged, tmp_path, f"K-hiz/fail/{case}")
    p = make("K-hiz", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    v = verdicts(text)
    assert set(v) == ALL, v
    for k, x in v.items():
        if k == miss:
            assert x == (("MISS", "ok", "MISS") if kind == "dc" else ("ok", "MISS", "MISS")), (k, x)
        else:
            assert x == ("ok", "ok", "ok"), (k, x)


@pytest.mark.parametrize("case", ["leak_Z_to_VPWR_1p02M.json", "coupling_A_Z_0p5fF.json"])
def test_khiz_just_inside_passes(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-hiz/pass/{case}")
    p = make("K-hiz", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    assert all(x == ("ok", "ok", "ok") for x in verdicts((tree / REPORT).read_text()).values())


# ------------------------------------------------------------------ the judging function, with numbers
@pytest.mark.parametrize("rail", [0.0, 1.8])
@pytest.mark.parametrize("sign", [1, -1])
def test_dc_limit_each_side(rail, sign):
    """18 mV (section 6): the output just past it above or below the rail fails, just inside passes."""
    for dev, ok in ((0.0181, False), (0.0179, True)):
        d = khiz.dc_deviation([rail + sign * dev], rail)
        assert khiz.judge(d, 0.0) == (ok, True), (dev, sign)
    assert khiz.judge(0.018, 0.0) == (True, True)          # at the limit: "<=" holds


@pytest.mark.parametrize("rail", [0.0, 1.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_transient_limit_each_side(rail, sign):
    """0.18 V (section 6): a peak just past it above or below the rail fails, just inside passes."""
    t = [0.0, 1e-9, 2e-9, 3e-9]
    assert khiz.judge(0.0, 0.18) == (True, True)           # at the limit: "<=" holds
    for dev, ok in ((0.1801, False), (0.1799, True)):
        v = [rail, rail + sign * dev, rail, rail]
        pk, tpk = khiz.peak_disturbance(t, v, rail, 0.5e-9)
        assert tpk == 1e-9
        assert khiz.judge(0.0, pk) == (True, ok), (dev, sign)


def test_judge_rejects_unmeasured():
    with pytest.raises(benchlib.BenchError):
        khiz.judge(None, 0.1)
    with pytest.raises(benchlib.BenchError):
        khiz.judge(0.001, float("nan"))


@pytest.mark.parametrize("values", [[0.010, -0.015, 0.005], [0.005, -0.015, 0.010]])
def test_dc_deviation_is_largest_over_states(values):
    assert khiz.dc_deviation(values, 0.0) == pytest.approx(0.015)
    assert khiz.dc_deviation([1.8 + x for x in values], 1.8) == pytest.approx(0.015)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_is_largest_excursion_either_sign(order):
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    v = [0.0, 0.12, 0.0, -0.15, 0.0][::order]
    pk, tpk = khiz.peak_disturbance(t, v, 0.0, 0.0)
    assert pk == pytest.approx(0.15)
    assert tpk == (3e-9 if order == 1 else 1e-9)
    # points before the window are not counted
    pk2, _ = khiz.peak_disturbance(t, [0.5] + v[1:], 0.0, 0.5e-9)
    assert pk2 == pytest.approx(0.15)


def test_hiz_plan_of_einvp():
    meta = {"name": CELL, "kind": "tristate", "inputs": ["A", "TE"], "outputs": ["Z"], "three_state": {"Z": "!TE"}}
    assert khiz.hiz_plan(meta) == [("Z", "!TE", ["TE"], [{"TE": 0}], ["A"])]
    with pytest.raises(benchlib.BenchError):
        khiz.hiz_plan({**meta, "three_state": {"Z": "TE & !TE"}})     # never high-Z
    with pytest.raises(benchlib.BenchError):
        khiz.hiz_plan({**meta, "three_state": {"Z": "!TE & !A"}})     # no data input left to toggle
