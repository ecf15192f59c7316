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


def test_ksim_real_build_passes():
    p = make("K-sim")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-sim: PASS" in text
    # every combination and every single-input transition of each logic cell, at tt and ss
    for corner in ("tt", "ss"):
        assert len(re.findall(rf"^{corner} abtgate__mux2i_1 DC ", text, re.M)) == 8
        assert len(re.findall(rf"^{corner} abtgate__mux2i_1 TR ", text, re.M)) == 24
        assert len(re.findall(rf"^{corner} abtgate__buf_1 (?:DC|TR) ", text, re.M)) == 4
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


def test_ksim_inverted_verilog_model_fails(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-sim/fail/inverted_model.json")
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    # with the expected values inverted, every mux2i_1 vector misses at both corners
    for corner in ("tt", "ss"):
        assert len([m for m in misses(text) if m.startswith(f"{corner} abtgate__mux2i_1 ")]) == 32
        assert not [m for m in misses(text) if m.startswith(f"{corner} abtgate__buf_1 ")]


def test_ksim_one_vector_at_ss_fails(damaged, tmp_path):
    """A weakened select-inverter PMOS: exactly one vector misses, at ss; all of tt passes."""
    tree = case_tree(damaged, tmp_path, "K-sim/fail/weak_select_pfet.json")
    p = make("K-sim", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    m = misses(text)
    assert len(m) == 1, m
    assert m[0].startswith("ss abtgate__mux2i_1 TR  I0=0 I1=1 S=1 S fall"), m
    assert "corner tt (tt, 25 C, 1.8 V): 36 vectors, 0 missed" in text
    assert "corner ss (ss, 100 C, 1.6 V): 36 vectors, 1 missed" in text
