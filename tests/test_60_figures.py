"""Figures (abtgate specification, sections 7.1, 7.2, 5.3): `make figures` writes reports/figures.md and
build/reports/figures.tsv with each mux cell beside the kit cell of the same function and beside
sky130_fd_sc_hd__mux2_1 (the reference of G-scap and G-sE). It runs on the real build; a missing input,
a kit that is not there or a kit cell that is not in the kit's GDS fails it."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import TOP, copy_tree, make, make_var

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import benchlib  # noqa: E402
import figures  # noqa: E402
import measure  # noqa: E402

MUX2 = "sky130_fd_sc_hd__mux2_1"
MUX2I = "sky130_fd_sc_hd__mux2i_1"
EINVP = "sky130_fd_sc_hd__einvp_1"

pytestmark = pytest.mark.usefixtures("built_views")


def test_figures_real_build():
    p = make("figures")
    assert p.returncode == 0, p.stdout[-4000:]
    md = (TOP / "reports/figures.md").read_text()
    for key in ("G-scap (7.1)", "G-sE (7.2)", "area (", "delay I0->out", "delay S->out", "run: `make figures`"):
        assert key in md, key
    rows = (TOP / "build/reports/figures.tsv").read_text().splitlines()
    assert rows[0].split("\t") == ["id", "ours", "kit", "ratio", "verdict", "cell"]
    ids = set()
    pairs = set()
    for r in rows[1:]:
        f = r.split("\t")
        assert len(f) == 6, r
        float(f[1]), float(f[2]), float(f[3])
        assert f[4] in ("met", "unmet")
        assert (f[4] == "met") == (float(f[1]) <= float(f[2]))
        ids.add(f[0])
        pairs.add((f[0], f[5]))
    assert ids == {"G-scap", "G-sE"}
    # one row per figure and mux cell: the release has an inverting (mux2i_1) and a non-inverting (mux2_1)
    # mux; each beside the kit cell of its function, and mux2i_1 also beside mux2_1 (the reference of
    # G-scap and G-sE); the design target of the mux2i_1 redraw reported
    muxes = [c for c in make_var("LOGIC_CELLS").split() if c.startswith("abtgate__mux")]
    assert sorted(muxes) == ["abtgate__mux2_1", "abtgate__mux2i_1"], muxes
    assert pairs == {(i, c) for i in ("G-scap", "G-sE") for c in muxes}
    assert f"## abtgate__mux2i_1 beside {MUX2I} (same function)" in md
    assert f"## abtgate__mux2i_1 beside {MUX2} (the reference of G-scap and G-sE)" in md
    assert f"## abtgate__mux2_1 beside {MUX2} (same function, the reference of G-scap and G-sE)" in md
    assert f"## abtgate__mux2_1 beside {MUX2I}" not in md
    assert md.count("## Design target of") == 1 and "## Design target of the abtgate__mux2i_1 redraw" in md
    target = [l for l in md.splitlines() if l.endswith("| reached |") or l.endswith("| not reached |")]
    assert len(target) == 5, target
    assert len([l for l in md.splitlines() if l.startswith("- I0 ") or l.startswith("- I1 ")
                or l.startswith("- S ")]) == 8 * len(muxes)
    # the list of unmet figures names each mux cell whose verdict is unmet, and only those
    out = subprocess.run([sys.executable, str(TOP / "signoff/unmet.py"), "--figures",
                          str(TOP / "build/reports/figures.tsv"), "--out", str(TOP / "build/reports/K-unmet.check.txt")],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stdout
    for r in rows[1:]:
        f = r.split("\t")
        listed = [l for l in out.stdout.splitlines()[1:] if l.split()[0] == f[0] and f"not met: {f[5]} " in l]
        assert len(listed) == (f[4] == "unmet"), (f, out.stdout)
    assert "not measured" not in "".join(l for l in out.stdout.splitlines()[1:] if l.split()[0] in ("G-scap", "G-sE"))
    # the tri-state inverter beside the kit's einvp_1 (section 5.3): every figure reported, none a gate
    assert f"## abtgate__einvp_1 beside {EINVP} (same function)" in md
    for key in ("| TE capacitance (rise / fall) |", "| TE-toggle energy (A=0 / A=1) |", "| delay A->Z (TE=1), largest of 2 edges |",
                "| delay TE->Z (enable), largest of 2 edges |"):
        assert len([l for l in md.splitlines() if l.startswith(key)]) == 1, key
    assert len([l for l in md.splitlines() if l.startswith("- A ") or l.startswith("- TE ")]) == 4
    rep = (TOP / "build/reports/figures-reported.tsv").read_text().splitlines()
    assert rep[0].split("\t") == ["id", "ours", "kit", "ratio", "verdict", "cell"]
    assert len(rep) == 2, rep
    f = rep[1].split("\t")
    assert f[0] == "R-einvp-te-cap" and f[5] == "abtgate__einvp_1", f
    assert f[4] == ("met" if float(f[1]) <= float(f[2]) else "unmet")
    assert abs(float(f[3]) - float(f[1]) / float(f[2])) < 1e-3
    te_row = [l for l in md.splitlines() if l.startswith("| TE capacitance (rise / fall) |")][0]
    assert f"(R-einvp-te-cap: {f[4]})" in te_row


def test_figures_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__mux2i_1/abtgate__mux2i_1.pex.spice").unlink()
    p = make("figures", cwd=tree)
    assert p.returncode != 0
    assert not (tree / "build/reports/figures.tsv").exists()


def test_figures_missing_einvp_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__einvp_1/abtgate__einvp_1.pex.spice").unlink()
    p = make("figures", cwd=tree)
    assert p.returncode != 0
    assert "missing extracted netlist" in (tree / "build/reports/figures.txt").read_text()
    assert not (tree / "build/reports/figures.tsv").exists()
    assert not (tree / "build/reports/figures-reported.tsv").exists()


def test_figures_missing_kit_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    p = make("figures", cwd=tree, env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert p.returncode != 0
    assert not (tree / "build/reports/figures.tsv").exists()


@pytest.mark.parametrize("values", [[3.1e-15, 2.9e-15], [2.9e-15, 3.1e-15]])
def test_energy_is_larger_of_the_two_data_states(values):
    # figures.py reports the S-toggle energy as benchlib.largest over the data states 00 and 11
    assert benchlib.largest({0: values[0], 1: values[1]}.values()) == 3.1e-15


# ------------------------------------------------------------------ kit cells from the kit's GDS
@pytest.mark.parametrize("order", [[MUX2, "nokit__mux2_1"], ["nokit__mux2_1", MUX2]])
def test_kit_extraction_unknown_cell_fails(tmp_path, monkeypatch, order):
    monkeypatch.setitem(figures.KITS, "nokit__mux2_1", figures.KITS[MUX2])
    with pytest.raises(benchlib.BenchError) as e:
        figures.extract_kits(order, run=tmp_path)
    assert "nokit__mux2_1 not in" in str(e.value)
    assert MUX2 not in str(e.value)          # the cell that is in the GDS extracted without error


def test_kit_extraction_both_cells(tmp_path):
    kits = figures.extract_kits([MUX2, MUX2I, EINVP], run=tmp_path)
    assert kits[MUX2]["role"]["out"] == "X" and not kits[MUX2]["inverts"]
    assert kits[MUX2I]["role"]["out"] == "Y" and kits[MUX2I]["inverts"]
    assert kits[EINVP]["role"] == {"A": "A", "TE": "TE", "out": "Z"}
    assert sorted(kits[EINVP]["ports"]) == sorted(["A", "TE", "Z", "VGND", "VNB", "VPB", "VPWR"])
    for k, e in kits.items():
        assert e["devices"] > 0 and e["caps"] > 0 and e["area"] > 0
        assert Path(e["path"]).is_file() and tmp_path in Path(e["path"]).parents
    tracked = subprocess.run(["git", "ls-files"], cwd=TOP, capture_output=True, text=True, check=True).stdout
    assert "sky130_fd_sc_hd__" not in tracked, "a kit file in the repository"


def test_figures_kit_cell_not_in_gds_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    f = tree / "signoff/bench/figures.py"
    f.write_text(f.read_text().replace(MUX2I, "nokit__mux2i_1"))
    p = make("figures", cwd=tree)
    assert p.returncode != 0
    assert "nokit__mux2i_1 not in" in (tree / "build/reports/figures.txt").read_text()
    assert not (tree / "build/reports/figures.tsv").exists()


# ------------------------------------------------------------------ two mux cells
# ------------------------------------------------------------------ sense and pairing
def test_mux_sense_and_kit_pairs():
    base = {"name": "abtgate__x", "inputs": ["I0", "I1", "S"], "select": "S"}
    assert figures.mux_sense({**base, "outputs": ["Y"], "function": {"Y": "!((S&I1)|(!S&I0))"}}) == ("Y", True)
    assert figures.mux_sense({**base, "outputs": ["X"], "function": {"X": "(S&I1)|(!S&I0)"}}) == ("X", False)
    assert figures.mux_sense({**base, "outputs": ["Q"], "function": {"Q": "(S I1) | (S' I0)"}}) == ("Q", False)
    with pytest.raises(benchlib.BenchError):
        figures.mux_sense({**base, "outputs": ["X"], "function": {"X": "(S&I0)|(!S&I1)"}})   # I0 and I1 swapped
    with pytest.raises(benchlib.BenchError):
        figures.mux_sense({**base, "outputs": ["X"], "function": {}})
    assert figures.mux_sense({"name": "abtgate__buf_1", "inputs": ["A"], "outputs": ["X"],
                              "function": {"X": "A"}}) is None
    assert figures.kits_for(True) == [MUX2I, MUX2]
    assert figures.kits_for(False) == [MUX2]
    assert figures.KITS[MUX2]["inverts"] is False and figures.KITS[MUX2I]["inverts"] is True
    # every delay edge switches the output, in the direction of the cell's function
    for kind, label, pin, before, r in figures.delay_cases():
        after = {**before, pin: 1 if r else 0}
        assert before[pin] == (0 if r else 1)
        for inv in (False, True):
            assert figures.expected_out(inv, before) != figures.expected_out(inv, after), label
    assert figures.expected_out(False, {"S": 1, "I0": 0, "I1": 1}) == 1
    assert figures.expected_out(True, {"S": 1, "I0": 0, "I1": 1}) == 0


# ------------------------------------------------------------------ each "largest"
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("rise_larger", [True, False])
def test_scap_is_largest_over_states_and_edges(order, rise_larger):
    a = [1.0e-15, 3.0e-15, 2.0e-15, 1.5e-15]
    b = [2.5e-15, 0.5e-15, 2.8e-15, 1.0e-15]
    rise, fall = (a, b) if rise_larger else (b, a)
    per = [({"k": i}, True, v) for i, v in enumerate(rise)] + [({"k": i}, False, v) for i, v in enumerate(fall)]
    d = measure.summarise_cap(per[::order])
    assert d["rise_capacitance"] == max(rise)
    assert d["fall_capacitance"] == max(fall)
    assert d["capacitance"] == 3.0e-15


@pytest.mark.parametrize("values", [(9.0e-15, 11.0e-15), (11.0e-15, 9.0e-15)])
def test_energy_figure_is_larger_data_state(values):
    assert figures.energy_figure({0: values[0], 1: values[1]}) == 11.0e-15
    assert figures.energy_figure({1: values[1], 0: values[0]}) == 11.0e-15
    with pytest.raises(benchlib.BenchError):
        figures.energy_figure({0: values[0]})


@pytest.mark.parametrize("order", [1, -1])
def test_delay_is_largest_over_edges(order):
    edges = [{"kind": "data", "delay": d} for d in (110e-12, 150e-12, 90e-12, 120e-12)]
    edges += [{"kind": "select", "delay": d} for d in (200e-12, 160e-12, 240e-12, 180e-12)]
    edges = edges[::order]
    assert figures.largest_delay(edges, "data") == 150e-12
    assert figures.largest_delay(edges, "select") == 240e-12


# ------------------------------------------------------------------ verdicts at their limits
REF = {"scap": 2.0 ** -48, "energy": 2.0 ** -46, "data": 2.0 ** -32, "select": 2.0 ** -31}   # exact ratios


def target(key, ratio, sites=8):
    ours = {k: v / 2 for k, v in REF.items()}      # every other term well inside its limit
    ours[key] = REF[key] * ratio
    return {term: ok for term, _, _, ok in figures.target_rows(ours, REF, sites)}


@pytest.mark.parametrize("key,limit,strict", [("scap", 0.80, False), ("energy", 0.90, False),
                                              ("data", 1.0, True), ("select", 1.0, True)])
def test_target_flips_at_its_limit(key, limit, strict):
    term = {k: t for k, t, _, _ in figures.TARGET}[key] + f" / {MUX2}'s"
    below, above = target(key, limit * (1 - 1e-9)), target(key, limit * (1 + 1e-9))
    assert below[term] is True and above[term] is False
    assert target(key, limit)[term] is (not strict)       # at the limit: "at most" holds, "below" does not
    for t in below:
        if t != term:
            assert below[t] and above[t], t


def test_target_width_flips_at_8_sites():
    assert target("scap", 0.5, sites=7)["width"] is True
    assert target("scap", 0.5, sites=8)["width"] is True
    assert target("scap", 0.5, sites=9)["width"] is False


@pytest.mark.parametrize("fid", ["G-scap", "G-sE"])
def test_goal_verdict_at_ratio_one(tmp_path, fid):
    kit = 4.119e-15
    above, below = kit * (1 + 1e-9), kit * (1 - 1e-9)
    assert figures.verdict(above, kit) == "unmet"
    assert figures.verdict(below, kit) == "met"
    assert figures.verdict(kit, kit) == "met"
    # and as the list of unmet figures reads the row
    for ours, listed in ((above, True), (below, False)):
        f = tmp_path / "figures.tsv"
        f.write_text("id\tours\tkit\tratio\tverdict\tcell\n" + figures.tsv_row(fid, "abtgate__mux2i_1", ours, kit) + "\n")
        p = subprocess.run([sys.executable, str(TOP / "signoff/unmet.py"), "--figures", str(f),
                            "--out", str(tmp_path / "o.txt")],
                           env=dict(os.environ, LOGIC_CELLS="abtgate__mux2i_1"), capture_output=True, text=True)
        assert p.returncode == 0, p.stdout
        rows = [l for l in p.stdout.splitlines()[1:] if l.split()[0] == fid]
        assert bool(rows) == listed, p.stdout
        if listed:
            assert "not met: abtgate__mux2i_1" in rows[0]


# ------------------------------------------------------------------ the tri-state inverter
def test_einvp_sense():
    base = {"name": "abtgate__x", "inputs": ["A", "TE"], "outputs": ["Z"], "function": {"Z": "!A"}}
    assert figures.einvp_sense({**base, "three_state": {"Z": "!TE"}}) == "Z"
    assert figures.einvp_sense({**base, "three_state": {"Z": "TE'"}}) == "Z"
    assert figures.einvp_sense({**base, "three_state": {"Z": "TE"}}) is None          # active-low enable
    assert figures.einvp_sense({**base, "function": {"Z": "A"}, "three_state": {"Z": "!TE"}}) is None   # a buffer
    assert figures.einvp_sense({**base, "three_state": {}}) is None                    # not tri-state
    assert figures.einvp_sense({"name": "abtgate__inv_1", "inputs": ["A"], "outputs": ["Y"],
                                "function": {"Y": "!A"}, "three_state": {}}) is None
    with pytest.raises(benchlib.BenchError):
        figures.einvp_sense({**base, "function": {}, "three_state": {"Z": "!TE"}})
    # each delay case switches Z to !A of the final A
    for kind, label, a0, a_rise in figures.einvp_cases():
        assert a_rise == (a0 == 0), label
        assert kind in ("data", "enable")


@pytest.mark.parametrize("order", [1, -1])
def test_einvp_delays_are_largest_over_their_edges(order):
    edges = [{"kind": "data", "delay": d} for d in (80e-12, 134e-12)]
    edges += [{"kind": "enable", "delay": d} for d in (161e-12, 82e-12)]
    edges = edges[::order]
    assert figures.largest_delay(edges, "data") == 134e-12
    assert figures.largest_delay(edges, "enable") == 161e-12


@pytest.mark.parametrize("values", [(7.4e-15, 7.6e-15), (7.6e-15, 7.4e-15)])
def test_te_toggle_energy_is_larger_a_state(values):
    assert figures.energy_figure({0: values[0], 1: values[1]}) == 7.6e-15


@pytest.mark.parametrize("ours,verdict", [(2.6e-15, "met"), (2.9e-15, "unmet")])
def test_te_cap_row(ours, verdict):
    f = figures.tsv_row(figures.TRI_ID, "abtgate__einvp_1", ours, 2.82e-15).split("\t")
    assert f[0] == "R-einvp-te-cap" and f[4] == verdict and f[5] == "abtgate__einvp_1"


# ------------------------------------------------------------------ ratio and verdict on unequal inputs
def _fig(scale):
    """a figure dict of one cell, every figure `scale` times a base value"""
    return {"scap": 3e-15 * scale, "scap_rise": 3e-15 * scale, "scap_fall": 2.9e-15 * scale,
            "energy": 10e-15 * scale, "energy_states": {0: 9e-15 * scale, 1: 10e-15 * scale},
            "tecap": 2e-15 * scale, "tecap_rise": 2e-15 * scale, "tecap_fall": 1.9e-15 * scale,
            "area": 10.0 * scale, "size": (3.0, 3.33), "sites": 6, "data": 100e-12 * scale,
            "select": 120e-12 * scale, "enable": 90e-12 * scale,
            "edges": [{"kind": "data"}, {"kind": "select"}, {"kind": "enable"}]}


@pytest.mark.parametrize("ours_scale,kit_scale", [(2.0, 3.0), (3.0, 2.0)])
def test_ratio_and_verdict_both_orders(ours_scale, kit_scale):
    """Each figure's ratio is ours / kit's and its verdict is met when ours is at or below the kit's
    (sections 7.1, 7.2): on unequal inputs, in both orders, in figures.tsv's rows, in the tables of
    figures.md and in the design target; kit / ours in place of ours / kit, or the verdict's sense turned,
    fails one of the two orders."""
    o, k = _fig(ours_scale), _fig(kit_scale)
    ratio = ours_scale / kit_scale
    met = ours_scale < kit_scale
    for fid, key, _ in figures.GOALS:
        f = figures.tsv_row(fid, "abtgate__mux2i_1", o[key], k[key]).split("\t")
        assert float(f[3]) == pytest.approx(ratio, abs=1e-4), f
        assert f[4] == ("met" if met else "unmet"), f
        assert (float(f[3]) <= 1) == met
    rows = figures.pair_table("abtgate__mux2i_1", o, k, MUX2)
    for key in ("S capacitance", "S-toggle energy"):
        row = [r for r in rows if key in r][0].split("|")
        assert float(row[4]) == pytest.approx(ratio, abs=1e-3), row
        assert row[5].strip() == ("met" if met else "not met"), row
    for key in ("area", "delay I0->out", "delay S->out"):
        row = [r for r in rows if key in r][0].split("|")
        assert float(row[4]) == pytest.approx(ratio, abs=1e-3) and row[5].strip() == "reported", row
    # beside the kit cell of the same function that is not the reference: every figure reported, none judged
    for r in figures.pair_table("abtgate__mux2i_1", o, k, MUX2I)[2:]:
        assert r.split("|")[5].strip() == "reported", r
    trows = figures.einvp_table("abtgate__einvp_1", o, k, EINVP)
    te = [r for r in trows if "TE capacitance" in r][0].split("|")
    assert float(te[4]) == pytest.approx(ratio, abs=1e-3), te
    assert f"({figures.TRI_ID}: {'met' if met else 'unmet'})" in te[5], te
    f = figures.tsv_row(figures.TRI_ID, "abtgate__einvp_1", o["tecap"], k["tecap"]).split("\t")
    assert float(f[3]) == pytest.approx(ratio, abs=1e-4) and f[4] == ("met" if met else "unmet"), f
    got = {t: (v, ok) for t, v, _, ok in figures.target_rows(o, k, 6)}
    for key, term, limit, strict in figures.TARGET:
        v, ok = got[f"{term} / {figures.REF_KIT}'s"]
        assert float(v.split()[0]) == pytest.approx(ratio, abs=1e-3), v
        assert ok == (ratio < limit if strict else ratio <= limit), (term, v)
