"""K-drc-magic and K-drc-klayout (abtgate specification, sections 2.3 and 6) and P-space (section 9).

The checks run on the placements of signoff/drc/placements.tcl: each cell between two tap cells, and
two abutment arrays (R0/MX rows; and with every cell also mirrored, MY/R180). K-drc-klayout runs two kit
decks on each: sky130A_mr.drc, and a run-time copy of sky130A.lydrc with its front-end rules on. The
failing cases garble an input in a copy of the tree or a copy of the checks' outputs (a Magic log with a
line Magic skipped or one no clean run prints, one error just past the limit of 0), run the checks on a
copy where the patches of tests/cases/P-space/fail/ cut an li1 spacing below li.3 (one patch per cell of
CELLS, named after it: the patches of one step's cells in one copy, the tap cell's in its own, since
every placement holds tap cells; the single-item case puts one damaged placement's outputs among the
step's clean ones), or on a copy with a test cell of tests/cases/K-drc-klayout/ (an NMOS 0.36 um wide,
plain or standard-cell gate); each asserts the reason in the report, not only the exit status.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import (CASES, STEPS, TOP, apply_patch, case_names, check_arrays, check_cells, copy_tree, make,
                      make_var, nonempty, short)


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
MAGIC_RUN = Path("build") / "run" / "phys" / "drc-magic"


def test_placements():
    p = make("placements")
    assert p.returncode == 0, p.stdout[-3000:]
    txt = (TOP / "build" / "placements" / "placements.txt").read_text()
    assert "array_r0mx:" in txt and "array_mirror:" in txt
    assert "every ordered pair" in txt


@pytest.fixture(scope="module")
def magic_top():
    """K-drc-magic run once on the tree; its outputs are copied and garbled by the failing cases"""
    return make("K-drc-magic")


@pytest.mark.each_step
def test_k_drc_magic_passes(magic_top):
    assert magic_top.returncode == 0, magic_top.stdout[-3000:]
    txt = report(TOP, "K-drc-magic")
    for n in judged():
        assert placement_errors(txt, n) == 0
    assert f"RESULT: PASS (0 errors on {len(judged())} placements)" in txt
    # every line of every placement's Magic log was read (drc_report.py's MAGIC_LOG_LINES): none says that
    # Magic skipped a line of a .mag (the empty MASKHINTS properties of f4f85df did)
    for n in judged():
        log = (TOP / MAGIC_RUN / f"{n}.magic.log").read_text()
        assert "Skipping bad" not in log and "MASKHINTS" not in log, n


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


def li1_spacings(gds, below_um=0.175):
    """the li1 (67/20) spacings under below_um in a cell's GDS, in um (KLayout's space check on the merged
    li1)"""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    r = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(67, 20))).merged()
    return sorted(round(e.distance() * ly.dbu, 4) for e in r.space_check(int(round(below_um / ly.dbu))).each())


@pytest.mark.each_step
def test_li1_spacing_at_li3_passes(magic_top, klayout_top):
    """the side of P-space just inside the rule: no judged cell has li1 closer than li.3 (0.170 um), the cells
    with li1 exactly 0.170 um apart are there (each logic cell's P-space patch takes one such spacing to
    0.165 um, as its header says), and K-drc-magic and both decks of K-drc-klayout pass their placements in
    this run"""
    at_rule = []
    for c in check_cells():
        s = li1_spacings(TOP / "build" / "cells" / c / f"{c}.gds")
        assert not [v for v in s if v < 0.17 - 1e-6], (c, s)
        if s and abs(s[0] - 0.17) < 1e-6:
            at_rule.append(c)
    assert at_rule, f"no cell of {check_cells()} has li1 exactly at li.3"
    rm, rk = report(TOP, "K-drc-magic"), report(TOP, "K-drc-klayout")
    for c in at_rule:
        assert_clean(rm, rk, c)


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


def drc_report(placed, run, rep, tool="klayout"):
    """run the report reader of the DRC checks alone on a run folder, judging the placements that
    K-drc-klayout (or K-drc-magic) judged in this run (judged())"""
    return subprocess.run([sys.executable, str(TOP / "signoff" / "drc" / "drc_report.py"), tool,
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


@pytest.fixture
def magic_outputs(magic_top, tmp_path):
    """a copy of the tree's K-drc-magic outputs (a .magic.txt and a .magic.log per placement)"""
    src = TOP / MAGIC_RUN
    assert (src / f"{judged()[0]}.magic.txt").is_file(), "K-drc-magic wrote no output"
    run = tmp_path / "drc-magic"
    shutil.copytree(src, run)
    return run


