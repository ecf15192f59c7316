"""K-sim (abtgate specification, section 6): the bench passes on the real build; removed or garbled
inputs and planted faults fail it. Planted faults are edit descriptions in tests/cases/K-sim/ turned
into patches by signoff/bench/caseedit.py and applied to a copy of the tree (conftest.damaged). Each limit (0.9 VDD,
0.1 VDD, settled within 5 ns) is tested 1 mV or 1 ps either side by unit tests of ksim's judging functions."""
import re
import sys
from pathlib import Path

import pytest

from conftest import case_tree, CASES, TOP, check_cells, copy_tree, make, make_var

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import caseedit  # noqa: E402

REPORT = Path("build/reports/K-sim.txt")



pytestmark = pytest.mark.usefixtures("built_views")



def misses(text):
    return [ln for ln in text.splitlines() if ln.endswith("-> MISS")]


# vectors per corner: 2^n input combinations (DC) and n x 2^n single-input transitions (TR), n inputs
COUNTS = {"abtgate__mux2i_1": (8, 24), "abtgate__mux2_1": (8, 24), "abtgate__buf_1": (2, 2),
          "abtgate__inv_1": (2, 2), "abtgate__einvp_1": (4, 8)}


def counts():
    """COUNTS of the logic cells K-sim judges in this run (CHECK_CELLS: every cell, or a step's cells)"""
    return {c: n for c, n in COUNTS.items() if c in check_cells()}


def total():
    """vectors per corner over the cells K-sim judges in this run"""
    return sum(ndc + ntr for ndc, ntr in counts().values())


# einvp_1 (Z = TE ? !A : high-Z): the vectors that expect z before or after the edge (TE=0 at either end)
EINVP_Z_VECTORS = ("DC  A=0 TE=0:", "DC  A=1 TE=0:", "TR  A=0 TE=0 A rise:", "TR  A=0 TE=0 TE rise:",
                   "TR  A=0 TE=1 TE fall:", "TR  A=1 TE=0 A fall:", "TR  A=1 TE=0 TE rise:", "TR  A=1 TE=1 TE fall:")


@pytest.mark.each_step
def test_ksim_real_build_passes():
    p = make("K-sim")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-sim: PASS" in text
    # every combination and every single-input transition of each logic cell, at tt and ss
    # the logic cells of CHECK_CELLS: COUNTS names every logic cell of the release
    logic = [c for c in check_cells() if c in make_var("LOGIC_CELLS").split()]
    assert logic and set(logic) == set(counts()), (logic, sorted(COUNTS))
    for corner in ("tt", "ss"):
        for cell, (ndc, ntr) in counts().items():
            assert len(re.findall(rf"^{corner} {cell} DC ", text, re.M)) == ndc, (corner, cell)
            assert len(re.findall(rf"^{corner} {cell} TR ", text, re.M)) == ntr, (corner, cell)
        assert re.search(rf"^corner {corner} \(.*\): {total()} vectors, 0 missed$", text, re.M), corner
    # the report holds the judged cells and no other
    assert set(re.findall(r"^(?:tt|ss) (\S+) (?:DC|TR) ", text, re.M)) == set(counts())
    assert not misses(text)
    # high-Z is measured, never skipped: each vector of einvp_1 that expects z reads the output through
    # 10 kOhm to each rail; the others are judged on the instance with no resistor
    for corner in (("tt", "ss") if "abtgate__einvp_1" in counts() else ()):
        lines = [ln for ln in text.splitlines() if ln.startswith(f"{corner} abtgate__einvp_1 ")]
        for ln in lines:
            zvec = any(v in ln for v in EINVP_Z_VECTORS)
            assert ("through 10 kOhm to VPWR" in ln and "through 10 kOhm to VGND" in ln) == zvec, ln
        assert sum(1 for ln in lines if "through 10 kOhm" in ln) == len(EINVP_Z_VECTORS)


def test_ksim_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__mux2i_1/abtgate__mux2i_1.pex.spice").unlink()
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-sim: FAIL" in text
    assert re.search(r"^K-sim: cannot run: missing extracted netlist \S*/abtgate__mux2i_1\.pex\.spice", text, re.M), text


@pytest.mark.cells("abtgate__buf_1")
def test_ksim_missing_verilog_model_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "cells/buf_1/abtgate__buf_1.v").unlink()
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    assert "missing Verilog model" in (tree / REPORT).read_text()


