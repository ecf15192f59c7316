"""Write reports/select-study.md from the select study's results (build/explore/*.json, written by
char/explore/study.py). Every number comes from those files; the run that made them is named in them."""
import json
from pathlib import Path

CHOSEN = "n036"


def load(folder, name):
    p = Path(folder) / f"{name}.json"
    if not p.is_file():
        raise ValueError(f"missing {p} (study.py {name})")
    return json.loads(p.read_text())


def net_names(gates):
    """SB: the drain of the S-gated devices whose source is a rail; M: the switches' other node."""
    sb = {g["d"] for g in gates if g["s"] in ("VGND", "VPWR")}
    if len(sb) != 1:
        raise ValueError(f"cannot tell SB among the S-gated devices: {gates}")
    return sb.pop()


def main(folder, out):
    sch, lay, br = load(folder, "schematic"), load(folder, "layout"), load(folder, "breakdown")
    kit = lay["kit"]
    # the kit cell is measured in both runs; the decks differ (other instances), so the time steps do
    for k in ("scap_fF", "energy_fJ", "data_ps", "select_ps"):
        if abs(kit[k] - sch["kit"][k]) > 1e-3 * abs(kit[k]):
            raise ValueError(f"the kit cell's {k} differs by more than 0.1 % between the schematic and layout runs")
    md = ["# Select study: the select structure of the TG multiplexers", "",
          "Written by char/explore/report.py from the results of `make select-study` (char/explore/study.py). "
          f"Schematic rows: run {sch['run']}. Layout rows: run {lay['run']}. Breakdown: run {br['run']}.", "",
          "Benches (the project's own, signoff/bench): S capacitance by K-scap's charge method (S ramps 0->VDD "
          "and VDD->0 in 100 ps, data held at 00/01/10/11, C = |Q|/VDD, the largest); S-toggle energy of "
          "section 7.2 (S rises and falls with the data both 0 and both 1, energy from VPWR and VPB, the "
          "larger); data->out and S->out delay, the largest over their edges, 0.1 ns input slew, 0.005 pF; "
          "tt, 25 C, 1.8 V. sky130_fd_sc_hd__mux2_1 is extracted from the kit's GDS by Magic and measured in "
          "the same runs: "
          f"{kit['scap_fF']:.3f} fF, {kit['energy_fJ']:.3f} fJ, {kit['data_ps']:.1f} ps, {kit['select_ps']:.1f} ps.", "",
          "Schematic rows: char/explore/schematics.py, devices with the generator's junction sizes and "
          "wiring estimated from drawn lengths (the tech file's per-micron values). Layout rows: "
          "char/explore/layout_variants.tsv, each built by the project's generator and Magic-extracted "
          "with parasitic C (char/explore/build_variants.py); only the chosen cell (n036, the committed "
          "abtgate__mux2i_1) went through the sign-off checks, the other layout variants were built and "
          "extracted only.", "",
          "| variant | netlist | S cap (fF) | / kit | S-toggle energy (fJ) | / kit | data->out (ps) | S->out (ps) "
          "| width (sites) |", "|---|---|---|---|---|---|---|---|---|"]
    for kind, doc in (("schematic, estimated wiring", sch), ("extracted layout", lay)):
        for r in doc["rows"]:
            sites = r.get("sites")
            md.append(f"| {r['name']}: {r['text']} | {kind} | {r['scap_fF']:.3f} | {r['scap_fF'] / kit['scap_fF']:.3f} | "
                      f"{r['energy_fJ']:.3f} | {r['energy_fJ'] / kit['energy_fJ']:.3f} | {r['data_ps']:.1f} | "
                      f"{r['select_ps']:.1f} | {sites if sites else '-'} |")
    rows = {r["name"]: r for r in lay["rows"]}
    if CHOSEN not in rows:
        raise ValueError(f"no layout row {CHOSEN}")
    c = rows[CHOSEN]
    best_c = min(lay["rows"], key=lambda r: r["scap_fF"])
    best_e = min(lay["rows"], key=lambda r: r["energy_fJ"])
    st = {r["name"]: r for r in sch["rows"]}
    md += ["", "The schematic estimate of today's wiring (s-today) comes out "
           f"{(1 - st['s-today']['scap_fF'] / rows['today']['scap_fF']) * 100:.0f} % under the extracted S capacitance "
           f"and {(1 - st['s-today']['energy_fJ'] / rows['today']['energy_fJ']) * 100:.0f} % under the extracted energy "
           "(row `today`): the estimate ranks the variants, the extracted rows decide.", "",
           f"## Chosen: {CHOSEN}", "",
           f"The chosen structure with 0.36 um select and switch NMOS: {c['scap_fF']:.3f} fF "
           f"({c['scap_fF'] / kit['scap_fF']:.3f} of the kit's mux2_1) and {c['energy_fJ']:.3f} fJ "
           f"({c['energy_fJ'] / kit['energy_fJ']:.3f}), in {c['sites']} sites. Among the drawn variants the lowest S "
           f"capacitance is {best_c['name']}'s and the lowest S-toggle energy {best_e['name']}'s. A stronger select "
           "inverter shortens S->out and costs both goal figures. The buffered select (S drives one inverter) has "
           "the lowest S capacitance of all rows but about twice the energy, which section 7.2 counts, so it was "
           "not drawn. The 0.36 um NMOS (section 2.5) is also what lets the select inverter sit in the inner rows "
           "beside the switches: with 0.42 um NMOS (n042) it needs 0.3 um more room.", "",
           "## Where the chosen cell's S capacitance goes", "",
           f"Measured by the same charge bench on abtgate__mux2i_1's extracted netlist: {br['bench_full_fF']:.3f} fF; "
           f"on the same netlist with every extracted capacitor removed (the devices alone): "
           f"{br['bench_devices_fF']:.3f} fF; the difference, {br['bench_full_fF'] - br['bench_devices_fF']:.3f} fF, "
           "is wiring and coupling. S touches no diffusion, so no junction capacitance is on it.", "",
           "| part | fF | how it was read |", "|---|---|---|"]
    sb = net_names(br["gates"])
    ov_total, ov_miller = 0.0, 0.0
    for g in br["gates"]:
        ov_total += g["cgso"] + g["cgdo"] + g["cgbo"]
        if g["d"] == sb:
            ov_miller += g["cgdo"]
    md.append(f"| devices: intrinsic gate | {br['bench_devices_fF'] - ov_total - ov_miller:.3f} | the devices alone "
              "(bench) less the two overlap rows below |")
    md.append(f"| devices: gate overlap of the {len(br['gates'])} S-gated devices (cgso + cgdo + cgbo) | {ov_total:.3f} | "
              "ngspice `show` of the kit's models at each device's W and L |")
    md.append(f"| devices: the select inverter's gate-drain overlap once more (SB swings opposite to S) | {ov_miller:.3f} "
              "| the same |")
    md.append("| junction | 0 | S has no diffusion |")
    groups = {"wiring to the substrate, the nwell and the rails (S-VNB, S-VPB, S-VGND, S-VPWR)": 0.0,
              "coupling to SB, counted twice (SB swings opposite to S)": 0.0, "coupling to M": 0.0,
              "coupling to I0, I1 and the output": 0.0}
    keys = list(groups)
    for k, v in br["coupling_fF"].items():
        if k in ("VNB", "VPB", "VGND", "VPWR"):
            groups[keys[0]] += v
        elif k == sb:
            groups[keys[1]] += 2 * v
        elif k.startswith("a_"):
            groups[keys[2]] += v
        else:
            groups[keys[3]] += v
    for k, v in groups.items():
        md.append(f"| {k} | {v:.3f} | the extracted capacitors of net S (Magic, `ext2spice cthresh 0`) |")
    total = sum(groups.values())
    md.append(f"| sum of the wiring and coupling rows | {total:.3f} | against {br['bench_full_fF'] - br['bench_devices_fF']:.3f} "
              "from the two bench runs |")
    md += ["", "The wiring by layer, from the area and edge of the S net in Magic's extraction record (.ext), with the "
           "tech file's area and edge values as an upper bound of each layer's part (Magic gives part of the "
           "fringe to the neighbours instead):", "", "| layer | area (um2) | edge (um) | at most (fF) |", "|---|---|---|---|"]
    for ly, w in br["wiring"].items():
        md.append(f"| {ly} | {w['area_um2']:.3f} | {w['perim_um']:.2f} | {w['est_fF']:.3f} |")
    md.append("")
    Path(out).write_text("\n".join(md))
    print(f"wrote {out}")
    return 0
