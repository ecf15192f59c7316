"""K-dc (abtgate specification, section 6): tie outputs under a 10 uA load (HI >= VDD - 0.05 V, LO <= 0.05 V)
and tap and fill rail current <= 1 nA, at tt and ss. The real build passes; a missing or garbled netlist
or tie function fails; a leak just past the limit fails, one just inside passes; a tie output pulled just
past its limit at ss fails there alone (HI and LO each alone), and just inside passes (edit descriptions
in tests/cases/K-dc/, applied to a copy of the tree)."""
import re
import sys
from pathlib import Path

import pytest

from conftest import case_tree, CASES, TOP, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import caseedit  # noqa: E402
import kdc  # noqa: E402

REPORT = Path("build/reports/K-dc.txt")
RAIL_CELLS = ("abtgate__tapvpwrvgnd_1", "abtgate__fill_1", "abtgate__fill_2", "abtgate__fill_4", "abtgate__fill_8")



# the cells of K-dc (ROW_CELLS): every test here runs in their step of `make check` (tests/conftest.py)
pytestmark = [pytest.mark.usefixtures("built_views"), pytest.mark.cells(*RAIL_CELLS, "abtgate__conb_1")]



def test_kdc_real_build_passes():
    p = make("K-dc")
    assert p.returncode == 0, p.stdout[-4000:]
    text = (TOP / REPORT).read_text()
    assert "RESULT K-dc: PASS" in text
    lines = text.splitlines()
    for corner in ("tt", "ss"):
        for cell in RAIL_CELLS:
            assert len([ln for ln in lines if ln.startswith(f"{corner} {cell} ") and "rail current" in ln
                        and ln.endswith("-> ok")]) == 1, (corner, cell)
        for out in ("HI", "LO"):
            assert len([ln for ln in lines if ln.startswith(f"{corner} abtgate__conb_1 tie {out} ")
                        and ln.endswith("-> ok")]) == 1, (corner, out)
    # the rail-current limit is for tap and fill only (section 6): the tie cell has no rail-current line
    assert not [ln for ln in lines if re.match(r"^(tt|ss) abtgate__conb_1 ", ln) and "rail current" in ln]


def tie_lines(text):
    """{(corner, output): verdict} of the tie lines of a K-dc report."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^(tt|ss) abtgate__conb_1 tie (HI|LO) .* -> (ok|MISS)$", ln)
        if m:
            out[(m.group(1), m.group(2))] = m.group(3)
    return out


@pytest.mark.parametrize("case,corner,out", [("tie_HI_ss_50p4mV.json", "ss", "HI"),
                                             ("tie_LO_ss_50p6mV.json", "ss", "LO")])
def test_kdc_tie_just_past_limit_fails_alone(damaged, tmp_path, case, corner, out):
    """An extra load just past the limit at ss: that output at that corner misses, the other output and
    the other corner (and every tap and fill) pass."""
    tree = case_tree(damaged, tmp_path, f"K-dc/fail/{case}")
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    got = tie_lines(text)
    assert set(got) == {(c, o) for c in ("tt", "ss") for o in ("HI", "LO")}, got
    assert {k for k, v in got.items() if v == "MISS"} == {(corner, out)}, got
    assert [ln for ln in text.splitlines() if ln.endswith("-> MISS")] == \
        [ln for ln in text.splitlines() if ln.startswith(f"{corner} abtgate__conb_1 tie {out} ")]


@pytest.mark.parametrize("case", ["tie_HI_ss_49p3mV.json", "tie_LO_ss_49p4mV.json"])
def test_kdc_tie_just_inside_limit_passes(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-dc/pass/{case}")
    p = make("K-dc", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    assert set(tie_lines((tree / REPORT).read_text()).values()) == {"ok"}


@pytest.mark.parametrize("case,why", [("tie_garbled_netlist.json", "unparsed"),
                                      ("tie_function_garbled.json", "neither 1 nor 0")])
def test_kdc_tie_garbled_input_fails(damaged, tmp_path, case, why):
    tree = case_tree(damaged, tmp_path, f"K-dc/fail/{case}")
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert "RESULT K-dc: FAIL" in text and why in text


def test_kdc_missing_tie_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__conb_1/abtgate__conb_1.pex.spice").unlink()
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    assert "missing extracted netlist" in (tree / REPORT).read_text()


@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_tie_limit_each_side(vdd):
    """Section 6: HI >= VDD - 0.05 V, LO <= 0.05 V; at the limit passes, 0.1 mV past fails."""
    assert kdc.tie_ok(1, vdd - 0.0499, vdd) and kdc.tie_ok(1, vdd - 0.05, vdd)
    assert not kdc.tie_ok(1, vdd - 0.0501, vdd)
    assert kdc.tie_ok(0, 0.0499, vdd) and kdc.tie_ok(0, 0.05, vdd)
    assert not kdc.tie_ok(0, 0.0501, vdd)
    with pytest.raises(kdc.bl.BenchError):
        kdc.tie_ok(2, 0.0, vdd)


def test_rail_limit_each_side():
    for sign in (1, -1):
        assert kdc.rail_ok(sign * 0.999e-9) and not kdc.rail_ok(sign * 1.001e-9)


def test_kdc_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__tapvpwrvgnd_1/abtgate__tapvpwrvgnd_1.pex.spice").unlink()
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    assert "missing extracted netlist" in (tree / REPORT).read_text()


def test_kdc_garbled_netlist_fails(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-dc/fail/garbled_netlist.json")
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    assert "unparsed" in (tree / REPORT).read_text()


def test_kdc_leak_just_past_limit_fails(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-dc/fail/leak_1p05nA.json")
    p = make("K-dc", cwd=tree)
    assert p.returncode != 0
    text = (tree / REPORT).read_text()
    assert any(ln.startswith("tt abtgate__fill_1 ") and ln.endswith("MISS") for ln in text.splitlines())
    assert any(ln.startswith("ss abtgate__fill_1 ") and ln.endswith("ok") for ln in text.splitlines())


def test_kdc_leak_just_inside_limit_passes(damaged, tmp_path):
    tree = case_tree(damaged, tmp_path, "K-dc/pass/leak_0p95nA.json")
    p = make("K-dc", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    assert "950.0" in (tree / REPORT).read_text()
