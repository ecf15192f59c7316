"""K-lvs (specification, section 6) and its planted faults P-wl, P-ports and P-contact (section 9).

- K-lvs on the real build passes, cell by cell; each cell with no devices (tap, fill) is decided by the
  nets of its ports and bodies as well: the tap's layout joins VPB (n-well) to VPWR and VNB
  (p-substrate/p-well) to VGND, each fill keeps its four nets apart, and the schematics say the same.
- K-lvs fails when an input is removed or garbled: an extracted netlist deleted, an extracted netlist
  cut short, a schematic cut short (tests/cases/K-lvs/fail/*.patch); the tap's .ext deleted, cut short
  or holding a record K-lvs does not read; Magic's tech file missing, or one whose resistance classes
  are not those of the .ext.
- The netgen-output reader decides saved outputs (tests/cases/K-lvs/{pass,fail}/<case>/, remade by
  tests/cases/K-lvs/saved_outputs.sh): each pass case reads as a match, each fail case does not
  (among them a report whose final line is missing).
- Nets of ports and bodies, damaged on each side (tests/cases/K-lvs/fail/*.patch with an `Expected in
  the K-lvs report:` line): a fill cell with an added n+ tap (VPB joined to VPWR) or p+ tap (VNB joined
  to VGND); the tap's schematic without its `*.net` lines, with its bodies swapped, with a misspelt
  name; a `*.net` line in a cell with devices. Each fails K-lvs with the reason its patch names.
- P-contact on the tap: the tap's n+ tap contact, its p+ tap contact, its n+ tap, its p+ tap removed
  (tests/cases/P-contact/fail/tapvpwrvgnd_1_*.patch; the other cells' P-contact patches are run by
  tests/test_17_faults.py): each fails K-lvs with the reason its patch names, while the tap's port
  lists and its positional wrapper still agree (the steps that passed such a tap before) and the other
  body's net still agrees; every other cell passes.
- P-wl: a device's W or L in the schematic 1.01 % from the layout fails K-lvs; 0.99 % passes; each of W
  and L on both sides (the schematic's value above the layout's and below it).
- P-ports: two ports swapped on a schematic's .subckt line fail K-lvs, though netgen's own
  comparison (pins by name) still matches.
- "Caught by K-lvs alone": for each damaged copy, signoff/lvs/readers.py lists the make targets that
  read the patched file (make's database), remakes the derived files made from it and compares them
  with the undamaged build, and searches scripts for other readers; every other check (K-*) that may
  see the damage is run on the copy and must pass. A record of each is written to
  build/run/lvs-faults/<patch>.txt. A script that names a schematic but is run only by targets that
  no check reaches (the select study) is recorded as such; one that a check reaches stays a problem.
- Each P-wl size set just past the tolerance has its pair just inside it; every cell with devices has a
  P-wl patch and every cell a P-ports patch.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, TOP, case_paths, check_cells, copy_tree, make, nonempty

sys.path.insert(0, str(TOP / "signoff" / "lvs"))
import readers  # noqa: E402
import spice_netlist  # noqa: E402

SETUP = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
MAGIC_TECH = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech"
TAP = "abtgate__tapvpwrvgnd_1"
REPORT = Path("build/reports/K-lvs.txt")
RECORDS = TOP / "build" / "run" / "lvs-faults"


def cells(tree=TOP):
    v = readers.make_database(tree)[0]
    assert "CELLS" in v, "CELLS not in make's database"
    return v["CELLS"].split()


def judged():
    """the cells K-lvs judges in this run (CHECK_CELLS: every cell, or a step's cells in `make check`)"""
    return check_cells()


def report(tree):
    p = Path(tree) / REPORT
    assert p.is_file(), f"K-lvs wrote no report {p}"
    return p.read_text()


def section(text, cell):
    m = re.search(rf"^cell {re.escape(cell)}: (PASS|FAIL).*?(?=^cell |^summary:)", text, re.M | re.S)
    assert m, f"no section for {cell} in the K-lvs report:\n{text}"
    return m.group(1), m.group(0)


def views_up_to_date(tree):
    """Bring the copied tree's cell views up to date first, so that K-lvs's own sub-make has nothing
    to rebuild and cannot remake a file that the test removes or garbles."""
    views = [str(Path(tree) / "build" / "cells" / c / f"{c}.gds") for c in cells(tree)]
    make(views, cwd=tree, check=True)


def patched_files(patch):
    return [ln[len("+++ b/"):].split("\t")[0].strip() for ln in Path(patch).read_text().split("\n")
            if ln.startswith("+++ b/")]


def _patches(fault, kind):
    return case_paths(f"{fault}/{kind}", "*.patch")


# ---------------------------------------------------------------------------- K-lvs on the real build
@pytest.mark.each_step
def test_k_lvs_real_build():
    r = make("K-lvs")
    text = report(TOP)
    assert r.returncode == 0, r.stdout[-4000:]
    assert set(re.findall(r"^cell (\S+): ", text, re.M)) == set(judged()), text[-3000:]
    for c in judged():
        verdict, sec = section(text, c)
        assert verdict == "PASS", sec
        assert "port lists (text): equal" in sec, sec
        assert "netgen positional wrapper" in sec and "Circuits match uniquely." in sec, sec
    assert text.rstrip().endswith("K-lvs: PASS")
    # cells with no devices: the nets of their ports and bodies, read from the layout and the schematic
    kinds = {c: json.loads((TOP / "build/cells" / c / f"{c}.json").read_text())["kind"] for c in judged()}
    free = sorted(c for c in judged() if re.search(r"^  extracted: .*: 0 devices", section(text, c)[1], re.M))
    assert free == sorted(c for c, k in kinds.items() if k in ("tap", "fill")), (free, kinds)
    assert (TAP in free) == (TAP in judged()), (free, kinds)
    for c in free:
        sec = section(text, c)[1]
        assert "nets of ports and bodies: equal" in sec, sec
        lay = re.search(r"^  nets of ports and bodies \(VPB the n-well, VNB the p-substrate/p-well\), "
                        r"layout \(build/cells/.*\.ext\): (.*)$", sec, re.M)
        assert lay, sec
        nets = re.findall(r"\{([^}]*)\}", lay.group(1))
        want = ["VGND VNB", "VPB VPWR"] if kinds[c] == "tap" else ["VGND", "VNB", "VPB", "VPWR"]
        assert sorted(nets) == want, sec
    for c in set(judged()) - set(free):
        assert "nets of ports and bodies" not in section(text, c)[1]


# ---------------------------------------------------------------------------- removed or garbled inputs
def test_k_lvs_fails_on_removed_extracted_netlist(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    views_up_to_date(tree)
    c = judged()[0]
    f = tree / "build" / "cells" / c / f"{c}.lvs.spice"
    assert f.is_file()
    f.unlink()
    r = make("K-lvs", cwd=tree)
    assert r.returncode != 0, r.stdout[-3000:]
    verdict, sec = section(report(tree), c)
    assert verdict == "FAIL" and "file missing" in sec, sec


def test_k_lvs_fails_on_cut_extracted_netlist(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    views_up_to_date(tree)
    c = judged()[0]
    f = tree / "build" / "cells" / c / f"{c}.lvs.spice"
    text = f.read_text()
    f.write_text(text[: len(text) // 2])  # cut in the middle, as an interrupted write would
    r = make("K-lvs", cwd=tree)
    assert r.returncode != 0, r.stdout[-3000:]
    verdict, sec = section(report(tree), c)
    assert verdict == "FAIL", sec


@pytest.mark.cells("abtgate__buf_1")
def test_k_lvs_fails_on_truncated_schematic(damaged):
    tree = damaged("K-lvs/fail/buf_1_truncated_schematic.patch")
    r = make("K-lvs", cwd=tree)
    assert r.returncode != 0, r.stdout[-3000:]
    verdict, sec = section(report(tree), "abtgate__buf_1")
    assert verdict == "FAIL" and "has no .ends" in sec, sec


def _tap_ext_damaged(tmp_path, edit):
    """K-lvs on a copy whose tap .ext file is edited by edit(path) after the views are up to date
    (the .ext is no make target: K-lvs's sub-make does not remake it); returns the tap's section."""
    tree = copy_tree(tmp_path / "tree")
    views_up_to_date(tree)
    f = tree / "build" / "cells" / TAP / f"{TAP}.ext"
    assert f.is_file()
    edit(f)
    r = make("K-lvs", cwd=tree)
    assert r.returncode != 0, r.stdout[-3000:]
    text = report(tree)
    verdict, sec = section(text, TAP)
    assert verdict == "FAIL", sec
    for c in judged():
        if c != TAP:
            assert section(text, c)[0] == "PASS", section(text, c)[1]
    return sec


@pytest.mark.cells(TAP)
def test_k_lvs_fails_on_removed_ext(tmp_path):
    sec = _tap_ext_damaged(tmp_path, lambda f: f.unlink())
    assert "nets of ports and bodies: layout: build/cells/" in sec and ".ext: file missing or empty" in sec, sec


@pytest.mark.cells(TAP)
def test_k_lvs_fails_on_cut_ext(tmp_path):
    def cut(f):
        text = f.read_text()
        f.write_text(text[: text.index("\nsubstrate ")])  # cut before its last record, the substrate
    sec = _tap_ext_damaged(tmp_path, cut)
    assert "no substrate record (file cut short?)" in sec, sec


@pytest.mark.cells(TAP)
def test_k_lvs_fails_on_unknown_ext_record(tmp_path):
    def add(f):
        f.write_text(f.read_text() + 'killnode "VPWR"\n')
    sec = _tap_ext_damaged(tmp_path, add)
    assert "record K-lvs does not read" in sec and "killnode" in sec, sec


def _k_lvs_with_tech(tmp_path, tech):
    tree = copy_tree(tmp_path / "tree")
    views_up_to_date(tree)
    r = make(["K-lvs", f"LVS_MAGIC_TECH={tech}"], cwd=tree)
    assert r.returncode != 0, r.stdout[-3000:]
    return report(tree)


@pytest.mark.cells(TAP)
def test_k_lvs_fails_without_magic_tech(tmp_path):
    missing = tmp_path / "none" / "sky130A.tech"
    text = _k_lvs_with_tech(tmp_path, missing)
    assert f"FAIL: Magic tech file {missing} missing" in text, text[-2000:]
    verdict, sec = section(text, TAP)
    assert verdict == "FAIL" and f"Magic tech file {missing} missing" in sec, sec


@pytest.mark.cells(TAP)
def test_k_lvs_fails_on_other_resist_classes(tmp_path):
    """a tech file whose n-well resistance differs from the .ext's classes: the class order is not known"""
    src = MAGIC_TECH.read_text()
    old = re.search(r"^\s*resist \(nwell\)/well\s+950000\s*$", src, re.M)
    assert old, "the kit's tech file has no `resist (nwell)/well 950000` line"
    (tmp_path / "tech").mkdir()
    tech = tmp_path / "tech" / "sky130A.tech"
    tech.write_text(src[:old.start()] + " resist (nwell)/well 950001" + src[old.end():])
    text = _k_lvs_with_tech(tmp_path, tech)
    verdict, sec = section(text, TAP)
    assert verdict == "FAIL" and "are not the 24 resist lines of style ngspice()" in sec, sec


# ---------------------------------------------------------------------------- nets of ports and bodies
def expected(patch):
    """the text that a patch's `Expected in the K-lvs report:` line names"""
    m = re.findall(r"^Expected in the K-lvs report: (.+)$", Path(patch).read_text(), re.M)
    assert len(m) == 1, f"{patch.name}: no single `Expected in the K-lvs report:` line"
    return m[0].strip()


def _nets_patches(fault):
    return nonempty([p for p in _patches(fault, "fail")
                     if isinstance(p, Path) and "Expected in the K-lvs report:" in p.read_text()], f"{fault}/fail nets")


def _k_lvs_fails_on(damaged, patch):
    """K-lvs on a copy damaged by patch (one cell's file): the run fails, the patched cell's section is
    FAIL and every other cell judged in the same run passes; returns the patched cell's section."""
    tree = damaged(patch)
    cell = Path(patched_files(patch)[0]).stem
    r = make("K-lvs", cwd=tree)
    text = report(tree)
    assert r.returncode != 0, text
    verdict, sec = section(text, cell)
    assert verdict == "FAIL", sec
    for c in judged():
        if c != cell:
            assert section(text, c)[0] == "PASS", section(text, c)[1]
    return sec


def _k_lvs_damaged(damaged, patch):
    sec = _k_lvs_fails_on(damaged, patch)
    assert expected(patch) in sec, f"{patch.name}: {expected(patch)!r} not in\n{sec}"
    return sec


@pytest.mark.parametrize("patch", _nets_patches("K-lvs"), ids=lambda p: p.stem)
def test_k_lvs_fails_on_damaged_nets(damaged, patch):
    _k_lvs_damaged(damaged, patch)


def test_nets_cases_on_each_side():
    """the layout joins what the schematic keeps apart (fill + tap), on each body; the schematic says
    nothing, says it wrong, or names what is no net"""
    names = {p.stem for p in _nets_patches("K-lvs")}
    assert {"fill_1_ntap_VPB_VPWR", "fill_1_ptap_VNB_VGND", "tapvpwrvgnd_1_no_net_lines",
            "tapvpwrvgnd_1_net_bodies_swapped", "tapvpwrvgnd_1_net_unknown_name", "buf_1_net_line"} <= names, names


def _tap_contact_patches():
    """P-contact on the tap (tapvpwrvgnd_1_*.patch); the other cells' P-contact patches: tests/test_17_faults.py"""
    return case_paths("P-contact/fail", "tapvpwrvgnd_1_*.patch")


@pytest.mark.parametrize("patch", _tap_contact_patches(), ids=lambda p: p.stem)
def test_p_contact_fails_k_lvs(damaged, patch):
    sec = _k_lvs_damaged(damaged, patch)
    # the steps that passed such a tap before still agree: the damage is seen by the nets alone
    assert "port lists (text): equal" in sec, sec
    assert re.search(r"netgen positional wrapper \(.*\): verdict match", sec), sec
    # one body is cut off; the other body's net still agrees
    pair = "VPB VPWR" if "VPB VPWR" in expected(patch) else "VGND VNB"
    other = {"VPB VPWR": "VGND VNB", "VGND VNB": "VPB VPWR"}[pair]
    assert pair in expected(patch) and f"joins {other} " not in sec, sec
    assert re.search(r"layout \(build/cells/.*\.ext\): .*\{" + other + r"\}", sec), sec


def test_p_contact_covers_both_taps():
    """P-contact on the tap cell: each tap's contact and each tap removed (section 9; section 6, K-lvs:
    a tap whose well or substrate tap is missing fails)"""
    got = {p.stem: expected(p) for p in _tap_contact_patches()}
    want = {"tapvpwrvgnd_1_ntap_contact": "VPB VPWR", "tapvpwrvgnd_1_ntap": "VPB VPWR",
            "tapvpwrvgnd_1_ptap_contact": "VGND VNB", "tapvpwrvgnd_1_ptap": "VGND VNB"}
    for name, pair in want.items():
        assert name in got and f"the schematic joins {pair} into one net" in got[name], (name, got)


# ---------------------------------------------------------------------------- the netgen-output reader
def _saved(kind):
    d = CASES / "K-lvs" / kind
    return sorted(p for p in d.iterdir() if p.is_dir()) if d.is_dir() else []


def _read_saved(case):
    top = (case / "top").read_text().strip()
    return subprocess.run([sys.executable, str(TOP / "signoff/lvs/netgen_report.py"), "--top", top,
                           "--txt", str(case / "run.txt"), "--stdout", str(case / "run.stdout"),
                           "--json", str(case / "run.json"), "--setup", str(SETUP)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_saved_cases_exist():
    assert len(_saved("pass")) >= 5 and len(_saved("fail")) >= 8
    assert (CASES / "K-lvs/fail/final_line_missing").is_dir()


@pytest.mark.parametrize("case", _saved("pass"), ids=lambda p: p.name)
def test_reader_passes_saved_match(case):
    p = _read_saved(case)
    assert p.returncode == 0 and p.stdout.startswith("verdict: match"), p.stdout


@pytest.mark.parametrize("case", _saved("fail"), ids=lambda p: p.name)
def test_reader_fails_saved_miss(case):
    p = _read_saved(case)
    assert p.returncode != 0 and not p.stdout.startswith("verdict: match"), p.stdout


# ---------------------------------------------------------------------------- P-wl and P-ports
_UNDAMAGED = {}  # check -> exit code on one undamaged copy, made once per test session


@pytest.fixture(scope="session")
def undamaged(tmp_path_factory):
    """run(check) -> its exit code on an undamaged copy of the tree (one copy, each check run once)."""
    state = {}

    def run(check):
        if check not in _UNDAMAGED:
            if "tree" not in state:
                state["tree"] = copy_tree(tmp_path_factory.mktemp("undamaged") / "tree")
            _UNDAMAGED[check] = make(check, cwd=state["tree"]).returncode
        return _UNDAMAGED[check]
    return run


def _alone(tree, patch, fault, undamaged):
    """Every other check that reads the patched file must pass on the damaged copy; write a record."""
    files = patched_files(patch)
    assert files and all(re.match(r"^cells/[^/]+/abtgate__[^/]+\.spice$", f) for f in files), files
    lines, to_run, problems = readers.assess(tree, TOP, files)
    lines = [f"{fault}: {patch.relative_to(TOP)} (patched: {' '.join(files)})"] + lines
    failed = []
    for t in to_run:
        r = make(t, cwd=tree)
        lines.append(f"ran {t} on the damaged copy: exit {r.returncode}")
        if r.returncode != 0:
            # the same check on an undamaged copy tells whether the damage or the tree made it fail
            rc0 = undamaged(t)
            why = ("it passes on an undamaged copy, so it sees the damage" if rc0 == 0 else
                   f"it fails on an undamaged copy too (exit {rc0}), so its result shows nothing here")
            lines.append(f"ran {t} on an undamaged copy: exit {rc0}: {why}")
            failed.append(f"{t} failed on the damaged copy; {why}:\n{r.stdout[-1200:]}")
    if not to_run:
        lines.append("no other check to run on the damaged copy")
    lines += [f"problem: {p}" for p in problems]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{patch.stem}.txt").write_text("\n".join(lines) + "\n")
    assert any(ln.strip().startswith("K-lvs ") for ln in lines), "make's database shows no K-lvs dependency"
    assert not failed, f"{patch.name} is not caught by K-lvs alone:\n" + "\n".join(failed)
    assert not problems, f"{patch.name}: readers not shown to pass:\n" + "\n".join(problems)


@pytest.mark.parametrize("reached", [False, True], ids=["run_by_no_check", "reached_by_a_check"])
def test_readers_script_outside_the_checks(tmp_path, reached):
    """readers.py accounts for a script that names a schematic only when the targets that run it are
    no check and no check's prerequisite; once a check (K-*) reaches such a target, it is a problem"""
    tree = copy_tree(tmp_path / "tree", with_build=False)
    (tree / "signoff" / "probe_reader.py").write_text('open("cells/buf_1/abtgate__buf_1.spice").read()\n')
    with open(tree / "Makefile", "a") as mk:
        mk.write("\n.PHONY: probe-study K-probe\nprobe-study:\n\t$(PYTHON) signoff/probe_reader.py\n")
        if reached:
            mk.write("K-probe: probe-study\n\ttrue\n")
    lines, to_run, problems = readers.assess(tree, TOP, ["cells/buf_1/abtgate__buf_1.spice"], remake=False)
    hit = [ln for ln in lines if ln.strip().startswith("signoff/probe_reader.py:1:")]
    assert len(hit) == 1, "\n".join(lines)
    if reached:
        assert "NOT accounted for" in hit[0], hit[0]
        assert any("signoff/probe_reader.py:1" in p and "which a check reaches" in p for p in problems), problems
    else:
        assert "run only by the recipe of probe-study, which is no check" in hit[0], hit[0]
        assert not [p for p in problems if "probe_reader" in p], problems


@pytest.mark.parametrize("patch", _patches("P-wl", "fail"), ids=lambda p: p.stem)
def test_p_wl_past_tolerance_fails_k_lvs(damaged, patch):
    sec = _k_lvs_fails_on(damaged, patch)
    assert "property:" in sec and "delta=1.01%, cutoff=1%" in sec, sec


@pytest.mark.parametrize("patch", _patches("P-wl", "fail"), ids=lambda p: p.stem)
def test_p_wl_caught_by_k_lvs_alone(damaged, undamaged, patch):
    _alone(damaged(patch), patch, "P-wl", undamaged)


@pytest.mark.parametrize("patch", _patches("P-wl", "pass"), ids=lambda p: p.stem)
def test_p_wl_inside_tolerance_passes_k_lvs(damaged, patch):
    tree = damaged(patch)
    cell = Path(patched_files(patch)[0]).stem
    make("K-lvs", cwd=tree)
    verdict, sec = section(report(tree), cell)
    assert verdict == "PASS", sec


@pytest.mark.parametrize("patch", _patches("P-ports", "fail"), ids=lambda p: p.stem)
def test_p_ports_swap_fails_k_lvs(damaged, patch):
    sec = _k_lvs_fails_on(damaged, patch)
    # netgen alone, pins by name, does not see the swap (toolchain notes); the two port checks do
    assert re.search(r"netgen by name \(.*\): verdict (match|not-checked)", sec), sec
    assert "port lists (text): same names, order differs" in sec, sec
    assert "Top level cell failed pin matching." in sec, sec


@pytest.mark.parametrize("patch", _patches("P-ports", "fail"), ids=lambda p: p.stem)
def test_p_ports_caught_by_k_lvs_alone(damaged, undamaged, patch):
    _alone(damaged(patch), patch, "P-ports", undamaged)


def test_every_schematic_has_a_p_ports_patch():
    """Section 9: each fault runs on every cell it applies to; a port swap applies to every cell."""
    have = {Path(patched_files(p)[0]).stem for p in _patches("P-ports", "fail")}
    missing = [c for c in cells() if c not in have]
    assert not missing, f"no P-ports patch for {missing}"


def _wl_edit(patch):
    """(schematic, device, property, side) of the one device line a P-wl patch changes; side is "+" when
    the schematic's value is set above the layout's, "-" when below"""
    minus = [ln[1:] for ln in Path(patch).read_text().split("\n") if ln.startswith("-X")]
    plus = [ln[1:] for ln in Path(patch).read_text().split("\n") if ln.startswith("+X")]
    assert len(minus) == 1 and len(plus) == 1, f"{patch.name} changes more than one device line"
    a, b = minus[0].split(), plus[0].split()
    assert a[0] == b[0] and a[:6] == b[:6], f"{patch.name} changes more than a size"
    changed = [x.split("=")[0] for x, y in zip(a[6:], b[6:]) if x != y]
    assert len(changed) == 1 and changed[0] in ("w", "l"), f"{patch.name}: {changed}"
    old, new = (float(dict(x.split("=", 1) for x in t[6:])[changed[0]]) for t in (a, b))
    assert new != old, patch.name
    return patched_files(patch)[0], a[0], changed[0], "+" if new > old else "-"


def test_every_p_wl_fault_has_its_inside_tolerance_pair():
    """each device size set just past the tolerance is also set just inside it (the passing side)"""
    fails = {_wl_edit(p) for p in _patches("P-wl", "fail")}
    passes = {_wl_edit(p) for p in _patches("P-wl", "pass")}
    assert fails and fails == passes, f"past without inside: {fails - passes}; inside without past: {passes - fails}"


def test_p_wl_on_both_sides_of_the_tolerance():
    """each of W and L is set just past and just inside the tolerance both above and below the layout's
    value (the check rules: a case just past the limit on each side)"""
    got = {(prop, side) for _, _, prop, side in (_wl_edit(p) for p in _patches("P-wl", "fail"))}
    assert got == {("w", "+"), ("w", "-"), ("l", "+"), ("l", "-")}, got


def test_every_cell_with_devices_has_a_p_wl_patch():
    """Section 9: P-wl applies to every cell with devices: every logic cell (LOGIC_CELLS) and every
    other cell whose schematic has device lines (the tie cell)."""
    v = readers.make_database(TOP)[0]
    with_devices = [c for c in cells() if spice_netlist.read(
        TOP / "cells" / c[len("abtgate__"):] / f"{c}.spice", c).devices]
    assert set(v["LOGIC_CELLS"].split()) <= set(with_devices), with_devices
    have = {Path(patched_files(p)[0]).stem for p in _patches("P-wl", "fail")}
    missing = [c for c in with_devices if c not in have]
    assert not missing, f"no P-wl patch for {missing}"
