"""The order of the checks (specification, section 6): `make check` runs the steps of the top Makefile
(STEP<n>_CELLS, STEP<n>_TESTS, ARRAYS_STEP) through signoff/steps.sh. Step 1: the central cells mux2i_1
and mux2_1 and the routed block; step 2: sequential cells with their Liberty arcs, none in this library,
and the run says so; step 3: the other cells and the abutment arrays of all cells. Each step's pytest
process is given CHECK_CELLS (the step's cells, which its checks judge), ABT_STEP and CHECK_ARRAYS, and
tests/conftest.py keeps the step's tests. A step with a miss stops the run there; the list of unmet
figures (section 10) and the closing count over the steps that ran are printed on every run.

The selection is read from the real collection (`pytest --collect-only` with ABT_STEP=1 and 3, against a
plain collection); the driver is tried on a copy of the tree with fake test files in the steps' places
(tests that pass or fail on purpose); the steps' real test files are not run here.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import TOP, copy_tree, make, make_var

CENTRAL = ["abtgate__mux2i_1", "abtgate__mux2_1"]
BLOCK_TESTS = ["tests/test_20_block.py", "tests/test_21_sta.py", "tests/test_22_sdc.py"]
STEP2_SAYS = "step 2, sequential cells with their Liberty arcs: no members in this library (specification, section 6)"
TALLY = [sys.executable, str(TOP / "signoff" / "tally.py")]


def steps():
    return {k: make_var(k).split() for k in ("STEP1_CELLS", "STEP2_CELLS", "STEP3_CELLS",
                                            "STEP1_TESTS", "STEP3_TESTS", "CELLS", "ARRAYS_STEP")}


def test_central_cells_and_block_in_step_1():
    s = steps()
    assert s["STEP1_CELLS"] == CENTRAL
    assert all(t in s["STEP1_TESTS"] for t in BLOCK_TESTS), s["STEP1_TESTS"]


def test_step_2_is_empty():
    assert steps()["STEP2_CELLS"] == []


def test_every_cell_in_one_step():
    s = steps()
    listed = s["STEP1_CELLS"] + s["STEP2_CELLS"] + s["STEP3_CELLS"]
    assert sorted(listed) == sorted(set(listed)), "a cell listed in two steps"
    assert set(s["CELLS"]) <= set(listed), f"not in any step: {set(s['CELLS']) - set(listed)}"
    assert set(listed) <= set(s["CELLS"]), f"not a cell of CELLS: {set(listed) - set(s['CELLS'])}"


def test_every_test_file_in_each_step():
    """each step's pytest process is given every test file; tests/conftest.py keeps the step's tests"""
    s = steps()
    files = sorted(str(p.relative_to(TOP)) for p in (TOP / "tests").glob("test_*.py"))
    assert sorted(s["STEP1_TESTS"]) == files and sorted(s["STEP3_TESTS"]) == files
    assert s["ARRAYS_STEP"] == ["3"]
    assert make_var("BLOCK_TESTS").split() == BLOCK_TESTS and make_var("BLOCK_STEP") == "1"


def collect(step=None, files=("tests",), cwd=TOP):
    """(exit status, item ids, output) of `pytest --collect-only`, as step <step> of `make check` collects
    (ABT_STEP and CHECK_CELLS set), or plainly"""
    env = {k: v for k, v in os.environ.items() if k not in ("ABT_STEP", "CHECK_CELLS", "CHECK_ARRAYS")}
    if step is not None:
        env.update(ABT_STEP=str(step), CHECK_CELLS=make_var(f"STEP{step}_CELLS", cwd=cwd))
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "--collect-only", "-q", *files],
                       cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, [ln for ln in p.stdout.splitlines() if "::" in ln], p.stdout


def names(item, cells):
    """the cells of cells that an item id names by short or full name"""
    return {c for c in cells if re.search(rf"(?<![A-Za-z0-9]){c[len('abtgate__'):]}(?![0-9A-Za-z])",
                                          item.split("::", 1)[1])}


@pytest.fixture(scope="module")
def selections():
    out = {}
    for step in (None, 1, 3):
        rc, ids, text = collect(step)
        assert rc == 0 and ids, text[-3000:]
        assert len(ids) == len(set(ids)), "an item collected twice"
        out[step] = ids
    return out


def test_steps_together_run_every_test(selections):
    """every collected item is kept by at least one step; no step keeps an item outside the collection"""
    whole, one, three = set(selections[None]), set(selections[1]), set(selections[3])
    assert one | three == whole, f"in no step: {sorted(whole - one - three)[:20]}"
    assert one <= whole and three <= whole


def test_no_later_cell_in_step_1_and_no_central_cell_in_step_3(selections):
    s = steps()
    # the routed block's tests judge the block (step 1), whatever row cells their cases name
    later = [i for i in selections[1] if names(i, s["STEP3_CELLS"]) and i.split("::")[0] not in BLOCK_TESTS]
    assert not later, later[:20]
    assert not [i for i in selections[3] if names(i, s["STEP1_CELLS"])], \
        [i for i in selections[3] if names(i, s["STEP1_CELLS"])][:20]
    # each step has items naming its own cells, and the block's tests run in step 1 alone
    assert [i for i in selections[1] if names(i, s["STEP1_CELLS"])]
    assert [i for i in selections[3] if names(i, s["STEP3_CELLS"])]
    for t in BLOCK_TESTS:
        assert [i for i in selections[1] if i.startswith(t + "::")], t
        assert not [i for i in selections[3] if i.startswith(t + "::")], t


def test_real_build_checks_run_in_each_step(selections):
    """the checks of the real build that judge every cell run in step 1 and in step 3 (on each step's cells)"""
    for i in ("tests/test_00_build.py::test_k_build_passes", "tests/test_15_lvs.py::test_k_lvs_real_build",
              "tests/test_10_drc.py::test_k_drc_klayout_passes", "tests/test_40_lib.py::test_klib_real_build",
              "tests/test_30_sim.py::test_ksim_real_build_passes", "tests/test_51_arc.py::test_karc_real_build_passes"):
        assert i in selections[1] and i in selections[3], i
    # the abutment arrays' tests run in the arrays' step alone
    i = "tests/test_10_drc.py::test_k_drc_magic_fails_on_truncated_placement"
    assert i in selections[3] and i not in selections[1]


# ------------------------------------------------------------------ the selection's refusals, on a copy
@pytest.fixture(scope="module")
def rules_tree(tmp_path_factory):
    return copy_tree(tmp_path_factory.mktemp("rules") / "tree", with_build=False)


def test_item_naming_cells_of_two_steps_fails_collection(rules_tree):
    (rules_tree / "tests" / "test_zz_fake.py").write_text(
        'def test_mux2i_1_beside_buf_1():\n    """deliberate fake test of the step selection: names cells of two steps"""\n')
    try:
        for step in (1, 3):
            rc, _, text = collect(step, ("tests/test_zz_fake.py",), cwd=rules_tree)
            assert rc != 0 and "names cells of steps [1, 3]" in text, text[-3000:]
    finally:
        (rules_tree / "tests" / "test_zz_fake.py").unlink()


def test_step_with_other_cells_fails_collection(rules_tree):
    env = dict(os.environ, ABT_STEP="1", CHECK_CELLS="abtgate__buf_1")
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "--collect-only", "-q",
                        "tests/test_02_select_page.py"], cwd=rules_tree, env=env, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    assert p.returncode != 0 and "not the step's cells" in p.stdout, p.stdout[-3000:]
    env["ABT_STEP"] = "2"
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "--collect-only", "-q",
                        "tests/test_02_select_page.py"], cwd=rules_tree, env=env, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    assert p.returncode != 0 and "not a step of the top Makefile with cells" in p.stdout, p.stdout[-3000:]


