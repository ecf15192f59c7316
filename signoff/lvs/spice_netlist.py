"""A small, strict reader of the two SPICE netlists that K-lvs compares.

It reads the schematic written as source (cells/<short>/<cell>.spice) and Magic's `ext2spice lvs`
output (build/cells/<cell>/<cell>.lvs.spice). It returns the port list of the cell's .subckt line, in
order, the device lines inside it, and the `*.net` lines inside it (a comment to SPICE readers; K-lvs
reads them for a cell with no devices: signoff/lvs/body_nets.py). Any line it cannot place (an unknown
directive, a second .subckt of the same name, a missing .ends, a device line outside the cell, a `*.net`
line outside the cell) is reported as an error: K-lvs never passes a netlist that this reader could not
parse in full.
"""
from dataclasses import dataclass, field
from pathlib import Path

# first letter of a SPICE element -> kind; these are the kinds that a devices-only LVS netlist holds
ELEMENTS = {"x": "subckt-call", "m": "mos", "r": "resistor", "c": "capacitor", "v": "voltage", "d": "diode"}


@dataclass
class Device:
    kind: str
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Netlist:
    path: str
    cell: str
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    other_subckts: list = field(default_factory=list)
    nets: list = field(default_factory=list)  # [(line, [names])] of the cell's `*.net` lines
    found: bool = False

    def models(self):
        out = {}
        for d in self.devices:
            key = d.model if d.kind in ("subckt-call", "mos") else d.kind
            out[key] = out.get(key, 0) + 1
        return out


def _logical_lines(text):
    """Join '+' continuation lines; yield (first physical line number, text)."""
    cur, start = None, 0
    for n, raw in enumerate(text.split("\n"), 1):
        line = raw.rstrip("\r").rstrip()
        if line.startswith("+"):
            if cur is None:
                yield n, line  # a continuation with nothing to continue: left for the caller to reject
            else:
                cur += " " + line[1:].strip()
            continue
        if cur is not None:
            yield start, cur
        cur, start = line, n
    if cur is not None:
        yield start, cur


def read(path, cell):
    """Parse `path` and return a Netlist for subcircuit `cell`; problems go to .errors."""
    nl = Netlist(path=str(path), cell=cell)
    p = Path(path)
    if not p.is_file():
        nl.errors.append(f"{path}: file missing")
        return nl
    text = p.read_text(errors="replace")
    if not text.strip():
        nl.errors.append(f"{path}: file empty")
        return nl
    inside = None  # name of the open .subckt
    ended = False
    for n, line in _logical_lines(text):
        s = line.strip()
        if s.split()[:1] == ["*.net"]:
            # a device-free cell's statement of its nets (signoff/lvs/body_nets.py); a comment elsewhere
            names = s.split()[1:]
            if inside != cell or ended:
                nl.errors.append(f"{path}:{n}: *.net line outside .subckt {cell}")
            elif not names:
                nl.errors.append(f"{path}:{n}: *.net line without names")
            elif len(set(names)) != len(names):
                nl.errors.append(f"{path}:{n}: a name appears twice on a *.net line: {s[:60]!r}")
            else:
                nl.nets.append((n, names))
            continue
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            nl.errors.append(f"{path}:{n}: continuation line with nothing before it: {s[:60]!r}")
            continue
        toks = s.split()
        head = toks[0].lower()
        if ended:
            nl.errors.append(f"{path}:{n}: text after .end: {s[:60]!r}")
            continue
        if head == ".subckt":
            if inside is not None:
                nl.errors.append(f"{path}:{n}: .subckt inside .subckt {inside}")
                continue
            if len(toks) < 2:
                nl.errors.append(f"{path}:{n}: .subckt without a name")
                continue
            inside = toks[1]
            if inside == cell:
                if nl.found:
                    nl.errors.append(f"{path}:{n}: second .subckt {cell}")
                nl.found = True
                ports = []
                for t in toks[2:]:
                    if "=" in t:
                        nl.errors.append(f"{path}:{n}: parameter on the .subckt line of {cell}: {t!r}")
                        break
                    ports.append(t)
                nl.ports = ports
            else:
                nl.other_subckts.append(inside)
            continue
        if head == ".ends":
            if inside is None:
                nl.errors.append(f"{path}:{n}: .ends without .subckt")
            if len(toks) > 1 and inside is not None and toks[1] != inside:
                nl.errors.append(f"{path}:{n}: .ends {toks[1]} closes .subckt {inside}")
            inside = None
            continue
        if head == ".end":
            if inside is not None:
                nl.errors.append(f"{path}:{n}: .end inside .subckt {inside} (missing .ends)")
                inside = None
            ended = True
            continue
        if head.startswith("."):
            nl.errors.append(f"{path}:{n}: directive K-lvs does not read: {s[:60]!r}")
            continue
        kind = ELEMENTS.get(head[0])
        if kind is None:
            nl.errors.append(f"{path}:{n}: element kind K-lvs does not read: {s[:60]!r}")
            continue
        if inside is None:
            nl.errors.append(f"{path}:{n}: device outside any .subckt: {s[:60]!r}")
            continue
        if inside != cell:
            continue
        dev = _device(toks, kind, n, path, nl.errors)
        if dev is not None:
            nl.devices.append(dev)
    if inside is not None:
        nl.errors.append(f"{path}: .subckt {inside} has no .ends (file truncated?)")
    if not nl.found:
        nl.errors.append(f"{path}: no .subckt {cell}")
    if nl.found and len(set(nl.ports)) != len(nl.ports):
        nl.errors.append(f"{path}: a port name appears twice on the .subckt line: {' '.join(nl.ports)}")
    if nl.other_subckts:
        nl.errors.append(f"{path}: other subcircuits besides {cell}: {' '.join(nl.other_subckts)} "
                         "(K-lvs compares one flat cell)")
    return nl


