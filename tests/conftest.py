"""Shared helpers for the abtgate checks and their planted faults.

Every check is a make target (docs/interfaces.md). A test runs the target on the real tree, or on a copy
damaged by a patch from tests/cases/; a check that cannot run fails (the specification, section 6).
"""
import os
import re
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


def cell_lists(tree=TOP):
    """(CELLS, LOGIC_CELLS) of a tree as make's database holds them (signoff/lvs/readers.py)."""
    import sys
    sys.path.insert(0, str(TOP / "signoff" / "lvs"))
    import readers
    v = readers.make_database(tree)[0]
    for k in ("CELLS", "LOGIC_CELLS"):
        assert k in v, f"{k} not in make's database"
    return v["CELLS"].split(), v["LOGIC_CELLS"].split()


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


MISSING = "MISSING CASES: "


def case_names(sub, pattern="*", exclude=()):
    """The sorted names of the case files of tests/cases/<sub> matching pattern (less `exclude`), for a
    parametrised test. An empty or missing set is never an empty parametrisation (pytest would skip the test):
    it gives one parameter that fails the test (_no_missing_case_set)."""
    d = CASES / sub
    names = sorted(p.name for p in d.glob(pattern) if p.name not in exclude) if d.is_dir() else []
    return names or [pytest.param(f"{MISSING}no file {pattern} in tests/cases/{sub}",
                                  id=f"no-case-{sub.replace('/', '-')}")]


def nonempty(items, what):
    """items, or the one failing parameter of an empty case set (what: the set, e.g. 'K-lvs/fail nets')."""
    items = list(items)
    return items or [pytest.param(f"{MISSING}no case in {what}", id=f"no-case-{re.sub(r'[^A-Za-z0-9]+', '-', what)}")]


def case_paths(sub, pattern="*", exclude=()):
    """case_names() as paths (the failing parameter stays a string)."""
    return [CASES / sub / n if isinstance(n, str) else n for n in case_names(sub, pattern, exclude)]


@pytest.fixture(autouse=True)
def _no_missing_case_set(request):
    """A test given the parameter of an empty case set (case_names) fails, naming the set."""
    params = getattr(getattr(request.node, "callspec", None), "params", {})
    for v in params.values():
        if isinstance(v, str) and v.startswith(MISSING):
            pytest.fail(v)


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


# ---------------------------------------------------------------------------- the steps of `make check`
# The order of the run (specification, section 6; the top Makefile, signoff/steps.sh). Each step runs the
# whole suite with ABT_STEP=<n> and CHECK_CELLS=<the step's cells>; this hook keeps the step's items and
# deselects the others (never skips them):
#   (0) an item of a test file of BLOCK_TESTS (the routed block) runs in BLOCK_STEP (step 1);
#   (a) an item that names a cell runs in that cell's step: its id (test name and parameters) names the
#       cell's short name (mux2i_1) or full name (abtgate__mux2i_1); a parameter that is a case file of
#       tests/cases/ (a path, or a file name found there) names the cell's full name in its text; or the
#       item is marked `cells(...)` with it. An item naming cells of two steps fails collection.
#   (b) an item marked `each_step` (a check on the real build that judges every cell) runs in every step
#       that has cells, judging that step's cells (CHECK_CELLS);
#   (c) an item marked `arrays` (it needs the abutment arrays of all cells) runs in the step ARRAYS_STEP;
#   (d) every other item runs in step 1.
# Without ABT_STEP every item runs (a plain `pytest`), and CHECK_CELLS defaults to every cell.
STEPS = (1, 2, 3)


def pytest_configure(config):
    config.addinivalue_line("markers", "each_step: a real-build check judging every cell: run in every step, "
                                       "on the step's cells (CHECK_CELLS)")
    config.addinivalue_line("markers", "cells(*names): the cells the test judges; it runs in their step")
    config.addinivalue_line("markers", "arrays: needs the abutment arrays of all cells; runs in ARRAYS_STEP")


def short(cell):
    return cell[len("abtgate__"):] if cell.startswith("abtgate__") else cell


def names_cells(text, cells):
    """the cells of cells whose short or full name the text names (not as part of a longer name)"""
    return {c for c in cells if re.search(rf"(?<![A-Za-z0-9]){re.escape(short(c))}(?![0-9A-Za-z])", text)}


