"""Cell metadata for characterisation: build/cells/<cell>/<cell>.json, the .pex.spice port list, and
tech/corners.tsv (docs/interfaces.md)."""
import csv
import json
import re
from pathlib import Path

from boolexpr import Expr

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
# `kind` in the JSON (docs/interfaces.md)
KINDS = ("logic", "tristate", "tie", "tap", "fill")


def read_corners(path):
    rows = {}
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#") and ln.strip()]
    for r in csv.DictReader(lines, delimiter="\t"):
        rows[r["corner"]] = {"corner": r["corner"], "section": r["section"], "temp": float(r["temp_c"]),
                             "vdd": float(r["vdd"]), "lib": r["lib"], "kit_lib": r["kit_lib"],
                             "release": r["release"]}
    if not rows:
        raise ValueError(f"no corners in {path}")
    return rows


def subckt_ports(spice_path, name):
    """Port list of `.subckt name ...` in a SPICE file (continuation lines joined)."""
    text = Path(spice_path).read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise ValueError(f"no .subckt {name} in {spice_path}")


def spice_devices(spice_path, name):
    """Device cards (X, M) inside `.subckt name`: their count proves a netlist empty or not."""
    text = re.sub(r"\n\+", " ", Path(spice_path).read_text())
    inside, n = False, 0
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            inside = True
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "XxMm":
            n += 1
    return n


class Cell:
    def __init__(self, name, cells_dir):
        d = Path(cells_dir) / name
        self.name = name
        self.json_path = d / f"{name}.json"
        self.pex_path = d / f"{name}.pex.spice"
        for p in (self.json_path, self.pex_path):
            if not p.is_file():
                raise FileNotFoundError(f"{p} missing (made by `make cells`)")
        meta = json.loads(self.json_path.read_text())
        self.meta = meta
        if meta.get("name") != name:
            raise ValueError(f"{self.json_path}: name {meta.get('name')!r} is not {name!r}")
        self.width = float(meta["width"])
        self.height = float(meta["height"])
        self.inputs = list(meta.get("inputs", []))
        self.outputs = list(meta.get("outputs", []))
        self.ports = list(meta["ports"])
        self.functions = {o: Expr(meta["function"][o]) for o in self.outputs}
        self.kind = meta.get("kind")
        if self.kind not in KINDS:
            raise ValueError(f"{self.json_path}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        # three_state: tri-state output -> the expression of its high-Z condition (empty for the others)
        ts = meta.get("three_state") or {}
        unknown_ts = sorted(set(ts) - set(self.outputs))
        if unknown_ts:
            raise ValueError(f"{self.json_path}: three_state names {unknown_ts}, not outputs")
        self.three_state = {o: Expr(ts[o]) for o in self.outputs if o in ts}
        if (self.kind == "tristate") != bool(self.three_state):
            raise ValueError(f"{self.json_path}: kind {self.kind!r} with three_state {ts!r}: a tri-state cell, "
                             f"and only one, has a three_state expression")
        if self.kind == "tie" and (self.inputs or any(e.names() for e in self.functions.values())):
            raise ValueError(f"{self.json_path}: a tie cell has no inputs and constant outputs")
        for o, e in list(self.functions.items()) + list(self.three_state.items()):
            extra = set(e.names()) - set(self.inputs)
            if extra:
                raise ValueError(f"{name}: function or three_state of {o} names {sorted(extra)}, not inputs")
        pex_ports = subckt_ports(self.pex_path, name)
        if pex_ports != self.ports:
            raise ValueError(f"{self.pex_path}: ports {pex_ports} differ from the JSON's {self.ports}")
        # VGND and VPWR on every cell; the bodies VPB and VNB on every logic cell. A tap cell may have no
        # VPB/VNB ports: its taps make the bodies the nets VPWR and VGND.
        need = ["VGND", "VPWR"] + (["VNB", "VPB"] if self.outputs else []) + self.inputs + self.outputs
        missing = [p for p in need if p not in self.ports]
        if missing:
            raise ValueError(f"{name}: ports {missing} not in the port list {self.ports}")
        unknown = [p for p in self.ports if p not in SUPPLIES and p not in self.inputs and p not in self.outputs]
        if unknown:
            raise ValueError(f"{name}: ports {unknown} are neither supplies, inputs nor outputs")
        self.supplies = [p for p in self.ports if p in SUPPLIES]
        self.devices = spice_devices(self.pex_path, name)

    @property
    def area(self):
        return round(self.width * self.height, 6)

    @property
    def is_logic(self):
        """A cell with inputs and outputs (logic and tri-state cells): timing arcs, pin capacitance."""
        return bool(self.outputs) and bool(self.inputs)

    def out_value(self, o, state):
        """The value of output o with the inputs at `state`: 0, 1, or "z" (high-Z)."""
        ts = self.three_state.get(o)
        if ts is not None and ts.eval(state):
            return "z"
        return self.functions[o].eval(state)
