"""K-build (abtgate specification, section 6): every cell rebuilt from source.

The failing cases: recipes broken by the patches of tests/cases/K-build/fail/ (each damages one cell's recipe
and names, on its line `Expected in the build log:`, the generator's message that must stop that cell's
build), all applied to one copy of the tree and judged by one K-build run, in which every other cell must
regenerate; and a recipe removed from a copy of the tree."""
import re

import pytest

from conftest import CASES, case_names, check_cells, make

EXPECT = "Expected in the build log: "


@pytest.mark.each_step
def test_k_build_passes():
    p = make("K-build")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "verdict: pass" in p.stdout


def _case(patch):
    """(the cell a K-build case damages, the generator's message it expects) from its first lines and path"""
    text = (CASES / "K-build" / "fail" / patch).read_text()
    head = text.split("\n--- ", 1)[0]
    want = [ln[len(EXPECT):] for ln in head.splitlines() if ln.startswith(EXPECT)]
    assert len(want) == 1, f"{patch} names no expected message"
    cells = set(re.findall(r"^\+\+\+ b/cells/[a-z0-9_]+/(abtgate__[a-z0-9_]+)\.tcl", text, re.M))
    assert len(cells) == 1, f"{patch} damages the recipes of {sorted(cells)}, not one cell's"
    return cells.pop(), want[0]


@pytest.fixture(scope="module")
def broken_build(tmp_path_factory):
    """One copy of the tree with every case of tests/cases/K-build/fail applied (each damages another cell's
    recipe) and one K-build run on it: (tree, make's output, {patch: (cell, expected message)})."""
    from conftest import apply_patch, copy_tree
    patches = [p for p in case_names("K-build/fail", "*.patch") if isinstance(p, str) and not p.startswith("MISSING")]
    assert patches, "no case in tests/cases/K-build/fail"
    cases = {p: _case(p) for p in patches}
    cells = [c for c, _ in cases.values()]
    assert len(set(cells)) == len(cells), f"two K-build cases damage one cell: {sorted(cells)}"
    tree = copy_tree(tmp_path_factory.mktemp("kbuild") / "tree", with_build=False)
    for p in patches:
        apply_patch(tree, CASES / "K-build" / "fail" / p)
    return tree, make("K-build", cwd=tree), cases


@pytest.mark.parametrize("patch", case_names("K-build/fail", "*.patch"))
def test_k_build_fails_on_broken_recipe(broken_build, patch):
    """Each case breaks one cell's recipe; all are applied to one copy and judged by one K-build run (the
    cases damage different cells). The damaged cell fails for its own reason, named in its build log;
    every cell of the run that no case damages regenerates and is reported so (section 6, K-build; the
    single-item rule of section 9)."""
    tree, p, cases = broken_build
    cell, want = cases[patch]
    assert p.returncode != 0, f"K-build passed on {patch}"
    assert re.search(r"^verdict: FAIL$", p.stdout, re.M), p.stdout[-3000:]
    # the generator stopped on the damage itself, in the damaged cell's build, and said why
    log = tree / "build" / "kbuild" / "cells" / cell / "build.log"
    assert log.is_file(), f"no build log for {cell}"
    assert want in log.read_text().splitlines(), log.read_text()[-3000:]
    assert f"K-build {cell}: {cell}.gds: missing or empty" in p.stdout, p.stdout[-3000:]
    assert f"{cell}: views regenerated" not in p.stdout, p.stdout[-3000:]
    # every cell of the run that no case damaged: regenerated, not reported missing
    damaged_cells = {c for c, _ in cases.values()}
    judged = check_cells()
    assert cell in judged, f"{cell} is not among the cells K-build judges here ({judged})"
    for other in judged:
        if other not in damaged_cells:
            assert re.search(rf"^{other}: views regenerated$", p.stdout, re.M), (other, p.stdout[-3000:])
            assert f"K-build {other}:" not in p.stdout, (other, p.stdout[-3000:])


@pytest.mark.cells("abtgate__mux2i_1")
def test_k_build_fails_on_missing_recipe(damaged, tmp_path):
    from conftest import copy_tree
    tree = copy_tree(tmp_path / "t", with_build=False)
    (tree / "cells" / "mux2i_1" / "abtgate__mux2i_1.tcl").unlink()
    p = make("K-build", cwd=tree)
    assert p.returncode != 0
    assert "K-build abtgate__mux2i_1: abtgate__mux2i_1.gds: missing or empty" in p.stdout, p.stdout[-3000:]
    log = (tree / "build" / "reports" / "K-build.log").read_text()
    assert "No rule to make target 'cells/mux2i_1/abtgate__mux2i_1.tcl'" in log, log[-3000:]
    # the other cells of the run regenerate (make -k)
    for other in check_cells():
        if other != "abtgate__mux2i_1":
            assert re.search(rf"^{other}: views regenerated$", p.stdout, re.M), (other, p.stdout[-3000:])
