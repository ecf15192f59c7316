"""The select structure (docs/select-structure.md): the numbers of the page's coordinate table are the
generator's (gen/tgmux.tcl with gen/row.tcl, the cells' defaults), and both mux cells use that
structure with its defaults."""
import subprocess

from conftest import TOP

KEYS = ("ci", "dx1", "wn_sel", "wp_sel", "wn_tg", "wp_tg", "y_s", "y_m", "x1", "x2", "ylc")


def tcl(script):
    return subprocess.run(["tclsh"], input=f"source {TOP}/gen/row.tcl\n{script}", text=True,
                          capture_output=True, check=True).stdout


def structure():
    out = tcl("set p [::abt::tgmux_check [::abt::tgmux_defaults]]\n"
              "foreach k {" + " ".join(KEYS) + "} { puts \"$k [dict get $p $k]\" }\n"
              "foreach v {ndiff_y0 pdiff_y1 ndiff_in_y1 pdiff_in_y0} { puts \"$v [set ::abt::$v]\" }")
    return {k: float(v) for k, v in (ln.split() for ln in out.splitlines())}


def rows():
    doc = (TOP / "docs" / "select-structure.md").read_text().replace("\u2212", "-")
    out = {}
    for ln in doc.splitlines():
        if ln.startswith("| ") and not ln.startswith("| item") and not ln.startswith("|---"):
            f = [c.strip() for c in ln.split("|")[1:-1]]
            out[f[0]] = f
    return out


def rng(a, b):
    return [round(a, 4), round(b, 4)]


def num(a):
    return [round(a, 4)]


def cells(f, *idx):
    """The numbers written in the row's columns idx (x, y), as one list per column; text around them,
    such as "from", is left out."""
    import re
    return [[round(float(x), 4) for x in re.findall(r"-?\d+\.\d+|-?\d+", f[i])] for i in idx]


def test_page_matches_generator():
    v, r = structure(), rows()
    ci, x1, x2 = v["ci"], v["x1"], v["x2"]
    lm = (v["ndiff_in_y1"] - v["wn_sel"], v["ndiff_in_y1"])
    hm = (v["pdiff_in_y0"], v["pdiff_in_y0"] + v["wp_sel"])
    assert cells(r["select inverter column `ci`"], 2)[0] == num(ci)
    assert cells(r["select inverter column `ci`"], 3)[0] == rng(lm[0] - 0.13, hm[1] + 0.13)
    assert cells(r["select inverter NMOS (inner row)"], 2, 3) == [rng(ci - 0.365, ci + 0.365), rng(*lm)]
    assert cells(r["select inverter PMOS (inner row)"], 2, 3) == [rng(ci - 0.365, ci + 0.365), rng(*hm)]
    assert cells(r["switch column `x1` = `ci` + 0.70"], 2)[0] == num(x1) and abs(v["dx1"] - 0.70) < 1e-9
    assert cells(r["switch column `x2` = `x1` + 0.44"], 2)[0] == num(x2) and abs(x2 - x1 - 0.44) < 1e-9
    assert cells(r["switch NMOS (outer row)"], 2, 3) == [rng(x1 - 0.365, x2 + 0.365), rng(v["ndiff_y0"], v["ndiff_y0"] + v["wn_tg"])]
    assert cells(r["switch PMOS (outer row)"], 2, 3) == [rng(x1 - 0.365, x2 + 0.365), rng(v["pdiff_y1"] - v["wp_tg"], v["pdiff_y1"])]
    assert cells(r["S contact (pin S on its li1 pad)"], 2, 3) == [rng(ci - 0.285, ci - 0.115), rng(1.49, 1.66)]
    assert cells(r["S bridge `y_s`"], 2, 3) == [rng(ci, x2 + 0.075), rng(v["y_s"] - 0.075, v["y_s"] + 0.075)]
    assert cells(r["lower SB contact on `x1`"], 2, 3) == [rng(x1 - 0.085, x1 + 0.085), rng(v["ylc"], v["ylc"] + 0.17)]
    assert cells(r["upper SB contact on `x2`"], 2, 3) == [rng(x2 - 0.085, x2 + 0.085), rng(2.205, 2.375)]
    assert cells(r["I0, M, I1 straps"], 2)[0] == [round(x, 4) for x in (x1 - 0.22, x1 + 0.22, x2 + 0.22)]
    assert cells(r["M run to the output stage `y_m`"], 2, 3) == [num(x1 + 0.135), rng(v["y_m"] - 0.085, v["y_m"] + 0.085)]


def test_upper_contact_and_rows_keep_their_rules():
    """The fixed heights the page gives reasons for: licon.14 (0.19 from diffusion), licon.9 (0.11 from
    psdm), difftap.9 (0.34 from the nwell), poly.4 (0.075 poly to diffusion)."""
    v = structure()
    nwell = float(tcl("puts $::abt::nwell_y0"))
    psdm_band = float(tcl("puts $::abt::psdm_y0"))
    assert nwell - v["ndiff_in_y1"] >= 0.34 - 1e-9
    assert 1.49 - v["ndiff_in_y1"] >= 0.19 - 1e-9 and v["pdiff_in_y0"] - 0.125 - 1.66 >= 0.11 - 1e-9
    assert psdm_band - 2.375 >= 0.11 - 1e-9 and (v["pdiff_y1"] - v["wp_tg"]) - 2.375 >= 0.19 - 1e-9
    assert v["ylc"] - (v["ndiff_y0"] + v["wn_tg"]) >= 0.19 - 1e-9
    assert v["y_s"] - 0.075 - v["ndiff_in_y1"] >= 0.075 - 1e-9


def test_both_mux_cells_use_the_structure():
    for short in ("mux2i_1", "mux2_1"):
        recipe = (TOP / "cells" / short / f"abtgate__{short}.tcl").read_text()
        assert "::abt::tgmux_draw" in recipe and "::abt::tgmux_check" in recipe and "::abt::tgmux_defaults" in recipe, short
        out = tcl(f"source {TOP}/cells/{short}/abtgate__{short}.tcl\n"
                  f"set p [::abtgate::{short}::_check [::abtgate::{short}::_defaults]]\n"
                  "foreach k {ci dx1 wn_sel wp_sel wn_tg wp_tg y_s y_m} { puts \"$k [dict get $p $k]\" }")
        got = {k: float(x) for k, x in (ln.split() for ln in out.splitlines())}
        want = structure()
        for k, x in got.items():
            assert abs(x - want[k]) < 1e-9, (short, k, x, want[k])
