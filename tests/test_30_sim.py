"""K-sim (abtgate specification, section 6): the bench passes on the real build; removed or garbled
inputs and planted faults fail it. Planted faults are edit descriptions in tests/cases/K-sim/ turned
into patches by signoff/bench/caseedit.py and applied to a copy of the tree (conftest.damaged)."""
import re
import sys
from pathlib import Path

import pytest

from conftest import case_tree, CASES, TOP, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import caseedit  # noqa: E402

REPORT = Path("build/reports/K-sim.txt")



pytestmark = pytest.mark.usefixtures("built_views")



def misses(text):
    return [ln for ln in text.splitlines() if ln.endswith("-> MISS")]


# vectors per corner: 2^n input combinations (DC) and n x 2^n single-input transitions (TR), n inputs
COUNTS = {"abtgate__mux2i_1": (8, 24), "abtgate__mux2_1": (8, 24), "abtgate__buf_1": (2, 2)}


def test_ksim_real_build_passes():
    p = make("K-sim")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-sim: PASS" in text
    # every combination and every single-input transition of each logic cell, at tt and ss
    for corner in ("tt", "ss"):
        for cell, (ndc, ntr) in COUNTS.items():
            assert len(re.findall(rf"^{corner} {cell} DC ", text, re.M)) == ndc, (corner, cell)
            assert len(re.findall(rf"^{corner} {cell} TR ", text, re.M)) == ntr, (corner, cell)
        total = sum(ndc + ntr for ndc, ntr in COUNTS.values())
        assert re.search(rf"^corner {corner} \(.*\): {total} vectors, 0 missed$", text, re.M), corner
    # no cell of the report is left out of COUNTS
    assert set(re.findall(r"^(?:tt|ss) (\S+) (?:DC|TR) ", text, re.M)) == set(COUNTS)
    assert not misses(text)


def test_ksim_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__mux2i_1/abtgate__mux2i_1.pex.spice").unlink()
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    assert "RESULT K-sim: FAIL" in (tree / REPORT).read_text()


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
    assert "corner tt (tt, 25 C, 1.8 V): 68 vectors, 0 missed" in text
    assert "corner ss (ss, 100 C, 1.6 V): 68 vectors, 1 missed" in text