def test_marked_unknown_cell_fails_collection(rules_tree):
    (rules_tree / "tests" / "test_zz_fake.py").write_text(
        'import pytest\n\n\n@pytest.mark.cells("abtgate__nokit_1")\ndef test_marked():\n'
        '    """deliberate fake test of the step selection: marked with no cell of CELLS"""\n')
    try:
        rc, _, text = collect(1, ("tests/test_zz_fake.py",), cwd=rules_tree)
        assert rc != 0 and "marked cells(abtgate__nokit_1), not a cell of CELLS" in text, text[-3000:]
    finally:
        (rules_tree / "tests" / "test_zz_fake.py").unlink()


# ------------------------------------------------------------------ the driver, on a copy with fake tests
# each fake test is marked each_step, so that tests/conftest.py keeps it in whichever step lists its file
EACH = "import pytest\n\npytestmark = pytest.mark.each_step\n\n\n"
PASS = EACH + 'def test_passes():\n    """deliberate fake test of the step driver: passes"""\n'
FAIL = EACH + 'def test_fails():\n    """deliberate fake test of the step driver: fails"""\n    assert False\n'
MARK = (EACH + 'from pathlib import Path\n\n\ndef test_step_3_ran():\n    """deliberate fake test of the step driver:'
        ' leaves a mark that step 3 ran"""\n    Path(__file__).with_suffix(".ran").write_text("ran\\n")\n')
