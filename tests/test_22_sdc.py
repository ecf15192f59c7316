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

from conftest import CASES, TOP, case_names, copy_tree, make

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


# patch -> the report rows that must differ, by the start of their item (an input delay is checked as max
# and min, the RC swap touches two corners); every other row must still be equal. Each limit of sections
# 8.2-8.4 has a case just past it on each side (above and below).
DIN, DOUT = "8.2 input delay", "8.2 output delay"
PLANTED = {
    "period_2.51.patch": ["8.2 clocks"], "period_2.49.patch": ["8.2 clocks"],
    "derate_late_1.06.patch": ["8.3 derates"], "derate_late_1.04.patch": ["8.3 derates"],
    "derate_early_0.94.patch": ["8.3 derates"], "derate_early_0.96.patch": ["8.3 derates"],
    "derate_on_nets_too.patch": ["8.3 derates"],
    "input_delay_0.51.patch": [DIN + " (max)", DIN + " (min)"],
    "input_delay_0.49.patch": [DIN + " (max)", DIN + " (min)"],
    "input_delay_missing_s1.patch": [DIN + " (max)", DIN + " (min)"],
    "output_delay_0.51.patch": [DOUT + " (max)", DOUT + " (min)"],
    "output_delay_0.49.patch": [DOUT + " (max)", DOUT + " (min)"],
    "input_transition_0.11.patch": ["8.2 input transition (max)", "8.2 input transition (min)"],
    "input_transition_0.09.patch": ["8.2 input transition (max)", "8.2 input transition (min)"],
    "load_0.0051.patch": ["8.2 output load"], "load_0.0049.patch": ["8.2 output load"],
    "max_transition_1.51.patch": ["8.4 max transition"], "max_transition_1.49.patch": ["8.4 max transition"],
    "max_fanout_11.patch": ["8.4 max fanout"], "max_fanout_9.patch": ["8.4 max fanout"],
    # 0.04 pF on the design: below every pin's Liberty value at both corners, and on the input ports
    "max_capacitance_set.patch": ["8.4 max capacitance set in the SDC",
                                  "8.4 max capacitance applied to each driver pin at tt",
                                  "8.4 max capacitance applied at tt to pins that are no output",
                                  "8.4 max capacitance applied to each driver pin at ss",
                                  "8.4 max capacitance applied at ss to pins that are no output"],
    "rc_swap_tt_ss.patch": ["8.5/3 RC rules of corner ss", "8.5/3 RC rules of corner tt"],
}
OTHER = ("unknown_command.patch",)


def items(rows):
    """the item of each report row (the text after DIFFERENT/equal up to the colon)"""
    return [re.sub(r"^(DIFFERENT|equal)\s+", "", r).split(": ")[0] for r in rows]


def test_every_planted_sdc_case_is_listed():
    on_disk = {p.name for p in FAIL.glob("*.patch") if not p.name.startswith("spec_")}
    assert on_disk == set(PLANTED) | set(OTHER)


@pytest.mark.parametrize("patch", case_names("K-sdc/fail", "*.patch", exclude=OTHER + (
    "spec_period_2.4.patch", "spec_period_unreadable.patch")))
def test_k_sdc_fails_on_one_planted_difference(damaged, patch):
    assert patch in PLANTED, f"{patch}: no expected rows listed in PLANTED"
    tree = damaged(FAIL / patch, with_build=False)
    with_spec(tree)
    p, text = run_ksdc(tree)
    assert p.returncode != 0, text
    assert "K-sdc: FAIL" in text and "not read" not in text, text
    got = items(different(text))
    assert len(got) == len(PLANTED[patch]) and all(any(g.startswith(w) for g in got) for w in PLANTED[patch]), text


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


