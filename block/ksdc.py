"""K-sdc: the block's SDC, derates, limits and corner-RC pairs against the specification (section 6).

usage: python3 block/ksdc.py REPORT SPEC SDC NETLIST key=value ...
  keys: rc=<corner>:<rules file the block's OpenRCX run uses>  (one per corner built, from block/block.mk)
        lib=<corner>:<Liberty file the block uses>              (one per corner)
        limits=<corner>:<folder of block/sdc_limits.tcl's run>  (one per corner: limits.log and rc)

The expected values are read from the specification's text at run time: section 8.2 (clock, period,
input/output delay, input transition, output load), 8.3 (derates), 8.4 (limits), 8.5 and the table of
section 3 (corner-RC pairs). A value that cannot be read there is a failure. The block's values are read
from its SDC (the file the flow and K-sta read; every command in it must be one this reader knows) and
from the rules files the block's extraction uses. Each value is compared for equality; every difference
is listed. Section 8.4's "max capacitance per the Liberty": the SDC sets no max capacitance of its own, every
output pin of the cells the block uses has a max_capacitance in each corner's Liberty, and the limit that
OpenSTA applies to each driver pin of the block (listed by block/sdc_limits.tcl from the corner's Liberty,
the source netlist and the SDC) equals that pin's max_capacitance in the Liberty (to the 6 digits OpenSTA
prints): a limit below it (an SDC value that tightens it) or above it, or none, is a difference. Writes
REPORT; exits 1 on any difference or anything not read.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402


def sections(text):
    """The @@ <name> sections of an OpenSTA log written by block/sta.tcl or block/sdc_limits.tcl: {name: lines}
    (K-sta reads its log with this too)."""
    out, cur = {}, None
    for line in text.split("\n"):
        m = re.match(r"^@@ (\w+)\s*$", line)
        if m:
            cur = m.group(1)
            out[cur] = []
        elif cur:
            out[cur].append(line)
    return out


NUM = r"([0-9]+(?:\.[0-9]+)?)"


class ReadError(Exception):
    pass


# ---------------------------------------------------------------- the specification's text
def spec_paragraph(text, num):
    m = re.search(r"^" + re.escape(num) + r"\s+(.*?)(?=^\d+\.\d+\s|^## |\Z)", text, flags=re.M | re.S)
    if not m:
        raise ReadError(f"specification: paragraph {num} not found")
    return " ".join(m.group(1).split())


def spec_value(par, num, pattern, what):
    m = re.search(pattern, par)
    if not m:
        raise ReadError(f"specification {num}: {what} not read from: {par}")
    return m.group(1)


def read_spec(path):
    text = Path(path).read_text()
    s = {}
    p = spec_paragraph(text, "8.2")
    s["clock"] = spec_value(p, "8.2", r"virtual clock `?(\w+)`?", "virtual clock name")
    s["period"] = float(spec_value(p, "8.2", r"period " + NUM + r" ns", "period (ns)"))
    s["io_delay"] = float(spec_value(p, "8.2", r"input and output delay " + NUM + r" ns on every data port",
                                     "input and output delay (ns) on every data port"))
    s["input_transition"] = float(spec_value(p, "8.2", r"input transition " + NUM + r" ns",
                                             "input transition (ns)"))
    s["load"] = float(spec_value(p, "8.2", r"output load " + NUM + r" pF", "output load (pF)"))
    p = spec_paragraph(text, "8.3")
    s["late"] = float(spec_value(p, "8.3", r"late " + NUM, "late derate"))
    s["early"] = float(spec_value(p, "8.3", r"early " + NUM, "early derate"))
    spec_value(p, "8.3", r"(on cell delays)", "'on cell delays'")
    p = spec_paragraph(text, "8.4")
    s["max_transition"] = float(spec_value(p, "8.4", r"max transition " + NUM + r" ns", "max transition (ns)"))
    spec_value(p, "8.4", r"(max capacitance per the Liberty)", "'max capacitance per the Liberty'")
    s["max_fanout"] = float(spec_value(p, "8.4", r"max fanout " + NUM, "max fanout"))
    p = spec_paragraph(text, "8.5")
    pairs = dict(re.findall(r"\b(\w+) with (nom|max|min)\b", p))
    if not pairs:
        raise ReadError(f"specification 8.5: no '<corner> with <nom|max|min>' read from: {p}")
    s["rc_85"] = pairs
    s["rc_3"] = read_corner_table(text)
    return s


def read_corner_table(text):
    m = re.search(r"^## 3\.[^\n]*\n(.*?)(?=^## )", text, flags=re.M | re.S)
    if not m:
        raise ReadError("specification: section 3 not found")
    rows = [r for r in m.group(1).split("\n") if r.strip().startswith("|")]
    if len(rows) < 3:
        raise ReadError("specification 3: corner table not found")
    head = [c.strip() for c in rows[0].strip().strip("|").split("|")]
    try:
        ci, ri = head.index("corner"), head.index("RC rules for the block")
    except ValueError:
        raise ReadError(f"specification 3: columns 'corner' and 'RC rules for the block' not in {head}")
    table = {}
    for r in rows[2:]:
        cells = [c.strip().strip("`") for c in r.strip().strip("|").split("|")]
        if len(cells) != len(head):
            raise ReadError(f"specification 3: row not read: {r}")
        if not re.fullmatch(r"rules\.openrcx\.sky130A\.(nom|max|min)\.calibre", cells[ri]):
            raise ReadError(f"specification 3: RC rules not read for {cells[ci]}: {cells[ri]}")
        table[cells[ci]] = cells[ri]
    return table


# ---------------------------------------------------------------- the block's SDC
def tokens(line):
    """Split a Tcl command line into words; {...} and [...] are single words."""
    out, i, n = [], 0, len(line)
    while i < n:
        if line[i].isspace():
            i += 1
            continue
        if line[i] in "{[":
            close = "}" if line[i] == "{" else "]"
            depth, j = 0, i
            while j < n:
                if line[j] == line[i]:
                    depth += 1
                elif line[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if j >= n:
                raise ReadError(f"unbalanced {line[i]} in: {line}")
            out.append(line[i:j + 1])
            i = j + 1
        else:
            j = i
            while j < n and not line[j].isspace():
                j += 1
            out.append(line[i:j])
            i = j
    return out


def objects(word, ports):
    """Ports named by an object word: [all_inputs], [all_outputs], [get_ports {...}], [current_design]."""
    w = word.strip()
    if w == "[all_inputs]":
        return {p for p, d in ports.items() if d == "input"}
    if w == "[all_outputs]":
        return {p for p, d in ports.items() if d == "output"}
    if w == "[current_design]":
        return {"<design>"}
    m = re.fullmatch(r"\[get_ports\s+\{?([^}\]]*)\}?\]", w)
    if m:
        names = set(m.group(1).split())
        unknown = names - set(ports)
        if unknown:
            raise ReadError(f"get_ports names no port: {sorted(unknown)}")
        return names
    raise ReadError(f"object list not read: {word}")


def number(word, cmd):
    try:
        return float(word)
    except ValueError:
        raise ReadError(f"{cmd}: value not a number: {word}")


def read_sdc(path, ports):
    """Return dict of what the SDC sets."""
    got = {"clocks": [], "input_delay": {}, "output_delay": {}, "input_transition": {}, "load": {},
           "derate": {}, "max_transition": {}, "max_fanout": {}, "max_capacitance": {}}
    text = Path(path).read_text().replace("\\\n", " ")
    for ln, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        w = tokens(line)
        cmd, args = w[0], w[1:]
        flags = {a for a in args if a.startswith("-") and not re.fullmatch(r"-?[0-9.]+", a)}
        vals = [a for a in args if not a.startswith("-") or re.fullmatch(r"-?[0-9.]+", a)]

        def opt(name):
            if name in args:
                i = args.index(name)
                if i + 1 >= len(args):
                    raise ReadError(f"line {ln}: {name} without value")
                vals.remove(args[i + 1])
                return args[i + 1]
            return None

        if cmd == "create_clock":
            name, period = opt("-name"), opt("-period")
            if flags - {"-name", "-period"} or vals or name is None or period is None:
                raise ReadError(f"line {ln}: create_clock not read (expected -name N -period P, no source)")
            got["clocks"].append((name, number(period, cmd)))
        elif cmd in ("set_input_delay", "set_output_delay"):
            clk = opt("-clock")
            if flags - {"-clock", "-max", "-min"} or len(vals) != 2 or clk is None:
                raise ReadError(f"line {ln}: {cmd} not read")
            v = number(vals[0], cmd)
            which = [k for k in ("max", "min") if f"-{k}" in flags] or ["max", "min"]
            key = "input_delay" if cmd == "set_input_delay" else "output_delay"
            for p in objects(vals[1], ports):
                for k in which:
                    got[key][(p, k)] = (clk, v)
        elif cmd == "set_input_transition":
            if flags - {"-max", "-min"} or len(vals) != 2:
                raise ReadError(f"line {ln}: {cmd} not read")
            v = number(vals[0], cmd)
            which = [k for k in ("max", "min") if f"-{k}" in flags] or ["max", "min"]
            for p in objects(vals[1], ports):
                for k in which:
                    got["input_transition"][(p, k)] = v
        elif cmd == "set_load":
            if flags or len(vals) != 2:
                raise ReadError(f"line {ln}: {cmd} not read (only 'set_load value objects')")
            v = number(vals[0], cmd)
            for p in objects(vals[1], ports):
                got["load"][p] = v
        elif cmd == "set_timing_derate":
            if flags - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock",
                        "-rise", "-fall"} or len(vals) != 1:
                raise ReadError(f"line {ln}: {cmd} not read (objects are not read)")
            v = number(vals[0], cmd)
            when = [k for k in ("early", "late") if f"-{k}" in flags]
            if len(when) != 1:
                raise ReadError(f"line {ln}: {cmd} needs one of -early, -late")
            kinds = [k for k in ("cell_delay", "net_delay", "cell_check") if f"-{k}" in flags] \
                or ["cell_delay", "net_delay"]
            extra = sorted(flags & {"-data", "-clock", "-rise", "-fall"})
            for k in kinds:
                got["derate"][(when[0], k)] = (v, " ".join(extra))
        elif cmd in ("set_max_transition", "set_max_fanout", "set_max_capacitance"):
            if flags or len(vals) != 2:
                raise ReadError(f"line {ln}: {cmd} not read")
            v = number(vals[0], cmd)
            for p in objects(vals[1], ports):
                got[cmd[4:]][p] = v
        else:
            raise ReadError(f"line {ln}: command not read: {cmd}")
    return got


# ---------------------------------------------------------------- Liberty max_capacitance
def liberty_outputs(path, cells):
    """{cell: {output pin: (max_capacitance or None, function or None)}} for the named cells."""
    text = Path(path).read_text()
    out = {}
    for cell in cells:
        m = re.search(r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
        if not m:
            raise ReadError(f"{path}: cell {cell} not found")
        i, depth = m.end(), 1
        while depth and i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        body = text[m.end():i]
        pins = {}
        for pm in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            j, d = pm.end(), 1
            while d and j < len(body):
                d += {"{": 1, "}": -1}.get(body[j], 0)
                j += 1
            pbody = body[pm.end():j]
            if re.search(r"\bdirection\s*:\s*\"?output", pbody):
                mc = re.search(r"\bmax_capacitance\s*:\s*" + NUM, pbody)
                fn = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", pbody)
                pins[pm.group(1)] = (float(mc.group(1)) if mc else None, fn.group(1).strip() if fn else None)
        if not pins:
            raise ReadError(f"{path}: cell {cell} has no output pin")
        out[cell] = pins
    return out


def liberty_max_cap(path, cells):
    """{cell: {output pin: max_capacitance or None}} for the named cells."""
    return {c: {p: v[0] for p, v in pins.items()} for c, pins in liberty_outputs(path, cells).items()}


# ---------------------------------------------------------------- the limits OpenSTA applies
LIMIT_ROW = re.compile(r"^(\S+)\s+" + NUM + r"\s+" + NUM + r"\s+(-?[0-9]+(?:\.[0-9]+)?)\s+\((MET|VIOLATED)\)$")
LIMIT_HEAD = re.compile(r"^(max capacitance|Pin\s+Limit\s+Cap\s+Slack|-+)$")


def read_limits(run):
    """{pin: max capacitance limit} from block/sdc_limits.tcl's run in folder run (limits.log, rc). A run
    that exited non-zero, a warning or error in its log, a missing section or a line of the limit listing
    that is not read is a ReadError."""
    log, rcf = Path(run) / "limits.log", Path(run) / "rc"
    for f in (log, rcf):
        if not f.is_file():
            raise ReadError(f"max capacitance limits: {f} missing")
    rc = rcf.read_text().strip()
    text = log.read_text(errors="replace")
    if rc != "0":
        raise ReadError(f"max capacitance limits: OpenSTA exited {rc} ({log})")
    for line in text.split("\n"):
        if re.search(r"warning|error", line, flags=re.I):
            raise ReadError(f"max capacitance limits: {log}: {line.strip()[:160]}")
    secs = sections(text)
    for s in ("read", "max_capacitance", "end"):
        if s not in secs:
            raise ReadError(f"max capacitance limits: section '{s}' missing in {log}")
    limits = {}
    for line in secs["max_capacitance"]:
        x = line.strip()
        if not x or LIMIT_HEAD.match(x):
            continue
        r = LIMIT_ROW.match(x)
        if not r:
            raise ReadError(f"max capacitance limits: line not read in {log}: {x[:160]}")
        if r.group(1) in limits:
            raise ReadError(f"max capacitance limits: pin {r.group(1)} listed twice in {log}")
        limits[r.group(1)] = float(r.group(2))
    return limits


def cap_limits(outputs, insts, applied):
    """Judge the limit OpenSTA applies to each driver pin at one corner against the Liberty's (section 8.4).
    outputs: liberty_outputs() of the corner; insts: {instance: (cell, connections)}; applied: read_limits().
    Returns (equal pins, differences [(pin, Liberty's, applied)], constant outputs, pins with a limit that
    drive no instance output). A pin is equal when both values exist and agree to the 6 digits OpenSTA
    prints. Outputs whose Liberty function is a constant (0 or 1), to which OpenSTA applies no limit, are
    returned apart unless OpenSTA lists them."""
    equal, diffs, const, seen = [], [], [], set()
    for inst, (cell, _) in sorted(insts.items()):
        for pin, (cap, fn) in sorted(outputs.get(cell, {}).items()):
            name = f"{inst}/{pin}"
            seen.add(name)
            have = applied.get(name)
            if have is None and fn in ("0", "1"):
                const.append(name)
                continue
            if cap is not None and have is not None and abs(have - cap) <= 5e-7:
                equal.append(name)
            else:
                diffs.append((name, cap, have))
    extra = sorted((p, v) for p, v in applied.items() if p not in seen)
    return equal, diffs, const, extra


# ---------------------------------------------------------------- comparison
def compare(spec, sdc, ports, rc_used, libs, cells, insts=None, limits=None):
    insts, limits = insts or {}, limits or {}
    rows, diffs = [], []

    def fmt(x):
        if isinstance(x, dict) and x:
            groups = {}
            for k, v in x.items():
                groups.setdefault(repr(v), []).append(k)
            return "; ".join(f"{v} on {len(ks)} ({' '.join(str(k) for k in ks) if len(ks) <= 4 else 'all'})"
                             if len(groups) == 1 else f"{v} on {' '.join(str(k) for k in ks)}"
                             for v, ks in groups.items())
        return "none" if x in ({}, [], None) else str(x)

    def row(item, want, have):
        ok = want == have
        rows.append(f"{'equal' if ok else 'DIFFERENT':9s} {item}: specification {fmt(want)}; block {fmt(have)}")
        if not ok:
            diffs.append(item)

    ins = sorted(p for p, d in ports.items() if d == "input")
    outs = sorted(p for p, d in ports.items() if d == "output")
    row("8.2 clocks", [(spec["clock"], spec["period"])], sdc["clocks"])
    for k in ("max", "min"):
        row(f"8.2 input delay ({k}) on every input",
            {p: (spec["clock"], spec["io_delay"]) for p in ins},
            {p: sdc["input_delay"].get((p, k)) for p in ins})
        row(f"8.2 output delay ({k}) on every output",
            {p: (spec["clock"], spec["io_delay"]) for p in outs},
            {p: sdc["output_delay"].get((p, k)) for p in outs})
        row(f"8.2 input transition ({k}) on every input", {p: spec["input_transition"] for p in ins},
            {p: sdc["input_transition"].get((p, k)) for p in ins})
    extra = sorted({p for p, _ in sdc["input_delay"]} - set(ins)) + sorted(
        {p for p, _ in sdc["output_delay"]} - set(outs))
    row("8.2 delays on ports of the wrong direction", [], extra)
    row("8.2 output load on every output", {p: spec["load"] for p in outs}, {p: sdc["load"].get(p) for p in outs})
    row("8.2 load on inputs", {}, {p: v for p, v in sdc["load"].items() if p not in outs})
    row("8.3 derates", {("early", "cell_delay"): (spec["early"], ""), ("late", "cell_delay"): (spec["late"], "")},
        sdc["derate"])
    row("8.4 max transition on the design", {"<design>": spec["max_transition"]}, sdc["max_transition"])
    row("8.4 max fanout on the design", {"<design>": spec["max_fanout"]}, sdc["max_fanout"])
    row("8.4 max capacitance set in the SDC (the Liberty's applies)", {}, sdc["max_capacitance"])
    for corner in sorted(set(limits) - {c for c, _ in libs}):
        rows.append(f"DIFFERENT 8.4 max capacitance at {corner}: a listing of applied limits, but no Liberty given")
        diffs.append(f"limits {corner}")
    for corner, lib in libs:
        outs = liberty_outputs(lib, cells)
        caps = {c: {p: v[0] for p, v in pins.items()} for c, pins in outs.items()}
        missing = sorted(f"{c}/{p}" for c, pins in caps.items() for p, v in pins.items() if v is None)
        row(f"8.4 output pins without max_capacitance in {Path(lib).name}", [], missing)
        rows.append("          " + ", ".join(f"{c}/{p} max_capacitance {v}" for c, pins in sorted(caps.items())
                                             for p, v in sorted(pins.items())))
        if corner not in limits:
            rows.append(f"DIFFERENT 8.4 max capacitance at {corner}: no OpenSTA listing of the applied limits given")
            diffs.append(f"limits {corner}")
            continue
        equal, bad, const, extra = cap_limits(outs, insts, limits[corner])
        item = (f"8.4 max capacitance applied to each driver pin at {corner} (OpenSTA, {Path(lib).name} and "
                f"the SDC) against the Liberty's max_capacitance of the pin")
        if bad:
            rows.append(f"DIFFERENT {item}: {len(equal)} equal, {len(bad)} different: " + "; ".join(
                f"{p} Liberty {'none' if c is None else c} applied {'none' if a is None else a}" for p, c, a in bad))
            diffs.append(f"max capacitance {corner}")
        elif not equal:
            rows.append(f"DIFFERENT {item}: no driver pin compared")
            diffs.append(f"max capacitance {corner}")
        else:
            rows.append(f"equal     {item}: {len(equal)} pins equal")
        row(f"8.4 max capacitance applied at {corner} to pins that are no output of an instance", {},
            dict(extra))
        if const:
            rows.append(f"          constant outputs (Liberty function 0 or 1), to which OpenSTA applies no max "
                        f"capacitance at {corner}: {' '.join(const)}; K-sta compares their loads with the Liberty")
    for corner, kind in sorted(spec["rc_85"].items()):
        t = spec["rc_3"].get(corner)
        ok = t == f"rules.openrcx.sky130A.{kind}.calibre"
        rows.append(f"{'equal' if ok else 'DIFFERENT':9s} specification 8.5 against its section 3 table, corner "
                    f"{corner}: 8.5 {kind}; section 3 {t}")
        if not ok:
            diffs.append(f"spec 8.5/3 {corner}")
    if not rc_used:
        rows.append("DIFFERENT no corner-RC pair given by the block")
        diffs.append("rc")
    for corner, used in sorted(rc_used.items()):
        row(f"8.5/3 RC rules of corner {corner}", spec["rc_3"].get(corner, "<corner not in section 3>"),
            Path(used).name)
        if not Path(used).is_file():
            rows.append(f"DIFFERENT rules file of corner {corner} does not exist: {used}")
            diffs.append(f"rc file {corner}")
    return rows, diffs


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    report, spec_path, sdc_path, v_path = (Path(x) for x in sys.argv[1:5])
    rc_used, libs, limit_runs = {}, [], {}
    for a in sys.argv[5:]:
        k, _, v = a.partition("=")
        if k == "rc":
            c, _, f = v.partition(":")
            rc_used[c] = f
        elif k == "lib":
            c, _, f = v.partition(":")
            if not f:
                sys.exit(f"ksdc.py: lib={v}: not <corner>:<Liberty file>")
            libs.append((c, f))
        elif k == "limits":
            c, _, f = v.partition(":")
            if not f:
                sys.exit(f"ksdc.py: limits={v}: not <corner>:<folder of block/sdc_limits.tcl's run>")
            limit_runs[c] = f
        else:
            sys.exit(f"ksdc.py: unknown argument {a}")
    lines = ["K-sdc: the block's SDC, derates, limits and corner-RC pairs against the specification "
             "(sections 3, 8.2-8.5)", f"specification: {spec_path}", f"SDC: {sdc_path}"]
    try:
        if not spec_path.is_file():
            raise ReadError(f"specification missing: {spec_path}")
        spec = read_spec(spec_path)
        v = netlist.read(v_path)
        ports = v["ports"]
        cells = sorted({m for m, _ in v["insts"].values()})
        if not sdc_path.is_file():
            raise ReadError(f"SDC missing: {sdc_path}")
        sdc = read_sdc(sdc_path, ports)
        if not libs:
            raise ReadError("no Liberty file given")
        limits = {c: read_limits(f) for c, f in sorted(limit_runs.items())}
        rows, diffs = compare(spec, sdc, ports, rc_used, libs, cells, v["insts"], limits)
        lines += rows
        ok = not diffs
        lines.append(f"K-sdc: {'PASS' if ok else 'FAIL'} ({len(rows)} items, {len(diffs)} different)")
    except (OSError, ReadError, netlist.VerilogError) as e:
        ok = False
        lines.append(f"K-sdc: FAIL (not read: {e})")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
