"""K-drc-magic and K-drc-klayout (abtgate specification, sections 2.3 and 6) and P-space (section 9).

The checks run on the placements of signoff/drc/placements.tcl: each cell between two tap cells, and
two abutment arrays (R0/MX rows; and with every cell also mirrored, MY/R180). The failing cases garble
an input in a copy of the tree, or run the checks on a copy where tests/cases/P-space/fail/*.patch cut
a spacing of abtgate__mux2i_1 below its rule; each asserts the reason in the report, not only the exit
status.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, TOP, copy_tree, make


def report(tree, ident):
    f = tree / "build" / "reports" / f"{ident}.txt"
    assert f.is_file(), f"{ident} wrote no report"
    return f.read_text()


def placement_errors(text, name):
    m = re.search(rf"^{name}: (\d+) errors", text, re.M)
    assert m, f"no line for {name} in the report"
    return int(m.group(1))


def test_placements():
    p = make("placements")
    assert p.returncode == 0, p.stdout[-3000:]
    txt = (TOP / "build" / "placements" / "placements.txt").read_text()
    assert "array_r0mx:" in txt and "array_mirror:" in txt
    assert "every ordered pair" in txt


def test_k_drc_magic_passes():
    p = make("K-drc-magic")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "RESULT: PASS" in report(TOP, "K-drc-magic")


def test_k_drc_klayout_passes():
    p = make("K-drc-klayout")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "RESULT: PASS" in report(TOP, "K-drc-klayout")


@pytest.fixture
def placed(tmp_path):
    """a copy of the tree with its placements built (make placements), ready to be garbled"""
    tree = copy_tree(tmp_path / "tree")
    p = make("placements", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    return tree


def test_k_drc_magic_fails_on_missing_cell_view(placed):
    # the placements still name abtgate__buf_1, whose Magic view is gone: Magic makes an empty cell and
    # goes on
    (placed / "build" / "cells" / "abtgate__buf_1" / "abtgate__buf_1.mag").unlink()
    p = make("K-drc-magic", cwd=placed)
    assert p.returncode != 0
    assert re.search(r"^place_buf_1: NOT CHECKED: .*Magic could not read a cell", report(placed, "K-drc-magic"), re.M)


def test_k_drc_magic_fails_on_truncated_placement(placed):
    f = placed / "build" / "placements" / "array_r0mx.mag"
    text = f.read_text()
    f.write_text(text[: len(text) // 2])
    p = make("K-drc-magic", cwd=placed)
    assert p.returncode != 0
    assert "array_r0mx: NOT CHECKED" in report(placed, "K-drc-magic")


def test_k_drc_magic_fails_when_magic_does_not_run(placed):
    p = make(["K-drc-magic", "MAGIC=false"], cwd=placed)
    assert p.returncode != 0
    assert "Magic did not run or crashed" in report(placed, "K-drc-magic")


def test_k_drc_klayout_fails_on_garbled_gds(placed):
    f = placed / "build" / "placements" / "place_mux2i_1.gds"
    f.write_bytes(f.read_bytes()[:200])
    p = make("K-drc-klayout", cwd=placed)
    assert p.returncode != 0
    assert "place_mux2i_1: NOT CHECKED" in report(placed, "K-drc-klayout")


def drc_report(placed, run, rep):
    """run the report reader of the DRC checks alone on a run folder"""
    return subprocess.run([sys.executable, str(TOP / "signoff" / "drc" / "drc_report.py"), "klayout",
                           str(placed / "build" / "placements"), str(placed / "build" / "cells"), str(run),
                           str(rep)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_k_drc_klayout_fails_on_truncated_or_missing_lyrdb(placed):
    """KLayout's output with one lyrdb truncated and one removed: the report reader fails on both"""
    make("K-drc-klayout", cwd=placed)
    run = placed / "build" / "run" / "phys" / "drc-klayout"
    f = run / "place_buf_1.lyrdb"
    assert f.is_file(), "K-drc-klayout wrote no lyrdb"
    f.write_text(f.read_text()[:1500])
    (run / "place_fill_1.lyrdb").unlink()
    rep = placed / "build" / "reports" / "garbled.txt"
    r = drc_report(placed, run, rep)
    assert r.returncode != 0
    txt = rep.read_text()
    assert re.search(r"^place_buf_1: NOT CHECKED: .*does not parse", txt, re.M)
    assert re.search(r"^place_fill_1: NOT CHECKED: .*missing", txt, re.M)


def test_k_drc_klayout_fails_when_groups_are_off(placed, tmp_path):
    """the deck run without feol, beol and offgrid writes none of their rule categories: not a pass"""
    run = tmp_path / "nogroups"
    run.mkdir()
    n = "place_mux2i_1"
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    with open(run / f"{n}.klayout.log", "w") as log:
        subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={placed / 'build' / 'placements' / (n + '.gds')}",
                        "-rd", f"top_cell={n}", "-rd", f"report={run / (n + '.lyrdb')}", "-rd", "thr=1"],
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    rep = tmp_path / "nogroups.txt"
    r = drc_report(placed, run, rep)
    assert r.returncode != 0
    assert re.search(rf"^{n}: NOT CHECKED: .*group not switched on", rep.read_text(), re.M)


@pytest.mark.parametrize("patch", sorted(p.name for p in (CASES / "P-space" / "fail").glob("*.patch")))
def test_p_space_caught_by_both_drc_checks(damaged, patch):
    tree = damaged(f"P-space/fail/{patch}")
    pm = make("K-drc-magic", cwd=tree)       # regenerates abtgate__mux2i_1 from the patched recipe
    pk = make("K-drc-klayout", cwd=tree)
    assert pm.returncode != 0, "K-drc-magic missed P-space"
    assert pk.returncode != 0, "K-drc-klayout missed P-space"
    rm, rk = report(tree, "K-drc-magic"), report(tree, "K-drc-klayout")
    # the cut spacing itself is reported, in the placement of the damaged cell
    assert placement_errors(rm, "place_mux2i_1") > 0 and "(li.3)" in rm
    assert placement_errors(rk, "place_mux2i_1") > 0 and re.search(r"^  li\.3 .*abtgate__mux2i_1", rk, re.M)
