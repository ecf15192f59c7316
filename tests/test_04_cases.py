"""An empty or missing case set fails, never skips (the project's check rules; issue 8, item 3).

A parametrised test over the files of a case folder would become a pytest skip if the folder were empty:
tests/conftest.py's case_names(), case_paths() and nonempty() give one failing parameter instead. Each case
set of the suite is emptied in a copy of the tree and collected (no check runs): the failing parameter must
be there, named after the set; and a test given that parameter fails when it runs."""
import os
import shutil
import subprocess
import sys

import pytest

from conftest import copy_tree

# (case folder, test file, the id the failing parameter gets)
SETS = [
    ("K-build/fail", "tests/test_00_build.py", "no-case-K-build-fail"),
    ("P-space/fail", "tests/test_10_drc.py", "no-case-P-space-fail"),
    ("K-lefpin/fail", "tests/test_12_lef.py", "no-case-K-lefpin-fail"),
    ("K-lefpin/pass", "tests/test_12_lef.py", "no-case-K-lefpin-pass"),
    ("P-wl/pass", "tests/test_15_lvs.py", "no-case-P-wl-pass"),
    ("P-wl/fail", "tests/test_15_lvs.py", "no-case-P-wl-fail"),
    ("P-contact/fail", "tests/test_15_lvs.py", "no-case-P-contact-fail"),
    ("P-contact/fail", "tests/test_17_faults.py", "no-case-P-contact-fail"),
    ("P-inputs/fail", "tests/test_17_faults.py", "no-case-P-inputs-fail"),
    ("P-inner/fail", "tests/test_17_faults.py", "no-case-P-inner-fail"),
    ("K-lib/fail", "tests/test_40_lib.py", "no-case-K-lib-fail"),
    ("K-lib/pass", "tests/test_40_lib.py", "no-case-K-lib-pass"),
    ("K-verilog/fail", "tests/test_41_verilog.py", "no-case-K-verilog-fail"),
    ("K-scap/fail", "tests/test_50_scap.py", "no-case-K-scap-fail"),
    ("K-scap/pass", "tests/test_50_scap.py", "no-case-K-scap-pass"),
    ("K-arc/fail", "tests/test_51_arc.py", "no-case-K-arc-fail"),
    ("K-arc/pass", "tests/test_51_arc.py", "no-case-K-arc-pass"),
    ("K-entries/fail", "tests/test_52_entries.py", "no-case-K-entries-fail"),
    ("K-entries/pass", "tests/test_52_entries.py", "no-case-K-entries-pass"),
    ("K-sdc/fail", "tests/test_22_sdc.py", "no-case-K-sdc-fail"),
]


def _pytest(tree, *args):
    env = {k: v for k, v in os.environ.items() if k not in ("ABT_STEP", "CHECK_CELLS", "CHECK_ARRAYS")}
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", *args], cwd=tree, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def bare_tree(tmp_path_factory):
    """A copy of the tree without build/ (nothing here runs a check)."""
    return copy_tree(tmp_path_factory.mktemp("cases") / "tree", with_build=False)


@pytest.mark.parametrize("folder,test_file,pid", SETS, ids=[s[0] for s in SETS])
def test_emptied_case_set_is_collected_as_a_failing_parameter(bare_tree, folder, test_file, pid):
    d = bare_tree / "tests" / "cases" / folder
    assert d.is_dir() and any(d.iterdir()), f"tests/cases/{folder} is empty in the tree itself"
    saved = bare_tree / "saved"
    shutil.move(str(d), str(saved))
    d.mkdir()
    try:
        p = _pytest(bare_tree, "--collect-only", "-q", test_file)
    finally:
        shutil.rmtree(d)
        shutil.move(str(saved), str(d))
    assert p.returncode == 0, p.stdout[-3000:]
    assert f"[{pid}]" in p.stdout, p.stdout[-3000:]


def test_a_test_given_the_empty_set_fails(bare_tree):
    t = bare_tree / "tests" / "test_zz_empty_set.py"
    t.write_text("import pytest\nfrom conftest import case_names\n\n\n"
                 "@pytest.mark.parametrize('case', case_names('nokit-empty', '*.json'))\n"
                 "def test_case(case):\n    pass\n")
    try:
        p = _pytest(bare_tree, "-q", str(t.relative_to(bare_tree)))
    finally:
        t.unlink()
    # the autouse fixture fails it: pytest counts that as an error, and signoff/tally.py counts errors as failed
    assert p.returncode == 1, p.stdout[-3000:]
    assert ("1 error" in p.stdout or "1 failed" in p.stdout) and "MISSING CASES: no file *.json in tests/cases/nokit-empty" in p.stdout, \
        p.stdout[-3000:]
    assert "skipped" not in p.stdout
