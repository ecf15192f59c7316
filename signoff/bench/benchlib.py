"""Shared pieces of the independent benches (K-sim, K-dc, K-scap, K-arc, figures).

Written apart from the characteriser in char/ (none of its code is read or imported here): the
abtgate specification, section 6, asks for benches separate from the characteriser.

Contents: the corner table (tech/corners.tsv), cell metadata (build/cells/<cell>/<cell>.json), a parser
of the extracted SPICE subcircuit, an ngspice runner (one run folder, one thread), a reader of ngspice
`wrdata` files, a small Liberty parser, waveform helpers and the report writer.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

TOP = Path(os.environ.get("TOP", Path(__file__).resolve().parents[2]))
B = Path(os.environ.get("B", TOP / "build"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))  # unset: every kit path is missing and the check fails
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
RUN = B / "run" / "bench"
REPORTS = B / "reports"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class BenchError(Exception):
    """An input is missing or unreadable, or a tool failed: the check cannot decide, so it fails."""


# ------------------------------------------------------------------ corners and cells
def corners(names=None):
    """Rows of tech/corners.tsv (the specification, section 3) as dicts, in file order."""
    path = TOP / "tech" / "corners.tsv"
    if not path.is_file():
        raise BenchError(f"missing corner table {path}")
    rows, header = {}, None
    for ln in path.read_text().splitlines():
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split("\t")
        if header is None:
            header = f
            continue
        if len(f) != len(header):
            raise BenchError(f"corners.tsv: unparsed line {ln!r}")
        r = dict(zip(header, f))
        r["temp_c"] = float(r["temp_c"])
        r["vdd"] = float(r["vdd"])
        rows[r["corner"]] = r
    if names is None:
        return rows
    out = {}
    for n in names:
        if n not in rows:
            raise BenchError(f"corner {n} not in tech/corners.tsv")
        out[n] = rows[n]
    return out


def env_list(name, default=""):
    v = os.environ.get(name, default).split()
    if not v:
        raise BenchError(f"${name} is empty (the top Makefile exports it)")
    return v


def cell_json(cell):
    p = B / "cells" / cell / f"{cell}.json"
    if not p.is_file():
        raise BenchError(f"missing {p} (make cells)")
    try:
        d = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise BenchError(f"{p}: not JSON: {e}")
    for k in ("name", "width", "height", "inputs", "outputs", "ports"):
        if k not in d:
            raise BenchError(f"{p}: no '{k}'")
    if d["name"] != cell:
        raise BenchError(f"{p}: name {d['name']!r} is not {cell!r}")
    return d


def tristate_outputs(meta):
    """Outputs that the JSON declares tri-state: {output: Liberty expression of its high-Z condition} for
    each non-empty entry of `three_state`. A three_state that is not an object of output -> expression,
    or that names no output of the cell, raises."""
    ts = meta.get("three_state", {})
    if not isinstance(ts, dict):
        raise BenchError(f"{meta['name']}: JSON three_state is not an object: {ts!r}")
    out = {}
    for o, e in ts.items():
        if o not in meta["outputs"]:
            raise BenchError(f"{meta['name']}: three_state names {o!r}, not an output")
        if not isinstance(e, str):
            raise BenchError(f"{meta['name']}: three_state of {o} is not an expression: {e!r}")
        if e.strip():
            out[o] = e.strip()
    return out


def pex_path(cell):
    p = B / "cells" / cell / f"{cell}.pex.spice"
    if not p.is_file():
        raise BenchError(f"missing extracted netlist {p} (make cells)")
    return p


# ------------------------------------------------------------------ SPICE netlist parsing
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*"


def spice_lines(text):
    """Logical lines: '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise BenchError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckt(path, cell):
    """Parse the subcircuit `cell` in an extracted netlist; return (ports, devices, caps, others).

    Every line must be understood: a .subckt/.ends pair, X (device or subcircuit), C, R, or a
    .option/.param line outside the subcircuit. Anything else raises BenchError (a netlist that
    fails to parse fails its check)."""
    text = Path(path).read_text(errors="replace")
    lines = spice_lines(text)
    ports, devices, caps, res = None, [], [], []
    inside = False
    seen = False
    for ln in lines:
        f = ln.split()
        key = f[0].lower()
        if key == ".subckt":
            if inside:
                raise BenchError(f"{path}: nested .subckt: {ln!r}")
            inside = f[1] == cell
            if inside:
                if seen:
                    raise BenchError(f"{path}: two .subckt {cell}")
                seen = True
                ports = f[2:]
            else:
                inside = None  # another subcircuit (tolerated, parsed for form only)
            continue
        if key == ".ends":
            if inside is False:
                raise BenchError(f"{path}: .ends without .subckt")
            inside = False
            continue
        if key in (".end",):
            continue
        if inside is False:
            if key.startswith(".option") or key.startswith(".param"):
                continue
            raise BenchError(f"{path}: unparsed line outside a subcircuit: {ln!r}")
        c = key[0]
        if c == "x":
            params = [t for t in f[1:] if "=" in t]
            nodes = [t for t in f[1:] if "=" not in t]
            if len(nodes) < 2:
                raise BenchError(f"{path}: unparsed device line {ln!r}")
            for p in params:
                k, _, v = p.partition("=")
                if not k or not re.fullmatch(_NUM, v):
                    raise BenchError(f"{path}: unparsed parameter {p!r} in {ln!r}")
            if inside is True:
                devices.append({"name": f[0], "nodes": nodes[:-1], "model": nodes[-1],
                                "params": dict(p.split("=", 1) for p in params)})
        elif c in "cr":
            if len(f) != 4 or not re.fullmatch(_NUM, f[3]):
                raise BenchError(f"{path}: unparsed {c.upper()} line {ln!r}")
            if inside is True:
                (caps if c == "c" else res).append((f[0], f[1], f[2], f[3]))
        else:
            raise BenchError(f"{path}: unparsed line {ln!r}")
    if inside:
        raise BenchError(f"{path}: .subckt {cell} has no .ends")
    if not seen:
        raise BenchError(f"{path}: no .subckt {cell}")
    return ports, devices, caps, res


