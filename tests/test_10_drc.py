"""K-drc-magic and K-drc-klayout (abtgate specification, sections 2.3 and 6) and P-space (section 9).

The checks run on the placements of signoff/drc/placements.tcl: each cell between two tap cells, and
two abutment arrays (R0/MX rows; and with every cell also mirrored, MY/R180). K-drc-klayout runs two kit
decks on each: sky130A_mr.drc, and a run-time copy of sky130A.lydrc with its front-end rules on. The
failing cases garble an input in a copy of the tree or a copy of K-drc-klayout's outputs, run the checks
on a copy where a patch of tests/cases/P-space/fail/ cuts a spacing of one mux cell below its rule (one
patch per mux cell of CELLS, named after it), or on a copy with a test cell of tests/cases/K-drc-klayout/
(an NMOS 0.36 um wide, plain or standard-cell gate); each asserts the reason in the report, not only the
exit status.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, TOP, case_names, check_arrays, check_cells, copy_tree, make, make_var, short


def report(tree, ident):
    f = tree / "build" / "reports" / f"{ident}.txt"
    assert f.is_file(), f"{ident} wrote no report"
    return f.read_text()


def placement_errors(text, name, deck=None):
    """errors of one placement in a DRC report; for K-drc-klayout, of one deck (sky130A_mr.drc or
    sky130A.lydrc)"""
    pat = rf"^{name}: (\d+) errors" if deck is None else rf"^{name}: .*?\b{re.escape(deck)} (\d+) errors"
    m = re.search(pat, text, re.M)
    assert m, f"no line for {name} {deck or ''} in the report"
    return int(m.group(1))


DECKS = ("sky130A_mr.drc", "sky130A.lydrc")


def judged():
    """the placements the DRC checks judge in this run: each cell's of CHECK_CELLS, and the two abutment arrays
    when CHECK_ARRAYS is yes (every cell's and both arrays outside `make check`)"""
    return [f"place_{short(c)}" for c in check_cells()] + (["array_r0mx", "array_mirror"] if check_arrays() else [])
KLAYOUT_RUN = Path("build") / "run" / "phys" / "drc-klayout"


def test_placements():
    p = make("placements")
    assert p.returncode == 0, p.stdout[-3000:]
    txt = (TOP / "build" / "placements" / "placements.txt").read_text()
    assert "array_r0mx:" in txt and "array_mirror:" in txt
    assert "every ordered pair" in txt


@pytest.mark.each_step
def test_k_drc_magic_passes():
    p = make("K-drc-magic")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "RESULT: PASS" in report(TOP, "K-drc-magic")


@pytest.fixture(scope="module")
def klayout_top():
    """K-drc-klayout run once on the tree; its outputs are copied and garbled by the failing cases"""
    return make("K-drc-klayout")


@pytest.mark.each_step
def test_k_drc_klayout_passes(klayout_top):
    """both decks run on every placement and report 0 errors"""
    assert klayout_top.returncode == 0, klayout_top.stdout[-3000:]
    txt = report(TOP, "K-drc-klayout")
    assert "RESULT: PASS" in txt
    # placements.json holds every placement; the report judges those of this run, each with its line
    names = [p["name"] for p in json.loads((TOP / "build" / "placements" / "placements.json").read_text())["placements"]]
    assert len(names) >= 6 and set(judged()) <= set(names)
    for n in judged():
        for d in DECKS:
            assert placement_errors(txt, n, d) == 0
    assert len(re.findall(r"^(place_\S+|array_\S+): ", txt, re.M)) == len(judged()), txt
    assert f"RESULT: PASS (0 errors on {len(judged())} placements in each deck)" in txt
    # the run-time copy has the front-end rules on, the kit's file is left as shipped
    copy = (TOP / KLAYOUT_RUN / "sky130A_feol.lydrc").read_text()
    kit = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc").read_text()
    assert len(re.findall(r"^FEOL *= *true\b", copy, re.M)) == 1 and not re.search(r"^FEOL *= *false", copy, re.M)
    assert len(re.findall(r"^FEOL *= *false\b", kit, re.M)) == 1


@pytest.fixture
def placed(tmp_path):
    """a copy of the tree with its placements built (make placements), ready to be garbled"""
    tree = copy_tree(tmp_path / "tree")
    p = make("placements", cwd=tree)
    assert p.returncode == 0, p.stdout[-3000:]
    return tree


@pytest.mark.cells("abtgate__buf_1")
def test_k_drc_magic_fails_on_missing_cell_view(placed):
    # the placements still name abtgate__buf_1, whose Magic view is gone: Magic makes an empty cell and
    # goes on
    (placed / "build" / "cells" / "abtgate__buf_1" / "abtgate__buf_1.mag").unlink()
    p = make("K-drc-magic", cwd=placed)
    assert p.returncode != 0
    assert re.search(r"^place_buf_1: NOT CHECKED: .*Magic could not read a cell", report(placed, "K-drc-magic"), re.M)


@pytest.mark.arrays
def test_k_drc_magic_fails_on_truncated_placement(placed):
    f = placed / "build" / "placements" / "array_r0mx.mag"
    text = f.read_text()
    f.write_text(text[: len(text) // 2])
    p = make("K-drc-magic", cwd=placed)
    assert p.returncode != 0
    assert "array_r0mx: NOT CHECKED" in report(placed, "K-drc-magic")


def test_k_drc_magic_fails_when_magic_does_not_run(placed):
    p = make(["K-drc-magic", "MAGIC=false"], cwd=placed)
    assert p.returncode != 0
    assert "Magic did not run or crashed" in report(placed, "K-drc-magic")


def test_k_drc_klayout_fails_on_garbled_gds(placed):
    f = placed / "build" / "placements" / "place_mux2i_1.gds"
    f.write_bytes(f.read_bytes()[:200])
    p = make("K-drc-klayout", cwd=placed)
    assert p.returncode != 0
    assert re.search(r"^place_mux2i_1: sky130A_mr\.drc NOT CHECKED .*; sky130A\.lydrc NOT CHECKED ",
                     report(placed, "K-drc-klayout"), re.M)


def drc_report(placed, run, rep):
    """run the report reader of the DRC checks alone on a run folder, judging the placements that
    K-drc-klayout judged in this run (judged())"""
    return subprocess.run([sys.executable, str(TOP / "signoff" / "drc" / "drc_report.py"), "klayout",
                           str(placed / "build" / "placements"), str(placed / "build" / "cells"), str(run),
                           str(rep), " ".join(judged())], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture
def klayout_outputs(klayout_top, tmp_path):
    """a copy of the tree's K-drc-klayout outputs (both decks), ready to be garbled"""
    src = TOP / KLAYOUT_RUN
    assert (src / "lydrc" / f"{judged()[0]}.lyrdb").is_file(), "K-drc-klayout wrote no lyrdb"
    run = tmp_path / "drc-klayout"
    shutil.copytree(src, run)
    return run


def test_k_drc_klayout_outputs_copy_pass(klayout_outputs, tmp_path):
    """the reader passes the copied outputs untouched (the garbled cases below start from them)"""
    r = drc_report(TOP, klayout_outputs, tmp_path / "copy.txt")
    assert r.returncode == 0, r.stdout[-3000:]


def test_k_drc_klayout_fails_on_truncated_or_missing_lyrdb(klayout_outputs, tmp_path):
    """one lyrdb truncated and one removed in each deck (two placements of this run, each cut in one deck
    and removed in the other): the report reader fails on each"""
    run = klayout_outputs
    a, b = judged()[:2]
    for deck, cut, gone in (("mr", a, b), ("lydrc", b, a)):
        f = run / deck / f"{cut}.lyrdb"
        f.write_text(f.read_text()[:1500])
        (run / deck / f"{gone}.lyrdb").unlink()
    rep = tmp_path / "garbled.txt"
    r = drc_report(TOP, run, rep)
    assert r.returncode != 0
    txt = rep.read_text()
    assert re.search(rf"^{a}: sky130A_mr\.drc NOT CHECKED \(.*does not parse.*; sky130A\.lydrc NOT CHECKED \(.*missing",
                     txt, re.M), txt
    assert re.search(rf"^{b}: sky130A_mr\.drc NOT CHECKED \(.*missing.*; sky130A\.lydrc NOT CHECKED \(.*does not parse",
                     txt, re.M), txt
    assert "RESULT: FAIL (check did not run to the end: 4 problem(s))" in txt


def test_k_drc_klayout_fails_on_log_cut_short(klayout_outputs, tmp_path):
    """a log without the deck's normal end (the run stopped early), in each deck: not a pass"""
    run = klayout_outputs
    a, b = judged()[-2:]
    for deck, name in (("mr", a), ("lydrc", b)):
        log = run / deck / f"{name}.klayout.log"
        lines = log.read_text().splitlines()
        log.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    rep = tmp_path / "cut.txt"
    r = drc_report(TOP, run, rep)
    assert r.returncode != 0
    txt = rep.read_text()
    assert re.search(rf"^{a}: sky130A_mr\.drc NOT CHECKED \(.*'release' line", txt, re.M), txt
    assert re.search(rf"^{b}: .*; sky130A\.lydrc NOT CHECKED \(.*does not end with 'Writing report "
                     r"database", txt, re.M), txt


def run_deck(deck, gds, run, name, extra=()):
    """one KLayout run of a deck on a placement's GDS, written as K-drc-klayout writes it"""
    run.mkdir(parents=True, exist_ok=True)
    with open(run / f"{name}.klayout.log", "w") as log:
        subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}",
                        "-rd", f"report={run / (name + '.lyrdb')}", *extra],
                       stdout=log, stderr=subprocess.STDOUT, check=False)


def test_k_drc_klayout_fails_when_groups_are_off(klayout_outputs, tmp_path):
    """sky130A_mr.drc run without feol, beol and offgrid writes none of their rule categories: not a pass"""
    n = judged()[0]
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    run_deck(deck, TOP / "build" / "placements" / f"{n}.gds", klayout_outputs / "mr", n,
             ["-rd", f"top_cell={n}", "-rd", "thr=1"])
    rep = tmp_path / "nogroups.txt"
    r = drc_report(TOP, klayout_outputs, rep)
    assert r.returncode != 0
    assert re.search(rf"^{n}: sky130A_mr\.drc NOT CHECKED \(.*group not switched on", rep.read_text(), re.M)


def test_k_drc_klayout_fails_when_lydrc_feol_is_off(klayout_outputs, tmp_path):
    """sky130A.lydrc as the kit ships it (FEOL = false), under the run-time copy's name: its lyrdb has
    no front-end category (no difftap.2), so the placement is not checked and the check fails"""
    n = judged()[-1]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
    deck = tmp_path / "sky130A_feol.lydrc"
    shutil.copy(kit, deck)
    run_deck(deck, TOP / "build" / "placements" / f"{n}.gds", klayout_outputs / "lydrc", n)
    rep = tmp_path / "feol_off.txt"
    r = drc_report(TOP, klayout_outputs, rep)
    assert r.returncode != 0
    txt = rep.read_text()
    assert re.search(rf"^{n}: sky130A_mr\.drc 0 errors .*; sky130A\.lydrc NOT CHECKED \(.*lacks the FEOL rule "
                     r"categories difftap\.2, .*group not switched on", txt, re.M)


@pytest.mark.parametrize("edit", ["line_missing", "line_twice"])
def test_k_drc_klayout_refuses_lydrc_without_one_feol_line(placed, tmp_path, edit):
    """the run-time copy is made only when the kit's file has the FEOL line exactly once"""
    kit = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc").read_text()
    line = re.search(r"^FEOL *= *false\b.*$", kit, re.M).group(0)
    text = kit.replace(line, "# " + line) if edit == "line_missing" else kit.replace(line, line + "\n" + line)
    deck = tmp_path / "sky130A.lydrc"
    deck.write_text(text)
    p = make(["K-drc-klayout", f"PHYS_LYDRC={deck}"], cwd=placed)
    assert p.returncode != 0
    n = 0 if edit == "line_missing" else 2
    assert f"cannot switch the front-end rules of {deck} on" in p.stdout and f"is there {n} times, not once" in p.stdout
    assert not (placed / "build" / "reports" / "K-drc-klayout.txt").exists()
    assert not list((placed / KLAYOUT_RUN).glob("*/*.lyrdb")), "KLayout ran without the deck copy"


def gate_and_sc(gds):
    """the gates (diff and poly, um boxes) of a cell's GDS and its areaid.sc (81/4) region"""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()

    def reg(layer, datatype):
        r = db.Region()             # a copy of the shapes, not a view of the layout (gone on return)
        r.insert(top.begin_shapes_rec(ly.layer(layer, datatype)))
        return r

    gates = [g.bbox() for g in (reg(65, 20) & reg(66, 20)).each()]
    return [(b.width() * ly.dbu, b.height() * ly.dbu) for b in gates], reg(81, 4), (reg(65, 20) & reg(66, 20))


def probe_tree(tmp_path, case):
    """a copy of the tree with the test cell of a K-drc-klayout case as cells/probe_1/abtgate__probe_1.tcl"""
    tree = copy_tree(tmp_path / "tree")
    (tree / "cells" / "probe_1").mkdir()
    shutil.copy(CASES / "K-drc-klayout" / case, tree / "cells" / "probe_1" / "abtgate__probe_1.tcl")
    return tree


# the probe tree's own cells, all judged, with the arrays (whatever the step of `make check`)
PROBE_CELLS = "CELLS=abtgate__tapvpwrvgnd_1 abtgate__probe_1"
PROBE_CHECK = ["CHECK_CELLS=abtgate__tapvpwrvgnd_1 abtgate__probe_1", "CHECK_ARRAYS=yes"]


def test_k_drc_klayout_nfet_w036_plain_caught_by_lydrc_alone(tmp_path):
    """an NMOS 0.36 um wide drawn as a plain nfet, no areaid.sc: sky130A_mr.drc has no transistor-width
    rule and reports 0; the lydrc copy reports difftap.2 on the gate, and the check fails"""
    tree = probe_tree(tmp_path, "fail/probe_nfet_w036_plain.tcl")
    p = make(["K-drc-klayout", PROBE_CELLS, *PROBE_CHECK], cwd=tree)
    gates, sc, _ = gate_and_sc(tree / "build" / "cells" / "abtgate__probe_1" / "abtgate__probe_1.gds")
    assert gates == [(pytest.approx(0.15), pytest.approx(0.36))] and sc.is_empty(), "the test cell is not as described"
    assert p.returncode != 0, "K-drc-klayout passed a 0.36 um plain nfet"
    txt = report(tree, "K-drc-klayout")
    for n in ("place_probe_1", "array_r0mx", "array_mirror"):
        assert placement_errors(txt, n, "sky130A_mr.drc") == 0
        assert placement_errors(txt, n, "sky130A.lydrc") > 0
    assert placement_errors(txt, "place_tapvpwrvgnd_1", "sky130A.lydrc") == 0
    items = [ln for ln in txt.splitlines() if ln.startswith("  ")]
    assert items and all(ln.startswith("  sky130A.lydrc: [difftap.2] ") and "abtgate__probe_1_" in ln for ln in items)
    # in place_probe_1: the gate's two diffusion edges, 0.36 um long, in the test cell (x 0.48 .. 1.92 um)
    block = txt.split("\nplace_probe_1: ", 1)[1].split("\n")[1:]
    block = block[: next(i for i, ln in enumerate(block) if not ln.startswith("  "))]
    edges = [re.search(r"edge: \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\); under abtgate__probe_1_0\(R0\)$", ln)
             for ln in block]
    assert len(edges) == 2 and all(edges), block
    for x1, y1, x2, y2 in (tuple(map(float, e.groups())) for e in edges):
        assert x1 == x2 and abs(abs(y2 - y1) - 0.36) < 1e-6 and 0.48 < x1 < 1.92
    assert re.search(r"^RESULT: FAIL \(\d+ errors: sky130A_mr\.drc 0, sky130A\.lydrc \d+\)$", txt, re.M)


def test_k_drc_klayout_nfet_w036_sc_passes(tmp_path):
    """the same NMOS, 0.36 um, drawn with the standard-cell gate type inside areaid.sc: at the limit of
    difftap.2b, both decks pass it"""
    tree = probe_tree(tmp_path, "pass/probe_nfet_w036_sc.tcl")
    p = make(["K-drc-klayout", PROBE_CELLS, *PROBE_CHECK], cwd=tree)
    gates, sc, gate_reg = gate_and_sc(tree / "build" / "cells" / "abtgate__probe_1" / "abtgate__probe_1.gds")
    assert gates == [(pytest.approx(0.15), pytest.approx(0.36))], "the test cell is not as described"
    assert (gate_reg - sc).is_empty(), "the gate is not inside areaid.sc"
    assert p.returncode == 0, p.stdout[-3000:]
    txt = report(tree, "K-drc-klayout")
    assert placement_errors(txt, "place_probe_1", "sky130A.lydrc") == 0
    assert "RESULT: PASS (0 errors on 4 placements in each deck)" in txt


P_SPACE = case_names("P-space/fail", "*.patch")


def p_space_cell(patch):
    """the cell a P-space patch damages: the short name that starts the patch's name (mux2i_1_...)"""
    m = re.match(r"^([a-z0-9]+_\d+)_", patch)
    assert m, f"P-space patch {patch} does not start with a cell's short name"
    return m.group(1)


def placement_block(text, name):
    """the lines of one placement in a DRC report: its count line and the error lines under it"""
    lines = text.split("\n")
    i = next((k for k, ln in enumerate(lines) if ln.startswith(f"{name}: ")), None)
    assert i is not None, f"no line for {name} in the report"
    block = [lines[i]]
    for ln in lines[i + 1:]:
        if not ln.startswith("  "):
            break
        block.append(ln)
    return "\n".join(block)


def test_every_tg_mux_has_a_p_space_patch():
    """section 9: each fault runs on every cell it applies to; P-space on each mux cell of CELLS"""
    muxes = [c for c in make_var("CELLS").split() if re.match(r"abtgate__mux", c)]
    assert muxes, "no mux cell in CELLS"
    have = {f"abtgate__{p_space_cell(p)}" for p in P_SPACE}
    assert not [c for c in muxes if c not in have], f"no P-space patch for {[c for c in muxes if c not in have]}"


@pytest.mark.parametrize("patch", P_SPACE)
def test_p_space_caught_by_both_drc_checks(damaged, patch):
    short = p_space_cell(patch)
    cell, name = f"abtgate__{short}", f"place_{short}"
    tree = damaged(f"P-space/fail/{patch}")
    # judged: the damaged cell's placement and one other cell's of this step (one item fails, the other
    # passes); the other placements and the abutment arrays are judged by the real-build tests
    judged_here = [cell] + [c for c in check_cells() if c != cell][:1]
    args = [f"CHECK_CELLS={' '.join(judged_here)}", "CHECK_ARRAYS=no"]
    pm = make(["K-drc-magic", *args], cwd=tree)       # regenerates the cell from the patched recipe
    pk = make(["K-drc-klayout", *args], cwd=tree)
    assert pm.returncode != 0, "K-drc-magic missed P-space"
    assert pk.returncode != 0, "K-drc-klayout missed P-space"
    rm, rk = report(tree, "K-drc-magic"), report(tree, "K-drc-klayout")
    # the cut spacing itself is reported, in the placement of the damaged cell
    assert placement_errors(rm, name) > 0 and "(li.3)" in placement_block(rm, name)
    assert placement_errors(rk, name, "sky130A_mr.drc") > 0
    assert placement_errors(rk, name, "sky130A.lydrc") > 0
    bk = placement_block(rk, name)
    assert re.search(rf"^  sky130A_mr\.drc: \[li\.3\] .*{cell}", bk, re.M), bk
    assert re.search(rf"^  sky130A\.lydrc: \[li\.3\] .*{cell}", bk, re.M), bk
    # the other cell's own placement judged in this run stays clean: the patch damages one cell
    assert len(judged_here) == 2, judged_here
    for c in judged_here:
        if c != cell:
            n = "place_" + c[len("abtgate__"):]
            assert placement_errors(rm, n) == 0, placement_block(rm, n)
            assert placement_errors(rk, n, "sky130A_mr.drc") == 0 and placement_errors(rk, n, "sky130A.lydrc") == 0
