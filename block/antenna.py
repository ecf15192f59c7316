"""Read OpenROAD's antenna check of the routed block (abtgate specification, section 6, K-block:
0 antenna violations).

Two reports are read, each with the counts its run logged:
  - block/antenna.tcl's run of `check_antennas -verbose` on the final database (6_final.odb): the report
    lists every net of the block; its log holds "[INFO ANT-0002] Found N net violations.", "[INFO ANT-0001]
    Found N pin violations." and "antenna.tcl: check_antennas returned N".
  - the flow's own `check_antennas -report_file drt_antennas.log` after detailed routing (the last check of
    OpenROAD-flow-scripts' scripts/detail_route.tcl): without -verbose it lists only the violating nets and
    is empty when there are none; its counts are the last ANT-0002/ANT-0001 lines of the route log
    (5_2_route.log).
The report is read line by line (Net:, Pin:, Layer:, a ratio and the Required ratio that follows it; blank
lines); any other line is not read and fails. A ratio is a violation when OpenROAD marks it (VIOLATED) or
when it exceeds a required ratio above zero (OpenROAD prints 0.00 where the layer has no rule). The nets
with a violation must agree with the logged counts, and every count must be 0. When a set of expected nets
is given, the report must list exactly those nets (the verbose report lists every net it checked).

usage: python3 block/antenna.py REPORT LOG [verbose]   (prints the verdict; exits 1 on a miss)
"""
import re
import sys
from pathlib import Path

NUM = r"(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"
KINDS = {"Partial": ("Gate area", "Side area"), "Cumulative": ("Cumulative area", "Cumulative side area")}


class AntennaError(Exception):
    pass


def read_report(path):
    """Return {net: [(pin, layer, ratio_kind, ratio, required, required_kind, flagged)]} in report order."""
    nets, net, pin, layer, ratio = {}, None, None, None, None
    for n, raw in enumerate(Path(path).read_text(errors="replace").split("\n"), 1):
        line = raw.rstrip()
        if not line.strip():
            continue
        m = re.fullmatch(r"Net: (\S+)", line)
        if m:
            if ratio:
                raise AntennaError(f"line {n}: a ratio without its required ratio before it")
            net, pin, layer = m.group(1), None, None
            if net in nets:
                raise AntennaError(f"line {n}: net {net} listed twice")
            nets[net] = []
            continue
        m = re.fullmatch(r"  Pin: +(\S+) \((\S+)\)", line)
        if m and net is not None and not ratio:
            pin, layer = f"{m.group(1)} ({m.group(2)})", None
            continue
        m = re.fullmatch(r"    Layer: (\S+)", line)
        if m and pin is not None and not ratio:
            layer = m.group(1)
            continue
        m = re.fullmatch(r"      (Partial|Cumulative) area ratio: +" + NUM, line)
        if m and layer is not None and not ratio:
            ratio = (m.group(1), float(m.group(2)))
            continue
        m = re.fullmatch(r"      Required ratio: +" + NUM + r" \(([A-Za-z ]+)\)( \(VIOLATED\))?\s*", line)
        if m and ratio:
            kind, value = ratio
            if m.group(2) not in KINDS[kind]:
                raise AntennaError(f"line {n}: {kind} area ratio followed by a required ratio of {m.group(2)}")
            nets[net].append((pin, layer, kind, value, float(m.group(1)), m.group(2), bool(m.group(3))))
            ratio = None
            continue
        raise AntennaError(f"line {n} not read: {line[:100]}")
    if ratio:
        raise AntennaError("the report ends with a ratio without its required ratio")
    return nets


def violations(nets):
    """[(net, pin, layer, what)] of every violating ratio: marked by OpenROAD or above a non-zero requirement."""
    out = []
    for net, rows in nets.items():
        for pin, layer, kind, value, req, rkind, flagged in rows:
            if flagged or (req > 0 and value > req):
                out.append((net, pin, layer, f"{kind.lower()} ratio {value:g} against {req:g} ({rkind})"
                            + (" marked VIOLATED" if flagged else " not marked")))
    return out


