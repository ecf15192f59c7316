"""K-verilog (abtgate specification, section 6: Verilog specify delays taken from the Liberty file)."""
import sys

import pytest

from conftest import CASES, TOP, copy_tree, make

sys.path.insert(0, str(TOP / "char"))
import verilog  # noqa: E402

REPORT = "build/reports/K-verilog.txt"
MUX_MODEL = "cells/mux2i_1/abtgate__mux2i_1.v"


def _verdict(tree):
    path = tree / REPORT
    assert path.is_file(), f"{path} not written"
    return path.read_text()


def test_kverilog_real_build():
    p = make("K-verilog")
    assert p.returncode == 0, p.stdout[-4000:]
    text = _verdict(TOP)
    assert "K-verilog: PASS" in text
    assert "abtgate__mux2i_1: committed model equals the regenerated one" in text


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


def test_kverilog_fails_with_model_removed(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / MUX_MODEL).unlink()
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    assert "missing" in _verdict(tree)


def test_kverilog_fails_with_liberty_removed(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib" / "abtgate__tt_025C_1v80.lib").unlink()
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]


def test_specify_parser_rejects_unknown_lines():
    text = (TOP / MUX_MODEL).read_text()
    assert len(verilog.parse_specify(text)) == 4
    bad = text.replace("    endspecify", "        $setuphold(posedge S, I0, 0, 0);\n    endspecify")
    with pytest.raises(verilog.ModelError):
        verilog.parse_specify(bad)