def test_k_drc_magic_outputs_copy_pass(magic_outputs, tmp_path):
    """the reader passes the copied outputs untouched (0 errors: the limit; the cases below start from them)"""
    rep = tmp_path / "copy.txt"
    r = drc_report(TOP, magic_outputs, rep, "magic")
    assert r.returncode == 0, r.stdout[-3000:]
    assert f"RESULT: PASS (0 errors on {len(judged())} placements)" in rep.read_text()


# a line put into one placement's Magic log, and the reason the report must give for that placement
MAGIC_LOG_GARBLES = {
    # as Magic 8.3.629 printed them at f4f85df, reading the cells' empty MASKHINTS properties
    "skipped_property": ("Skipping bad property line: string MASKHINTS_NSDM",
                         r"Magic skipped a line of its input \(1 such lines in .*\): Skipping bad property line: "
                         r"string MASKHINTS_NSDM$"),
    "skipped_rlabel": ('Skipping bad "rlabel" line: rlabel locali 1 2 3',
                       r'Magic skipped a line of its input \(1 such lines in .*\): Skipping bad "rlabel" line: '
                       r"rlabel locali 1 2 3$"),
    "unknown_line": ("Some line no clean run prints",
                     r"unparsed line in the Magic log .* \(1 such lines\): 'Some line no clean run prints'$"),
}


@pytest.mark.parametrize("garble", sorted(MAGIC_LOG_GARBLES))
def test_k_drc_magic_fails_on_a_skipped_or_unparsed_log_line(magic_outputs, tmp_path, garble):
    """one line added to the Magic log of one placement (the last judged): that placement is not checked,
    with the line as the reason; every other placement of the run passes with 0 errors"""
    line, why = MAGIC_LOG_GARBLES[garble]
    names = judged()
    bad = names[-1]
    log = magic_outputs / f"{bad}.magic.log"
    text = log.read_text().splitlines()
    text.insert(len(text) // 2, line)
    log.write_text("\n".join(text) + "\n")
    rep = tmp_path / "garbled.txt"
    r = drc_report(TOP, magic_outputs, rep, "magic")
    assert r.returncode != 0
    txt = rep.read_text()
    assert re.search(rf"^{bad}: NOT CHECKED: {bad}: {why}", txt, re.M), txt
    for n in names[:-1]:
        assert placement_errors(txt, n) == 0, txt
    assert "RESULT: FAIL (check did not run to the end: 1 problem(s))" in txt


def test_k_drc_magic_one_error_fails(magic_outputs, tmp_path):
    """just past the limit of 0 errors: one error box in one placement's Magic output fails the check with
    1 error, named with its rule text; every other placement passes"""
    names = judged()
    bad = names[0]
    f = magic_outputs / f"{bad}.magic.txt"
    lines = f.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("tiles "))
    lines.insert(k, "error 100 200 134 240 Local interconnect spacing < 0.17um (li.3)")
    f.write_text("\n".join(lines) + "\n")
    rep = tmp_path / "one.txt"
    r = drc_report(TOP, magic_outputs, rep, "magic")
    assert r.returncode != 0
    txt = rep.read_text()
    assert placement_errors(txt, bad) == 1, txt
    assert re.search(rf"^  Local interconnect spacing < 0\.17um \(li\.3\) at \(0\.500, 1\.000\)-\(0\.670, 1\.200\) um; "
                     rf"under ", placement_block(txt, bad), re.M), txt
    for n in names[1:]:
        assert placement_errors(txt, n) == 0, txt
    assert "RESULT: FAIL (1 errors)" in txt


