#!/usr/bin/env python3
"""The select study (docs/select-structure.md): S capacitance, S-toggle energy, delays and width of
variants of the select structure of a TG mux2i, first on schematics with estimated wiring
(char/explore/schematics.py), then on Magic-extracted layouts of drawn variants (char/explore/layouts.mk
builds them). The figures come from the project's own benches (signoff/bench): the K-scap charge bench
(specification, section 6) and the energy and delay benches of `make figures` (sections 7.1, 7.2), with
sky130_fd_sc_hd__mux2_1 extracted from the kit's GDS in the same runs.

usage: study.py schematic                  -> build/explore/schematic.json
       study.py layout NAME=DIR ...        -> build/explore/layout.json; each DIR holds the variant's
                                              abtgate__mux2i_1.pex.spice and .json (width in sites)
       study.py breakdown DIR              -> build/explore/breakdown.json: the S capacitance of the cell
                                              in DIR split into its parts
       study.py report                     -> reports/select-study.md from the three JSON files
"""
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
TOP = HERE.parent.parent
sys.path.insert(0, str(TOP / "signoff" / "bench"))
sys.path.insert(0, str(HERE))
import benchlib as bl  # noqa: E402
import figures as fg  # noqa: E402
from kscap import measure_caps  # noqa: E402
import schematics as sch  # noqa: E402

