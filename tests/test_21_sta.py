"""K-sta: OpenSTA times the routed block at every corner with the committed Liberty, the corner's SPEF
and the block's SDC (abtgate specification, sections 6 and 8): no read error or warning, timing met,
no max transition, capacitance or fanout violation.
"""
import re

from conftest import CASES, TOP, copy_tree, make
from test_20_block import report, with_block

FAIL = CASES / "K-sta" / "fail"


def corner_verdicts(text):
    return dict((c, v) for v, c in re.findall(r"^(PASS|FAIL) corner (\w+)$", text, flags=re.M))


def test_k_sta_passes_on_the_real_build():
    p = make("K-sta")
    text = report(TOP / "build" / "reports", "K-sta")
    assert p.returncode == 0, p.stdout[-4000:]
    assert corner_verdicts(text) == {"tt": "PASS", "ss": "PASS"}, text
    for c in ("tt", "ss"):
        assert re.search(r"worst setup slack [0-9.]+ ns", text)


def test_k_sta_fails_when_only_ss_misses_timing(damaged):
    """A copy of the SDC with a period short enough that the ss corner misses setup while tt meets it."""
    tree = damaged(FAIL / "tight_period.patch")
    reports = with_block(tree)
    p = make("K-sta", cwd=tree)
    text = report(reports, "K-sta")
    assert p.returncode != 0, text
    assert corner_verdicts(text) == {"tt": "PASS", "ss": "FAIL"}, text
    assert "setup slack" in text and "< 0" in text


def test_k_sta_fails_on_a_wrong_liberty_path(damaged):
    tree = damaged(FAIL / "liberty_path_ss.patch")
    reports = with_block(tree)
    p = make("K-sta", cwd=tree)
    assert p.returncode != 0
    assert "K-sta: FAIL" in report(reports, "K-sta")


def test_k_sta_fails_on_a_liberty_read_warning(tmp_path):
    """The ss Liberty garbled in a copy: one table row gets a sixth value, which OpenSTA reads with a
    warning; the warning alone must fail the check."""
    tree = copy_tree(tmp_path / "tree")
    reports = with_block(tree)
    lib = tree / "lib" / "abtgate__ss_100C_1v60.lib"
    text = lib.read_text()
    garbled, n = re.subn(r'(values\s*\(\s*"[^"]*)"', r'\1, 9.9"', text, count=1)
    assert n == 1, "no table row found in the ss Liberty"
    lib.write_text(garbled)
    p = make("K-sta", cwd=tree)
    out = report(reports, "K-sta")
    assert p.returncode != 0, out
    assert corner_verdicts(out).get("ss") == "FAIL" and "log: Warning" in out, out


def test_k_sta_fails_without_the_sdc(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    reports = with_block(tree)
    (tree / "block" / "clksel_bank.sdc").unlink()
    p = make("K-sta", cwd=tree)
    assert p.returncode != 0
    assert "K-sta: FAIL" in report(reports, "K-sta")