def cell_ports(cell, supplies=SUPPLIES):
    """(ports of the extracted subcircuit, metadata, devices); the ports must be the JSON's, in its
    order, and include `supplies`."""
    meta = cell_json(cell)
    ports, devices, caps, res = parse_subckt(pex_path(cell), cell)
    if ports != list(meta["ports"]):
        raise BenchError(f"{cell}: extracted ports {ports} differ from the JSON port order {meta['ports']}")
    for s in supplies:
        if s not in ports:
            raise BenchError(f"{cell}: extracted netlist has no port {s}")
    return ports, meta, devices


# ------------------------------------------------------------------ ngspice
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(folder, deck_text, deck_name="deck.cir"):
    """Write the deck into its own run folder (with .spiceinit) and run ngspice in batch mode,
    one thread. Returns the joined stdout/stderr text. Raises BenchError on a non-zero exit, on any
    'Error' line, or when the deck's closing marker 'BENCH_DONE' is not printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck_name).write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    (folder / (deck_name + ".log")).write_text(p.stdout)
    bad = [ln for ln in p.stdout.splitlines()
           if re.search(r"\b(error|warning)\b", ln, re.I) or "failed" in ln.lower() or "aborted" in ln.lower()]
    if p.returncode != 0 or bad or "BENCH_DONE" not in p.stdout:
        raise BenchError(f"ngspice run in {folder} failed (exit {p.returncode}):\n  "
                         + "\n  ".join((bad or p.stdout.splitlines()[-15:])[:15]))
    return p.stdout


def results(stdout):
    """Values printed by the deck as 'RESULT name value' lines."""
    out = {}
    for m in re.finditer(r"^RESULT\s+(\S+)\s+(\S+)\s*$", stdout, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def deck_head(title, corner):
    return (f"* {title}\n* corner {corner['corner']}: models section {corner['section']}, "
            f"{corner['temp_c']:g} C, VDD {corner['vdd']:g} V\n"
            f".lib {MODELS} {corner['section']}\n.temp {corner['temp_c']:g}\n")


def read_wrdata(path, min_rows=2):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no data file {path}")
    rows = path.read_text().splitlines()
    if not rows:
        raise BenchError(f"{path} is empty")
    names = rows[0].split()
    cols = [[] for _ in names]
    for ln in rows[1:]:
        f = ln.split()
        if len(f) != len(names):
            raise BenchError(f"{path}: unparsed line {ln!r}")
        for i, v in enumerate(f):
            cols[i].append(float(v))
    if len(cols[0]) < min_rows:
        raise BenchError(f"{path}: {len(cols[0])} data rows, fewer than {min_rows}")
    return dict(zip(names, cols))


# ------------------------------------------------------------------ waveform helpers
def integrate(t, y, t0, t1):
    """Trapezoidal integral of y(t) over [t0, t1], with linear interpolation at the ends."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise BenchError(f"integration window {t0}..{t1} outside the simulated {t[0]}..{t[-1]}")
    acc = 0.0
    for i in range(len(t) - 1):
        a, b = t[i], t[i + 1]
        if b <= t0 or a >= t1 or b == a:
            continue
        lo, hi = max(a, t0), min(b, t1)
        ya = y[i] + (y[i + 1] - y[i]) * (lo - a) / (b - a)
        yb = y[i] + (y[i + 1] - y[i]) * (hi - a) / (b - a)
        acc += 0.5 * (ya + yb) * (hi - lo)
    return acc


