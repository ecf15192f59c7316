"""Planted faults on the select structure of the TG multiplexers (abtgate specification, section 9):
P-swap-io (I0 and I1 of mux2_1 swapped in the generator) and P-cut-sb (the inverted-select node SB cut),
each caught by K-lvs and by K-sim (section 6).

Each patch in tests/cases/<fault>/fail/ changes a generator source (a cell recipe or gen/tgmux.tcl); the
test applies it to a copy of the tree, rebuilds the cell views there (`make cells` regenerates every cell
whose recipe or generator changed), runs the two checks on the copy and reads their reports: the damaged
cells fail for the stated reason, every other cell passes.

K-sim decides every cell of LOGIC_CELLS in one ngspice run per corner, so a netlist that ngspice cannot
solve stops the verdict of all cells at once. For P-cut-sb the test therefore also runs K-sim on the
damaged copy once per cell with SB (LOGIC_CELLS given on make's command line), to show that each fails,
and once over the other logic cells together, to show that they pass.

A cut of SB elsewhere, at the li1 that joins the select inverter's two drains, was measured on both cells
when these tests were written (it is planted on mux2i_1 alone as P-inner, tests/test_17_faults.py): K-lvs failed on both cells, K-sim failed on mux2i_1 at ss only (3
vectors) and passed mux2_1 at tt and ss.
"""
import itertools
import json
import re
from pathlib import Path

import pytest

from conftest import cell_lists, CASES, TOP, apply_patch, check_cells, copy_tree, make


LVS = Path("build/reports/K-lvs.txt")
SIM = Path("build/reports/K-sim.txt")
SWAP = CASES / "P-swap-io" / "fail" / "mux2_1_I0_I1_labels.patch"
CUT = CASES / "P-cut-sb" / "fail" / "tgmux_lower_sb_run.patch"

pytestmark = pytest.mark.usefixtures("built_views")


# ---------------------------------------------------------------------------- helpers
db = cell_lists   # (CELLS, LOGIC_CELLS) of a tree


def patched_files(patch):
    return [ln[len("+++ b/"):].split("\t")[0].strip() for ln in Path(patch).read_text().split("\n")
            if ln.startswith("+++ b/")]


def lvs_section(text, cell):
    m = re.search(rf"^cell {re.escape(cell)}: (PASS|FAIL).*?(?=^cell |^summary:)", text, re.M | re.S)
    assert m, f"no section for {cell} in the K-lvs report:\n{text}"
    return m.group(1), m.group(0)


def sim_vectors(cells):
    """K-sim's vectors per corner over the logic cells among cells: 2^n input combinations and n x 2^n
    single-input transitions per cell of n inputs (tests/test_30_sim.py)"""
    _, logic = db()
    n = [len(json.loads((TOP / "build" / "cells" / c / f"{c}.json").read_text())["inputs"]) for c in cells if c in logic]
    return sum(2 ** k + k * 2 ** k for k in n)


def sim_misses(text):
    return [ln for ln in text.splitlines() if ln.endswith("-> MISS")]


def schematic_nets(cell):
    """Net names of the schematic written as source (cells/<short>/<cell>.spice)."""
    short = cell.split("__", 1)[1]
    nets = set()
    for ln in (TOP / "cells" / short / f"{cell}.spice").read_text().splitlines():
        f = ln.split()
        if f and f[0][:1].upper() in ("X", "M"):
            nets |= {t for t in f[1:5]}
    return nets


def damaged_tree(tmp_path_factory, patch, name):
    """A copy of the tree (with its up-to-date build/), the patch applied, the cell views rebuilt."""
    make("cells", check=True)
    tree = copy_tree(tmp_path_factory.mktemp(name) / "tree")
    for f in patched_files(patch):
        assert (tree / f).is_file(), f
    apply_patch(tree, patch)
    r = make("cells", cwd=tree)
    assert r.returncode == 0, f"make cells failed on the damaged copy:\n{r.stdout[-3000:]}"
    return tree


def rebuilt(tree, cells):
    """The cells whose extracted LVS netlist in the copy differs from the undamaged build's."""
    out = set()
    for c in cells:
        a = (TOP / "build" / "cells" / c / f"{c}.lvs.spice").read_text()
        b = (Path(tree) / "build" / "cells" / c / f"{c}.lvs.spice").read_text()
        if a != b:
            out.add(c)
    return out


def floating_gates(pex):
    """Nodes of an extracted subcircuit that are a device gate and nothing else (no other device
    terminal, no port)."""
    ports, terms, gates = [], [], []
    for ln in Path(pex).read_text().splitlines():
        f = ln.split()
        if f and f[0] == ".subckt":
            ports = f[2:]
        elif f and f[0][:1] == "X":
            d, g, s, b = f[1:5]
            terms += [d, s, b]
            gates.append(g)
    return {g for g in gates if g not in terms and g not in ports}


