"""K-sta: parse the OpenSTA run of each corner (block/sta.tcl) and decide (abtgate specification, section 6).

usage: python3 block/ksta.py REPORT NETLIST CORNER=RUNDIR ...
  RUNDIR holds sta.log (the run's output), rc (its exit code) and inputs.txt (the files it read).

A corner passes when: the run exited 0; its log has no line with a warning or an error (reading the
Liberty, netlist, SPEF and SDC included); every report section of block/sta.tcl is present; every
driver is annotated from the SPEF; check_setup printed nothing; the max slew, max capacitance and
max fanout checks each report a worst pin, MET, and no violator is listed; the worst setup and hold
slacks are read and are >= 0; every output port of the netlist is a setup and a hold endpoint.
Anything missing or not read is a failure. Writes REPORT; exits 1 unless every corner passes.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

SECTIONS = ["read", "annotation", "check_setup", "limits", "limit_violators", "worst", "endpoints", "paths",
            "end"]
NUM = r"(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"


def sections(text):
    out, cur = {}, None
    for line in text.split("\n"):
        m = re.match(r"^@@ (\w+)\s*$", line)
        if m:
            cur = m.group(1)
            out[cur] = []
        elif cur:
            out[cur].append(line)
    return out


def check_corner(corner, run, outputs):
    """Return (summary lines, failures)."""
    fails, info = [], []
    log, rcf = run / "sta.log", run / "rc"
    if not log.is_file() or not rcf.is_file():
        return info, [f"missing {log if not log.is_file() else rcf}"]
    rc = rcf.read_text().strip()
    text = log.read_text(errors="replace")
    if rc != "0":
        fails.append(f"sta exited {rc}")
    inputs = run / "inputs.txt"
    if inputs.is_file():
        info += [f"  read: {x}" for x in inputs.read_text().split("\n") if x.strip()]
    for line in text.split("\n"):
        if re.search(r"warning|error", line, flags=re.I):
            fails.append(f"log: {line.strip()[:160]}")
    sec = sections(text)
    for s in SECTIONS:
        if s not in sec:
            fails.append(f"report section '{s}' missing")
    if fails and any("missing" in f for f in fails):
        return info, fails

    ann = "\n".join(sec["annotation"])
    m1 = re.search(r"Found (\d+) unannotated drivers", ann)
    m2 = re.search(r"Found (\d+) partially unannotated drivers", ann)
    if not m1 or not m2:
        fails.append("parasitic annotation counts not read")
    elif int(m1.group(1)) or int(m2.group(1)):
        fails.append(f"SPEF: {m1.group(1)} unannotated, {m2.group(1)} partially unannotated drivers")
    else:
        info.append("  SPEF: every driver annotated")

    setup_lines = [x for x in sec["check_setup"] if x.strip()]
    if setup_lines:
        fails.append("check_setup: " + "; ".join(x.strip() for x in setup_lines[:5]))

    lim = sec["limits"]
    for kind in ["max slew", "max fanout", "max capacitance"]:
        try:
            i = [x.strip() for x in lim].index(kind)
        except ValueError:
            fails.append(f"{kind}: no report (no limit applied)")
            continue
        rows = []
        for x in lim[i + 1:]:
            if re.match(r"^(max slew|max fanout|max capacitance)$", x.strip()):
                break
            r = re.match(r"^(\S+)\s+" + NUM + r"\s+" + NUM + r"\s+" + NUM + r"\s+\((MET|VIOLATED)\)", x.strip())
            if r:
                rows.append(r.groups())
        if not rows:
            fails.append(f"{kind}: worst pin not read")
            continue
        pin, limit, val, slack, verdict = rows[0]
        info.append(f"  {kind}: worst pin {pin} {val} (limit {limit}, slack {slack}) {verdict}")
        if verdict != "MET" or float(slack) < 0:
            fails.append(f"{kind} violated at {pin}: {val} against {limit}")
    viol = [x for x in sec["limit_violators"] if re.search(r"VIOLATED", x)]
    if viol:
        fails.append(f"limit violators: {len(viol)}")

    worst = "\n".join(sec["worst"])
    slacks = {}
    for kind in ["max", "min"]:
        m = re.search(r"worst slack " + kind + r"\s+" + NUM, worst)
        if not m:
            fails.append(f"worst {kind} slack not read")
            continue
        slacks[kind] = float(m.group(1))
    if "max" in slacks:
        info.append(f"  worst setup slack {slacks['max']:.4f} ns")
        if slacks["max"] < 0:
            fails.append(f"setup slack {slacks['max']:.4f} ns < 0")
    if "min" in slacks:
        info.append(f"  worst hold slack  {slacks['min']:.4f} ns")
        if slacks["min"] < 0:
            fails.append(f"hold slack {slacks['min']:.4f} ns < 0")

    groups, cur = {"max": {}, "min": {}}, None
    for x in sec["endpoints"]:
        if re.match(r"^max_delay/setup group", x):
            cur = "max"
        elif re.match(r"^min_delay/hold group", x):
            cur = "min"
        r = re.match(r"^(\S+) \((output|internal pin|input)\)\s+" + NUM + r"\s+" + NUM + r"\s+" + NUM
                     + r"\s+\((MET|VIOLATED)\)", x.strip())
        if r and cur:
            groups[cur][r.group(1)] = float(r.group(5))
    for kind, name in [("max", "setup"), ("min", "hold")]:
        missing = sorted(set(outputs) - set(groups[kind]))
        if missing:
            fails.append(f"{name}: outputs without a timed path: {' '.join(missing)}")
        neg = [f"{p} {s:.4f}" for p, s in groups[kind].items() if s < 0]
        if neg:
            fails.append(f"{name}: negative slack at {', '.join(neg[:8])}")
        info.append(f"  {name} endpoints timed: {len(groups[kind])} of {len(outputs)} outputs")
    return info, fails


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    report, vfile = Path(sys.argv[1]), sys.argv[2]
    lines, bad = ["K-sta: OpenSTA on the routed block clksel_bank (specification, sections 6 and 8)"], 0
    try:
        outputs = [p for p, d in netlist.read(vfile)["ports"].items() if d == "output"]
    except (OSError, netlist.VerilogError) as e:
        outputs = None
        lines.append(f"FAIL netlist not read: {e}")
        bad += 1
    if outputs is not None and not outputs:
        lines.append("FAIL netlist has no output port")
        bad += 1
    for arg in sys.argv[3:]:
        corner, _, run = arg.partition("=")
        info, fails = check_corner(corner, Path(run), outputs or [])
        lines.append(f"{'PASS' if not fails else 'FAIL'} corner {corner}")
        lines += info
        lines += [f"  miss: {f}" for f in fails]
        bad += bool(fails)
    lines.append(f"K-sta: {'PASS' if not bad else 'FAIL'} ({len(sys.argv) - 3} corners, {bad} failing)")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
