"""Figures (abtgate specification, sections 7.1, 7.2, 5.3): `make figures` writes reports/figures.md and
build/reports/figures.tsv with G-scap and G-sE beside sky130_fd_sc_hd__mux2_1. It runs on the real
build; a missing input or a kit that is not there fails it."""
import sys
from pathlib import Path

import pytest

from conftest import TOP, copy_tree, make

sys.path.insert(0, str(TOP / "signoff" / "bench"))
import benchlib  # noqa: E402



pytestmark = pytest.mark.usefixtures("built_views")


def test_figures_real_build():
    p = make("figures")
    assert p.returncode == 0, p.stdout[-4000:]
    md = (TOP / "reports/figures.md").read_text()
    for key in ("G-scap (7.1)", "G-sE (7.2)", "area (", "delay I0->out", "delay S->out", "run: `make figures`"):
        assert key in md, key
    rows = (TOP / "build/reports/figures.tsv").read_text().splitlines()
    assert rows[0].split("\t") == ["id", "ours", "kit", "ratio", "verdict", "cell"]
    ids = set()
    for r in rows[1:]:
        f = r.split("\t")
        assert len(f) == 6, r
        float(f[1]), float(f[2]), float(f[3])
        assert f[4] in ("met", "unmet")
        assert (f[4] == "met") == (float(f[1]) <= float(f[2]))
        ids.add(f[0])
    assert ids == {"G-scap", "G-sE"}


def test_figures_missing_netlist_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "build/cells/abtgate__mux2i_1/abtgate__mux2i_1.pex.spice").unlink()
    p = make("figures", cwd=tree)
    assert p.returncode != 0
    assert not (tree / "build/reports/figures.tsv").exists()


def test_figures_missing_kit_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    p = make("figures", cwd=tree, env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert p.returncode != 0
    assert not (tree / "build/reports/figures.tsv").exists()


@pytest.mark.parametrize("values", [[3.1e-15, 2.9e-15], [2.9e-15, 3.1e-15]])
def test_energy_is_larger_of_the_two_data_states(values):
    # figures.py reports the S-toggle energy as benchlib.largest over the data states 00 and 11
    assert benchlib.largest({0: values[0], 1: values[1]}.values()) == 3.1e-15
