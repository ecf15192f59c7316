"""Adapt a run-time copy of the OpenROAD-flow-scripts sky130hs platform to the abtgate cells.

The abtgate specification, section 8.1: the block is placed and routed with the sky130hs platform under
$FLOW_HOME, copied outside it at run time and adapted to the project's SITE, cells, LEF and Liberty.
Nothing written here is committed: the output folder is under build/.

What is copied from the sky130hs platform: config.mk (rewritten, below), make_tracks.tcl, pdn.tcl,
setRC.tcl, fastroute.tcl, fill.json, rcx_patterns.rules and tapcell.tcl (tap distance set, below).
Not copied: its lef/, lib/, gds/ folders and the Yosys map files, which hold or name kit cells.
From the sky130hd platform: the KLayout .lyt and .lyp (the sky130hs .lyt puts routing on wrong layers
with this KLayout; toolchain notes, OpenROAD-flow-scripts).

config.mk: every assignment becomes `?=` so that the design's config.mk can override it (the platform's
config.mk is read after the design's); the values that name kit cells or files are replaced by the
project's. The run fails if any copied file still names a kit cell (sky130_fd_sc_*) or if an expected
line is not found.

usage: python3 block/platform.py OUTDIR key=value ...   (keys listed in REQUIRED)
"""
import re
import shutil
import sys
from pathlib import Path

REQUIRED = ["src", "klayout_src", "tech_lef", "cell_lefs", "cell_gds", "libs", "tap_cell", "tap_distance",
            "fill_cells", "buf_cell", "tie_cell"]
COPIED = ["make_tracks.tcl", "pdn.tcl", "setRC.tcl", "fastroute.tcl", "fill.json", "rcx_patterns.rules"]
KIT = re.compile(r"sky130_fd_sc_\w+")


def die(msg):
    sys.stderr.write(f"platform.py: {msg}\n")
    sys.exit(1)


def merge_lefs(lefs, out):
    """Concatenate the MACROs of the cell LEFs into one file (basename differs from the tech LEF's)."""
    body = []
    for lef in lefs:
        text = Path(lef).read_text()
        macros = re.findall(r"^MACRO\s+(\S+)\s*$.*?^END\s+\1\s*$", text, flags=re.M | re.S)
        if not macros:
            die(f"no MACRO in {lef}")
        for m in re.finditer(r"^MACRO\s+(\S+)\s*$.*?^END\s+\1\s*$", text, flags=re.M | re.S):
            body.append(m.group(0))
        if re.search(r"^SITE\s", text, flags=re.M):
            die(f"{lef} defines a SITE; the SITE belongs in the technology LEF")
    out.write_text('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n' + "\n\n".join(body)
                   + "\n\nEND LIBRARY\n")


def fill_order(fills, lef):
    """FILL_CELLS must name cells of the LEF, widest first (the order the block's fill is judged by:
    K-block checks that every gap of the routed block is filled widest first)."""
    text = lef.read_text()
    widths = []
    for f in fills:
        m = re.search(r"^MACRO\s+" + re.escape(f) + r"\s*$(.*?)^END\s+" + re.escape(f) + r"\s*$", text,
                      flags=re.M | re.S)
        s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY", m.group(1), flags=re.M) if m else None
        if not s:
            die(f"fill cell {f}: no MACRO with a SIZE in {lef}")
        widths.append(float(s.group(1)))
    if len(set(widths)) != len(widths) or widths != sorted(widths, reverse=True):
        die(f"fill_cells not widest first: {list(zip(fills, widths))}")


def logical_lines(text):
    """Join make continuation lines."""
    out, cur = [], ""
    for line in text.split("\n"):
        if line.endswith("\\"):
            cur += line[:-1] + " "
            continue
        out.append(cur + line)
        cur = ""
    return out