@pytest.mark.parametrize("deck", ["mr", "lydrc"])
def test_k_drc_klayout_one_item_fails(klayout_outputs, tmp_path, deck):
    """just past the limit of 0 errors in each deck: one <item> in one placement's lyrdb of one deck fails
    the check with 1 error in that deck; the other deck and every other placement pass"""
    names = judged()
    bad = names[-1]
    f = klayout_outputs / deck / f"{bad}.lyrdb"
    text = f.read_text()
    item = (f"<item><tags/><category>'li.3'</category><cell>{bad}</cell><visited>false</visited>"
            "<multiplicity>1</multiplicity><values><value>edge-pair: (0.5,1;0.5,1.2)/(0.665,1.2;0.665,1)</value>"
            "</values></item>")
    assert text.count("<items>") == 1 or text.count("<items/>") == 1, text[-500:]
    text = text.replace("<items/>", f"<items>{item}</items>") if "<items/>" in text else \
        text.replace("<items>", f"<items>{item}", 1)
    f.write_text(text)
    rep = tmp_path / "one.txt"
    r = drc_report(TOP, klayout_outputs, rep)
    assert r.returncode != 0
    txt = rep.read_text()
    label = {"mr": "sky130A_mr.drc", "lydrc": "sky130A.lydrc"}[deck]
    other = [d for d in DECKS if d != label][0]
    assert placement_errors(txt, bad, label) == 1 and placement_errors(txt, bad, other) == 0, txt
    assert re.search(rf"^  {re.escape(label)}: \[li\.3\] .*edge-pair", placement_block(txt, bad), re.M), txt
    for n in names[:-1]:
        assert placement_errors(txt, n, DECKS[0]) == 0 and placement_errors(txt, n, DECKS[1]) == 0, txt
    by = "sky130A_mr.drc 1, sky130A.lydrc 0" if deck == "mr" else "sky130A_mr.drc 0, sky130A.lydrc 1"
    assert f"RESULT: FAIL (1 errors: {by})" in txt


@pytest.mark.cells("abtgate__conb_1", "abtgate__inv_1")
def test_k_drc_magic_fails_on_a_property_line_magic_skips(placed):
    """the .mag of conb_1 gets the property line Magic 8.3.629 wrote for an emptied MASKHINTS property at
    f4f85df (`string MASKHINTS_NSDM`, no value), which it then skips on reading: K-drc-magic, run by Magic on
    conb_1's and inv_1's placements, fails conb_1's with the line Magic printed and passes inv_1's"""
    mag = placed / "build" / "cells" / "abtgate__conb_1" / "abtgate__conb_1.mag"
    text = mag.read_text()
    assert text.count("<< properties >>\n") == 1, "no properties section in the cell's .mag"
    mag.write_text(text.replace("<< properties >>\n", "<< properties >>\nstring MASKHINTS_NSDM\n"))
    p = make(["K-drc-magic", "CHECK_CELLS=abtgate__conb_1 abtgate__inv_1", "CHECK_ARRAYS=no"], cwd=placed)
    assert p.returncode != 0
    txt = report(placed, "K-drc-magic")
    assert re.search(r"^place_conb_1: NOT CHECKED: place_conb_1: Magic skipped a line of its input \(\d+ such lines "
                     r"in .*\): Skipping bad property line: string MASKHINTS_NSDM$", txt, re.M), txt
    assert placement_errors(txt, "place_inv_1") == 0, txt
    assert "RESULT: FAIL (check did not run to the end: 1 problem(s))" in txt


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
TAP = "abtgate__tapvpwrvgnd_1"


def p_space_cell(patch):
    """the cell a P-space patch damages: the short name that starts the patch's name (mux2i_1_...)"""
    m = re.match(r"^([a-z0-9]+_\d+)_", patch)
    assert m, f"P-space patch {patch} does not start with a cell's short name"
    return m.group(1)


def p_space_groups():
    """the P-space patches of the cells other than the tap cell, one group per step of `make check` (the
    cells of STEP<n>_CELLS), each group marked with its cells so that it runs in their step. All the
    patches of a group go into one copy of the tree, judged by one run of each DRC check: each damages
    its own cell, and each cell's placement holds only that cell between two tap cells. The tap cell,
    which every placement holds, has its own copy (test_p_space_on_the_tap_cell). An empty case set is
    its one failing parameter (case_names)."""
    if not all(isinstance(p, str) and p.endswith(".patch") for p in P_SPACE):
        return P_SPACE
    out = []
    for n in STEPS:
        cells = make_var(f"STEP{n}_CELLS").split()
        group = tuple(p for p in P_SPACE if f"abtgate__{p_space_cell(p)}" in cells and
                      f"abtgate__{p_space_cell(p)}" != TAP)
        if group:
            out.append(pytest.param(group, id=f"step{n}",
                                    marks=pytest.mark.cells(*[f"abtgate__{p_space_cell(p)}" for p in group])))
    return nonempty(out, "P-space/fail patches of a step")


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


