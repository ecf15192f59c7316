"""K-sta: parse the OpenSTA run of each corner (block/sta.tcl) and decide (abtgate specification, section 6).

usage: python3 block/ksta.py REPORT NETLIST CORNER=RUNDIR ...
  RUNDIR holds sta.log (the run's output), rc (its exit code) and inputs.txt (the files it read).

A corner passes when: the run exited 0; its log has no line with a warning or an error (reading the
Liberty, netlist, SPEF and SDC included); every report section of block/sta.tcl is present; every
driver is annotated from the SPEF; check_setup printed nothing; the max slew, max capacitance and
max fanout checks list every pin OpenSTA checks, each MET with a slack >= 0 (the worst pin, the least
slack, is reported; every violator is named), and no violator is listed; every driver pin of an instance
that OpenSTA checks no max capacitance of (an output whose Liberty function is a constant: the tie cell's)
has a net capacitance within that pin's max_capacitance in the corner's Liberty (section 8.4); the worst
setup and hold slacks are read, equal the least slack of the endpoints listed, and are >= 0; every output
port of the netlist is a setup and a hold endpoint. Anything missing or not read is a failure. Writes
REPORT; exits 1 unless every corner passes.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ksdc  # noqa: E402
import netlist  # noqa: E402

SECTIONS = ["read", "annotation", "check_setup", "limits", "limit_violators", "worst", "endpoints", "paths",
            "nets", "end"]
LIMITS = ["max slew", "max fanout", "max capacitance"]
NUM = r"(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"


sections = ksdc.sections   # the @@ sections of an OpenSTA log


def worst(pairs):
    """The (name, slack) of least slack among pairs (the worst: a negative slack is a violation)."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no slack to pick the worst of")
    return min(pairs, key=lambda p: p[1])


def limit_rows(lines, kind):
    """The rows (pin, limit, value, slack, verdict) of one check of report_check_types, or None when the
    check's title is not in lines. A line of the check that is not read gives a row named
    '<line not read>' holding the line."""
    titles = [x.strip() for x in lines]
    if kind not in titles:
        return None
    rows = []
    for x in lines[titles.index(kind) + 1:]:
        if x.strip() in LIMITS:
            break
        r = re.match(r"^(\S+)\s+" + NUM + r"\s+" + NUM + r"\s+(?:" + NUM + r"\s+)?\((MET|VIOLATED)\)$", x.strip())
        # OpenSTA 3.1.0 of this machine prints a violated max fanout row with its slack column blank
        # ("sbuf0/X   3   4   (VIOLATED)", measured): such a row's slack is its limit less its value
        if r and (r.group(4) is not None or r.group(5) == "VIOLATED"):
            lm, v = float(r.group(2)), float(r.group(3))
            rows.append((r.group(1), lm, v, float(r.group(4)) if r.group(4) is not None else lm - v, r.group(5)))
        elif x.strip() and not re.match(r"^(Pin\s+Limit\s+\w+\s+Slack|-+)$", x.strip()):
            rows.append(("<line not read>", 0.0, 0.0, -1.0, x.strip()[:120]))
    return rows