# ---------------------------------------------------------------- section 8.4: max capacitance per the Liberty
def ksdc():
    import importlib.util
    spec = importlib.util.spec_from_file_location("ksdc", TOP / "block" / "ksdc.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


LIBS = {"tt": "abtgate__tt_025C_1v80.lib", "ss": "abtgate__ss_100C_1v60.lib"}


def driver_caps():
    """{corner: {instance/pin: Liberty max_capacitance}} over the non-constant outputs of the block's source
    netlist, read from the committed Liberty files."""
    k = ksdc()
    import netlist
    insts = netlist.read(TOP / "block" / "clksel_bank.v")["insts"]
    cells = sorted({c for c, _ in insts.values()})
    out = {}
    for corner, lib in LIBS.items():
        outs = k.liberty_outputs(TOP / "lib" / lib, cells)
        out[corner] = {f"{i}/{p}": cap for i, (c, _) in insts.items() for p, (cap, fn) in outs[c].items()
                       if fn not in ("0", "1")}
    return out


def row_of(text, start):
    rows = [r for r in text.split("\n") if re.sub(r"^(DIFFERENT|equal)\s+", "", r).startswith(start)]
    assert len(rows) == 1, f"no single row '{start}' in:\n{text}"
    return rows[0]


def with_sdc_line(tree, line):
    """A deliberate test bug made by this test: one line added to the copy's SDC."""
    sdc = tree / "block" / "clksel_bank.sdc"
    sdc.write_text(sdc.read_text() + line + "\n")


def test_k_sdc_fails_on_a_max_capacitance_just_below_the_largest_liberty_value(tmp_path):
    """The SDC of a copy sets, on the design, 0.0001 pF less than the largest Liberty max_capacitance of
    the block's driver pins: OpenSTA applies the tighter SDC value to exactly the pins holding that largest
    value (one cell's output at one corner), and K-sdc names them; every other pin, and the other corner,
    compare equal."""
    caps = driver_caps()
    top = max(v for c in caps.values() for v in c.values())
    limit = round(top - 0.0001, 6)
    tree = copy_tree(tmp_path / "tree", with_build=False)
    with_spec(tree)
    with_sdc_line(tree, f"set_max_capacitance {limit} [current_design]")
    p, text = run_ksdc(tree)
    assert p.returncode != 0 and "K-sdc: FAIL" in text and "not read" not in text, text
    for corner, pins in caps.items():
        hit = sorted(p for p, v in pins.items() if v > limit)
        row = row_of(text, f"8.4 max capacitance applied to each driver pin at {corner} ")
        if hit:
            assert row.startswith("DIFFERENT") and f"{len(hit)} different:" in row, row
            assert sorted(re.findall(r"(\S+) Liberty [0-9.]+ applied " + re.escape(str(limit)), row)) == hit, row
        else:
            assert row.startswith("equal") and f"{len(pins)} pins equal" in row, row
    assert sum(1 for c in caps.values() for v in c.values() if v > limit) >= 1
    assert any(all(v <= limit for v in c.values()) for c in caps.values()), "both corners hold the largest value"
    assert row_of(text, "8.4 max capacitance set in the SDC").startswith("DIFFERENT"), text


def test_k_sdc_fails_on_a_max_capacitance_just_above_every_liberty_value(tmp_path):
    """The SDC of a copy sets, on the design, 0.0001 pF more than every Liberty max_capacitance (constant
    outputs included): OpenSTA keeps the Liberty's tighter limit on every driver pin, but the SDC holds a
    limit of its own, not the Liberty's (section 8.4), and applies it to the input ports: K-sdc fails on those
    rows, and the per-pin comparison stays equal."""
    k = ksdc()
    libs = [(TOP / "lib" / lib) for lib in LIBS.values()]
    import netlist
    cells = sorted({c for c, _ in netlist.read(TOP / "block" / "clksel_bank.v")["insts"].values()})
    top = max(v for lib in libs for pins in k.liberty_max_cap(lib, cells).values() for v in pins.values())
    limit = round(top + 0.0001, 6)
    tree = copy_tree(tmp_path / "tree", with_build=False)
    with_spec(tree)
    with_sdc_line(tree, f"set_max_capacitance {limit} [current_design]")
    p, text = run_ksdc(tree)
    assert p.returncode != 0 and "K-sdc: FAIL" in text and "not read" not in text, text
    assert row_of(text, "8.4 max capacitance set in the SDC").startswith("DIFFERENT"), text
    for corner in LIBS:
        assert row_of(text, f"8.4 max capacitance applied to each driver pin at {corner} ").startswith("equal"), text
        assert row_of(text, f"8.4 max capacitance applied at {corner} to pins that are no output").startswith(
            "DIFFERENT"), text
    assert len(different(text)) == 3, text


def test_k_sdc_fails_on_one_liberty_pin_without_max_capacitance(tmp_path):
    """The tt Liberty of a copy loses the max_capacitance of abtgate__einvp_1's output Z (a deliberate test bug
    made by this test): OpenSTA applies no limit to tri0/Z and tri1/Z at tt; the ss rows stay equal."""
    tree = copy_tree(tmp_path / "tree", with_build=False)
    with_spec(tree)
    lib = tree / "lib" / LIBS["tt"]
    text = lib.read_text()
    m = re.search(r'cell \("abtgate__einvp_1"\)', text)
    assert m, "no abtgate__einvp_1 in the tt Liberty"
    z = re.compile(r'(pin \("Z"\) \{.*?)\n\s*max_capacitance : [0-9.]+;', re.S).search(text, m.end())
    assert z, "no max_capacitance of pin Z after cell abtgate__einvp_1"
    lib.write_text(text[:z.start()] + z.group(1) + text[z.end():])
    p, out = run_ksdc(tree)
    assert p.returncode != 0 and "K-sdc: FAIL" in out and "not read" not in out, out
    assert row_of(out, f"8.4 output pins without max_capacitance in {LIBS['tt']}").endswith(
        "block ['abtgate__einvp_1/Z']"), out
    row = row_of(out, "8.4 max capacitance applied to each driver pin at tt ")
    assert "2 different: tri0/Z Liberty none applied none; tri1/Z Liberty none applied none" in row, row
    assert row_of(out, "8.4 max capacitance applied to each driver pin at ss ").startswith("equal"), out
    assert len(different(out)) == 2, out


def test_cap_limits_judges_each_pin_on_both_sides():
    """block/ksdc.py's per-pin judge: a limit 1e-6 pF (just past the 6 digits OpenSTA prints) above or below
    the Liberty's differs, 4e-7 pF equals; a pin without a listed limit differs unless its Liberty function
    is a constant; one damaged pin among several: the others stay equal."""
    k = ksdc()
    outs = {"abtgate__buf_1": {"X": (0.1819, "A")}, "abtgate__conb_1": {"HI": (0.2014, "1"), "LO": (0.3307, "0")}}
    insts = {"b0": ("abtgate__buf_1", {}), "b1": ("abtgate__buf_1", {}), "t": ("abtgate__conb_1", {})}
    for delta, ok in ((1e-6, False), (-1e-6, False), (4e-7, True), (-4e-7, True), (0.0, True)):
        eq, bad, const, extra = k.cap_limits(outs, insts, {"b0/X": 0.1819 + delta, "b1/X": 0.1819})
        assert (eq, bad) == ((["b0/X", "b1/X"], []) if ok else (["b1/X"], [("b0/X", 0.1819, 0.1819 + delta)])), delta
        assert const == ["t/HI", "t/LO"] and extra == []
    eq, bad, const, extra = k.cap_limits(outs, insts, {"b1/X": 0.1819, "a0": 0.05})
    assert eq == ["b1/X"] and bad == [("b0/X", 0.1819, None)] and extra == [("a0", 0.05)]
    eq, bad, const, extra = k.cap_limits(outs, insts, {"b0/X": 0.1819, "b1/X": 0.1819, "t/HI": 0.2013})
    assert bad == [("t/HI", 0.2014, 0.2013)] and const == ["t/LO"]


LIMITS_LOG = """@@ read
@@ max_capacitance
max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
tri0/Z                                  0.069420    0.006881    0.062539 (MET)

sbuf1/X                                 0.181900    0.011988    0.169912 (MET)

@@ end
"""


@pytest.mark.parametrize("case,edit,reason", [
    ("garbled limit", lambda t: t.replace("0.069420", "0.0694z0"), "line not read"),
    ("unknown line", lambda t: t.replace("@@ end", "tri1/Z no limit\n@@ end"), "line not read"),
    ("a pin twice", lambda t: t.replace("@@ end", "tri0/Z  0.069420  0.006881  0.062539 (MET)\n@@ end"),
     "listed twice"),
    ("no end", lambda t: t.replace("@@ end\n", ""), "section 'end' missing"),
    ("a warning", lambda t: t.replace("@@ max_capacitance", "Warning: abtgate.lib line 9, x\n@@ max_capacitance"),
     "Warning: abtgate.lib line 9"),
])
def test_read_limits_fails_on_a_damaged_listing(tmp_path, case, edit, reason):
    k = ksdc()
    (tmp_path / "rc").write_text("0\n")
    (tmp_path / "limits.log").write_text(LIMITS_LOG)
    assert k.read_limits(tmp_path) == {"tri0/Z": 0.06942, "sbuf1/X": 0.1819}
    (tmp_path / "limits.log").write_text(edit(LIMITS_LOG))
    with pytest.raises(k.ReadError, match=re.escape(reason)):
        k.read_limits(tmp_path)


def test_read_limits_fails_on_a_failed_or_missing_run(tmp_path):
    k = ksdc()
    (tmp_path / "limits.log").write_text(LIMITS_LOG)
    with pytest.raises(k.ReadError, match="rc missing"):
        k.read_limits(tmp_path)
    (tmp_path / "rc").write_text("1\n")
    with pytest.raises(k.ReadError, match="OpenSTA exited 1"):
        k.read_limits(tmp_path)
    (tmp_path / "limits.log").unlink()
    with pytest.raises(k.ReadError, match="limits.log missing"):
        k.read_limits(tmp_path)


def test_k_sdc_fails_when_a_corner_lacks_its_listing_or_its_liberty(tmp_path):
    """block/ksdc.py given (as block/block.mk gives it) the tt and ss Liberty files but the listing of
    applied limits of tt only: the ss corner fails, naming the missing listing, and tt stays equal; given
    both listings but the tt Liberty only: ss fails, naming the missing Liberty."""
    import sys
    p = make("K-sdc")
    assert p.returncode == 0, p.stdout[-3000:]
    sdc_runs = TOP / "build" / "block" / "sdc"
    base = [sys.executable, str(TOP / "block" / "ksdc.py"), "", str(SPEC), str(TOP / "block" / "clksel_bank.sdc"),
            str(TOP / "block" / "clksel_bank.v")]
    libs = [f"lib={c}:{TOP / 'lib' / n}" for c, n in LIBS.items()]
    for name, args, reason in [
            ("no-ss-listing", libs + [f"limits=tt:{sdc_runs / 'tt'}"],
             "DIFFERENT 8.4 max capacitance at ss: no OpenSTA listing of the applied limits given"),
            ("no-ss-liberty", libs[:1] + [f"limits={c}:{sdc_runs / c}" for c in LIBS],
             "DIFFERENT 8.4 max capacitance at ss: a listing of applied limits, but no Liberty given")]:
        rep = tmp_path / f"{name}.txt"
        cmd = base[:2] + [str(rep)] + base[3:] + args
        q = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        text = rep.read_text()
        assert q.returncode == 1 and "K-sdc: FAIL" in text, text
        assert reason in text.split("\n"), text
        assert row_of(text, "8.4 max capacitance applied to each driver pin at tt ").startswith("equal"), text
