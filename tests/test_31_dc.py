"""K-dc (abtgate specification, section 6): tap and fill rail current <= 1 nA at tt and ss. The real
build passes; a missing or garbled netlist fails; a leak just past the limit fails, one just inside
passes (edit descriptions in tests/cases/K-dc/, applied to a copy of the tree)."""
import sys
from pathlib import Path

import pytest

from conftest import case_tree, CASES, TOP, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import caseedit  # noqa: E402

REPORT = Path("build/reports/K-dc.txt")



pytestmark = pytest.mark.usefixtures("built_views")



def test_kdc_real_build_passes():
    p = make("K-dc")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-dc: PASS" in text
    for corner in ("tt", "ss"):
        for cell in ("abtgate__tapvpwrvgnd_1", "abtgate__fill_1"):
            assert any(ln.startswith(f"{corner} {cell} ") and ln.endswith("-> ok") for ln in text.splitlines())


def test_kdc_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__tapvpwrvgnd_1/abtgate__tapvpwrvgnd_1.pex.spice").unlink()
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    assert "missing extracted netlist" in (tree / REPORT).read_text()


def test_kdc_garbled_netlist_fails(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-dc/fail/garbled_netlist.json")
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    assert "unparsed" in (tree / REPORT).read_text()


def test_kdc_leak_just_past_limit_fails(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-dc/fail/leak_1p05nA.json")
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert any(ln.startswith("tt abtgate__fill_1 ") and ln.endswith("MISS") for ln in text.splitlines())
    assert any(ln.startswith("ss abtgate__fill_1 ") and ln.endswith("ok") for ln in text.splitlines())


def test_kdc_leak_just_inside_limit_passes(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-dc/pass/leak_0p95nA.json")
    p = make("K-dc", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    assert "950.0" in (tree / REPORT).read_text()
