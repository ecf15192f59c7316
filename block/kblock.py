"""K-block: read every sign-off report of the routed block and decide (abtgate specification, section 6).

usage: python3 block/kblock.py REPORT RUNDIR TOP STAGE_TIMES LVS_VERILOG
RUNDIR (build/block/signoff) holds, from the K-block recipe in block/block.mk:
  <step>.rc                  exit code of each step (pins, drc_hier, drc_flat, klayout, extract, lvs, netlist,
                             antenna, placement, fills)
  drc_hier.txt, drc_flat.txt Magic DRC (full style) of the merged GDS as placed and flattened (block/drc_magic.tcl)
  klayout.lyrdb, klayout.log the kit's deck sky130A_mr.drc with feol, beol and offgrid on
  lvs.out, lvs.json         netgen LVS (block/lvs.tcl)
  lvs_cells.txt              the cells whose extracted netlists the LVS read
  netlist.txt                routed netlist against the source (block/netlist.py)
  antenna.rpt, antenna.log   OpenROAD's check_antennas on the final database (block/antenna.tcl)
  flow_antenna.rpt           the flow's own check_antennas report after detailed routing (drt_antennas.log)
  fills.txt                  the fill of the rows (block/fills.py)
LVS_VERILOG is the routed netlist the LVS read: each of its masters must be among lvs_cells.txt.
Every item must be present and read: a missing report, a missing END line, a step that exited non-zero,
a KLayout report without the switched-on rule groups, a netgen verdict not found, or an antenna report
not read line by line is a failure; so is any antenna violation (specification, section 6: 0).
STAGE_TIMES (the flow's wall time per stage, block/stage_times.py) is copied into the report.
Writes REPORT; exits 1 on any failure.
"""
import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import antenna  # noqa: E402
import netlist  # noqa: E402

STEPS = ["pins", "drc_hier", "drc_flat", "klayout", "extract", "lvs", "netlist", "antenna", "placement", "fills"]
# One rule of each group the deck must have run (feol, beol, offgrid switched on).
KLAYOUT_GROUPS = {"feol": "poly.1a", "beol": "m1.1", "offgrid": "m1_OFFGRID"}


def rc_of(run, step):
    f = run / f"{step}.rc"
    if not f.is_file():
        return None
    t = f.read_text().strip()
    return int(t) if re.fullmatch(r"-?\d+", t) else None


def magic_drc(path, top, label):
    """Return (lines, fails)."""
    if not path.is_file():
        return [], [f"{label}: report missing ({path.name})"]
    text = path.read_text(errors="replace").split("\n")
    end = [x for x in text if x.startswith("END ")]
    boxes = [x for x in text if x.startswith("BOX ")]
    style = [x for x in text if x.startswith("style ")]
    fails, lines = [], []
    if not end:
        return [], [f"{label}: report has no END line (the run did not finish)"]
    if not style or style[0].split()[1:] != ["drc(full)"]:
        fails.append(f"{label}: DRC style is not drc(full): {style}")
    cellline = [x for x in text if x.startswith("cell ")]
    if not cellline or cellline[0].split()[1] != top:
        fails.append(f"{label}: top cell {top} not checked")
    n = int(end[0].split()[1])
    if n != len(boxes):
        fails.append(f"{label}: END {n} but {len(boxes)} boxes listed")
    rules = {}
    for b in boxes:
        m = re.match(r"^BOX \{(.*)\} (.*)$", b)
        rules.setdefault(m.group(1) if m else b, []).append(m.group(2) if m else "")
    lines.append(f"{label}: {len(boxes)} error boxes ({cellline[0] if cellline else 'no cell line'})")
    for why, where in sorted(rules.items()):
        lines.append(f"    {len(where)} x {why}; first at {where[0]} um")
    if boxes:
        fails.append(f"{label}: {len(boxes)} DRC error boxes")
    return lines, fails