NODE_COUNT = {"mos": 4, "resistor": 2, "capacitor": 2, "voltage": 2, "diode": 2}


def _device(toks, kind, n, path, errors):
    pos = [t for t in toks[1:] if "=" not in t]
    params = {}
    for t in toks[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            params[k.lower()] = v
    # an '=' token followed by positional tokens would be malformed
    seen_param = False
    for t in toks[1:]:
        if "=" in t:
            seen_param = True
        elif seen_param:
            errors.append(f"{path}:{n}: positional token after a parameter: {' '.join(toks)[:70]!r}")
            return None
    if kind == "subckt-call":
        if len(pos) < 2:
            errors.append(f"{path}:{n}: subcircuit call without nodes: {' '.join(toks)[:70]!r}")
            return None
        return Device(kind, toks[0], pos[:-1], pos[-1], params, n)
    want = NODE_COUNT[kind]
    if kind == "mos":
        if len(pos) != want + 1:
            errors.append(f"{path}:{n}: MOS line needs 4 nodes and a model: {' '.join(toks)[:70]!r}")
            return None
        return Device(kind, toks[0], pos[:4], pos[4], params, n)
    # R, C, V, D: two nodes then a value or a model
    if len(pos) < want + 1:
        errors.append(f"{path}:{n}: {kind} line needs 2 nodes and a value: {' '.join(toks)[:70]!r}")
        return None
    return Device(kind, toks[0], pos[:2], " ".join(pos[2:]), params, n)


def wrapper_text(nl, src_text, wrapper):
    """The netlist text with the cell wrapped by position: `.subckt wrapper p1..pN; X p1..pN cell`.

    A `.end` line is dropped so that the wrapper that follows is read."""
    keep = [ln for ln in src_text.split("\n") if ln.strip().lower() != ".end"]
    pins = [f"p{i}" for i in range(1, len(nl.ports) + 1)]
    return ("\n".join(keep).rstrip("\n") + "\n\n"
            f"* K-lvs positional wrapper: pin pK is the K-th port of {nl.cell}'s .subckt line\n"
            f".subckt {wrapper} {' '.join(pins)}\n"
            f"X{wrapper} {' '.join(pins)} {nl.cell}\n"
            ".ends\n")
