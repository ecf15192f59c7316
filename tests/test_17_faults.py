"""Planted faults P-contact, P-inputs and P-inner (abtgate specification, section 9) on every cell they
apply to, each caught by the checks section 9 names: P-contact by K-lvs; P-inputs and P-inner by K-lvs
and K-sim (section 6).

Each patch in tests/cases/<fault>/fail/ changes one cell's recipe (cells/<short>/abtgate__<short>.tcl),
and its first lines say that it is a deliberate test bug. Its `Expected in the K-lvs report:` line names
the netgen line that shows the damage in the cell's K-lvs section; for P-inputs and P-inner its
`Expected to miss in the K-sim report:` line names the start of a vector line that must end in `-> MISS`.

Cost: all patches of one fault go into ONE copy of the tree: one `make cells` (the extracted netlists of
the patched cells change and no other cell's does; asserted), one K-lvs run and, for P-inputs and
P-inner, one K-sim run. Each damaged cell must
fail with its reason, and every other cell judged in the same run must pass (K-lvs: PASS; K-sim: no
vector of it misses). In a step of `make check` (ABT_STEP, CHECK_CELLS the step's cells) the copy gets
the patches of the step's cells only and the checks judge the step's cells: these tests are marked
each_step, so that each step runs them on its own cells.

Where a fault does not apply (the coverage test below derives it from the schematics and the cells'
JSON): P-contact applies to every cell with devices (the tap's P-contact patches, tapvpwrvgnd_1_*.patch,
are tests/test_15_lvs.py's); P-inputs to cells with two or more inputs (inv_1 and buf_1 have one input,
A: it does not apply to them); P-inner to the logic cells (the cells K-sim judges) with an inner node, a
schematic net that is no port (inv_1 has none). Not built (signoff/status.tsv, the P-contact and P-inner
rows): P-contact on the fill cells, which have no devices and whose only contacts are the rail mcons (a
fill_1 with its two rail mcons removed was tried once and passed K-lvs: its li1 rails become nodes with no
port, which K-lvs's comparison of port nets does not judge); P-inner on the tie cell conb_1, which has
inner nodes (n0, p0) but is no logic cell, so K-sim, one of the two checks section 9 names, does not
judge it.
"""
import json
import re
import sys
from pathlib import Path

import pytest

from conftest import cell_lists, TOP, apply_patch, case_paths, check_cells, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "lvs"))
import spice_netlist  # noqa: E402

LVS = Path("build/reports/K-lvs.txt")
SIM = Path("build/reports/K-sim.txt")
# fault -> the checks that must catch it (section 9)
FAULTS = {"P-contact": ("K-lvs",), "P-inputs": ("K-lvs", "K-sim"), "P-inner": ("K-lvs", "K-sim")}
TAP_OWN = "tapvpwrvgnd_1_*.patch"   # P-contact on the tap: tests/test_15_lvs.py

pytestmark = pytest.mark.usefixtures("built_views")


# ---------------------------------------------------------------------------- helpers
db = cell_lists   # (CELLS, LOGIC_CELLS) of a tree


def patches(fault):
    """the fault's patches handled here (P-contact: not the tap's, which tests/test_15_lvs.py runs)"""
    exclude = [p.name for p in (TOP / "tests/cases/P-contact/fail").glob(TAP_OWN)] if fault == "P-contact" else []
    return case_paths(f"{fault}/fail", "*.patch", exclude=exclude)


def patched_files(patch):
    return [ln[len("+++ b/"):].split("\t")[0].strip() for ln in Path(patch).read_text().split("\n")
            if ln.startswith("+++ b/")]


def patch_cell(patch):
    files = patched_files(patch)
    assert len(files) == 1, f"{Path(patch).name} changes {files}, not one recipe"
    m = re.match(r"^cells/([^/]+)/abtgate__\1\.tcl$", files[0])
    assert m, f"{Path(patch).name} changes {files[0]}, not a cell's recipe"
    return f"abtgate__{m.group(1)}"


