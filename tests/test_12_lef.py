"""K-lef and K-lefpin (abtgate specification, section 6) and P-lefpin (section 9).

P-lefpin is tests/cases/K-lefpin/fail/*.patch: a pin rectangle of the committed LEF moved off its layout
shape; K-lef and K-lefpin must both fail on it, on that cell alone. The just-inside cases,
tests/cases/K-lefpin/pass/*.patch, move a rectangle until it lies on the edge of its shape: K-lefpin passes,
K-lef fails on the edited cells alone. The other failing cases remove or garble an input in a copy of the
tree at test time.
"""
import re

import pytest

from conftest import CASES, TOP, case_names, check_cells, copy_tree, make, make_var

LEF = ("cells", "mux2i_1", "abtgate__mux2i_1.lef")


def report(tree, ident):
    f = tree / "build" / "reports" / f"{ident}.txt"
    assert f.is_file(), f"{ident} wrote no report"
    return f.read_text()


@pytest.mark.each_step
def test_k_lef_passes():
    p = make("K-lef")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "RESULT: PASS" in report(TOP, "K-lef")


@pytest.mark.each_step
def test_k_lefpin_passes():
    p = make("K-lefpin")
    assert p.returncode == 0, p.stdout[-3000:]
    txt = report(TOP, "K-lefpin")
    assert "RESULT: PASS" in txt
    assert "NOT CHECKED" not in txt


P_LEFPIN = case_names("K-lefpin/fail", "*.patch")


def lefpin_case(patch):
    """(cell, pin) of a P-lefpin patch, from its name: <short>_<PIN>_moved.patch"""
    m = re.match(r"^([a-z0-9]+_\d+)_([A-Z][A-Z0-9]*)_moved\.patch$", patch)
    assert m, f"P-lefpin patch {patch} is not named <short>_<PIN>_moved.patch"
    return f"abtgate__{m.group(1)}", m.group(2)


def test_every_mux_has_a_p_lefpin_patch():
    """section 9: each fault runs on every cell it applies to; P-lefpin on each mux cell of CELLS"""
    muxes = [c for c in make_var("CELLS").split() if c.startswith("abtgate__mux")]
    assert muxes, "no mux cell in CELLS"
    have = {lefpin_case(p)[0] for p in P_LEFPIN}
    assert not [c for c in muxes if c not in have], f"no P-lefpin patch for {[c for c in muxes if c not in have]}"


@pytest.mark.parametrize("patch", P_LEFPIN)
def test_p_lefpin_caught_by_k_lef_and_k_lefpin(damaged, patch):
    cell, pin = lefpin_case(patch)
    tree = damaged(f"K-lefpin/fail/{patch}")
    p1 = make("K-lef", cwd=tree)
    p2 = make("K-lefpin", cwd=tree)
    assert p1.returncode != 0, "K-lef missed P-lefpin"
    assert p2.returncode != 0, "K-lefpin missed P-lefpin"
    rl, rp = report(tree, "K-lef"), report(tree, "K-lefpin")
    assert f"{cell}: FAIL, differs" in rl, rl
    assert re.search(rf"^  LEF PIN {pin} li1 shape .* is off the {pin} net", rp, re.M), rp
    assert re.search(rf"^{cell}: .* 1 misses$", rp, re.M), rp
    # only the damaged cell is reported; every other cell of the run is identical and has all pins on their nets
    others = [c for c in check_cells() if c != cell]
    assert not [c for c in others if f"{c}: FAIL" in rl], rl
    for c in others:
        assert re.search(rf"^{c}: identical \(\d+ lines\)$", rl, re.M), (c, rl)
        assert re.search(rf"^{c}: .*; all on their nets$", rp, re.M), (c, rp)


P_INSIDE = case_names("K-lefpin/pass", "*.patch")


@pytest.mark.parametrize("patch", P_INSIDE)
def test_pin_moved_but_still_on_its_shape(damaged, patch):
    """The just-inside side of K-lefpin: a LEF pin rectangle moved until its edge lies on the edge of its
    labelled layout shape passes K-lefpin (the cases above, 0.005 um further, fail); K-lef fails on exactly
    the cells whose LEF was edited (each case's lines `Moved pin: <cell> <pin>: ...`), every other cell is
    identical."""
    head = (CASES / "K-lefpin" / "pass" / patch).read_text().split("\n--- ", 1)[0]
    moved = dict(re.findall(r"^Moved pin: (abtgate__\w+) (\w+): ", head, re.M))
    assert moved, f"{patch} names no moved pin"
    tree = damaged(f"K-lefpin/pass/{patch}")
    p2 = make("K-lefpin", cwd=tree)
    rp = report(tree, "K-lefpin")
    assert p2.returncode == 0, rp
    assert "RESULT: PASS (0 misses" in rp, rp
    p1 = make("K-lef", cwd=tree)
    rl = report(tree, "K-lef")
    assert p1.returncode != 0, rl
    judged = check_cells()
    for c in judged:
        if c in moved:
            assert re.search(rf"^{c}: FAIL, differs \(2 lines changed\)$", rl, re.M), (c, rl)
            assert re.search(rf"^{c}: .*; all on their nets$", rp, re.M), (c, rp)
        else:
            assert re.search(rf"^{c}: identical \(\d+ lines\)$", rl, re.M), (c, rl)
    assert set(moved) <= set(judged), (moved, judged)


@pytest.fixture
def tree(built_copy):
    return built_copy


def test_k_lef_fails_on_missing_committed_lef(tree):
    tree.joinpath(*LEF).unlink()
    p = make("K-lef", cwd=tree)
    assert p.returncode != 0
    assert re.search(r"^abtgate__mux2i_1: FAIL, missing", report(tree, "K-lef"), re.M)


def test_k_lefpin_fails_on_truncated_lef(tree):
    f = tree.joinpath(*LEF)
    text = f.read_text()
    f.write_text(text[: len(text) // 2])
    p = make("K-lefpin", cwd=tree)
    assert p.returncode != 0
    assert re.search(r"^abtgate__mux2i_1: NOT CHECKED: .*unterminated", report(tree, "K-lefpin"), re.M)


def test_k_lefpin_fails_on_a_labelled_pin_without_lef_pin(tree):
    f = tree.joinpath(*LEF)
    text = f.read_text()
    cut = re.sub(r"  PIN Y\n.*?  END Y\n", "", text, flags=re.S)
    assert cut != text
    f.write_text(cut)
    p = make("K-lefpin", cwd=tree)
    assert p.returncode != 0
    assert "labelled pin Y (li1) has no LEF PIN" in report(tree, "K-lefpin")


@pytest.mark.cells("abtgate__buf_1")
def test_k_lefpin_fails_on_truncated_layout(tree):
    f = tree / "build" / "cells" / "abtgate__buf_1" / "abtgate__buf_1.mag"
    text = f.read_text()
    f.write_text(text[: len(text) // 2])
    p = make("K-lefpin", cwd=tree)
    assert p.returncode != 0
    assert re.search(r"^abtgate__buf_1: NOT CHECKED: .*not a complete Magic file", report(tree, "K-lefpin"), re.M)