def read_counts(log, last=False, returned=False):
    """The ANT-0002 (nets) and ANT-0001 (pins) counts of a log, and the value check_antennas returned.
    last: the log holds several checks; the counts of the last one are read."""
    text = Path(log).read_text(errors="replace")
    for line in text.split("\n"):
        if re.search(r"ANT-000[12]", line) and not re.fullmatch(
                r"\[INFO ANT-000[12]\] Found \d+ (net|pin) violations\.\s*", line):
            raise AntennaError(f"{Path(log).name}: count not read: {line.strip()[:100]}")
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, flags=re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", text, flags=re.M)
    if not nets or not pins:
        raise AntennaError(f"{Path(log).name}: no ANT-0002/ANT-0001 counts (check_antennas did not finish)")
    if not last and (len(nets) != 1 or len(pins) != 1):
        raise AntennaError(f"{Path(log).name}: {len(nets)} net counts and {len(pins)} pin counts, one each expected")
    counts = {"nets": int(nets[-1]), "pins": int(pins[-1])}
    if returned:
        r = re.findall(r"^antenna\.tcl: check_antennas returned (\S+)\s*$", text, flags=re.M)
        if len(r) != 1 or not r[0].isdigit():
            raise AntennaError(f"{Path(log).name}: the value check_antennas returned was not read: {r}")
        counts["returned"] = int(r[0])
    counts["no_diode"] = "GRT-0246" in text
    return counts


def judge(report, log, label, expected_nets=None, last=False, returned=False):
    """Return (lines, fails) for one report and its log."""
    lines, fails = [], []
    if not Path(report).is_file():
        return lines, [f"antenna ({label}): report missing ({Path(report).name})"]
    if log is None or not Path(log).is_file():
        return lines, [f"antenna ({label}): log with the counts missing ({Path(log).name if log else 'none'})"]
    try:
        nets = read_report(report)
        counts = read_counts(log, last=last, returned=returned)
    except (OSError, AntennaError) as e:
        return lines, [f"antenna ({label}): not read: {e}"]
    bad = violations(nets)
    bad_nets = sorted({v[0] for v in bad})
    bad_pins = sorted({(v[0], v[1]) for v in bad})
    pins = {(net, r[0]) for net, rows in nets.items() for r in rows}
    ratios = sum(len(rows) for rows in nets.values())
    lines.append(f"Antenna, {label}: {len(nets)} nets, {len(pins)} gate pins and {ratios} ratios read; "
                 f"{len(bad_nets)} nets and {len(bad_pins)} pins violate; logged: {counts['nets']} net and "
                 f"{counts['pins']} pin violations"
                 + (f", check_antennas returned {counts['returned']}" if "returned" in counts else ""))
    if counts["no_diode"]:
        lines.append(f"    the flow logged GRT-0246 (no diode cell with LEF class CORE ANTENNACELL: the diode is "
                     f"release 0.2), so the flow inserted no diode")
    for v in bad[:10]:
        lines.append(f"    violation: net {v[0]} pin {v[1]} {v[2]}: {v[3]}")
    if expected_nets is not None:
        missing, extra = sorted(set(expected_nets) - set(nets)), sorted(set(nets) - set(expected_nets))
        if missing:
            fails.append(f"antenna ({label}): nets of the block not in the report: {' '.join(missing[:10])}")
        if extra:
            fails.append(f"antenna ({label}): nets in the report that the block does not have: {' '.join(extra[:10])}")
        if not ratios:
            fails.append(f"antenna ({label}): no ratio in the report (no rule was checked)")
    if len(bad_nets) != counts["nets"] or len(bad_pins) != counts["pins"]:
        fails.append(f"antenna ({label}): the report's violations ({len(bad_nets)} nets, {len(bad_pins)} pins) "
                     f"differ from the logged counts ({counts['nets']} nets, {counts['pins']} pins)")
    if "returned" in counts and counts["returned"] != counts["nets"]:
        fails.append(f"antenna ({label}): check_antennas returned {counts['returned']}, the log counts "
                     f"{counts['nets']} net violations")
    n = max(len(bad_nets), counts["nets"], counts["pins"], counts.get("returned", 0))
    if n:
        fails.append(f"antenna ({label}): {n} violations (specification, section 6: 0)")
    return lines, fails


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    verbose = len(sys.argv) == 4 and sys.argv[3] == "verbose"
    lines, fails = judge(sys.argv[1], sys.argv[2], "check_antennas", last=not verbose, returned=verbose)
    print("\n".join(lines + [f"miss: {f}" for f in fails]))
    print(f"{'PASS' if not fails else 'FAIL'} antenna: {len(fails)} misses")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
