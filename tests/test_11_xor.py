"""K-xor (abtgate specification, section 6): no cell equal to a kit cell.

The failing cases work on a copy of the tree: one cell's built GDS replaced, at test time and only in the
copy, by a kit cell mirrored, moved and renamed (the check must find it equal in the mirrored
orientation); a truncated GDS; a kit library that does not exist (`nokit`). Both sides of "equal", in one
run of signoff/xor/kxor.py on cells written at test time: an exact copy of a kit cell fails, a copy with one
small shape added passes, and so does a copy that differs on one layer alone, for each of the five layers,
the report naming that layer.
"""
import os
import re
import subprocess
import sys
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


# ------------------------------------------------------------------ near copies of a kit cell, one run
KIT_CELL = "sky130_fd_sc_hs__inv_1"
LAYERS = [("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
SPOT = 50   # the small shape: 0.05 x 0.05 um (2.5e-3 um2), where its layer has no shape


def _kit_layers(kit, cell):
    """{(layer, datatype): merged region (1 nm dbu)} of the five layers of a kit cell"""
    t = db.ICplxTrans(kit.dbu / 0.001)
    out = {}
    for _, l, d in LAYERS:
        li = kit.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li), t)
        r.merge()
        out[(l, d)] = r
    return out


def _free_spot(regs, layer):
    """a SPOT x SPOT box inside the cell's joint bounding box that touches no shape of `layer`"""
    bb = db.Box()
    for r in regs.values():
        bb += r.bbox()
    for y in range(bb.bottom + 200, bb.top - 200, 100):
        for x in range(bb.left + 200, bb.right - 200, 100):
            b = db.Box(x, y, x + SPOT, y + SPOT)
            if (regs[layer] & db.Region(b.enlarged(20))).is_empty():
                return b
    raise AssertionError(f"no free spot for layer {layer}")


def _write_cell(path, name, regs, extra=None, move=(0, 0)):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    t = db.Trans(*move)
    for (l, d), r in regs.items():
        top.shapes(ly.layer(l, d)).insert(r.transformed(t))
    if extra:
        top.shapes(ly.layer(*extra[0])).insert(extra[1].transformed(t))
    ly.write(str(path))
    return path