def expected(patch, what):
    """the text of a patch's `Expected in the K-lvs report:` or `Expected to miss in the K-sim report:` line"""
    m = re.findall(rf"^{re.escape(what)}: (.+)$", Path(patch).read_text(), re.M)
    assert len(m) == 1, f"{Path(patch).name}: no single `{what}:` line"
    return m[0]


def section(text, cell):
    m = re.search(rf"^cell {re.escape(cell)}: (PASS|FAIL).*?(?=^cell |^summary:)", text, re.M | re.S)
    assert m, f"no section for {cell} in the K-lvs report:\n{text[-3000:]}"
    return m.group(1), m.group(0)


def sim_lines(text, cell):
    """K-sim's vector lines of one cell at both corners"""
    return [ln for ln in text.splitlines() if re.match(rf"^(tt|ss) {re.escape(cell)} (DC|TR) ", ln)]


def schematic(cell):
    nl = spice_netlist.read(TOP / "cells" / cell[len("abtgate__"):] / f"{cell}.spice", cell)
    assert nl.found and not nl.errors, (cell, nl.errors)
    return nl


def inner_nodes(cell):
    nl = schematic(cell)
    return {n for d in nl.devices for n in d.nodes} - set(nl.ports)


def inputs(cell):
    return json.loads((TOP / "build" / "cells" / cell / f"{cell}.json").read_text())["inputs"]


def applies(fault):
    """the cells of CELLS the fault applies to (module docstring)"""
    cells, logic = db()
    if fault == "P-contact":
        return {c for c in cells if schematic(c).devices} - {"abtgate__tapvpwrvgnd_1"}
    if fault == "P-inputs":
        return {c for c in cells if len(inputs(c)) >= 2}
    return {c for c in logic if inner_nodes(c)}


# ---------------------------------------------------------------------------- the patches
def _all_patches():
    return [p for f in FAULTS for p in patches(f)]


@pytest.mark.parametrize("patch", _all_patches(), ids=lambda p: f"{p.parent.parent.name}-{p.stem}")
def test_patch_is_a_deliberate_test_bug_of_one_recipe(patch):
    fault = patch.parent.parent.name
    text = patch.read_text()
    assert text.startswith(f"Deliberate test bug (planted fault {fault}, abtgate specification section 9)"), text[:200]
    cell = patch_cell(patch)
    assert Path(patch).name.startswith(cell[len("abtgate__"):] + "_"), (patch.name, cell)
    assert expected(patch, "Expected in the K-lvs report").startswith(f"{cell}: ")
    if "K-sim" in FAULTS[fault]:
        assert re.match(rf"^(tt|ss) {cell} (DC|TR) ", expected(patch, "Expected to miss in the K-sim report"))


@pytest.mark.parametrize("fault", list(FAULTS))
def test_every_cell_it_applies_to_has_one_patch(fault):
    """Section 9: each fault runs on every cell it applies to (module docstring)."""
    have = [patch_cell(p) for p in patches(fault)]
    assert len(have) == len(set(have)), f"{fault}: two patches for one cell: {sorted(have)}"
    want = applies(fault)
    assert set(have) == want, f"{fault}: patches for {sorted(set(have) - want)} it does not apply to; none for {sorted(want - set(have))}"


def test_where_the_faults_do_not_apply():
    """the cells named in the module docstring as outside a fault, read from their JSON and schematics"""
    for c in ("abtgate__inv_1", "abtgate__buf_1"):
        assert inputs(c) == ["A"], (c, inputs(c))
        assert c not in applies("P-inputs")
    assert not inner_nodes("abtgate__inv_1"), inner_nodes("abtgate__inv_1")
    assert inner_nodes("abtgate__conb_1") == {"n0", "p0"}, inner_nodes("abtgate__conb_1")
    assert "abtgate__conb_1" not in db()[1]
    assert {"abtgate__buf_1", "abtgate__inv_1", "abtgate__einvp_1", "abtgate__mux2_1",
            "abtgate__mux2i_1"} <= applies("P-contact")


