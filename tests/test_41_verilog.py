"""K-verilog (abtgate specification, section 6: Verilog specify delays taken from the Liberty file).

The real build passes for every cell; planted changes of a model (patches written by char/fault_patches.py
for the first mux cell, edit descriptions for mux2_1) and a removed model or Liberty fail it."""
import re
import sys

import pytest

from conftest import CASES, TOP, case_tree, copy_tree, make

sys.path.insert(0, str(TOP / "char"))
import verilog  # noqa: E402

REPORT = "build/reports/K-verilog.txt"
MUX_MODEL = "cells/mux2i_1/abtgate__mux2i_1.v"
MUX_MODELS = {"abtgate__mux2i_1": MUX_MODEL, "abtgate__mux2_1": "cells/mux2_1/abtgate__mux2_1.v"}


def _verdict(tree):
    path = tree / REPORT
    assert path.is_file(), f"{path} not written"
    return path.read_text()


def test_kverilog_real_build():
    p = make("K-verilog")
    assert p.returncode == 0, p.stdout[-4000:]
    text = _verdict(TOP)
    assert "K-verilog: PASS" in text
    for cell in ("abtgate__mux2i_1", "abtgate__mux2_1", "abtgate__buf_1", "abtgate__tapvpwrvgnd_1", "abtgate__fill_1"):
        assert f"{cell}: committed model equals the regenerated one" in text, cell
    # each mux cell: its four Liberty arcs (I0, I1, and S in its two sensitising states) have equal paths
    for cell in MUX_MODELS:
        assert len(re.findall(rf"^{cell}: .* equal to the Liberty$", text, re.M)) == 4, cell


FAIL = sorted((CASES / "K-verilog" / "fail").glob("*.patch"))


def test_cases_present():
    assert {"delay-changed", "path-removed"} <= {p.stem for p in FAIL}
    for p in FAIL:
        assert p.read_text().startswith("Deliberate test"), p


@pytest.mark.parametrize("patch", FAIL, ids=lambda p: p.stem)
def test_kverilog_fails_on(damaged, patch):
    tree = damaged(patch)
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    assert "K-verilog: FAIL" in _verdict(tree)


@pytest.mark.parametrize("case", sorted(p.name for p in (CASES / "K-verilog" / "fail").glob("mux2_1_*.json")))
def test_kverilog_fails_on_mux2_1(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-verilog/fail/{case}")
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "K-verilog: FAIL" in text
    fails = [ln for ln in text.splitlines() if ln.startswith("FAIL: ")]
    assert fails and all("abtgate__mux2_1" in ln for ln in fails), fails
    assert any("no specify path for the Liberty arc" in ln for ln in fails), fails


@pytest.mark.parametrize("cell", sorted(MUX_MODELS))
def test_kverilog_fails_with_model_removed(tmp_path, cell):
    tree = copy_tree(tmp_path / "tree")
    (tree / MUX_MODELS[cell]).unlink()
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert f"FAIL: {MUX_MODELS[cell]}: missing" in text, text


def test_kverilog_fails_with_liberty_removed(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib" / "abtgate__tt_025C_1v80.lib").unlink()
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]


@pytest.mark.parametrize("cell", sorted(MUX_MODELS))
def test_specify_parser_rejects_unknown_lines(cell):
    text = (TOP / MUX_MODELS[cell]).read_text()
    assert len(verilog.parse_specify(text)) == 4
    bad = text.replace("    endspecify", "        $setuphold(posedge S, I0, 0, 0);\n    endspecify")
    assert bad != text
    with pytest.raises(verilog.ModelError):
        verilog.parse_specify(bad)