def p_space_tree(tmp_path, patches):
    """a copy of the tree with every patch of patches applied (tests/cases/P-space/fail/)"""
    tree = copy_tree(tmp_path / "tree")
    for p in patches:
        apply_patch(tree, CASES / "P-space" / "fail" / p)
    return tree


def run_both(tree, cells):
    """K-drc-magic and K-drc-klayout on the placements of cells (no abutment array) in a copied tree; the
    first run regenerates the damaged cells from their patched recipes and the placements. Returns the two
    reports."""
    args = [f"CHECK_CELLS={' '.join(cells)}", "CHECK_ARRAYS=no"]
    pm = make(["-j2", "K-drc-magic", *args], cwd=tree)    # -j2: the damaged cells regenerate two at a time
    pk = make(["K-drc-klayout", *args], cwd=tree)
    rm, rk = report(tree, "K-drc-magic"), report(tree, "K-drc-klayout")
    assert len(re.findall(r"^place_\S+: ", rm, re.M)) == len(cells), rm
    assert len(re.findall(r"^place_\S+: ", rk, re.M)) == len(cells), rk
    return pm, pk, rm, rk


def assert_li3_in(rm, rk, cell):
    """the cut li1 spacing (li.3) is reported in the placement of cell, by Magic and by both kit decks, on
    cell's own instance"""
    name = f"place_{short(cell)}"
    bm = placement_block(rm, name)
    assert placement_errors(rm, name) > 0 and re.search(rf"^  .*\(li\.3\) at .*; under .*{cell}_\d", bm, re.M), bm
    bk = placement_block(rk, name)
    for d in DECKS:
        assert placement_errors(rk, name, d) > 0, bk
        assert re.search(rf"^  {re.escape(d)}: \[li\.3\] .*; under .*{cell}_\d", bk, re.M), bk


def assert_clean(rm, rk, cell):
    name = f"place_{short(cell)}"
    assert placement_errors(rm, name) == 0, placement_block(rm, name)
    for d in DECKS:
        assert placement_errors(rk, name, d) == 0, placement_block(rk, name)


def test_every_cell_has_a_p_space_patch():
    """section 9: each fault runs on every cell it applies to. P-space applies to every cell of CELLS: each
    has li1 of two nets facing each other across the row, whose spacing li.3 governs (in the fill cells
    the VGND and VPWR rails; in the tap cell the straps of its two taps; in the logic cells their
    signal li1)"""
    cells = make_var("CELLS").split()
    assert cells, "no cell in CELLS"
    have = {f"abtgate__{p_space_cell(p)}" for p in P_SPACE}
    assert not [c for c in cells if c not in have], f"no P-space patch for {[c for c in cells if c not in have]}"


def mixed_run(tmp_path, tree, tool, name):
    """a copy of the real tree's outputs of K-drc-magic or K-drc-klayout (this step's run, magic_top or
    klayout_top) in which the outputs of one placement are those of the damaged tree's run; the reader
    (drc_report.py) judges it with this step's placements (judged()). Each placement has its own Magic
    process and its own KLayout processes, so this is the run in which that one placement was damaged."""
    sub = {"magic": MAGIC_RUN, "klayout": KLAYOUT_RUN}[tool]
    files = ([f"{name}.magic.txt", f"{name}.magic.log"] if tool == "magic" else
             [f"{d}/{name}.{x}" for d in ("mr", "lydrc") for x in ("lyrdb", "klayout.log")])
    run = tmp_path / f"mixed-{tool}"
    shutil.copytree(TOP / sub, run)
    for fn in files:
        assert (run / fn).is_file() and (tree / sub / fn).is_file(), fn
        shutil.copy(tree / sub / fn, run / fn)
    rep = tmp_path / f"mixed-{tool}.txt"
    r = drc_report(TOP, run, rep, tool)
    return r, rep.read_text()