def klayout(run, top):
    db, log = run / "klayout.lyrdb", run / "klayout.log"
    if not db.is_file():
        return [], ["KLayout DRC: report missing (klayout.lyrdb)"]
    try:
        root = ET.parse(db).getroot()
    except ET.ParseError as e:
        return [], [f"KLayout DRC: report not read: {e}"]
    fails, lines = [], []
    catroot = root.find("categories")
    cats = [c.findtext("name") for c in catroot.findall("category")] if catroot is not None else []
    for group, rule in KLAYOUT_GROUPS.items():
        if rule not in cats:
            fails.append(f"KLayout DRC: rule group {group} did not run (no category {rule})")
    if root.findtext("top-cell") != top:
        fails.append(f"KLayout DRC: top cell {root.findtext('top-cell')} is not {top}")
    items = root.find("items")
    if items is None:
        return lines, fails + ["KLayout DRC: no <items> in the report"]
    found = {}
    for it in items.findall("item"):
        found.setdefault(it.findtext("category", "?").strip("'"), []).append(
            " ".join(v.text or "" for v in it.iter("value"))[:90])
    n = sum(len(v) for v in found.values())
    lines.append(f"KLayout DRC (sky130A_mr.drc, feol beol offgrid): {n} items in {len(cats)} rule categories")
    for cat, where in sorted(found.items()):
        lines.append(f"    {len(where)} x {cat}; first: {where[0]}")
    if n:
        fails.append(f"KLayout DRC: {n} items")
    if log.is_file():
        bad = [x for x in log.read_text(errors="replace").split("\n") if re.search(r"\bERROR\b|Exception", x)]
        if bad:
            fails.append(f"KLayout DRC log: {bad[0][:120]}")
    else:
        fails.append("KLayout DRC: log missing")
    return lines, fails


def lvs(run, top):
    """netgen's text report and its JSON: every compared circuit must match with no property error."""
    out, js = run / "lvs.out", run / "lvs.json"
    if not out.is_file():
        return [], ["LVS: netgen report missing (lvs.out)"]
    if not js.is_file():
        return [], ["LVS: netgen JSON report missing (lvs.json)"]
    text = out.read_text(errors="replace")
    fails = []
    final = re.findall(r"Final result:\s*\n?\s*(.*)", text)
    verdict = final[-1].strip() if final else None
    if verdict != "Circuits match uniquely.":
        fails.append(f"LVS: final result is {verdict!r}")
    for bad in ["property errors", "failed pin matching", "do not match", "mismatch"]:
        if bad in text.lower():
            fails.append(f"LVS: report says '{bad}'")
    # A cell of the block with no netlist given is compared as a black box on both sides and still
    # "matches uniquely" (seen with netgen 1.5.321 when the tie cell's netlist was left out): fail on it.
    log = run / "lvs.log"
    both = text + (log.read_text(errors="replace") if log.is_file() else "")
    boxes = sorted(set(re.findall(r"cell (abtgate__\w+) is a (?:black box|placeholder)", both))
                   | set(re.findall(r"placeholder cell definition for module (abtgate__\w+)", both)))
    for cell in boxes:
        fails.append(f"LVS: {cell} compared as a black box (netgen had no netlist of it)")
    try:
        comps = [c for c in json.loads(js.read_text()) if "name" in c]
    except (ValueError, TypeError) as e:
        return [], fails + [f"LVS: JSON not read: {e}"]
    names = []
    for c in comps:
        name = c["name"][0] if isinstance(c["name"], list) else c["name"]
        names.append(name)
        for key in ("badnets", "badelements", "properties"):
            if c.get(key):
                fails.append(f"LVS: {name}: {key} {str(c[key])[:120]}")
        for key in ("devices", "nets", "pins"):
            v = c.get(key)
            if not isinstance(v, list) or len(v) != 2:
                fails.append(f"LVS: {name}: {key} not read")
            elif key == "pins" and sorted(v[0]) != sorted(v[1]):
                fails.append(f"LVS: {name}: pins differ {v[0]} / {v[1]}")
            elif key != "pins" and v[0] != v[1]:
                fails.append(f"LVS: {name}: {key} differ {v[0]} / {v[1]}")
    if top not in names:
        fails.append(f"LVS: top cell {top} not compared")
    top_dev = [c["devices"] for c in comps if c["name"][0] == top]
    count = (sum(n for _, n in top_dev[0][0]) if top_dev and top_dev[0] else "?")
    lines = [f"LVS (netgen, sky130A set-up): {verdict}; circuits compared: {' '.join(names) or 'none'}; "
             f"top level {count} instances"]
    return lines, fails