def check_cells():
    """the cells the checks judge in this run: CHECK_CELLS as make expands it (a step's cells, or CELLS)"""
    return make_var("CHECK_CELLS").split()


def check_arrays():
    """whether the DRC checks judge the abutment arrays in this run (CHECK_ARRAYS, yes or no)"""
    v = make_var("CHECK_ARRAYS").strip()
    assert v in ("yes", "no"), f"CHECK_ARRAYS is {v!r}"
    return v == "yes"


def _case_files(value):
    """the case files of tests/cases/ that a test parameter names: a path under it, or a file name found there"""
    if isinstance(value, Path):
        return [value] if value.is_file() and CASES in value.resolve().parents else []
    if isinstance(value, str) and value and "/" not in value and re.search(r"\.(json|patch|tcl)$", value):
        return sorted(CASES.rglob(value))
    return []


def item_cells(item, cells):
    """the cells an item names (rule (a) above)"""
    found = names_cells(item.nodeid.split("::", 1)[-1], cells)
    params = getattr(getattr(item, "callspec", None), "params", {})
    for v in params.values():
        for f in _case_files(v):
            text = f.read_text(errors="replace")
            found |= {c for c in cells if re.search(rf"{re.escape(c)}(?![0-9A-Za-z])", text)}
    for m in item.iter_markers("cells"):
        for a in m.args:
            full = a if a.startswith("abtgate__") else f"abtgate__{a}"
            if full not in cells:
                raise pytest.UsageError(f"{item.nodeid}: marked cells({a}), not a cell of CELLS")
            found.add(full)
    return found


def item_steps(item, step_cells, arrays_step, block=((), 1)):
    """the steps an item runs in (rules (0) and (a) to (d) above)"""
    if item.nodeid.split("::", 1)[0] in block[0]:
        return {block[1]}
    cells = [c for n in STEPS for c in step_cells[n]]
    named = item_cells(item, cells)
    each = item.get_closest_marker("each_step") is not None
    arrays = item.get_closest_marker("arrays") is not None
    if named:
        steps = {n for n in STEPS if set(step_cells[n]) & named}
        if len(steps) > 1:
            raise pytest.UsageError(f"{item.nodeid} names cells of steps {sorted(steps)}: "
                                    f"{' '.join(sorted(short(c) for c in named))}")
        if each or arrays:
            raise pytest.UsageError(f"{item.nodeid} names cells ({' '.join(sorted(named))}) and is marked "
                                    f"{'each_step' if each else 'arrays'}")
        return steps
    if each and arrays:
        raise pytest.UsageError(f"{item.nodeid} is marked both each_step and arrays")
    if each:
        return {n for n in STEPS if step_cells[n]}
    if arrays:
        return {arrays_step}
    return {1}


def step_plan():
    """({step: its cells}, ARRAYS_STEP, (BLOCK_TESTS, BLOCK_STEP)) from the top Makefile"""
    step_cells = {n: make_var(f"STEP{n}_CELLS").split() for n in STEPS}
    arrays_step = int(make_var("ARRAYS_STEP"))
    block = (tuple(make_var("BLOCK_TESTS").split()), int(make_var("BLOCK_STEP")))
    return step_cells, arrays_step, block


def pytest_collection_modifyitems(config, items):
    step = os.environ.get("ABT_STEP")
    if not step:
        return
    step_cells, arrays_step, block = step_plan()
    if not step.isdigit() or int(step) not in STEPS or not step_cells[int(step)]:
        raise pytest.UsageError(f"ABT_STEP={step}: not a step of the top Makefile with cells")
    want = " ".join(step_cells[int(step)])
    if " ".join(os.environ.get("CHECK_CELLS", "").split()) != want:
        raise pytest.UsageError(f"ABT_STEP={step} is given with CHECK_CELLS={os.environ.get('CHECK_CELLS')!r}, "
                                f"not the step's cells {want!r}")
    keep, drop = [], []
    for item in items:
        (keep if int(step) in item_steps(item, step_cells, arrays_step, block) else drop).append(item)
    if drop:
        config.hook.pytest_deselected(items=drop)
    items[:] = keep
