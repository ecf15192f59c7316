"""K-sim (abtgate specification, section 6): the bench passes on the real build; removed or garbled
inputs and planted faults fail it. Planted faults are edit descriptions in tests/cases/K-sim/ turned
into patches by signoff/bench/caseedit.py and applied to a copy of the tree (conftest.damaged)."""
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
    assert "RESULT K-sim: FAIL" in (tree / REPORT).read_text()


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
    assert "RESULT K-sim: FAIL" in (tree / REPORT).read_text()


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
