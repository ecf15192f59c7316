"""K-block: the routed block's merged GDS passes Magic DRC, the KLayout deck and netgen LVS, the flow
keeps the netlist as written, OpenROAD's antenna check of the routed block finds no violation and the rows
are filled widest first (abtgate specification, sections 6 and 8.1).

The damaged copies get the real tree's build/block (flow results, times kept) so that make reruns only
what the planted change reaches. The damages to a routed result (an antenna report, its counts, the
placement dump) are made by these tests in a copy of the real tree's sign-off folder, which
block/kblock.py then judges again.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, TOP, copy_tree, make, make_var

BLOCK = TOP / "build" / "block"
SIGNOFF = BLOCK / "signoff"
FINAL_GDS = "work/results/sky130hs/clksel_bank/base/6_final.gds"
FILLS = "abtgate__fill_8 abtgate__fill_4 abtgate__fill_2 abtgate__fill_1"


def with_block(tree):
    """Copy the real tree's built block (make block) into a damaged copy; return the copy's report folder."""
    make("block", check=True)
    shutil.copytree(BLOCK, tree / "build" / "block", symlinks=True,
                    ignore=shutil.ignore_patterns("signoff", "sta"))
    return tree / "build" / "reports"


def report(folder, check):
    f = folder / f"{check}.txt"
    assert f.is_file(), f"{check} wrote no report"
    return f.read_text()


# The planted changes that make the flow route a damaged copy again (each about 60-90 s on 2 cores, mostly
# single-threaded Magic, KLayout and netgen): the copies are made and damaged first, then `make K-block` runs
# in two of them at a time; each test judges its own copy's result.
ROUTED_CASES = ("antenna_rules_tight.patch", "lvs_logic_cells_only.patch", "tap_distance_15.5.patch",
                "flow_buffers_ports.patch")
ROUTED_JOBS = 2


@pytest.fixture(scope="module")
def routed_runs(tmp_path_factory):
    """{patch name: (make's return code, make's output, the copy's K-block report text)} of `make K-block` in a
    copy of the tree damaged by each patch of ROUTED_CASES (with the real tree's built block)."""
    import concurrent.futures
    from conftest import apply_patch
    trees = {}
    for name in ROUTED_CASES:
        tree = copy_tree(tmp_path_factory.mktemp(name.split(".")[0]) / "tree")
        apply_patch(tree, CASES / "K-block" / "fail" / name)
        with_block(tree)
        trees[name] = tree

    def run(name):
        p = make("K-block", cwd=trees[name])
        f = trees[name] / "build" / "reports" / "K-block.txt"
        return p.returncode, p.stdout, f.read_text() if f.is_file() else None

    with concurrent.futures.ThreadPoolExecutor(max_workers=ROUTED_JOBS) as ex:
        res = dict(zip(ROUTED_CASES, ex.map(run, ROUTED_CASES)))
    return res


def routed(runs, name):
    """(return code, output, report text) of one damaged copy; the report must exist."""
    rc, out, text = runs[name]
    assert text is not None, f"K-block wrote no report in the copy damaged by {name}:\n{out[-3000:]}"
    return rc, out, text


@pytest.fixture(scope="module")
def real_k_block():
    """make K-block on the real tree, once for this module; returns (make's result, the report)."""
    p = make("K-block")
    return p, report(TOP / "build" / "reports", "K-block")


def test_k_block_passes_on_the_real_build(real_k_block):
    p, text = real_k_block
    assert p.returncode == 0, p.stdout[-4000:]
    assert "K-block: PASS" in text
    assert "Magic DRC drc(full), flattened: 0 error boxes" in text
    assert "KLayout DRC (sky130A_mr.drc, feol beol offgrid): 0 items" in text
    assert "LVS (netgen, sky130A set-up): Circuits match uniquely." in text
    assert "PASS netlist: 0 differences" in text
    assert "release cells used: 11 of 11" in text
    assert "PASS fills: 0 misses" in text
    m = re.search(r"Antenna, check_antennas -verbose on 6_final\.odb: (\d+) nets, (\d+) gate pins and (\d+) ratios read; "
                  r"0 nets and 0 pins violate; logged: 0 net and 0 pin violations, check_antennas returned 0", text)
    assert m and int(m.group(1)) > 0 and int(m.group(2)) > 0 and int(m.group(3)) > 0, text
    assert re.search(r"Antenna, the flow's check_antennas after detailed routing \(drt_antennas\.log\): .*"
                     r"logged: 0 net and 0 pin violations", text), text


# ---------------------------------------------------------------- damaged copies of the routed result
def rejudge(tmp_path, edit):
    """Copy the real sign-off folder (made by make K-block: the tests that call this take the real_k_block
    fixture), let edit(folder) damage it, judge it again with block/kblock.py; return (exit code, report)."""
    assert (SIGNOFF / "antenna.rpt").is_file(), "make K-block on the real tree wrote no antenna report"
    run = tmp_path / "signoff"
    shutil.copytree(SIGNOFF, run)
    edit(run)
    rep = tmp_path / "K-block.txt"
    p = subprocess.run([sys.executable, str(TOP / "block" / "kblock.py"), str(rep), str(run), "clksel_bank",
                        str(BLOCK / "stage_times.txt"), str(BLOCK / "clksel_bank.pg.v")],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert rep.is_file(), p.stdout
    return p.returncode, rep.read_text()


def misses(text, what):
    return [x for x in text.split("\n") if x.startswith(f"  miss: {what}")]


def edit_file(name, fn):
    def _edit(run):
        f = run / name
        new = fn(f.read_text())
        assert new is not None, f"the edit found nothing to change in {name}"
        f.write_text(new)
    return _edit


def sub_once(pattern, repl):
    """An edit replacing the first match of pattern; None (the test fails) when nothing matches."""
    def _fn(text):
        new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
        return new if n == 1 else None
    return _fn


def side_ratio(text, delta):
    """Set the first partial ratio checked against a non-zero side-area requirement to requirement + delta,
    unmarked: just past the limit (delta > 0) or just inside it (delta < 0)."""
    m = re.search(r"^(      Partial area ratio: +)([0-9.]+)\n(      Required ratio: +([0-9.]+) \(Side area\) *)$",
                  text, flags=re.M)
    if not m or float(m.group(4)) <= 0:
        return None
    return text[:m.start()] + f"{m.group(1)}{float(m.group(4)) + delta:.2f}\n{m.group(3)}" + text[m.end():]


def add_flow_violation(text_of_own_report):
    """The flow's report gets one violating net: the first net with pins of the verbose report, one of its
    side-area requirements marked (VIOLATED)."""
    blocks = re.split(r"(?m)^(?=Net: )", text_of_own_report)
    net = next(b for b in blocks if "  Pin:" in b)
    return re.sub(r"(\(Side area\)) *$", r"\1 (VIOLATED)", net, count=1, flags=re.M)


ANTENNA_FAILS = {
    # a ratio OpenROAD marks as violating, the counts left at 0
    "one ratio marked VIOLATED": ("antenna.rpt", sub_once(r"(\(Side area\)) *$", r"\1 (VIOLATED)"),
                                  "antenna (check_antennas -verbose"),
    # a ratio 0.01 above its requirement, not marked
    "one ratio just above its limit": ("antenna.rpt", lambda t: side_ratio(t, 0.01), "antenna (check_antennas -verbose"),
    "a ratio that is not a number": ("antenna.rpt", sub_once(r"^(      Partial area ratio: +)[0-9.]+$", r"\1n/a"),
                                     "antenna (check_antennas -verbose on 6_final.odb): not read"),
    "an unknown line": ("antenna.rpt", sub_once(r"^(    Layer: met1)$", r"\1\n    Shape: 3 rectangles"),
                        "antenna (check_antennas -verbose on 6_final.odb): not read"),
    "a net left out": ("antenna.rpt", sub_once(r"^Net: a0\n", ""), "antenna (check_antennas -verbose on 6_final.odb): "
                       "nets of the block not in the report: a0"),
    "a garbled net count": ("antenna.log", sub_once(r"Found 0 net violations", "Found O net violations"),
                            "antenna (check_antennas -verbose on 6_final.odb): not read"),
    "a logged count of one net": ("antenna.log", sub_once(r"Found 0 net violations", "Found 1 net violations"),
                                  "antenna (check_antennas -verbose"),
    "a logged count of one pin": ("antenna.log", sub_once(r"Found 0 pin violations", "Found 1 pin violations"),
                                  "antenna (check_antennas -verbose"),
    "check_antennas returned 1": ("antenna.log", sub_once(r"returned 0$", "returned 1"),
                                  "antenna (check_antennas -verbose"),
    "no counts (the check did not finish)": ("antenna.log", sub_once(r"^\[INFO ANT-0002\].*\n", ""),
                                             "antenna (check_antennas -verbose on 6_final.odb): not read"),
    "the flow's report with one violating net": ("flow_antenna.rpt", None, "antenna (the flow's"),
    "the flow's last count garbled": ("flow_route.log",
                                      lambda t: t[::-1].replace(".snoitaloiv ten 0 dnuoF", ".snoitaloiv ten x0 dnuoF", 1)[::-1]
                                      if "Found 0 net violations." in t else None, "antenna (the flow's"),
    "the flow's last count one net": ("flow_route.log",
                                      lambda t: t[::-1].replace(".snoitaloiv ten 0 dnuoF", ".snoitaloiv ten 1 dnuoF", 1)[::-1]
                                      if "Found 0 net violations." in t else None, "antenna (the flow's"),
}


@pytest.mark.parametrize("case", sorted(ANTENNA_FAILS))
def test_k_block_antenna_fails_on_a_damaged_report(tmp_path, case, real_k_block):
    """A copy of the routed result's antenna report or its counts damaged by this test (a deliberate test
    bug): K-block must fail on the antenna check, whatever the rest says."""
    name, fn, expect = ANTENNA_FAILS[case]
    if fn is None:
        own = (SIGNOFF / "antenna.rpt").read_text()
        fn = (lambda t: t + add_flow_violation(own))
    rc, text = rejudge(tmp_path, edit_file(name, fn))
    assert rc != 0 and "K-block: FAIL" in text, text
    assert misses(text, expect), text


def test_k_block_antenna_fails_on_one_violation_that_the_counts_agree_with(tmp_path, real_k_block):
    """One ratio marked VIOLATED and the log counting one net, one pin and check_antennas returning 1: the
    report is read consistently, and the single violation alone must fail (limit 0)."""
    def edit(run):
        edit_file("antenna.rpt", sub_once(r"(\(Side area\)) *$", r"\1 (VIOLATED)"))(run)
        edit_file("antenna.log", lambda t: t.replace("Found 0 net violations", "Found 1 net violations")
                  .replace("Found 0 pin violations", "Found 1 pin violations").replace("returned 0", "returned 1"))(run)
    rc, text = rejudge(tmp_path, edit)
    assert rc != 0 and "K-block: FAIL" in text, text
    assert "1 nets and 1 pins violate; logged: 1 net and 1 pin violations, check_antennas returned 1" in text, text
    assert [m for m in misses(text, "antenna (") if m.endswith("1 violations (specification, section 6: 0)")] == \
        misses(text, "antenna ("), text


@pytest.mark.parametrize("name", ["antenna.rpt", "antenna.log", "flow_antenna.rpt", "flow_route.log", "antenna.rc"])
def test_k_block_antenna_fails_when_an_input_is_missing(tmp_path, name, real_k_block):
    rc, text = rejudge(tmp_path, lambda run: (run / name).unlink())
    assert rc != 0 and "K-block: FAIL" in text, text
    assert misses(text, "antenna") or misses(text, "step antenna: did not run"), text


def test_k_block_antenna_passes_a_ratio_just_inside_its_limit(tmp_path, real_k_block):
    """The same ratio as the just-above case, set 0.01 below its requirement: no antenna miss."""
    rc, text = rejudge(tmp_path, edit_file("antenna.rpt", lambda t: side_ratio(t, -0.01)))
    assert not misses(text, "antenna"), text
    if real_k_block[0].returncode == 0:
        assert rc == 0 and "K-block: PASS" in text, text


def test_k_block_catches_antenna_violations_of_a_routed_block(routed_runs):
    """Antenna limits cut to 2 % in the platform's technology LEF: the routed block has real violations,
    which the flow cannot repair without a diode cell, and both antenna reports must fail."""
    rc, out, text = routed(routed_runs, "antenna_rules_tight.patch")
    assert rc != 0, out[-3000:]
    assert misses(text, "antenna (check_antennas -verbose on 6_final.odb): "), text
    assert re.search(r"violations \(specification, section 6: 0\)", text), text
    assert re.search(r"violation: net \S+ pin \S+ \(abtgate__\w+\) \S+: partial ratio [0-9.]+ against [0-9.]+ "
                     r"\(Side area\) marked VIOLATED", text), text
    assert misses(text, "antenna (the flow's"), text


# ---------------------------------------------------------------- the fill of the rows
def refill(text):
    """One fill_8 replaced by two fill_4 in the same place (a gap no longer filled widest first)."""
    m = re.search(r"^inst (\S+) abtgate__fill_8 (\d+) (\d+) (\d+) (\S+)$", text, flags=re.M)
    if not m:
        return None
    x, y, w, o = int(m.group(2)), m.group(3), int(m.group(4)), m.group(5)
    two = (f"inst {m.group(1)}_a abtgate__fill_4 {x} {y} {w // 2} {o}\n"
           f"inst {m.group(1)}_b abtgate__fill_4 {x + w // 2} {y} {w // 2} {o}")
    text = text[:m.start()] + two + text[m.end():]
    return re.sub(r"^END (\d+) (\d+)$", lambda e: f"END {e.group(1)} {int(e.group(2)) + 1}", text, flags=re.M)


def unfill(text):
    """One fill_1 removed: its site left empty."""
    new, n = re.subn(r"^inst \S+ abtgate__fill_1 .*\n", "", text, count=1, flags=re.M)
    if not n:
        return None
    return re.sub(r"^END (\d+) (\d+)$", lambda e: f"END {e.group(1)} {int(e.group(2)) - 1}", new, flags=re.M)


FILL_FAILS = {
    "a gap filled with two fill_4 where a fill_8 fits": (refill, "fills"),
    "a site left empty": (unfill, "fills"),
    "an END line that does not count the instances": (sub_once(r"^END (\d+) (\d+)$", r"END \1 7"), "fills"),
}


@pytest.mark.parametrize("case", sorted(FILL_FAILS))
def test_k_block_fills_fail_on_a_damaged_placement(tmp_path, case, real_k_block):
    fn, expect = FILL_FAILS[case]

    def edit(run):
        edit_file("placement.txt", fn)(run)
        p = subprocess.run([sys.executable, str(TOP / "block" / "fills.py"), str(run / "placement.txt"), FILLS],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (run / "fills.txt").write_text(p.stdout)
        (run / "fills.rc").write_text(f"{p.returncode}\n")
    rc, text = rejudge(tmp_path, edit)
    assert rc != 0 and misses(text, expect), text


def test_platform_refuses_fill_cells_not_widest_first(tmp_path, capsys, real_k_block):
    """block/platform.py's check of the fill cells on the merged cell LEF of the platform copy: widest first
    passes, narrowest first stops the run. (OpenROAD's filler_placement of this machine also filled widest
    first when given the masters narrowest first, on the routed block's 5_2_route.odb; the check keeps
    FILL_CELLS in the order the fill is judged by.)"""
    import importlib.util
    lef = BLOCK / "platform" / "lef" / "abtgate_cells.lef"
    assert lef.is_file(), "make block has not run on the real tree"
    spec = importlib.util.spec_from_file_location("block_platform", TOP / "block" / "platform.py")
    plat = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plat)
    plat.fill_order(FILLS.split(), lef)
    for order in (list(reversed(FILLS.split())), ["abtgate__fill_8", "abtgate__fill_2", "abtgate__fill_4",
                                                  "abtgate__fill_1"], ["abtgate__fill_8", "abtgate__fill_8"]):
        with pytest.raises(SystemExit):
            plat.fill_order(order, lef)
        assert "not widest first" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        plat.fill_order(["abtgate__fill_16"], lef)
    assert "no MACRO with a SIZE" in capsys.readouterr().err


# ---------------------------------------------------------------- every row cell, and the LVS's cell list
def test_netlist_check_fails_when_a_release_cell_is_not_used(tmp_path, real_k_block):
    """The routed netlist copied without the tie cell (a deliberate test bug made by this test): the check
    that the block holds every row cell of the release must name abtgate__conb_1."""
    routed = (BLOCK / "clksel_bank.all.v").read_text()
    cut, n = re.subn(r"^\s*abtgate__conb_1 tie0 \([^;]*\);\n", "", routed, flags=re.M)
    assert n == 1, "the routed netlist no longer has the tie instance this test removes"
    (tmp_path / "routed.v").write_text(cut)
    cells = make_var("CELLS")
    p = subprocess.run([sys.executable, str(TOP / "block" / "netlist.py"), str(TOP / "block" / "clksel_bank.v"),
                        str(tmp_path / "routed.v"), f"abtgate__tapvpwrvgnd_1 {FILLS}", cells],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode != 0, p.stdout
    assert "difference: release cell abtgate__conb_1 not used in the block" in p.stdout, p.stdout


def test_k_block_lvs_fails_without_the_tie_cells_netlist(routed_runs):
    """The block's LVS given the logic cells' extracted netlists only (conb_1, a row cell, left out): K-block
    must fail, naming the cell whose netlist the LVS lacked. (netgen itself then compares conb_1 as a black
    box on both sides and prints "Circuits match uniquely.": the two misses below are K-block's own.)"""
    rc, out, text = routed(routed_runs, "lvs_logic_cells_only.patch")
    assert rc != 0, out[-3000:]
    assert misses(text, "LVS: abtgate__conb_1 is in the routed netlist but its extracted netlist was not given"), text
    assert misses(text, "LVS: abtgate__conb_1 compared as a black box"), text


def test_k_block_fails_on_a_corrupt_gds(tmp_path):
    """The merged GDS cut to half its length in a copy: the sign-off must fail, not skip."""
    tree = copy_tree(tmp_path / "tree")
    reports = with_block(tree)
    gds = tree / "build" / "block" / FINAL_GDS
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    p = make("K-block", cwd=tree)
    text = report(reports, "K-block")
    assert p.returncode != 0, p.stdout[-3000:]
    assert "miss: step pins: exited" in text and "K-block: FAIL" in text, text


def test_k_block_fails_when_the_merged_gds_is_missing(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    reports = with_block(tree)
    (tree / "build" / "block" / FINAL_GDS).unlink()
    p = make("K-block", cwd=tree)
    text = report(reports, "K-block")
    assert p.returncode != 0, p.stdout[-3000:]
    assert "miss: step pins: exited" in text and "report missing" in text, text


def test_k_block_lvs_catches_a_routed_netlist_that_differs(tmp_path):
    """The routed netlist that LVS reads gets I0 and I1 of one multiplexer swapped (a deliberate test bug,
    made by this test in a copy): the layout no longer matches it, and LVS must fail."""
    tree = copy_tree(tmp_path / "tree")
    reports = with_block(tree)
    pg = tree / "build" / "block" / "clksel_bank.pg.v"
    text = pg.read_text()
    old = " abtgate__mux2i_1 mux0 (.I0(a0),\n    .I1(b0),"
    assert old in text, "the routed netlist no longer has the line this test edits"
    pg.write_text(text.replace(old, " abtgate__mux2i_1 mux0 (.I0(b0),\n    .I1(a0),"))
    p = make("K-block", cwd=tree)
    text = report(reports, "K-block")
    assert p.returncode != 0, p.stdout[-3000:]
    assert "miss: LVS" in text and "K-block: FAIL" in text, text


def test_k_block_lvs_catches_a_mux2_1_select_on_the_wrong_net(tmp_path):
    """The routed netlist that LVS reads gets the select of one non-inverting multiplexer (abtgate__mux2_1
    mux4, bits 4-7 select on sb1) moved to the other bank's select net sb0 (a deliberate test bug, made by
    this test in a copy): the layout no longer matches it, and LVS must fail while the netlist comparison,
    which reads the untouched routed netlist, still passes."""
    tree = copy_tree(tmp_path / "tree")
    reports = with_block(tree)
    pg = tree / "build" / "block" / "clksel_bank.pg.v"
    text = pg.read_text()
    old = " abtgate__mux2_1 mux4 (.I0(a4),\n    .I1(b4),\n    .S(sb1),"
    assert text.count(old) == 1, "the routed netlist no longer has the lines this test edits"
    pg.write_text(text.replace(old, " abtgate__mux2_1 mux4 (.I0(a4),\n    .I1(b4),\n    .S(sb0),"))
    p = make("K-block", cwd=tree)
    text = report(reports, "K-block")
    assert p.returncode != 0, p.stdout[-3000:]
    assert "miss: LVS" in text and "K-block: FAIL" in text, text
    assert "PASS netlist: 0 differences" in text, text


def test_k_block_drc_catches_taps_too_far_apart(routed_runs):
    """Taps every 2 x 15.5 um instead of 2 x 14 um, just past the 15 um of the latch-up rules: Magic's
    LU.2/LU.3 in context must fail, in the hierarchy as placed and flattened, and nothing else may. (The
    real build, 2 x 14 um, is the case inside the rule: test_k_block_passes_on_the_real_build.)"""
    rc, out, text = routed(routed_runs, "tap_distance_15.5.patch")
    assert rc != 0, out[-3000:]
    for view in ("hierarchy as placed", "flattened"):
        m = re.search(rf"^Magic DRC drc\(full\), {view}: (\d+) error boxes .*\n((?:    .*\n)*)", text, flags=re.M)
        assert m and int(m.group(1)) > 0, text
        rules = re.findall(r"^    (\d+) x .*\((\S+)\); first at", m.group(2), flags=re.M)
        assert {r for _, r in rules} == {"LU.2", "LU.3"}, text
        assert sum(int(n) for n, _ in rules) == int(m.group(1)), text
    assert [x for x in text.split("\n") if x.startswith("  miss: ")] == [
        f"  miss: Magic DRC drc(full), {v}: {n} DRC error boxes" for v, n in re.findall(
            r"^Magic DRC drc\(full\), (hierarchy as placed|flattened): (\d+) error boxes", text, flags=re.M)], text


def test_k_block_catches_a_flow_that_changes_the_netlist(routed_runs):
    """Port buffers allowed and dont_touch removed: the routed netlist gains instances the source lacks."""
    rc, out, text = routed(routed_runs, "flow_buffers_ports.patch")
    assert rc != 0, out[-3000:]
    assert "added by the flow" in text, text