# ---------------------------------------------------------------------------- the patches
@pytest.mark.parametrize("patch", [SWAP, CUT], ids=lambda p: p.parent.parent.name)
def test_patch_says_it_is_a_test_bug(patch):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug (planted fault " + patch.parent.parent.name), text[:200]
    # a change of the generator source, never of a generated view
    for f in patched_files(patch):
        assert re.match(r"^(gen/[^/]+\.tcl|cells/[^/]+/abtgate__[^/]+\.tcl)$", f), f


# ---------------------------------------------------------------------------- P-swap-io
@pytest.fixture(scope="module")
def swap_tree(tmp_path_factory):
    return damaged_tree(tmp_path_factory, SWAP, "p-swap-io")


def test_p_swap_io_rebuilds_mux2_1_only(swap_tree):
    cells, _ = db(swap_tree)
    assert rebuilt(swap_tree, cells) == {"abtgate__mux2_1"}


def test_p_swap_io_caught_by_k_lvs(swap_tree):
    r = make("K-lvs", cwd=swap_tree)
    text = (swap_tree / LVS).read_text()
    assert r.returncode != 0, text
    assert text.rstrip().endswith("K-lvs: FAIL")
    verdict, sec = lvs_section(text, "abtgate__mux2_1")
    assert verdict == "FAIL", sec
    # the port lists are the same; the layout's I0 and I1 connect where the schematic's I1 and I0 do
    assert "port lists (text): equal" in sec, sec
    assert "abtgate__mux2_1: I1 | I0 **Mismatch**" in sec and "abtgate__mux2_1: I0 | I1 **Mismatch**" in sec, sec
    assert "Top level cell failed pin matching." in sec, sec
    for c in check_cells():   # the cells K-lvs judges in this run
        if c != "abtgate__mux2_1":
            assert lvs_section(text, c)[0] == "PASS", lvs_section(text, c)[1]


def test_p_swap_io_caught_by_k_sim(swap_tree):
    r = make("K-sim", cwd=swap_tree)
    text = (swap_tree / SIM).read_text()
    assert r.returncode != 0, text[-3000:]
    assert "RESULT K-sim: FAIL" in text
    # the vectors that miss are exactly those on which S ? I0 : I1 differs from the model's S ? I1 : I0,
    # before or after the edge; no vector of another cell misses
    model = lambda st: st["I1"] if st["S"] else st["I0"]  # noqa: E731
    swapped = lambda st: st["I0"] if st["S"] else st["I1"]  # noqa: E731
    want = set()
    for bits in itertools.product((0, 1), repeat=3):
        st = dict(zip(("I0", "I1", "S"), bits))
        name = " ".join(f"{p}={st[p]}" for p in ("I0", "I1", "S"))
        if model(st) != swapped(st):
            want.add(("DC", name, ""))
        for p in ("I0", "I1", "S"):
            fin = dict(st, **{p: 1 - st[p]})
            if model(st) != swapped(st) or model(fin) != swapped(fin):
                want.add(("TR", name, f"{p} {'rise' if st[p] == 0 else 'fall'}"))
    for corner, vdd in (("tt", 1.8), ("ss", 1.6)):
        got = set()
        for m in sim_misses(text):
            if not m.startswith(f"{corner} "):
                continue
            f = re.match(rf"^{corner} abtgate__mux2_1 (DC|TR)  (I0=[01] I1=[01] S=[01])(?: (\w+ (?:rise|fall)))?:", m)
            assert f, f"a miss outside mux2_1: {m}"
            got.add((f.group(1), f.group(2), f.group(3) or ""))
            # a DC miss shows the swapped function, a full logic level
            d = re.search(r": X=(\S+) V expected ([01]) ", m)
            if d:
                v = float(d.group(1))
                assert (v <= 0.1 * vdd) if d.group(2) == "1" else (v >= 0.9 * vdd), m
        assert got == want, (corner, sorted(got ^ want))
        assert len(want) == 24
        total = sim_vectors(check_cells())   # the logic cells K-sim judges in this run
        assert re.search(rf"^corner {corner} \(.*\): {total} vectors, 24 missed$", text, re.M), (corner, total)


# ---------------------------------------------------------------------------- P-cut-sb
@pytest.fixture(scope="module")
def cut_tree(tmp_path_factory):
    return damaged_tree(tmp_path_factory, CUT, "p-cut-sb")


def sb_cells():
    """The cells the fault applies to: those whose schematic has the net SB (section 9: every cell)."""
    cells, _ = db()
    out = {c for c in cells if "SB" in schematic_nets(c)}
    assert {"abtgate__mux2i_1", "abtgate__mux2_1"} <= out, out
    return out


def test_p_cut_sb_damages_both_mux_cells(cut_tree):
    cells, _ = db(cut_tree)
    assert rebuilt(cut_tree, cells) == sb_cells()
    for c in sb_cells():
        pex = cut_tree / "build" / "cells" / c / f"{c}.pex.spice"
        assert len(floating_gates(pex)) == 1, (c, floating_gates(pex))
        assert not floating_gates(TOP / "build" / "cells" / c / f"{c}.pex.spice"), c


def test_p_cut_sb_caught_by_k_lvs(cut_tree):
    r = make("K-lvs", cwd=cut_tree)
    text = (cut_tree / LVS).read_text()
    assert r.returncode != 0, text
    assert text.rstrip().endswith("K-lvs: FAIL")
    for c in check_cells():   # the cells K-lvs judges in this run
        verdict, sec = lvs_section(text, c)
        if c in sb_cells():
            assert verdict == "FAIL", sec
            # one net more in the layout than in the schematic: the gate cut off from SB
            m = re.search(rf"{c}: Number of nets: (\d+) \*\*Mismatch\*\* \| Number of nets: (\d+)", sec)
            assert m and int(m.group(1)) == int(m.group(2)) + 1, sec
            assert "Netlists do not match." in sec, sec
        else:
            assert verdict == "PASS", sec


def test_p_cut_sb_caught_by_k_sim(cut_tree):
    """All logic cells in one run: it cannot be decided, so it fails, naming the cut-off gate."""
    r = make("K-sim", cwd=cut_tree)
    text = (cut_tree / SIM).read_text()
    assert r.returncode != 0, text[-3000:]
    assert "RESULT K-sim: FAIL" in text
    assert "K-sim: cannot run:" in text, text[:3000]
    nodes = set(re.findall(r"singular matrix:\s+check node x\w+\.(\S+)", text))
    gates = set()
    for c in sb_cells():
        gates |= floating_gates(cut_tree / "build" / "cells" / c / f"{c}.pex.spice")
    assert nodes and nodes <= gates, (nodes, gates)


LOGIC = ["abtgate__mux2i_1", "abtgate__mux2_1", "abtgate__buf_1", "abtgate__inv_1", "abtgate__einvp_1"]
NO_SB = [c for c in LOGIC if c not in ("abtgate__mux2i_1", "abtgate__mux2_1")]


def _k_sim_on(tree, cells):
    # LOGIC_CELLS narrows CELLS too, so the cells judged (CHECK_CELLS) are narrowed with it
    r = make(["K-sim", f"LOGIC_CELLS={' '.join(cells)}", f"CHECK_CELLS={' '.join(cells)}"], cwd=tree)
    return r, (tree / SIM).read_text()


@pytest.mark.parametrize("cell", ["abtgate__mux2i_1", "abtgate__mux2_1"])
def test_p_cut_sb_k_sim_per_cell(cut_tree, cell):
    """K-sim on one cell with SB at a time: each fails on its own cut-off gate."""
    _, logic = db(cut_tree)
    assert cell in logic and cell in sb_cells()
    r, text = _k_sim_on(cut_tree, [cell])
    assert r.returncode != 0, text[-3000:]
    assert "RESULT K-sim: FAIL" in text and "K-sim: cannot run:" in text, text[:3000]
    nodes = set(re.findall(r"singular matrix:\s+check node xc0v\d+\.(\S+)", text))
    assert nodes == floating_gates(cut_tree / "build" / "cells" / cell / f"{cell}.pex.spice"), nodes


@pytest.mark.cells(*NO_SB)
def test_p_cut_sb_k_sim_cells_without_sb_pass(cut_tree):
    """K-sim in one run on the damaged copy over the logic cells without SB: each passes, no vector missed."""
    _, logic = db(cut_tree)
    assert set(NO_SB) <= set(logic) and not set(NO_SB) & sb_cells()
    r, text = _k_sim_on(cut_tree, NO_SB)
    assert r.returncode == 0, text[-3000:]
    assert "RESULT K-sim: PASS" in text
    for corner in ("tt", "ss"):
        assert re.search(rf"^corner {corner} \(.*\): {sim_vectors(NO_SB)} vectors, 0 missed$", text, re.M), corner
    assert not sim_misses(text)
    for c in NO_SB:
        assert re.search(rf"^(tt|ss) {c} (DC|TR) ", text, re.M), f"K-sim judged no vector of {c}"


def test_every_logic_cell_is_decided_on_the_damaged_copy():
    """The K-sim runs above (one per cell with SB, one over the others) cover every logic cell of the release."""
    _, logic = db()
    assert set(logic) == set(LOGIC), logic
    assert sb_cells() == set(LOGIC) - set(NO_SB), sb_cells()
