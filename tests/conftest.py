"""Shared helpers for the abtgate checks and their planted faults.

Every check is a make target (docs/interfaces.md). A test runs the target on the real tree, or on a copy
damaged by a patch from tests/cases/; a check that cannot run fails (the specification, section 6).
"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

TOP = Path(__file__).resolve().parent.parent
CASES = TOP / "tests" / "cases"


def make(target, cwd=TOP, env=None, check=False):
    """Run `make target` in cwd; return the CompletedProcess (stdout and stderr joined)."""
    e = dict(os.environ)
    e.update(env or {})
    e.pop("MAKEFLAGS", None)
    e.pop("MAKELEVEL", None)
    p = subprocess.run(["make", "--no-print-directory", *([target] if isinstance(target, str) else target)],
                       cwd=cwd, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if check and p.returncode != 0:
        raise AssertionError(f"make {target} failed in {cwd}:\n{p.stdout[-4000:]}")
    return p


def make_var(name, cwd=TOP):
    """The value of a variable of the top Makefile (e.g. CELLS) as make expands it in cwd."""
    p = make(["-s", f"--eval=abtgate-print-var: ; @echo '{name}=$({name})'", "abtgate-print-var"], cwd=cwd)
    m = [ln for ln in p.stdout.splitlines() if ln.startswith(f"{name}=")]
    assert p.returncode == 0 and len(m) == 1, f"make printed no {name}:\n{p.stdout[-2000:]}"
    return m[0][len(name) + 1:]


def copy_tree(dest, with_build=True):
    """Copy the working tree (tracked and untracked, not ignored files) to dest; optionally the built views."""
    dest = Path(dest)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=TOP,
                           stdout=subprocess.PIPE, text=True, check=True).stdout.split("\n")
    for f in files:
        if not f or not (TOP / f).exists():
            continue
        (dest / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(TOP / f, dest / f)
    if with_build and (TOP / "build").is_dir():
        shutil.copytree(TOP / "build", dest / "build", symlinks=True,
                        ignore=shutil.ignore_patterns("run", "block"))
    subprocess.run(["git", "init", "-q"], cwd=dest, check=True)
    return dest


def apply_patch(tree, patch):
    """Apply a planted-fault patch (tests/cases/...) to a copied tree; the patch must apply."""
    p = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=tree,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, f"patch {patch} did not apply:\n{p.stdout}"


@pytest.fixture
def damaged(tmp_path):
    """damaged(patch) -> a copy of the tree with the patch applied."""
    def _make(patch, with_build=True):
        tree = copy_tree(tmp_path / "tree", with_build=with_build)
        apply_patch(tree, CASES / patch if not Path(patch).is_absolute() else patch)
        return tree
    return _make


@pytest.fixture(scope="module")
def built_views():
    """Tests that copy build/ into a damaged tree bring it up to date first, so that make in the copy
    rebuilds nothing (a removed input stays removed)."""
    make("cells", check=True)


def case_tree(damaged, tmp_path, case):
    """A copy of the tree damaged by an edit description of tests/cases/ (signoff/bench/caseedit.py
    turns it into a patch against the current tree)."""
    import sys
    sys.path.insert(0, str(TOP / "signoff" / "bench"))
    import caseedit
    patch = caseedit.make_patch(CASES / case, TOP, tmp_path / (Path(case).stem + ".patch"))
    return damaged(patch)


@pytest.fixture
def built_copy(tmp_path):
    """A copy of the tree with its cells built (make cells), ready to be damaged by a test."""
    t = copy_tree(tmp_path / "tree")
    p = make("cells", cwd=t)
    assert p.returncode == 0, p.stdout[-3000:]
    return t
