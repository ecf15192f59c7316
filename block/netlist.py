"""Structural Verilog reader for the block's netlists, and the check that the flow kept the netlist.

Reads the flat gate-level Verilog that block/clksel_bank.v is written in and that OpenROAD's write_verilog
writes: one module, port and wire declarations, instances with named connections. Any other statement is
an error (nothing is skipped).

usage: python3 block/netlist.py SOURCE.v ROUTED.v "EXTRA_CELLS" "RELEASE_CELLS"
  Compares the routed netlist with the source (abtgate specification, section 8.1: the flow must not
  change the netlist): same ports with the same directions, the same instances with the same masters and
  the same signal connections; the routed netlist may add only instances of the EXTRA_CELLS (tap, fill)
  with no signal connection, and must hold every cell of RELEASE_CELLS (the row cells of the release,
  section 8.1) at least once. Prints the counts and each difference; exits 1 on any difference.
"""
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR", "VGND", "VPB", "VNB"}
ID = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class VerilogError(Exception):
    pass


def _name(s):
    s = s.strip()
    return s[1:].strip() if s.startswith("\\") else s


def read(path):
    """Return dict(module, ports={name: dir}, insts={name: (master, {pin: net})})."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.search(r"\bmodule\s+(" + ID + r")\s*\((.*?)\)\s*;(.*)\bendmodule\b", text, flags=re.S)
    if not m:
        raise VerilogError(f"{path}: no module ... endmodule")
    if len(re.findall(r"\bmodule\b", text)) != 1:
        raise VerilogError(f"{path}: more than one module")
    module, header, body = _name(m.group(1)), m.group(2), m.group(3)
    port_order = [_name(p) for p in header.split(",") if p.strip()]
    ports, insts = {}, {}
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        d = re.match(r"^(input|output|inout|wire)\s+(.*)$", stmt)
        if d:
            if "[" in d.group(2):
                raise VerilogError(f"{path}: bus declarations are not read: {stmt}")
            for n in d.group(2).split(","):
                if d.group(1) != "wire":
                    ports[_name(n)] = d.group(1)
            continue
        i = re.match(r"^(" + ID + r")\s+(" + ID + r")\s*\((.*)\)$", stmt)
        if i:
            master, name, conns = _name(i.group(1)), _name(i.group(2)), i.group(3)
            pins = {}
            for c in re.finditer(r"\.(" + ID + r")\s*\(\s*(" + ID + r")?\s*\)", conns):
                pins[_name(c.group(1))] = _name(c.group(2)) if c.group(2) else None
            rest = re.sub(r"\.(" + ID + r")\s*\(\s*(" + ID + r")?\s*\)", "", conns).replace(",", "").strip()
            if rest:
                raise VerilogError(f"{path}: connection not read in {name}: {rest}")
            if name in insts:
                raise VerilogError(f"{path}: instance {name} twice")
            insts[name] = (master, pins)
            continue
        raise VerilogError(f"{path}: statement not read: {stmt[:80]}")
    if sorted(port_order) != sorted(ports):
        raise VerilogError(f"{path}: port list and declarations differ")
    return {"module": module, "ports": ports, "order": port_order, "insts": insts}


def compare(src, routed, extra_cells, release_cells=()):
    """Return (lines, differences)."""
    diffs, lines = [], []
    if src["module"] != routed["module"]:
        diffs.append(f"module name {routed['module']} != {src['module']}")
    sp = {k: v for k, v in routed["ports"].items() if k not in ("VDD", "VSS")}
    if sp != src["ports"]:
        diffs.append(f"ports differ: source {sorted(src['ports'].items())} routed {sorted(sp.items())}")
    extra = {}
    for name, (master, pins) in routed["insts"].items():
        if name in src["insts"]:
            smaster, spins = src["insts"][name]
            if master != smaster:
                diffs.append(f"{name}: master {master} != {smaster}")
            rp = {p: n for p, n in pins.items() if p not in SUPPLY_PINS}
            if rp != spins:
                diffs.append(f"{name}: connections {sorted(rp.items())} != {sorted(spins.items())}")
        elif master in extra_cells:
            sig = [p for p in pins if p not in SUPPLY_PINS]
            if sig:
                diffs.append(f"{name}: {master} has signal pins {sig}")
            extra[master] = extra.get(master, 0) + 1
        else:
            diffs.append(f"instance {name} ({master}) added by the flow")
    for name in src["insts"]:
        if name not in routed["insts"]:
            diffs.append(f"instance {name} removed by the flow")
    masters = {}
    for master, _ in src["insts"].values():
        masters[master] = masters.get(master, 0) + 1
    lines.append(f"source instances: {len(src['insts'])} "
                 + " ".join(f"{m}={n}" for m, n in sorted(masters.items())))
    lines.append(f"routed instances: {len(routed['insts'])} (source + "
                 + " ".join(f"{m}={n}" for m, n in sorted(extra.items())) + ")")
    lines.append(f"ports: {len(src['ports'])}")
    for c in extra_cells:
        if extra.get(c, 0) == 0:
            diffs.append(f"no {c} inserted by the flow")
    used = {m for m, _ in routed["insts"].values()}
    for c in release_cells:
        if c not in used:
            diffs.append(f"release cell {c} not used in the block")
    lines.append(f"release cells used: {len([c for c in release_cells if c in used])} of {len(release_cells)}")
    return lines, diffs


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    try:
        src, routed = read(sys.argv[1]), read(sys.argv[2])
    except (OSError, VerilogError) as e:
        print(f"FAIL netlist: {e}")
        return 1
    lines, diffs = compare(src, routed, sys.argv[3].split(), sys.argv[4].split())
    for line in lines:
        print(line)
    for d in diffs:
        print(f"difference: {d}")
    print(f"{'PASS' if not diffs else 'FAIL'} netlist: {len(diffs)} differences between "
          f"{sys.argv[2]} and {sys.argv[1]}")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
