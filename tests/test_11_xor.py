"""K-xor (abtgate specification, section 6): no cell equal to a kit cell.

The failing cases work on a copy of the tree: one cell's built GDS replaced, at test time and only in the
copy, by a kit cell mirrored, moved and renamed (the check must find it equal in the mirrored
orientation); a truncated GDS; a kit library that does not exist (`nokit`).
"""
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import TOP, copy_tree, make

HS_GDS = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"


def report(tree):
    f = tree / "build" / "reports" / "K-xor.txt"
    assert f.is_file(), "K-xor wrote no report"
    return f.read_text()


@pytest.mark.each_step
def test_k_xor_passes():
    p = make("K-xor")
    assert p.returncode == 0, p.stdout[-3000:]
    txt = report(TOP)
    assert "RESULT: PASS" in txt
    assert re.search(r"^kit library sky130_fd_sc_hd\.gds: \d+ cells compared", txt, re.M)
    assert re.search(r"^kit library sky130_fd_sc_hs\.gds: \d+ cells compared", txt, re.M)


@pytest.fixture
def tree(built_copy):
    return built_copy


@pytest.mark.cells("abtgate__buf_1")
def test_k_xor_finds_a_mirrored_moved_kit_copy(tree):
    kit = db.Layout()
    kit.read(str(HS_GDS))
    src = kit.cell("sky130_fd_sc_hs__mux2i_1")
    assert src is not None
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("abtgate__buf_1")
    t = db.ICplxTrans(kit.dbu / ly.dbu, 0, True, 1000, 2000)   # mirrored about the x axis, moved 1 um, 2 um
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        top.shapes(ly.layer(info.layer, info.datatype)).insert(db.Region(src.begin_shapes_rec(li)), t)
    ly.write(str(tree / "build" / "cells" / "abtgate__buf_1" / "abtgate__buf_1.gds"))
    p = make("K-xor", cwd=tree)
    assert p.returncode != 0, "K-xor passed on a copy of a kit cell"
    assert "abtgate__buf_1 equals sky130_fd_sc_hs.gds:sky130_fd_sc_hs__mux2i_1 (MX)" in report(tree)


def test_k_xor_fails_on_truncated_gds(tree):
    f = tree / "build" / "cells" / "abtgate__mux2i_1" / "abtgate__mux2i_1.gds"
    f.write_bytes(f.read_bytes()[:300])
    p = make("K-xor", cwd=tree)
    assert p.returncode != 0
    assert re.search(r"RESULT: FAIL \(check did not run to the end: cannot read .*abtgate__mux2i_1\.gds", report(tree))


def test_k_xor_fails_on_missing_kit_library(tree):
    p = make(["K-xor", f"PHYS_KIT_GDS={tree}/nokit/nokit.gds"], cwd=tree)
    assert p.returncode != 0
    assert "missing" in report(tree) and "nokit.gds" in report(tree)