def net_drivers(lines):
    """{driver pin: (cell or None, largest total capacitance of its net)} from the report_net blocks of
    block/sta.tcl. A line of a block that is not read raises ValueError."""
    out, net, cap, part = {}, None, None, None
    for x in lines:
        if not x.strip():
            continue
        m = re.match(r"^Net (\S+)$", x)
        if m:
            net, cap, part = m.group(1), None, None
            continue
        if net is None:
            raise ValueError(f"nets: line before the first net: {x.strip()[:120]}")
        m = re.match(r"^ Total capacitance: " + NUM + r"(?:-" + NUM + r")?$", x)
        if m:
            cap = max(float(v) for v in m.groups() if v is not None)
            continue
        if re.match(r"^ (Pin|Wire) capacitance: " + NUM + r"(?:-" + NUM + r")?$", x) or \
                re.match(r"^ Number of (drivers|loads|pins): \d+$", x):
            continue
        if x in ("Driver pins", "Load pins"):
            part = x
            continue
        if part == "Driver pins" and x.startswith(" "):
            if cap is None:
                raise ValueError(f"nets: net {net}: driver listed before its total capacitance")
            cell = re.search(r"\((\w+)\)", x)
            out[x.split()[0]] = (cell.group(1) if cell else None, cap)
            continue
        if part == "Load pins" and x.startswith(" "):
            continue
        raise ValueError(f"nets: net {net}: line not read: {x.strip()[:120]}")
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
    checked = {}
    for kind in LIMITS:
        rows = limit_rows(lim, kind)
        if rows is None:
            fails.append(f"{kind}: no report (no limit applied)")
            continue
        bad_lines = [r[4] for r in rows if r[0] == "<line not read>"]
        if bad_lines:
            fails.append(f"{kind}: line not read: {bad_lines[0]}")
            continue
        if not rows:
            fails.append(f"{kind}: worst pin not read")
            continue
        checked[kind] = {r[0] for r in rows}
        pin, slack = worst((r[0], r[3]) for r in rows)
        _, limit, val, _, verdict = next(r for r in rows if r[0] == pin)
        info.append(f"  {kind}: worst pin {pin} {val:g} (limit {limit:g}, slack {slack:g}) {verdict}; "
                    f"{len(rows)} pins checked")
        for p, lm, v, s, vd in sorted(rows, key=lambda r: r[3]):
            if vd != "MET" or s < 0:
                fails.append(f"{kind} violated at {p}: {v:g} against {lm:g} (slack {s:g})")

    # loads of the driver pins OpenSTA checks no max capacitance of (constant outputs), against the Liberty
    try:
        drivers = net_drivers(sec["nets"])
    except ValueError as e:
        drivers = None
        fails.append(str(e))
    libs = [x.split(None, 1)[1] for x in (inputs.read_text().split("\n") if inputs.is_file() else [])
            if x.startswith("Liberty ")]
    if drivers is not None and "max capacitance" in checked:
        if len(libs) != 1:
            fails.append(f"max capacitance: the corner's Liberty not named once in {inputs}")
        elif not drivers:
            fails.append("nets: no net read")
        else:
            const = []
            try:
                outs = ksdc.liberty_outputs(libs[0], sorted({c for c, _ in drivers.values() if c}))
            except (OSError, ksdc.ReadError) as e:
                outs = None
                fails.append(f"max capacitance: Liberty not read: {e}")
            for pin, (cell, cap) in sorted(drivers.items()) if outs is not None else ():
                if cell is None or pin in checked["max capacitance"]:
                    continue
                lib_cap, fn = outs.get(cell, {}).get(pin.rsplit("/", 1)[-1], (None, None))
                if fn not in ("0", "1"):
                    fails.append(f"max capacitance: driver pin {pin} ({cell}) not checked by OpenSTA")
                elif lib_cap is None:
                    fails.append(f"max capacitance: {pin} ({cell}) has no max_capacitance in the Liberty")
                else:
                    const.append(f"{pin} {cap:g} (Liberty {lib_cap:g})")
                    if cap > lib_cap:
                        fails.append(f"max capacitance violated at {pin}: {cap:g} against {lib_cap:g} "
                                     f"(constant output, the Liberty's max_capacitance)")
            if const:
                info.append(f"  max capacitance of the constant outputs, which OpenSTA does not check: "
                            f"{', '.join(const)}")
    viol = [x for x in sec["limit_violators"] if re.search(r"VIOLATED", x)]
    if viol:
        fails.append(f"limit violators: {len(viol)}")

    reported = "\n".join(sec["worst"])
    slacks = {}
    for kind in ["max", "min"]:
        m = re.search(r"worst slack " + kind + r"\s+" + NUM, reported)
        if not m:
            fails.append(f"worst {kind} slack not read")
            continue
        slacks[kind] = float(m.group(1))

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
        if not groups[kind]:
            fails.append(f"{name}: no endpoint read")
            continue
        end, least = worst(groups[kind].items())
        if kind in slacks:
            info.append(f"  worst {name} slack {slacks[kind]:.4f} ns (report_worst_slack); least endpoint "
                        f"slack {least:.4f} ns at {end}")
            if abs(slacks[kind] - least) > 0.00005:
                fails.append(f"{name}: report_worst_slack {slacks[kind]:.4f} ns is not the least endpoint slack "
                             f"{least:.4f} ns ({end})")
        for s, what in sorted({(slacks.get(kind, least), "report_worst_slack"), (least, end)}):
            if s < 0:
                fails.append(f"{name} slack {s:.4f} ns < 0 ({what})")
        missing = sorted(set(outputs) - set(groups[kind]))
        if missing:
            fails.append(f"{name}: outputs without a timed path: {' '.join(missing)}")
        neg = [f"{p} {s:.4f}" for p, s in sorted(groups[kind].items(), key=lambda ps: ps[1]) if s < 0]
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