def crossing(t, y, level, t_from, rising):
    """First time >= t_from at which y crosses level in the given direction (linear interpolation);
    None when it does not."""
    for i in range(len(t) - 1):
        if t[i + 1] < t_from:
            continue
        a, b = y[i], y[i + 1]
        if rising and a < level <= b or (not rising) and a > level >= b:
            tc = t[i] + (level - a) * (t[i + 1] - t[i]) / (b - a)
            if tc >= t_from:
                return tc
    return None


def pwl_ramp(t_start, v0, v1, t_ramp, t_end=None):
    pts = [(0.0, v0), (t_start, v0), (t_start + t_ramp, v1)]
    if t_end is not None:
        pts.append((t_end, v1))
    return "pwl(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


def largest(values):
    """The largest of a set of measured values (each 'largest over the data states' of the
    specification, section 6, K-scap); raises on an empty set."""
    values = list(values)
    if not values:
        raise BenchError("largest over an empty set of states")
    return max(values)


def rel_err(a, ref):
    if ref == 0:
        return math.inf if a != 0 else 0.0
    return (a - ref) / ref


# ------------------------------------------------------------------ Liberty
class LibGroup:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = {}      # simple attributes: name -> value (str)
        self.complex = []    # complex attributes: (name, [args])
        self.groups = []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.sub(kind, name)
        if len(g) != 1:
            raise BenchError(f"Liberty: expected one {kind}({name or ''}) in {self.kind}({','.join(self.args)}), found {len(g)}")
        return g[0]

    def num(self, attr):
        if attr not in self.attrs:
            raise BenchError(f"Liberty: {self.kind}({','.join(self.args)}) has no {attr}")
        try:
            return float(self.attrs[attr])
        except ValueError:
            raise BenchError(f"Liberty: {self.kind}({','.join(self.args)}) {attr} = {self.attrs[attr]!r} is not a number")

    def cplx(self, name):
        c = [a for n, a in self.complex if n == name]
        if len(c) != 1:
            raise BenchError(f"Liberty: {self.kind}({','.join(self.args)}): expected one {name}(), found {len(c)}")
        return c[0]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    pos, n = 0, len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise BenchError(f"Liberty: cannot tokenise near {text[pos:pos + 60]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        if m.group(2) is not None:
            yield ("str", m.group(2)[1:-1].replace("\\\n", ""))
        elif m.group(3):
            yield ("p", m.group(3))
        elif m.group(5):
            yield ("w", m.group(5))


def parse_liberty(path):
    """Parse a Liberty file into LibGroup trees; raise BenchError on anything unparsed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing Liberty file {path}")
    toks = list(_tokens(path.read_text(errors="replace")))
    i = 0

    def val(t):
        return t[1]

    def parse_body(group):
        nonlocal i
        while i < len(toks):
            t = toks[i]
            if t == ("p", "}"):
                i += 1
                return
            if t[0] not in ("w", "str"):
                raise BenchError(f"{path}: unexpected {t[1]!r} in {group.kind}")
            name = t[1]
            i += 1
            nt = toks[i] if i < len(toks) else None
            if nt == ("p", ":"):
                i += 1
                parts = []
                while i < len(toks) and toks[i] != ("p", ";") and toks[i] != ("p", "}"):
                    if toks[i][0] == "p" and toks[i][1] not in ",":
                        raise BenchError(f"{path}: unparsed value of {name} in {group.kind}")
                    parts.append(val(toks[i]))
                    i += 1
                if i < len(toks) and toks[i] == ("p", ";"):
                    i += 1
                group.attrs[name] = " ".join(parts)
            elif nt == ("p", "("):
                i += 1
                args, cur = [], []
                while i < len(toks) and toks[i] != ("p", ")"):
                    if toks[i] == ("p", ","):
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(val(toks[i]))
                    i += 1
                if i >= len(toks):
                    raise BenchError(f"{path}: unclosed ( after {name}")
                args.append(" ".join(cur))
                if args == [""]:
                    args = []
                i += 1
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    g = LibGroup(name, args)
                    group.groups.append(g)
                    parse_body(g)
                else:
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
                    group.complex.append((name, args))
            else:
                raise BenchError(f"{path}: unparsed statement at {name!r} in {group.kind}")
        if group.kind != "__root__":
            raise BenchError(f"{path}: group {group.kind}({','.join(group.args)}) not closed")

    root = LibGroup("__root__", [])
    parse_body(root)
    libs = root.sub("library")
    if len(libs) != 1:
        raise BenchError(f"{path}: expected one library group, found {len(libs)}")
    return libs[0]


def lib_floats(s):
    try:
        return [float(x) for x in s.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise BenchError(f"Liberty: unparsed number list {s!r}")


def lib_table(group):
    """(index_1, index_2, values[i1][i2]) of a table group; a one-row table gives index_2 = [None]."""
    i1 = lib_floats(group.cplx("index_1")[0])
    i2c = [a for n, a in group.complex if n == "index_2"]
    i2 = lib_floats(i2c[0][0]) if i2c else [None]
    rows = [lib_floats(r) for r in group.cplx("values")]
    if len(rows) == 1 and len(i1) > 1 and i2 == [None]:
        rows = [[v] for v in rows[0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise BenchError(f"Liberty: table {group.kind} has {len(rows)}x{len(rows[0]) if rows else 0} values for "
                         f"{len(i1)}x{len(i2)} indices")
    return i1, i2, rows


def lib_cell(lib, cell):
    return lib.one("cell", cell)


def lib_path(corner, committed=True):
    """The committed Liberty lib/<name>.lib (the product); build/lib/ holds the regenerated copy."""
    d = TOP / "lib" if committed else B / "lib"
    return d / f"{corner['lib']}.lib"


# ------------------------------------------------------------------ Verilog model (iverilog)
def verilog_ports(vfile, module, rundir):
    """Port names of `module` in a Verilog file, after iverilog's preprocessor (USE_POWER_PINS set);
    the preprocessed text is written into rundir (never beside the source)."""
    Path(rundir).mkdir(parents=True, exist_ok=True)
    pre = Path(rundir) / (Path(vfile).name + ".pre")
    p = subprocess.run(["iverilog", "-E", "-DUSE_POWER_PINS", "-DFUNCTIONAL", "-o", str(pre), str(vfile)],
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if p.returncode != 0 or not pre.is_file():
        raise BenchError(f"iverilog could not preprocess {vfile}:\n{p.stdout[-2000:]}")
    txt = re.sub(r"//.*", "", pre.read_text())
    txt = re.sub(r"/\*.*?\*/", "", txt, flags=re.S)
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", txt, re.S)
    if not m:
        raise BenchError(f"{vfile}: no module {module}")
    names = []
    for part in m.group(1).split(","):
        w = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", part)
        if not w:
            raise BenchError(f"{vfile}: unparsed port list entry {part!r}")
        names.append(w[-1])
    return names


# ------------------------------------------------------------------ git and reports
def run_id(command):
    """'<command>, commit <short>' or ', uncommitted (...)': a figure names the run (command and commit)
    that made it (specification, section 5.3: each figure names the run that made it)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=TOP, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.DEVNULL)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=TOP, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.DEVNULL)
    except FileNotFoundError:
        return f"`{command}`, uncommitted (git not found)"
    if head.returncode != 0:
        return f"`{command}`, uncommitted (no commit yet)"
    if dirty.stdout.strip():
        return f"`{command}`, uncommitted (tree dirty, HEAD {head.stdout.strip()})"
    return f"`{command}`, commit {head.stdout.strip()}"


