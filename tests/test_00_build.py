"""K-build (abtgate specification, section 6): every cell rebuilt from source.

The failing cases: a recipe broken by a patch of tests/cases/K-build/fail/ (each patch names, on its
line `Expected in the build log:`, the generator's message that must stop the build of buf_1), and a
recipe removed from a copy of the tree."""
import re

import pytest

from conftest import CASES, case_names, make

EXPECT = "Expected in the build log: "


@pytest.mark.each_step
def test_k_build_passes():
    p = make("K-build")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "verdict: pass" in p.stdout


@pytest.mark.parametrize("patch", case_names("K-build/fail", "*.patch"))
def test_k_build_fails_on_broken_recipe(damaged, patch):
    head = (CASES / "K-build" / "fail" / patch).read_text().split("\n--- ", 1)[0]
    want = [ln[len(EXPECT):] for ln in head.splitlines() if ln.startswith(EXPECT)]
    assert len(want) == 1, f"{patch} names no expected message"
    tree = damaged(f"K-build/fail/{patch}", with_build=False)
    p = make("K-build", cwd=tree)
    assert p.returncode != 0, f"K-build passed on {patch}"
    assert re.search(r"^verdict: FAIL$", p.stdout, re.M), p.stdout[-3000:]
    # the generator stopped on the damage itself, in buf_1's build, and said why
    log = tree / "build" / "kbuild" / "cells" / "abtgate__buf_1" / "build.log"
    assert log.is_file(), "no build log for abtgate__buf_1"
    assert want[0] in log.read_text().splitlines(), log.read_text()[-3000:]
    assert "K-build abtgate__buf_1: abtgate__buf_1.gds: missing or empty" in p.stdout, p.stdout[-3000:]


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
