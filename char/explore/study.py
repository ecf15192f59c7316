#!/usr/bin/env python3
"""The select study: S capacitance, S-toggle energy, delays and width of variants of the select
structure of a TG mux2i, on schematics with estimated wiring and on extracted layouts
(char/explore/README.md). The figures come from the project's own benches (signoff/bench): the K-scap
charge bench (specification, section 6) and the energy and delay benches of `make figures` (sections
7.1, 7.2), with sky130_fd_sc_hd__mux2_1 extracted from the kit's GDS in the same runs.

usage: study.py schematic            -> build/explore/schematic.json
       study.py layout VARIANT-DIR... -> build/explore/layout.json (each DIR holds <cell>.pex.spice and
                                         variant.json: name, text, cell, sites)
       study.py report               -> reports/select-study.md from the two JSON files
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
PORTS = ["I0", "I1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
META = {"inputs": ["I0", "I1", "S"], "outputs": ["Y"]}


def measure(tag, variants):
    """variants: {name: netlist path} (subcircuit `name`, ports PORTS) -> {name: figures}."""
    corner = bl.corners(["tt"])["tt"]
    bl.RUN = bl.B / "run" / "explore" / tag
    kit_path, kit_ports, _, _ = fg.extract_kit()
    ours = {n: (PORTS, dict(META, name=n), p) for n, p in variants.items()}
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_JOBS", "2"))) as ex:
        fcaps = ex.submit(measure_caps, "scap", corner,
                          {**{n: (PORTS, META["inputs"], p) for n, p in variants.items()},
                           fg.KIT: (kit_ports, list(fg.KIT_ROLE.values()), kit_path)},
                          {**{n: ["S"] for n in variants}, fg.KIT: ["S"]})
        fsim = ex.submit(fg.run_tt, corner, ours, kit_path, kit_ports)
        caps, sim = fcaps.result(), fsim.result()
    out = {}
    for n in list(variants) + [fg.KIT]:
        d = sim[n]
        out[n] = {
            "scap_fF": caps[(n, "S")]["capacitance"] * 1e15,
            "energy_fJ": d["energy"] * 1e15,
            "data_ps": max(r[3] for r in d["delays"] if r[0] == "data") * 1e12,
            "select_ps": max(r[3] for r in d["delays"] if r[0] == "select") * 1e12,
        }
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
        rows.append((name, text, cell, v))
    res = measure("schematic", paths)
    doc = {"command": bl.run_id("make select-study"), "kit": res[fg.KIT], "rows": []}
    for name, text, cell, v in rows:
        doc["rows"].append({"name": name, "text": text, **res[cell]})
    (OUT / "schematic.json").write_text(json.dumps(doc, indent=1))
    return doc


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("schematic", "layout", "report"):
        sys.exit(__doc__)
    if sys.argv[1] == "schematic":
        doc = schematic()
        k = doc["kit"]
        print(f"{'variant':18} {'C_S fF':>7} {'E_S fJ':>7} {'data ps':>8} {'sel ps':>7}")
        for r in doc["rows"] + [dict(k, name="kit mux2_1")]:
            print(f"{r['name']:18} {r['scap_fF']:7.3f} {r['energy_fJ']:7.3f} {r['data_ps']:8.1f} {r['select_ps']:7.1f}")


if __name__ == "__main__":
    main()