OUT = bl.B / "explore"
KIT = "sky130_fd_sc_hd__mux2_1"
CELL = "abtgate__mux2i_1"
PORTS = ["I0", "I1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
INPUTS = ["I0", "I1", "S"]
ROLE = {"I0": "I0", "I1": "I1", "S": "S", "out": "Y"}


class StudyError(Exception):
    pass


def measure(tag, variants):
    """variants: {name: netlist path} (subcircuit `name`, ports PORTS) -> {name: figures}, the kit's
    mux2_1 under KIT. One charge-bench run and one energy/delay run, side by side."""
    corner = bl.corners(["tt"])["tt"]
    run = bl.B / "run" / "explore" / tag
    bl.RUN = run
    kit = fg.extract_kit(KIT, run)
    cells = {n: {"ports": PORTS, "path": p, "role": dict(ROLE), "inverts": True} for n, p in variants.items()}
    cells[KIT] = kit
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_JOBS", "2"))) as ex:
        fcaps = ex.submit(measure_caps, "scap", corner,
                          {**{n: (PORTS, INPUTS, p) for n, p in variants.items()},
                           KIT: (kit["ports"], [kit["role"][k] for k in ("I0", "I1", "S")], kit["path"])},
                          {**{n: ["S"] for n in variants}, KIT: [kit["role"]["S"]]})
        fsim = ex.submit(fg.run_tt, corner, cells, tag)
        caps, sim = fcaps.result(), fsim.result()
    out = {}
    for n in cells:
        s = kit["role"]["S"] if n == KIT else "S"
        out[n] = {"scap_fF": caps[(n, s)]["capacitance"] * 1e15, "energy_fJ": sim[n]["energy"] * 1e15,
                  "data_ps": sim[n]["data"] * 1e12, "select_ps": sim[n]["select"] * 1e12}
    return out


def schematic():
    folder = OUT / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    paths, rows = {}, []
    for name, text, v in sch.VARIANTS:
        cell = "v_" + re.sub(r"\W", "_", name)
        p = folder / f"{cell}.spice"
        p.write_text(sch.mux2i_netlist(cell, v))
        paths[cell] = p
        rows.append({"name": name, "text": text, "cell": cell, "sites": v.get("sites")})
    return record("schematic", paths, rows)


def record(tag, paths, rows):
    """Measure the variants of one table and write build/explore/<tag>.json: the run, the kit cell's
    figures and one row per variant."""
    res = measure(tag, paths)
    doc = {"run": bl.run_id("make select-study"), "kit": res[KIT],
           "rows": [{**r, **res[r["cell"]]} for r in rows]}
    (OUT / f"{tag}.json").write_text(json.dumps(doc, indent=1))
    return doc


def renamed_netlist(src, name, folder):
    """A copy of an extracted abtgate__mux2i_1 netlist with its subcircuit named `name`."""
    text = Path(src).read_text()
    new, n = re.subn(rf"^\.subckt {CELL} ", f".subckt {name} ", text, flags=re.M)
    if n != 1:
        raise StudyError(f"{src}: no single .subckt {CELL}")
    ports, devs, caps, _ = bl.parse_subckt(src, CELL)
    if ports != PORTS:
        raise StudyError(f"{src}: ports {ports}, expected {PORTS}")
    out = Path(folder) / f"{name}.spice"
    out.write_text(new)
    return out, len(devs), len(caps)


def layout(specs):
    folder = OUT / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    paths, rows = {}, []
    for spec in specs:
        name, _, d = spec.partition("=")
        d = Path(d)
        meta = json.loads((d / "variant.json").read_text())
        cell = "l_" + re.sub(r"\W", "_", name)
        p, ndev, ncap = renamed_netlist(d / f"{CELL}.pex.spice", cell, folder)
        paths[cell] = p
        rows.append({"name": name, "text": meta["text"], "cell": cell, "sites": meta["sites"],
                     "devices": ndev, "caps": ncap})
    return record("layout", paths, rows)


# ------------------------------------------------------------------ S capacitance breakdown
# Magic's extraction record of a net (.ext "node" line): name, resistance, capacitance to substrate (aF),
# a point and its type, then (area, perimeter) per resistance class, in the order of the `resist` lines
# of the extract section of the sky130A tech file. The classes of the wiring layers, and the sheet
# resistance (mOhm/sq) that the .ext file's `resistclasses` line must show for each (a check that the
# order is the one read here):
RESIST_CLASS = {15: ("poly", 48200), 17: ("li1", 12800), 18: ("met1", 125), 4: ("ndiff", 120000),
                5: ("pdiff", 197000)}


def ext_node(ext, net):
    lines = Path(ext).read_text().splitlines()
    rc = [ln.split() for ln in lines if ln.startswith("resistclasses ")]
    if len(rc) != 1:
        raise StudyError(f"{ext}: no resistclasses line")
    classes = [int(v) for v in rc[0][1:]]
    for k, (layer, ohm) in RESIST_CLASS.items():
        if k >= len(classes) or classes[k] != ohm:
            raise StudyError(f"{ext}: resistance class {k} is not {layer} ({ohm})")
    scale = 0.005  # the .ext file's unit is Magic's internal unit, 0.005 um (sky130A)
    for ln in lines:
        f = ln.split()
        if f and f[0] in ("node", "substrate") and f[1] == f'"{net}"':
            nums = [int(v) for v in f[7:]]
            if len(nums) != 2 * len(classes):
                raise StudyError(f"{ext}: node {net}: {len(nums)} area/perimeter values for {len(classes)} classes")
            per = {}
            for k in range(len(classes)):
                a, p = nums[2 * k], nums[2 * k + 1]
                if a or p:
                    if k not in RESIST_CLASS:
                        raise StudyError(f"{ext}: net {net} has shapes in resistance class {k}")
                    per[RESIST_CLASS[k][0]] = (a * scale * scale, p * scale)
            return per
    raise StudyError(f"{ext}: no node {net}")


def breakdown(d):
    """The S capacitance of the cell in d, split: devices (the bench on the netlist with every capacitor
    removed; S touches no diffusion, so no junction), wiring to fixed nets per layer (area and perimeter
    of the S net read from the .ext record, times the tech file's per-layer values), and coupling per
    neighbour net (the extracted capacitors between S and that net)."""
    d = Path(d)
    pex = d / f"{CELL}.pex.spice"
    ext = d / f"{CELL}.ext"
    text = pex.read_text()
    folder = OUT / "breakdown"
    folder.mkdir(parents=True, exist_ok=True)
    # the same netlist with no capacitor at all, and with only S's capacitors kept
    nocap = re.sub(r"^C\d+ .*$\n", "", text, flags=re.M)
    nocap = nocap.replace(f".subckt {CELL} ", ".subckt b_devices ")
    (folder / "b_devices.spice").write_text(nocap)
    full = text.replace(f".subckt {CELL} ", ".subckt b_full ")
    (folder / "b_full.spice").write_text(full)
    res = measure("breakdown", {"b_devices": folder / "b_devices.spice", "b_full": folder / "b_full.spice"})
    ports, devs, caps, _ = bl.parse_subckt(pex, CELL)
    coupling = {}
    for name, a, b, v in caps:
        if "S" in (a, b) and a != b:
            other = b if a == "S" else a
            if not v.endswith("f"):
                raise StudyError(f"{pex}: capacitor {name} value {v!r} is not in fF")
            coupling[other] = coupling.get(other, 0.0) + float(v[:-1])
    layers = ext_node(ext, "S")
    coeff = {"poly": (106.13, 55.27), "li1": (36.99, 40.70), "met1": (25.78, 40.57)}
    wiring = {ly: {"area_um2": a, "perim_um": p, "est_fF": (a * coeff[ly][0] + p * coeff[ly][1]) * 1e-3}
              for ly, (a, p) in layers.items()}
    gates = [dv for dv in devs if dv["nodes"][1] == "S"]
    if not gates:
        raise StudyError(f"{pex}: no device with its gate on S")
    overlap = gate_overlaps(gates, bl.corners(["tt"])["tt"], folder / "overlap")
    doc = {"run": bl.run_id("make select-study"), "bench_full_fF": res["b_full"]["scap_fF"],
           "bench_devices_fF": res["b_devices"]["scap_fF"],
           "gates": [{"model": g["model"], "w": g["params"].get("w"), "l": g["params"].get("l"),
                      "d": g["nodes"][0], "s": g["nodes"][2], **ov} for g, ov in zip(gates, overlap)],
           "coupling_fF": coupling, "wiring": wiring}
    (OUT / "breakdown.json").write_text(json.dumps(doc, indent=1))
    return doc


def gate_overlaps(gates, corner, folder):
    """Gate-source, gate-drain and gate-bulk overlap capacitance (fF) of each device, as the kit's models
    give them at its size: ngspice `show` after an operating point (BSIM4 instance values cgso, cgdo,
    cgbo, in F)."""
    L = [bl.deck_head("select study: overlap capacitances of the S-gated devices", corner), "VG g 0 0"]
    for k, g in enumerate(gates):
        L.append(f"XD{k} 0 g 0 0 {g['model']} w={g['params']['w']} l={g['params']['l']}")
    L += [".control", "op", "show all", "echo BENCH_DONE", ".endc", ".end", ""]
    out = bl.run_ngspice(folder, "\n".join(L))
    cols, vals = [], {}
    for ln in out.splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0] == "device":
            cols = f[1:]
        elif len(f) >= 2 and f[0] in ("cgso", "cgdo", "cgbo") and cols:
            for c, v in zip(cols, f[1:]):
                vals.setdefault(c, {})[f[0]] = float(v) * 1e15
    res = []
    for k, g in enumerate(gates):
        key = [c for c in vals if c.startswith(f"m.xd{k}.")]
        if len(key) != 1 or set(vals[key[0]]) != {"cgso", "cgdo", "cgbo"}:
            raise StudyError(f"ngspice printed no overlap values for device {k} ({g['model']})")
        res.append(vals[key[0]])
    return res


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("schematic", "layout", "breakdown", "report"):
        sys.exit(__doc__)
    try:
        if sys.argv[1] == "schematic":
            doc = schematic()
        elif sys.argv[1] == "layout":
            doc = layout(sys.argv[2:])
        elif sys.argv[1] == "breakdown":
            doc = breakdown(sys.argv[2])
            print(json.dumps(doc, indent=1))
            return 0
        else:
            import report
            return report.main(OUT, TOP / "reports" / "select-study.md")
    except (bl.BenchError, StudyError, OSError, ValueError, KeyError) as e:
        print(f"select study: {e}")
        return 1
    k = doc["kit"]
    print(f"{'variant':18} {'C_S fF':>7} {'E_S fJ':>7} {'data ps':>8} {'sel ps':>7}")
    for r in doc["rows"] + [dict(k, name="kit mux2_1")]:
        print(f"{r['name']:18} {r['scap_fF']:7.3f} {r['energy_fJ']:7.3f} {r['data_ps']:8.1f} {r['select_ps']:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
