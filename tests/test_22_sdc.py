"""K-sdc: the block's SDC, derates, limits and corner-RC pairs against the specification's text
(abtgate specification, sections 3 and 8.2-8.5).

K-sdc reads the specification that the top Makefile finds (ABTGATE_SPEC: ../shared/specification.md beside
the repository top, or beside the checkout a clone was made from); a damaged copy of the tree (a new git
repository, no origin) gets a copy of it beside its top (tmp_path/shared), or none for the
missing-specification test.
Each planted difference changes one value just past the specification's; the rest must still match.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, TOP, copy_tree, make

SPEC = Path(os.environ.get("ABTGATE_SPEC") or TOP.parent / "shared" / "specification.md")
FAIL = CASES / "K-sdc" / "fail"


def run_ksdc(tree):
    p = make("K-sdc", cwd=tree)
    report = tree / "build" / "reports" / "K-sdc.txt"
    assert report.is_file(), "K-sdc wrote no report"
    return p, report.read_text()


def with_spec(tree, patch=None):
    shared = tree.parent / "shared"
    shared.mkdir(exist_ok=True)
    shutil.copy(SPEC, shared / "specification.md")
    if patch:
        p = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tree.parent,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        assert p.returncode == 0, p.stdout


def different(text):
    return [x for x in text.split("\n") if x.startswith("DIFFERENT")]


def test_k_sdc_passes_on_the_real_tree():
    assert SPEC.is_file(), f"the specification is missing at {SPEC}"
    p = make("K-sdc")
    text = (TOP / "build" / "reports" / "K-sdc.txt").read_text()
    assert p.returncode == 0, p.stdout[-3000:]
    assert "K-sdc: PASS" in text and not different(text)


def test_k_sdc_passes_on_the_same_constraints_written_another_way(damaged):
    tree = damaged(CASES / "K-sdc" / "pass" / "explicit_ports.patch", with_build=False)
    with_spec(tree)
    p, text = run_ksdc(tree)
    assert p.returncode == 0, text
    assert "K-sdc: PASS" in text


# patch -> number of report rows that must differ (an input delay is checked as max and min, the RC swap
# touches two corners); every other row must still be equal.
PLANTED = {
    "period_2.51.patch": 1, "period_2.49.patch": 1,
    "derate_late_1.06.patch": 1, "derate_early_0.94.patch": 1, "derate_on_nets_too.patch": 1,
    "input_delay_0.51.patch": 2, "input_delay_0.49.patch": 2, "input_delay_missing_s1.patch": 2,
    "output_delay_0.51.patch": 2, "input_transition_0.11.patch": 2,
    "load_0.0051.patch": 1, "load_0.0049.patch": 1,
    "max_transition_1.51.patch": 1, "max_fanout_11.patch": 1, "max_capacitance_set.patch": 1,
    "rc_swap_tt_ss.patch": 2,
}


def test_every_planted_sdc_case_is_listed():
    on_disk = {p.name for p in FAIL.glob("*.patch") if not p.name.startswith("spec_")}
    assert on_disk == set(PLANTED) | {"unknown_command.patch"}


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_k_sdc_fails_on_one_planted_difference(damaged, patch):
    tree = damaged(FAIL / patch, with_build=False)
    with_spec(tree)
    p, text = run_ksdc(tree)
    assert p.returncode != 0, text
    assert "K-sdc: FAIL" in text and "not read" not in text, text
    assert len(different(text)) == PLANTED[patch], text


def test_k_sdc_fails_on_a_line_it_does_not_read(damaged):
    tree = damaged(FAIL / "unknown_command.patch", with_build=False)
    with_spec(tree)
    p, text = run_ksdc(tree)
    assert p.returncode != 0
    assert re.search(r"K-sdc: FAIL \(not read: line \d+: command not read: set_clock_uncertainty", text), text


def test_k_sdc_fails_without_the_specification(tmp_path):
    tree = copy_tree(tmp_path / "tree", with_build=False)
    p, text = run_ksdc(tree)
    assert p.returncode != 0
    assert "specification missing" in text


def test_k_sdc_reads_the_expected_values_from_the_specification(tmp_path):
    tree = copy_tree(tmp_path / "tree", with_build=False)
    with_spec(tree, FAIL / "spec_period_2.4.patch")
    p, text = run_ksdc(tree)
    assert p.returncode != 0
    assert [x for x in different(text) if "8.2 clocks" in x] == different(text), text


def test_k_sdc_fails_on_a_specification_value_it_cannot_read(tmp_path):
    tree = copy_tree(tmp_path / "tree", with_build=False)
    with_spec(tree, FAIL / "spec_period_unreadable.patch")
    p, text = run_ksdc(tree)
    assert p.returncode != 0
    assert "period (ns) not read" in text, text


def test_k_sdc_fails_without_the_sdc(tmp_path):
    tree = copy_tree(tmp_path / "tree", with_build=False)
    with_spec(tree)
    (tree / "block" / "clksel_bank.sdc").unlink()
    p, text = run_ksdc(tree)
    assert p.returncode != 0
    assert "SDC missing" in text
