"""K-block: the routed block's merged GDS passes Magic DRC, the KLayout deck and netgen LVS, and the flow
keeps the netlist as written (abtgate specification, sections 6 and 8.1).

The damaged copies get the real tree's build/block (flow results, times kept) so that make reruns only
what the planted change reaches.
"""
import shutil

from conftest import CASES, TOP, copy_tree, make

BLOCK = TOP / "build" / "block"
FINAL_GDS = "work/results/sky130hs/clksel_bank/base/6_final.gds"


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


def test_k_block_passes_on_the_real_build():
    p = make("K-block")
    text = report(TOP / "build" / "reports", "K-block")
    assert p.returncode == 0, p.stdout[-4000:]
    assert "K-block: PASS" in text
    assert "Magic DRC drc(full), flattened: 0 error boxes" in text
    assert "KLayout DRC (sky130A_mr.drc, feol beol offgrid): 0 items" in text
    assert "LVS (netgen, sky130A set-up): Circuits match uniquely." in text
    assert "PASS netlist: 0 differences" in text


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


def test_k_block_drc_catches_taps_too_far_apart(damaged):
    """Taps every 2 x 40 um instead of 2 x 14 um: Magic's latch-up rules (LU.2/LU.3) in context must fail."""
    tree = damaged(CASES / "K-block" / "fail" / "tap_distance_40.patch")
    reports = with_block(tree)
    p = make("K-block", cwd=tree)
    text = report(reports, "K-block")
    assert p.returncode != 0, p.stdout[-3000:]
    assert "(LU." in text, text


def test_k_block_catches_a_flow_that_changes_the_netlist(damaged):
    """Port buffers allowed and dont_touch removed: the routed netlist gains instances the source lacks."""
    tree = damaged(CASES / "K-block" / "fail" / "flow_buffers_ports.patch")
    reports = with_block(tree)
    p = make("K-block", cwd=tree)
    text = report(reports, "K-block")
    assert p.returncode != 0, p.stdout[-3000:]
    assert "added by the flow" in text, text