def lvs_cells(run, verilog):
    """Every master of the netlist the LVS read has its extracted netlist among the LVS's inputs."""
    f = run / "lvs_cells.txt"
    if not f.is_file():
        return [], ["LVS: list of the cells' netlists read (lvs_cells.txt) missing"]
    given = f.read_text().split()
    try:
        masters = sorted({m for m, _ in netlist.read(verilog)["insts"].values()})
    except (OSError, netlist.VerilogError) as e:
        return [], [f"LVS: routed netlist not read: {e}"]
    lines = [f"LVS read the extracted netlists of {len(given)} cells: {' '.join(given)}"]
    fails = [f"LVS: {m} is in the routed netlist but its extracted netlist was not given to the LVS"
             for m in masters if m not in given]
    return lines, fails


def signal_nets(verilog):
    """The signal nets of the routed netlist (ports and instance connections, supplies left out), or None
    when it cannot be read (lvs_cells reports that)."""
    try:
        v = netlist.read(verilog)
    except (OSError, netlist.VerilogError):
        return None
    nets = {p for p in v["ports"] if p not in ("VDD", "VSS")}
    for _, pins in v["insts"].values():
        nets |= {n for p, n in pins.items() if p not in netlist.SUPPLY_PINS and n}
    return nets


def fills(run):
    f = run / "fills.txt"
    if not f.is_file():
        return [], ["fills: report missing (fills.txt)"]
    t = [x for x in f.read_text().strip().split("\n") if x]
    lines = ["Fill of the rows: " + x for x in t]
    if not t or not t[-1].startswith("PASS fills"):
        return lines, ["fills: rows not filled widest first edge to edge (or the placement was not read)"]
    return lines, []


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    report, run, top, times = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], Path(sys.argv[4])
    verilog = Path(sys.argv[5])
    lines = [f"K-block: sign-off of the routed block {top} (specification, sections 6 and 8.1)"]
    fails = []
    for step in STEPS:
        rc = rc_of(run, step)
        if rc != 0:
            fails.append(f"step {step}: {'did not run' if rc is None else f'exited {rc}'}")
    for name, label in [("drc_hier.txt", "Magic DRC drc(full), hierarchy as placed"),
                        ("drc_flat.txt", "Magic DRC drc(full), flattened")]:
        lo, fo = magic_drc(run / name, top, label)
        lines += lo
        fails += fo
    lo, fo = klayout(run, top)
    lines += lo
    fails += fo
    lo, fo = lvs(run, top)
    lines += lo
    fails += fo
    lo, fo = lvs_cells(run, verilog)
    lines += lo
    fails += fo
    nl = run / "netlist.txt"
    if nl.is_file():
        t = nl.read_text().strip().split("\n")
        lines += ["Netlist kept as written: " + x for x in t]
        if not t or not t[-1].startswith("PASS netlist"):
            fails.append("netlist: routed netlist differs from the source (or was not read)")
    else:
        fails.append("netlist: report missing")
    lo, fo = antenna.judge(run / "antenna.rpt", run / "antenna.log", "check_antennas -verbose on 6_final.odb",
                           expected_nets=signal_nets(verilog), returned=True)
    lines += lo
    fails += fo
    lo, fo = antenna.judge(run / "flow_antenna.rpt", run / "flow_route.log",
                           "the flow's check_antennas after detailed routing (drt_antennas.log)", last=True)
    lines += lo
    fails += fo
    lo, fo = fills(run)
    lines += lo
    fails += fo
    if times.is_file():
        lines += ["OpenROAD-flow-scripts stage times of this build (wall s):"]
        lines += ["    " + x for x in times.read_text().strip().split("\n")]
    else:
        fails.append("flow stage times missing")
    lines += [f"  miss: {f}" for f in fails]
    lines.append(f"K-block: {'PASS' if not fails else 'FAIL'} ({len(fails)} misses)")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
