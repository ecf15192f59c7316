"""K-build (abtgate specification, section 6): every cell rebuilt from source."""
import pytest

from conftest import CASES, make


def test_k_build_passes():
    p = make("K-build")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "verdict: pass" in p.stdout


@pytest.mark.parametrize("patch", sorted(p.name for p in (CASES / "K-build" / "fail").glob("*.patch")))
def test_k_build_fails_on_broken_recipe(damaged, patch):
    tree = damaged(f"K-build/fail/{patch}", with_build=False)
    p = make("K-build", cwd=tree)
    assert p.returncode != 0, f"K-build passed on {patch}"


def test_k_build_fails_on_missing_recipe(damaged, tmp_path):
    from conftest import copy_tree
    tree = copy_tree(tmp_path / "t", with_build=False)
    (tree / "cells" / "mux2i_1" / "abtgate__mux2i_1.tcl").unlink()
    p = make("K-build", cwd=tree)
    assert p.returncode != 0