def test_ksim_garbled_netlist_fails(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-sim/fail/garbled_netlist.json")
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-sim: FAIL" in text
    # the netlist reader rejects the garbled device line: the run fails naming it, with no verdict on a vector
    assert re.search(r"^K-sim: cannot run: \S*/abtgate__mux2i_1\.pex\.spice: unparsed parameter 'l=' in 'X\S+ Y ",
                     text, re.M), text
    assert not misses(text) and "vectors," not in text, text


@pytest.mark.parametrize("case,cell", [("inverted_model.json", "abtgate__mux2i_1"),
                                       ("inverted_model_mux2_1.json", "abtgate__mux2_1")])
def test_ksim_inverted_verilog_model_fails(damaged, tmp_path, case, cell):
    tree = case_tree(damaged, tmp_path, f"K-sim/fail/{case}")
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    # with the expected values inverted, every vector of that cell misses at both corners; no other cell misses
    for corner in ("tt", "ss"):
        assert len([m for m in misses(text) if m.startswith(f"{corner} {cell} ")]) == sum(COUNTS[cell])
        assert not [m for m in misses(text) if m.startswith(f"{corner} ") and not m.startswith(f"{corner} {cell} ")]


def test_ksim_one_vector_at_ss_fails(damaged, tmp_path):
    """A weakened select-inverter PMOS: exactly one vector misses, at ss; all of tt passes."""
    tree = case_tree(damaged, tmp_path, "K-sim/fail/weak_select_pfet.json")
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    m = misses(text)
    assert len(m) == 1, m
    assert m[0].startswith("ss abtgate__mux2i_1 TR  I0=0 I1=1 S=1 S fall"), m
    assert f"corner tt (tt, 25 C, 1.8 V): {total()} vectors, 0 missed" in text
    assert f"corner ss (ss, 100 C, 1.6 V): {total()} vectors, 1 missed" in text


def einvp_misses(text, corner):
    return [m for m in misses(text) if m.startswith(f"{corner} abtgate__einvp_1 ")]


@pytest.mark.cells("abtgate__einvp_1")
def test_ksim_einvp_enable_stuck_on_fails(damaged, tmp_path):
    """The stack's enable NMOS gate tied to VPWR (a copy of einvp_1's extracted netlist): with TE=0 and
    A=1 the output is pulled down instead of high-Z; the 10 kOhm pull to VPWR catches it on exactly the
    vectors that expect z with A=1, at both corners, and on nothing else."""
    tree = case_tree(damaged, tmp_path, "K-sim/fail/einvp_enable_nfet_on.json")
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    want = ("DC  A=1 TE=0:", "TR  A=0 TE=0 A rise:", "TR  A=1 TE=0 A fall:", "TR  A=1 TE=0 TE rise:",
            "TR  A=1 TE=1 TE fall:")
    for corner in ("tt", "ss"):
        m = einvp_misses(text, corner)
        assert sorted(w for w in want if any(w in x for x in m)) == sorted(want), m
        assert len(m) == len(want), m
        assert f"corner {corner} " in text and re.search(rf"^corner {corner} \(.*\): {total()} vectors, {len(want)} missed$",
                                                         text, re.M)
    assert len(misses(text)) == 2 * len(want)


@pytest.mark.cells("abtgate__einvp_1")
def test_ksim_z_on_an_output_not_declared_tristate_fails(damaged, tmp_path):
    """A 'z' from the model on an output that the JSON does not declare tri-state is a miss, not a skip:
    einvp_1's three_state emptied in a copy of its JSON makes every vector that expects z miss."""
    tree = case_tree(damaged, tmp_path, "K-sim/fail/einvp_three_state_dropped.json")
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    for corner in ("tt", "ss"):
        m = einvp_misses(text, corner)
        assert len(m) == len(EINVP_Z_VECTORS), m
        assert all(any(v in x for v in EINVP_Z_VECTORS) for x in m), m
    assert len(misses(text)) == 2 * len(EINVP_Z_VECTORS)


# ------------------------------------------------------------------ the limits, just past and just inside
# Unit tests of ksim's judging functions (level_ok, judge_dc, judge_band, settle_text) on values 1 mV or 1 ps
# either side of each limit of the specification, section 6, K-sim: logic 1 >= 0.9 VDD, logic 0 <= 0.1 VDD,
# settled within 5 ns. The end-to-end misses above (weak_select_pfet and the others) show the report path.
import ksim  # noqa: E402

MV, PS = 1e-3, 1e-12
VDDS = (1.8, 1.6)   # tt and ss (tech/corners.tsv)


@pytest.mark.parametrize("vdd", VDDS)
def test_level_limits_just_past_and_inside(vdd):
    assert ksim.level_ok(0.9 * vdd + MV, "1", vdd) and not ksim.level_ok(0.9 * vdd - MV, "1", vdd)
    assert ksim.level_ok(0.1 * vdd - MV, "0", vdd) and not ksim.level_ok(0.1 * vdd + MV, "0", vdd)
    # a level is judged against its own limit only: a 1 is never inside the 0 band, nor the other way round
    assert not ksim.level_ok(0.9 * vdd + MV, "0", vdd) and not ksim.level_ok(0.1 * vdd - MV, "1", vdd)
    # an unknown or high-Z expectation is never a pass on a plain output
    for exp in ("x", "z"):
        assert not ksim.level_ok(0.5 * vdd, exp, vdd) and not ksim.level_ok(vdd, exp, vdd)


def inside_past(exp, vdd):
    """(value 1 mV inside, value 1 mV past) the limit of logic level exp at vdd"""
    return (0.9 * vdd + MV, 0.9 * vdd - MV) if exp == "1" else (0.1 * vdd - MV, 0.1 * vdd + MV)


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("exp", ["1", "0"])
def test_judge_dc_just_past_and_inside(vdd, exp):
    for v, ok in zip(inside_past(exp, vdd), (True, False)):
        assert ksim.judge_dc({"v(c0v0_y)": [v]}, "c0v0", "Y", exp, vdd, pulled=False) == (ok, f"{v:.4f} V")


def dc_pulled(up, down):
    return {"v(c0v0u_z)": [up], "v(c0v0d_z)": [down]}


@pytest.mark.parametrize("vdd", VDDS)
def test_judge_dc_high_z_each_pull_just_past_and_inside(vdd):
    """'z': the output pulled to VPWR must be >= 0.9 VDD and the one pulled to VGND <= 0.1 VDD; one pull past its
    limit fails the vector while the other is inside, on each side, and the text gives both values."""
    up_in, up_past = 0.9 * vdd + MV, 0.9 * vdd - MV
    dn_in, dn_past = 0.1 * vdd - MV, 0.1 * vdd + MV
    for up, dn, ok in ((up_in, dn_in, True), (up_past, dn_in, False), (up_in, dn_past, False)):
        got, txt = ksim.judge_dc(dc_pulled(up, dn), "c0v0", "Z", "z", vdd, pulled=True)
        assert got is ok, (up, dn)
        assert txt == f"z: {up:.4f} V through 10 kOhm to VPWR, {dn:.4f} V through 10 kOhm to VGND", txt
    # a 'z' on an output that is not pulled (not declared tri-state) misses whatever its value
    assert ksim.judge_dc({"v(c0v0_z)": [up_in]}, "c0v0", "Z", "z", vdd, pulled=False)[0] is False


def test_judge_dc_missing_value_fails():
    with pytest.raises(ksim.bl.BenchError, match=r"ngspice wrote no DC value v\(c0v0_y\)"):
        ksim.judge_dc({"v(c0v1_y)": [0.0]}, "c0v0", "Y", "0", 1.8, pulled=False)
    with pytest.raises(ksim.bl.BenchError, match=r"ngspice wrote no DC value v\(c0v0d_z\)"):
        ksim.judge_dc({"v(c0v0u_z)": [1.8]}, "c0v0", "Z", "z", 1.8, pulled=True)


T0 = ksim.T_EDGE + ksim.T_SETTLE   # 6 ns: the band is judged from 5 ns after the ramp start


def grid(*extra):
    """a time grid of 10 ps steps from 0 to 11 ns, with extra points"""
    n = round(ksim.T_END / 10e-12)
    return sorted(set([k * 10e-12 for k in range(n + 1)] + list(extra)))


def settling(t, exp, vdd, t_last_out):
    """a waveform out of band (the opposite rail) up to and including t_last_out, at the rail after it"""
    good, bad = (vdd, 0.0) if exp == "1" else (0.0, vdd)
    return [bad if x <= t_last_out else good for x in t]


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("exp", ["1", "0"])
def test_settling_within_5_ns_just_past_and_inside(vdd, exp):
    """Out of band 1 ps before the 5 ns limit passes; out of band at the limit, and 1 ps after it, fails."""
    t = grid(T0 - PS, T0 + PS)
    ok, txt = ksim.judge_band({"v(c0v0_y)": settling(t, exp, vdd, T0 - PS)}, t, "c0v0", "Y", exp, vdd, False)
    assert ok is True, txt
    assert txt.endswith("settled 4.999 ns after the ramp start"), txt
    for last in (T0, T0 + PS):
        ok, txt = ksim.judge_band({"v(c0v0_y)": settling(t, exp, vdd, last)}, t, "c0v0", "Y", exp, vdd, False)
        assert ok is False, (last, txt)
        assert txt.endswith(f"settled {(last - ksim.T_EDGE) * 1e9:.3f} ns after the ramp start"), txt
    # never in band by the end of the window
    ok, txt = ksim.judge_band({"v(c0v0_y)": settling(t, exp, vdd, ksim.T_END)}, t, "c0v0", "Y", exp, vdd, False)
    assert ok is False and txt.endswith("not settled by 11 ns"), txt


@pytest.mark.parametrize("vdd", VDDS)
@pytest.mark.parametrize("exp", ["1", "0"])
def test_band_level_just_past_and_inside(vdd, exp):
    """One time point inside the judged window 1 mV past the level limit fails; 1 mV inside passes. The same
    point before the window (during settling) is not judged."""
    t = grid()
    rail = vdd if exp == "1" else 0.0
    k = t.index(min(t, key=lambda x: abs(x - 8e-9)))
    inside, past = inside_past(exp, vdd)
    for v, ok in ((inside, True), (past, False)):
        y = [rail] * len(t)
        y[k] = v
        got, txt = ksim.judge_band({"v(c0v0_y)": y}, t, "c0v0", "Y", exp, vdd, False)
        assert got is ok, txt
        lo, hi = sorted((rail, v))
        assert txt.startswith(f"min {lo:.4f} max {hi:.4f} V"), txt
    y = [rail] * len(t)
    y[t.index(min(t, key=lambda x: abs(x - 3e-9)))] = past
    assert ksim.judge_band({"v(c0v0_y)": y}, t, "c0v0", "Y", exp, vdd, False)[0] is True


@pytest.mark.parametrize("vdd", VDDS)
def test_band_high_z_each_pull_just_past_and_inside(vdd):
    """'z' in the window: one pull past its limit (by 1 mV, or settled 1 ps after the 5 ns limit) misses the
    vector while the other pull passes; both inside passes."""
    t = grid(T0 - PS, T0 + PS)
    up_ok = [0.9 * vdd + MV] * len(t)
    dn_ok = [0.1 * vdd - MV] * len(t)
    cases = [(up_ok, dn_ok, True),
             ([0.9 * vdd - MV] * len(t), dn_ok, False),
             (up_ok, [0.1 * vdd + MV] * len(t), False),
             (settling(t, "1", vdd, T0 + PS), dn_ok, False),
             (up_ok, settling(t, "0", vdd, T0 + PS), False),
             (settling(t, "1", vdd, T0 - PS), settling(t, "0", vdd, T0 - PS), True)]
    for up, dn, ok in cases:
        got, txt = ksim.judge_band({"v(c0v0u_z)": up, "v(c0v0d_z)": dn}, t, "c0v0", "Z", "z", vdd, True)
        assert got is ok, txt
        assert txt.startswith("z: through 10 kOhm to VPWR min ") and "; through 10 kOhm to VGND min " in txt, txt


@pytest.mark.parametrize("order", [1, -1])
def test_band_text_min_and_max_in_both_orders(order):
    """The reported min and max of the window are the least and the greatest value, whichever comes first."""
    t = grid()
    vals = [1.70, 1.75, 1.80]
    y = [1.8 if x < T0 else vals[::order][int((x - T0) / 1e-9) % 3] for x in t]
    ok, txt = ksim.judge_band({"v(c0v0_y)": y}, t, "c0v0", "Y", "1", 1.8, False)
    assert ok and txt.startswith("min 1.7000 max 1.8000 V"), txt


def test_band_short_transient_or_missing_node_fails():
    t = [k * 10e-12 for k in range(round(10e-9 / 10e-12) + 1)]   # ends at 10 ns, before the window's end
    with pytest.raises(ksim.bl.BenchError, match="transient ended"):
        ksim.judge_band({"v(c0v0_y)": [1.8] * len(t)}, t, "c0v0", "Y", "1", 1.8, False)
    t = grid()
    with pytest.raises(ksim.bl.BenchError, match=r"ngspice wrote no transient v\(c0v0u_z\)"):
        ksim.judge_band({"v(c0v0d_z)": [0.0] * len(t)}, t, "c0v0", "Z", "z", 1.8, True)