@pytest.mark.parametrize("patches", p_space_groups())
def test_p_space_caught_by_both_drc_checks(magic_top, klayout_top, tmp_path, patches):
    """the patches of one step's cells in one copy: each damaged cell's placement fails with li.3 on that
    cell's instance in K-drc-magic and in both decks of K-drc-klayout.

    The single-item case of both checks (issue 8, item 7): the outputs of the first damaged cell's placement
    put in place of its clean ones in this step's real run (mixed_run), judged with every placement of
    that run (the step's cells, and the abutment arrays in their step): that one placement fails with
    li.3, every other one has 0 errors in Magic and in both decks, and the total is that placement's."""
    cells = [f"abtgate__{p_space_cell(p)}" for p in patches]
    tree = p_space_tree(tmp_path, patches)
    pm, pk, rm, rk = run_both(tree, cells)
    assert pm.returncode != 0, "K-drc-magic missed P-space"
    assert pk.returncode != 0, "K-drc-klayout missed P-space"
    for c in cells:
        assert_li3_in(rm, rk, c)
    assert re.search(r"^RESULT: FAIL \(\d+ errors\)$", rm, re.M), rm
    assert re.search(r"^RESULT: FAIL \(\d+ errors: sky130A_mr\.drc \d+, sky130A\.lydrc \d+\)$", rk, re.M), rk
    # the single-item case
    one = f"place_{short(cells[0])}"
    names = judged()
    assert one in names and len(names) >= 2, names
    r1, xm = mixed_run(tmp_path, tree, "magic", one)
    r2, xk = mixed_run(tmp_path, tree, "klayout", one)
    assert r1.returncode != 0 and r2.returncode != 0
    assert placement_block(xm, one) == placement_block(rm, one), (placement_block(xm, one), placement_block(rm, one))
    assert placement_block(xk, one) == placement_block(rk, one), (placement_block(xk, one), placement_block(rk, one))
    n = placement_errors(xm, one)
    nm, nl = placement_errors(xk, one, DECKS[0]), placement_errors(xk, one, DECKS[1])
    assert n > 0 and nm > 0 and nl > 0
    for p in names:
        if p != one:
            assert placement_errors(xm, p) == 0, xm
            assert placement_errors(xk, p, DECKS[0]) == 0 and placement_errors(xk, p, DECKS[1]) == 0, xk
    assert len(re.findall(r"^(place_\S+|array_\S+): ", xm, re.M)) == len(names), xm
    assert len(re.findall(r"^(place_\S+|array_\S+): ", xk, re.M)) == len(names), xk
    assert re.search(rf"^RESULT: FAIL \({n} errors\)$", xm, re.M), xm
    assert re.search(rf"^RESULT: FAIL \({nm + nl} errors: sky130A_mr\.drc {nm}, sky130A\.lydrc {nl}\)$", xk, re.M), xk


@pytest.mark.cells(TAP)
def test_p_space_on_the_tap_cell(tmp_path):
    """the tap cell's P-space patch: every placement holds tap cells, so the two judged here (the tap
    cell's own and fill_1's) both fail, each with li.3 on tap instances alone, never on fill_1's"""
    patch = "tapvpwrvgnd_1_li1_space.patch"
    tree = p_space_tree(tmp_path, [patch])
    other = "abtgate__fill_1"
    pm, pk, rm, rk = run_both(tree, [TAP, other])
    assert pm.returncode != 0 and pk.returncode != 0, "a DRC check missed P-space on the tap cell"
    for c in (TAP, other):
        name = f"place_{short(c)}"
        bm, bk = placement_block(rm, name), placement_block(rk, name)
        assert placement_errors(rm, name) > 0 and placement_errors(rk, name, DECKS[0]) > 0 \
            and placement_errors(rk, name, DECKS[1]) > 0, (bm, bk)
        items = [ln for ln in (bm + "\n" + bk).splitlines() if ln.startswith("  ")]
        assert items and all(re.search(r"(\(li\.3\) at |\[li\.3\] ).*; under " + TAP + r"_\d+\(R0\)$", ln)
                             for ln in items), items
        assert not any(other in ln for ln in items), items