ENV = (EACH + 'import os\nfrom pathlib import Path\n\n\ndef test_env():\n    """deliberate fake test of the step driver:'
       ' writes the step\'s variables"""\n    with open(Path(__file__).with_suffix(".env"), "a") as f:\n'
       '        f.write(" ".join(os.environ.get(k, "-") for k in ("ABT_STEP", "CHECK_ARRAYS")) + ": "'
       ' + os.environ.get("CHECK_CELLS", "-") + "\\n")\n')


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    t = copy_tree(tmp_path_factory.mktemp("order") / "tree", with_build=False)
    for name, text in (("fake_pass.py", PASS), ("fake_fail.py", FAIL), ("fake_step3.py", MARK), ("fake_env.py", ENV)):
        (t / "tests" / name).write_text(text)
    return t


def run(tree, step1, step3="tests/fake_step3.py", *extra):
    (tree / "tests" / "fake_step3.ran").unlink(missing_ok=True)
    # the copy lies outside the checkout, so it is given the specification the real tree reads
    p = make(["check", f"STEP1_TESTS={step1}", f"STEP3_TESTS={step3}", f"ABTGATE_SPEC={make_var('ABTGATE_SPEC')}",
              *extra], cwd=tree)
    return p, p.stdout, (tree / "tests" / "fake_step3.ran").exists()


def tally_line(out):
    m = re.findall(r"^tests: \d+ passed, \d+ failed.*$", out, re.M)
    assert len(m) == 1, out[-3000:]
    return m[0]


def test_driver_all_steps_pass(tree):
    p, out, ran3 = run(tree, "tests/fake_pass.py")
    assert p.returncode == 0, out[-3000:]
    lines = out.splitlines()
    i1 = next(i for i, ln in enumerate(lines) if ln.startswith("step 1, the central cells (mux2i_1 mux2_1)"))
    i2 = lines.index(STEP2_SAYS)
    i3 = next(i for i, ln in enumerate(lines) if ln.startswith("step 3, the other cells (buf_1 "))
    assert i1 < i2 < i3
    assert ran3 and "not run" not in out
    assert "The list of unmet figures" in out
    assert tally_line(out) == "tests: 2 passed, 0 failed"
    assert (tree / "build" / "reports" / "tally.txt").read_text() == "tests: 2 passed, 0 failed\n"


def test_driver_gives_each_step_its_cells(tree):
    """each step's pytest process is given ABT_STEP, CHECK_ARRAYS (yes in ARRAYS_STEP alone) and the
    step's cells as CHECK_CELLS"""
    (tree / "tests" / "fake_env.env").unlink(missing_ok=True)
    p, out, _ = run(tree, "tests/fake_env.py", "tests/fake_env.py")
    assert p.returncode == 0, out[-3000:]
    s = steps()
    assert (tree / "tests" / "fake_env.env").read_text().splitlines() == [
        f"1 no: {' '.join(s['STEP1_CELLS'])}", f"3 yes: {' '.join(s['STEP3_CELLS'])}"]
    assert re.search(r"^step 1: CHECK_CELLS=mux2i_1 mux2_1 CHECK_ARRAYS=no$", out, re.M), out[-3000:]
    assert re.search(r"^step 3: CHECK_CELLS=buf_1 .* CHECK_ARRAYS=yes$", out, re.M), out[-3000:]