def _kxor(tmp_path, gds, kits):
    rep = tmp_path / "K-xor.txt"
    p = subprocess.run([sys.executable, str(TOP / "signoff" / "xor" / "kxor.py"), str(rep), *map(str, gds), "--",
                        *map(str, kits)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert rep.is_file(), p.stdout
    return p.returncode, rep.read_text()


def test_k_xor_one_small_shape_passes_an_exact_copy_fails_per_layer(tmp_path):
    """Section 6, K-xor (no cell equal to a kit cell), on both sides of 'equal', in one run of the check's
    program against a kit library written here with two kit cells of the high-speed library: an exact copy of
    one (moved) must fail; the same copy with one small shape (0.05 x 0.05 um) added on met1 must pass; and
    for each of the five layers a copy that differs on that layer alone passes, the judgement naming that
    layer and only it. A second run without the exact copy passes."""
    kit = db.Layout()
    kit.read(str(HS_GDS))
    cell = kit.cell(KIT_CELL)
    assert cell is not None
    regs = _kit_layers(kit, cell)
    # the kit library: the cell and a second one, so that the nearest of two is chosen
    mini = db.Layout()
    mini.dbu = 0.001
    for n in (KIT_CELL, "sky130_fd_sc_hs__inv_2"):
        rr = _kit_layers(kit, kit.cell(n))
        c = mini.create_cell(n)
        for (l, d), r in rr.items():
            c.shapes(mini.layer(l, d)).insert(r)
    kits = [tmp_path / "hsmini.gds"]
    mini.write(str(kits[0]))
    gds = [_write_cell(tmp_path / "abtgate__xcopy.gds", "abtgate__xcopy", regs, move=(1000, 2000))]
    met1 = (68, 20)
    gds.append(_write_cell(tmp_path / "abtgate__xshape.gds", "abtgate__xshape", regs,
                           extra=(met1, _free_spot(regs, met1)), move=(-500, 0)))
    for name, l, d in LAYERS:
        gds.append(_write_cell(tmp_path / f"abtgate__xon{name}.gds", f"abtgate__xon{name}", regs,
                               extra=((l, d), _free_spot(regs, (l, d)))))
    rc, text = _kxor(tmp_path, gds, kits)
    assert rc == 1, text
    assert "RESULT: FAIL (1 equal pairs)" in text, text
    assert f"  abtgate__xcopy equals hsmini.gds:{KIT_CELL} (R0)" in text, text
    assert re.search(rf"^abtgate__xcopy: smallest XOR area 0\.0000 um2, against hsmini\.gds:{KIT_CELL} \(R0\);.*"
                     r"EQUAL \(every layer's XOR empty\)$", text, re.M), text
    # the small shape and each single-layer copy: nearest the kit cell, 0.0025 um2 apart, on that layer alone
    for name, layer in [("xshape", "met1")] + [(f"xon{n}", n) for n, _, _ in LAYERS]:
        m = re.search(rf"^abtgate__{name}: smallest XOR area (\S+) um2, against hsmini\.gds:{KIT_CELL} \(R0\); "
                      r"XOR per layer \(um2\): (.*); not equal to any kit cell: differs on (\S+)$", text, re.M)
        assert m, (name, text)
        assert float(m.group(1)) == pytest.approx(SPOT * SPOT * 1e-6), (name, m.group(0))
        assert m.group(3) == layer, (name, m.group(0))
        per = dict(x.split() for x in m.group(2).split(", "))
        assert [k for k, v in per.items() if float(v) > 0] == [layer], (name, per)
        assert f"  abtgate__{name} equals" not in text
    rc, text = _kxor(tmp_path, gds[1:], kits)
    assert rc == 0 and "RESULT: PASS (no cell of 6 equal to any kit cell)" in text, text


# ------------------------------------------------------------------ the smallest XOR area (kxor.judge)
@pytest.mark.parametrize("order", [1, -1])
def test_k_xor_nearest_is_the_smallest_area_both_orders(order):
    """The nearest kit cell is the one with the smallest XOR area, whichever is listed first; max in place
    of min would name the farther one."""
    sys.path.insert(0, str(TOP / "signoff" / "xor"))
    import kxor
    box = db.Region(db.Box(0, 0, 1000, 2000))
    ours = [box, db.Region(), db.Region(), db.Region(), db.Region()]
    near = [db.Region(db.Box(0, 0, 1000, 2100)), db.Region(), db.Region(), db.Region(), db.Region()]   # 0.1 um2
    far = [db.Region(db.Box(0, 0, 1000, 3000)), db.Region(), db.Region(), db.Region(), db.Region()]    # 1.0 um2
    kits = [("near", near), ("far", far)][::order]
    best, equal = kxor.judge([("abtgate__x", kxor.aligned(ours))], [("lib", kits)])
    assert not equal
    area, per, k, o = best["abtgate__x"]
    assert k == "lib:near" and area == 100 * 1000 and per == [100 * 1000, 0, 0, 0, 0], best
    assert "differs on diff" in kxor.verdict_line("abtgate__x", best["abtgate__x"])
    # and an exact copy listed either side of a far cell is found equal, and is the nearest
    best, equal = kxor.judge([("abtgate__x", kxor.aligned(ours))], [("lib", [("same", ours), ("far", far)][::order])])
    assert best["abtgate__x"][0] == 0 and best["abtgate__x"][2] == "lib:same"
    # (a rectangle equals itself in every orientation)
    assert equal == [f"abtgate__x equals lib:same ({o})" for o in ("R0", "MX", "MY", "R180")], equal
