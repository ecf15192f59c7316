"""K-arc (abtgate specification, section 6): one arc per cell at one table point, within 5 % or 2 ps.
The real build passes; a removed Liberty fails; a table edited 6 % up or 6 % down fails, and a
halved delay (P-libdelay, section 9) fails (edit descriptions in tests/cases/K-arc/)."""
import sys
from pathlib import Path

import pytest

from conftest import case_tree, CASES, TOP, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import caseedit  # noqa: E402
import karc  # noqa: E402

REPORT = Path("build/reports/K-arc.txt")



pytestmark = pytest.mark.usefixtures("built_views")



def test_karc_real_build_passes():
    p = make("K-arc")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-arc: PASS" in text
    for corner in ("tt", "ss"):
        for cell, arc in (("abtgate__mux2i_1", "I0->Y"), ("abtgate__buf_1", "A->X")):
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert any(ln.startswith(f"  {corner} {cell} {arc} ") and f") {table}[2][2] " in ln
                           for ln in text.splitlines()), (corner, cell, table)


def test_karc_missing_liberty_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib/abtgate__tt_025C_1v80.lib").unlink()
    p = make("K-arc", cwd=tree)
    assert p.returncode != 0
    assert "missing Liberty file" in (tree / REPORT).read_text()


@pytest.mark.parametrize("case", sorted(p.name for p in (CASES / "K-arc" / "fail").glob("*.json")))
def test_karc_edited_table_fails(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-arc/fail/{case}")
    p = make("K-arc", cwd=tree)
    assert p.returncode != 0
    assert "RESULT K-arc: FAIL" in (tree / REPORT).read_text()


@pytest.mark.parametrize("case", sorted(p.name for p in (CASES / "K-arc" / "pass").glob("*.json")))
def test_karc_edited_inside_limit_passes(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-arc/pass/{case}")
    p = make("K-arc", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]


@pytest.mark.parametrize("lib_v,meas_v,ok", [
    (105e-12, 100e-12, True), (105.1e-12, 100e-12, False), (94.9e-12, 100e-12, False),
    (21.9e-12, 20e-12, True), (22.1e-12, 20e-12, False), (17.9e-12, 20e-12, False)])
def test_limit_is_5_percent_or_2_ps(lib_v, meas_v, ok):
    assert karc.within(lib_v, meas_v) is ok