def main():
    if len(sys.argv) < 2:
        die(__doc__)
    out = Path(sys.argv[1])
    args = {}
    for a in sys.argv[2:]:
        k, _, v = a.partition("=")
        args[k] = v
    for k in REQUIRED:
        if not args.get(k):
            die(f"missing {k}=")
    src, kl = Path(args["src"]), Path(args["klayout_src"])
    libs = dict(x.split(":", 1) for x in args["libs"].split())   # corner:file
    for f in [args["tech_lef"], *args["cell_lefs"].split(), *args["cell_gds"].split(), *libs.values()]:
        if not Path(f).is_file():
            die(f"input missing: {f}")
    if Path(args["tech_lef"]).stem in [Path(x).stem for x in args["cell_lefs"].split()] + ["abtgate_cells"]:
        die("the technology LEF and the cell LEF need different basenames")
    if out.exists():
        shutil.rmtree(out)
    (out / "lef").mkdir(parents=True)

    for name in COPIED:
        shutil.copy(src / name, out / name)
    tap = (src / "tapcell.tcl").read_text()
    tap, n = re.subn(r"-distance\s+\S+", f"-distance {args['tap_distance']}", tap)
    if n != 1:
        die("tapcell.tcl: no single -distance option to set")
    (out / "tapcell.tcl").write_text(tap)
    for name in ["sky130hd.lyt", "sky130hd.lyp"]:
        shutil.copy(kl / name, out / name)

    cell_lef = out / "lef" / "abtgate_cells.lef"
    merge_lefs(args["cell_lefs"].split(), cell_lef)
    fill_order(args["fill_cells"].split(), cell_lef)

    corners = list(libs)
    project = {
        "TECH_LEF": args["tech_lef"],
        "SC_LEF": str(cell_lef),
        "LIB_FILES": libs[corners[0]],
        "GDS_FILES": args["cell_gds"],
        "FILL_CELLS": args["fill_cells"],
        # the project's tie cell; the block's design config skips repair_tie_fanout, so the flow adds none
        "TIEHI_CELL_AND_PORT": f"{args['tie_cell']} HI",
        "TIELO_CELL_AND_PORT": f"{args['tie_cell']} LO",
        "MIN_BUF_CELL_AND_PORTS": f"{args['buf_cell']} A X",
        "LATCH_MAP_FILE": "",
        "CLKGATE_MAP_FILE": "",
        "ADDER_MAP_FILE": "",
        "ABC_DRIVER_CELL": args["buf_cell"],
        "PLACE_SITE": "abtgate_site",
        "TAP_CELL_NAME": args["tap_cell"],
        "KLAYOUT_TECH_FILE": "$(PLATFORM_DIR)/sky130hd.lyt",
        "REMOVE_CELLS_FOR_LEC": args["tap_cell"],
    }
    seen = set()
    cfg = ["# Run-time copy of the sky130hs platform's config.mk, adapted by block/platform.py (not committed)."]
    for line in logical_lines((src / "config.mk").read_text()):
        m = re.match(r"^export\s+(\w+)\s*(\?=|\+=|:=|=)\s*(.*)$", line)
        if not m:
            cfg.append(line)
            continue
        name, op, value = m.groups()
        if name in project:
            seen.add(name)
            cfg.append(f"export {name} ?= {project[name]}")
        elif op == "+=":
            cfg.append(line)
        else:
            cfg.append(f"export {name} ?= {value}")
    missing = set(project) - seen
    if missing:
        die(f"config.mk: lines not found for {sorted(missing)}")
    for c in corners:
        cfg.append(f"export {c.upper()}_LIB_FILES ?= {libs[c]}")
    (out / "config.mk").write_text("\n".join(cfg) + "\n")

    for f in sorted(out.rglob("*")):
        if f.is_file():
            hit = KIT.search(f.read_text(errors="replace"))
            if hit:
                die(f"{f} still names a kit cell: {hit.group(0)}")
    print(f"platform.py: wrote {out} (corners {' '.join(corners)}, tap distance {args['tap_distance']} um)")


if __name__ == "__main__":
    main()