def test_driver_step_1_miss_stops_the_run(tree):
    p, out, ran3 = run(tree, "tests/fake_fail.py")
    assert p.returncode != 0
    assert not ran3, "step 3 ran after a miss in step 1"
    assert not (tree / "build" / "reports" / "pytest-step3.xml").exists()
    assert re.search(r"^step 1, the central cells .*: FAILED \(pytest exit status 1\)$", out, re.M), out[-3000:]
    assert re.search(r"^not run: step 2, sequential cells with their Liberty arcs, and step 3, the other cells "
                     r"\(.*\) and the abutment arrays of all cells, because step 1 failed \(specification, section 6: "
                     r"more cells after these pass\)$", out, re.M), out[-3000:]
    assert STEP2_SAYS not in out and not re.search(r"^step 3, ", out, re.M)
    # printed on every run: the list of unmet figures and the count of the steps that ran
    assert "The list of unmet figures" in out
    assert tally_line(out) == "tests: 0 passed, 1 failed"


def test_driver_step_1_that_runs_no_test_stops_the_run(tree):
    (tree / "tests" / "fake_empty.py").write_text('"""deliberate fake test file of the step driver: no test"""\n')
    p, out, ran3 = run(tree, "tests/fake_empty.py")
    assert p.returncode != 0 and not ran3
    assert re.search(r"^step 1, .*: FAILED \(pytest exit status 5\)$", out, re.M), out[-3000:]


def test_driver_step_with_no_test_file_fails(tree):
    p, out, ran3 = run(tree, "tests/fake_pass.py", " ")
    assert p.returncode != 0 and not ran3
    assert re.search(r"^step 3, .*: FAILED \(no test file listed\)$", out, re.M), out[-3000:]
    # no report from step 3: the count holds step 1 alone
    assert tally_line(out) == "tests: 1 passed, 0 failed"


def test_driver_step_1_with_no_test_file_fails(tree):
    p, out, ran3 = run(tree, " ")
    assert p.returncode != 0 and not ran3
    assert re.search(r"^step 1, .*: FAILED \(no test file listed\)$", out, re.M), out[-3000:]
    assert "The list of unmet figures" in out
    assert "tally: no step ran a test, nothing to count" in out and not re.search(r"^tests: ", out, re.M)


def test_driver_step_3_miss_fails_the_run(tree):
    p, out, _ = run(tree, "tests/fake_pass.py", "tests/fake_fail.py")
    assert p.returncode != 0
    assert STEP2_SAYS in out
    assert re.search(r"^step 3, the other cells .*: FAILED \(pytest exit status 1\)$", out, re.M), out[-3000:]
    assert tally_line(out) == "tests: 1 passed, 1 failed"


def test_driver_step_2_with_a_member_fails(tree):
    p, out, ran3 = run(tree, "tests/fake_pass.py", "tests/fake_step3.py", "STEP2_CELLS=abtgate__dfxtp_1")
    assert p.returncode != 0 and not ran3
    assert "step 2, sequential cells with their Liberty arcs: dfxtp_1 listed, but no check" in out
    assert re.search(r"^not run: step 3, .* because step 2 failed", out, re.M), out[-3000:]
    assert tally_line(out) == "tests: 1 passed, 0 failed"


# ------------------------------------------------------------------ the closing count over the steps' reports
def suite(tests, failures=0, errors=0, skipped=0):
    return (f'<testsuites><testsuite tests="{tests}" failures="{failures}" errors="{errors}" '
            f'skipped="{skipped}"/></testsuites>')


@pytest.mark.parametrize("order", [1, -1])
def test_tally_adds_the_steps(tmp_path, order):
    a, b = tmp_path / "a.xml", tmp_path / "b.xml"
    a.write_text(suite(5, failures=1, skipped=1))
    b.write_text(suite(3, errors=2))
    p = subprocess.run(TALLY + [str(x) for x in [a, b][::order]] + [str(tmp_path / "t.txt")],
                       capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == "tests: 4 passed, 3 failed, 1 skipped", p.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_tally_fails_when_one_step_report_is_garbled_or_missing(tmp_path, order):
    good, bad = tmp_path / "good.xml", tmp_path / "bad.xml"
    good.write_text(suite(2))
    bad.write_text("<testsuites><testsuite")
    for other in (bad, tmp_path / "none.xml"):
        p = subprocess.run(TALLY + [str(x) for x in [good, other][::order]] + [str(tmp_path / "t.txt")],
                           capture_output=True, text=True)
        assert p.returncode == 1 and "cannot read" in p.stdout and not (tmp_path / "t.txt").exists()