def write_report(check_id, lines, ok):
    REPORTS.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + f"\nRESULT {check_id}: {'PASS' if ok else 'FAIL'}\n"
    (REPORTS / f"{check_id}.txt").write_text(text)
    sys.stdout.write(text)
    return 0 if ok else 1


def main_wrapper(check_id, body):
    """Run body() -> (lines, ok); an exception is a failed check with its reason in the report."""
    try:
        lines, ok = body()
    except BenchError as e:
        return write_report(check_id, [f"{check_id}: cannot run: {e}"], False)
    except Exception as e:  # a crash is a failure, never a pass
        import traceback
        return write_report(check_id, [f"{check_id}: crashed: {e!r}", traceback.format_exc()], False)
    return write_report(check_id, lines, ok)


# ------------------------------------------------------------------ Liberty boolean expressions
def bool_eval(expr, values):
    """Evaluate a Liberty function/when expression (!, ', &, *, space, |, +, ^, parentheses, 0, 1)
    with {pin: 0/1}; raise BenchError on anything unparsed or an unknown pin."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S", expr.strip().strip('"'))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        v = p_xor()
        while peek() in ("|", "+"):
            take()
            v = v | p_xor()
        return v

    def p_xor():
        v = p_and()
        while peek() == "^":
            take()
            v = v ^ p_and()
        return v

    def p_and():
        v = p_not()
        while True:
            t = peek()
            if t in ("&", "*"):
                take()
                v = v & p_not()
            elif t is not None and (t == "(" or t == "!" or re.fullmatch(r"[A-Za-z_][\w\[\]]*|[01]", t)):
                v = v & p_not()   # juxtaposition is AND
            else:
                return v

    def p_not():
        if peek() == "!":
            take()
            return 1 - p_not()
        v = p_atom()
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def p_atom():
        t = take() if peek() is not None else None
        if t == "(":
            v = p_or()
            if peek() != ")":
                raise BenchError(f"unbalanced parentheses in {expr!r}")
            take()
            return v
        if t in ("0", "1"):
            return int(t)
        if t is not None and re.fullmatch(r"[A-Za-z_][\w\[\]]*", t):
            if t not in values:
                raise BenchError(f"expression {expr!r} names {t}, not an input")
            return int(values[t])
        raise BenchError(f"unparsed expression {expr!r}")

    v = p_or()
    if pos != len(toks):
        raise BenchError(f"unparsed expression {expr!r} at {toks[pos:]}")
    return v
