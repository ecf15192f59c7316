"""The row template (abtgate specification, section 2): the numbers of docs/row-template.md are the
generator's (gen/row.tcl) and the technology LEF's (tech/abtgate_site.lef); every cell is a whole
number of sites and 3.33 um high."""
import json
import re
import subprocess

import pytest

from conftest import TOP, check_cells, make


def tcl_vars():
    script = f'source {TOP}/gen/row.tcl; foreach v {{row_h site_w rail_m1_half rail_li_half nwell_y0 well_ext nsdm_y1 psdm_y0 ndiff_y0 pdiff_y1 ndiff_in_y1 pdiff_in_y0}} {{ puts "$v [set ::abt::$v]" }}'
    out = subprocess.run(["tclsh"], input=script, text=True, capture_output=True, check=True).stdout
    return {k: float(v) for k, v in (l.split() for l in out.splitlines())}


def test_fixed_values_are_the_specifications():
    v = tcl_vars()
    assert v["row_h"] == 3.33 and v["site_w"] == 0.48
    site = (TOP / "tech" / "abtgate_site.lef").read_text()
    assert re.search(r"SITE abtgate_site.*?SIZE 0\.48 BY 3\.33 ;", site, re.S)


def test_page_matches_generator():
    v = tcl_vars()
    doc = (TOP / "docs" / "row-template.md").read_text().replace("\u2212", "-")
    row = {l.split("|")[1].strip() + "/" + l.split("|")[2].strip(): l for l in doc.splitlines() if l.startswith("| ")}
    h = v["row_h"]
    assert f"{-v['rail_m1_half']:g} … {v['rail_m1_half']:g}" in row["VGND rail/met1"]
    assert f"{h - v['rail_m1_half']:.2f} … {h + v['rail_m1_half']:.2f}" in row["VPWR rail/met1"]
    assert f"{v['nwell_y0']:g} … {h + v['well_ext']:.2f}" in row["nwell/nwell"]
    assert f"… {v['nsdm_y1']:g}" in row["nsdm band/nsdm (gen/implants.py)"]
    assert f"{v['psdm_y0']:g} …" in row["psdm band/psdm (gen/implants.py)"]
    assert f"from {v['ndiff_y0']:.2f}" in row["NMOS diffusion/diff"]
    assert f"down to {v['pdiff_y1']:.2f}" in row["PMOS diffusion/diff"]
    assert f"up to {v['ndiff_in_y1']:.2f}" in row["inner-row NMOS diffusion/diff"]
    assert f"from {v['pdiff_in_y0']:.2f}" in row["inner-row PMOS diffusion/diff"]


@pytest.mark.each_step
def test_cells_are_whole_sites():
    """the cells of CHECK_CELLS (every cell, or a step's cells in `make check`)"""
    make("cells", check=True)
    cells = check_cells()
    assert cells
    for c in cells:
        j = json.loads((TOP / "build" / "cells" / c / f"{c}.json").read_text())
        lef = (TOP / "build" / "cells" / c / f"{c}.lef").read_text()
        m = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", lef)
        w, h = float(m.group(1)), float(m.group(2))
        assert abs(w - j["sites"] * 0.48) < 1e-9 and abs(h - 3.33) < 1e-9, c
        assert re.search(r"ORIGIN 0\.000 0\.000 ;", lef), c