# ---------------------------------------------------------------------------- one damaged copy per fault
@pytest.fixture(scope="module")
def fault_tree(tmp_path_factory):
    """fault_tree(fault) -> (tree, {cell: patch}): a copy of the tree with the fault's patches of the
    cells judged in this run (CHECK_CELLS) applied and the cell views rebuilt; made once per fault."""
    trees = {}

    def get(fault):
        if fault not in trees:
            judged = check_cells()
            here = {patch_cell(p): p for p in patches(fault) if patch_cell(p) in judged}
            assert here, f"{fault}: no patch for the cells judged in this run ({' '.join(judged)})"
            tree = copy_tree(tmp_path_factory.mktemp(fault) / "tree")
            for p in here.values():
                apply_patch(tree, p)
            r = make("cells", cwd=tree)
            assert r.returncode == 0, f"make cells failed on the damaged copy:\n{r.stdout[-3000:]}"
            trees[fault] = (tree, here)
        return trees[fault]
    return get


def _rebuilt(tree, cells):
    """the cells whose extracted LVS netlist in the copy differs from the undamaged build's"""
    return {c for c in cells if (TOP / "build/cells" / c / f"{c}.lvs.spice").read_text()
            != (Path(tree) / "build/cells" / c / f"{c}.lvs.spice").read_text()}


@pytest.mark.each_step
@pytest.mark.parametrize("fault", list(FAULTS))
def test_fault_caught_by_k_lvs(fault_tree, fault):
    tree, here = fault_tree(fault)
    cells, _ = db(tree)
    assert _rebuilt(tree, cells) == set(here), "the damaged copy's rebuilt cells are not the patched ones"
    r = make("K-lvs", cwd=tree)
    text = (tree / LVS).read_text()
    assert r.returncode != 0, text[-3000:]
    assert text.rstrip().endswith("K-lvs: FAIL"), text[-500:]
    judged = check_cells()
    assert set(re.findall(r"^cell (\S+): ", text, re.M)) == set(judged), text[-3000:]
    for c in judged:
        verdict, sec = section(text, c)
        if c in here:
            assert verdict == "FAIL", sec
            assert "FAIL: netgen by name: mismatch:" in sec, sec
            want = expected(here[c], "Expected in the K-lvs report")
            assert want in sec, f"{here[c].name}: {want!r} not in\n{sec}"
        else:
            assert verdict == "PASS", sec
    n_fail = len(here)
    assert re.search(rf"^summary: {len(judged)} cells, {len(judged) - n_fail} PASS, {n_fail} FAIL;", text, re.M), text[-500:]


@pytest.mark.each_step
@pytest.mark.parametrize("fault", [f for f, checks in FAULTS.items() if "K-sim" in checks])
def test_fault_caught_by_k_sim(fault_tree, fault):
    tree, here = fault_tree(fault)
    _, logic = db(tree)
    judged = [c for c in check_cells() if c in logic]
    assert set(here) <= set(judged), (sorted(here), judged)
    r = make("K-sim", cwd=tree)
    text = (tree / SIM).read_text()
    assert r.returncode != 0, text[-3000:]
    assert "RESULT K-sim: FAIL" in text and "cannot run" not in text, text[:3000]
    total = 0
    for c in judged:
        lines = sim_lines(text, c)
        assert lines, f"K-sim judged no vector of {c}"
        assert all(ln.endswith(("-> ok", "-> MISS")) for ln in lines), [ln for ln in lines if not ln.endswith(("-> ok", "-> MISS"))]
        misses = [ln for ln in lines if ln.endswith("-> MISS")]
        total += len(misses)
        if c in here:
            want = expected(here[c], "Expected to miss in the K-sim report")
            hit = [ln for ln in lines if ln.startswith(want)]
            assert len(hit) == 1 and hit[0].endswith("-> MISS"), f"{here[c].name}: {want!r}: {hit}"
        else:
            assert not misses, misses
    # the corner lines count the same misses
    counted = [int(m) for m in re.findall(r"^corner (?:tt|ss) \(.*\): \d+ vectors, (\d+) missed$", text, re.M)]
    assert len(counted) == 2 and sum(counted) == total, (counted, total)
