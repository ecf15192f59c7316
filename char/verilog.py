#!/usr/bin/env python3
"""Verilog models of abtgate cells: written from the cell's JSON and the tt Liberty; specify blocks parsed
for K-verilog.

usage: verilog.py --liberty build/lib/abtgate__tt_025C_1v80.lib --json build/cells/<cell>/<cell>.json
                  --out build/cells/<cell>/<cell>.v

Each logic cell's model is functional (`assign` from the Liberty function; a tri-state output is
`assign Z = <three_state> ? 1'bz : <function>`) with a `specify` block: one path per Liberty combinational arc,
(rise, fall) = (cell_rise, cell_fall) at the table point SPECIFY_POINT, polarity +=> for positive_unate, -=> for
negative_unate, => for non_unate; a conditional arc (when/sdf_cond) becomes `if (<sdf_cond>) (...)`. The
three_state_enable and three_state_disable arcs of a pin become one path (pin => out) with six delays
(expected_paths). A tie cell (outputs, no input) has constant assigns and no specify block. Power ports VPWR,
VGND, VPB, VNB (those the cell has) are always in the port list, in the schematic's order; the logic does not
read them.
"""
import argparse
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import liberty  # noqa: E402
from boolexpr import Expr  # noqa: E402

SPECIFY_POINT = (2, 2)   # (index_1, index_2), 0-based: the centre of each 5 x 5 table
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def verilog_expr(tree):
    op = tree[0]
    if op == "var":
        return tree[1]
    if op == "const":
        return f"1'b{tree[1]}"
    if op == "not":
        return f"~{verilog_expr(tree[1])}"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({verilog_expr(tree[1])} {sym} {verilog_expr(tree[2])})"


def arcs_from_liberty(top, cell_name):
    """The timing arcs of one cell of a parsed Liberty with their (cell_rise, cell_fall) at SPECIFY_POINT:
    a list of dict(rel, out, type (timing_type), sense, cond (sdf_cond or None), rise, fall, slew, load). A
    table with no load axis (three_state_disable) is read at index_1[SPECIFY_POINT[0]]; its load is None."""
    cells = top.find("cell", cell_name)
    if len(cells) != 1:
        raise liberty.LibertyError(f"cell {cell_name}: {len(cells)} entries in the Liberty")
    out = []
    i, j = SPECIFY_POINT
    for pin in cells[0].find("pin"):
        if pin.attr("direction") != "output":
            continue
        for t in pin.find("timing"):
            vals = {}
            for kind in ("cell_rise", "cell_fall"):
                g = t.find(kind)
                if len(g) != 1:
                    raise liberty.LibertyError(f"{cell_name}/{pin.args[0]}: timing from {t.attr('related_pin')} "
                                               f"has {len(g)} {kind} tables")
                i1, i2, rows = liberty.table(g[0])
                if i >= len(i1) or (i2 is not None and j >= len(i2)):
                    raise liberty.LibertyError(f"{cell_name}: {kind} table smaller than the specify point")
                if i2 is None:
                    if len(rows) != 1:
                        raise liberty.LibertyError(f"{cell_name}: {kind} table with one axis and {len(rows)} rows")
                    vals[kind] = (rows[0][i], i1[i], None)
                else:
                    vals[kind] = (rows[i][j], i1[i], i2[j])
            out.append({"rel": t.attr("related_pin"), "out": pin.args[0],
                        "type": t.attr("timing_type", "combinational"), "sense": t.attr("timing_sense"),
                        "cond": t.attr("sdf_cond"), "rise": vals["cell_rise"][0], "fall": vals["cell_fall"][0],
                        "slew": vals["cell_rise"][1], "load": vals["cell_rise"][2]})
    return out


POLARITY = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
TRISTATE_ORDER = "(t01, t10, t0Z, tZ1, t1Z, tZ0)"


def expected_paths(arcs, name):
    """The specify paths the Liberty arcs ask for: dict (src, dst, polarity, cond) -> tuple of delays.
    A combinational arc gives one path (pin +=> out), (pin -=> out) or (pin => out), conditional when it has an
    sdf_cond, with (cell_rise, cell_fall). The three_state_enable and three_state_disable arcs of one pin
    (neither conditional) give one path (pin => out) with the six delays (t01, t10, t0Z, tZ1, t1Z, tZ0):
    tZ1, tZ0 = the enable's cell_rise, cell_fall; t0Z, t1Z = the disable's cell_rise (0 -> Z), cell_fall (1 -> Z);
    t01, t10 repeat tZ1, tZ0 (the pin enables and disables the output; it never switches it between 0 and 1
    itself). Raises on an arc it cannot write."""
    paths, tri = {}, {}
    for a in arcs:
        if a["type"] == "combinational":
            if a["sense"] not in POLARITY:
                raise liberty.LibertyError(f"{name}: timing_sense {a['sense']!r} from {a['rel']}")
            key = (a["rel"], a["out"], POLARITY[a["sense"]], a["cond"])
            if key in paths:
                raise liberty.LibertyError(f"{name}: two Liberty arcs {key}")
            paths[key] = (a["rise"], a["fall"])
        elif a["type"] in ("three_state_enable", "three_state_disable"):
            if a["cond"]:
                raise liberty.LibertyError(f"{name}: conditional {a['type']} arc from {a['rel']}")
            kind = a["type"].rsplit("_", 1)[1]
            if kind in tri.setdefault((a["rel"], a["out"]), {}):
                raise liberty.LibertyError(f"{name}: two {a['type']} arcs from {a['rel']} to {a['out']}")
            tri[(a["rel"], a["out"])][kind] = a
        else:
            raise liberty.LibertyError(f"{name}: timing_type {a['type']!r} from {a['rel']}")
    for (rel, o), g in tri.items():
        if set(g) != {"enable", "disable"}:
            raise liberty.LibertyError(f"{name}: {rel} -> {o} has a three_state_{next(iter(g))} arc and not the other")
        en, dis = g["enable"], g["disable"]
        key = (rel, o, "", None)
        if key in paths:
            raise liberty.LibertyError(f"{name}: two Liberty arcs {key}")
        paths[key] = (en["rise"], en["fall"], dis["rise"], en["rise"], dis["fall"], en["fall"])
    return paths


def write_model(meta, top, libname):
    name = meta["name"]
    ports = list(meta["ports"])
    inputs, outputs = list(meta.get("inputs", [])), list(meta.get("outputs", []))
    three_state = meta.get("three_state") or {}
    lines = [f"// {name}: Verilog model, generated by char/verilog.py (`make verilog`); never edited.",
             "// Power ports are always in the port list (no USE_POWER_PINS switch); the logic does not read them."]
    paths = {}
    if outputs:
        arcs = arcs_from_liberty(top, name)
        if inputs and not arcs:
            raise liberty.LibertyError(f"{name}: no timing arcs in the Liberty")
        if not inputs and arcs:
            raise liberty.LibertyError(f"{name}: timing arcs in the Liberty of a cell with no input")
        paths = expected_paths(arcs, name)
        if arcs:
            i, j = SPECIFY_POINT
            loaded = next(a for a in arcs if a["load"] is not None)
            lines.append(f"// specify delays: cell_rise, cell_fall of {libname} at index_1[{i}] = "
                         f"{liberty.num(loaded['slew'])} ns input transition, index_2[{j}] = "
                         f"{liberty.num(loaded['load'])} pF load (0-based).")
        if any(a["type"] != "combinational" for a in arcs):
            lines += [f"// tri-state paths (pin => out) = {TRISTATE_ORDER}: tZ1, tZ0 = three_state_enable cell_rise, "
                      "cell_fall at that point;",
                      f"// t0Z, t1Z = three_state_disable cell_rise (0 -> Z), cell_fall (1 -> Z) at index_1[{i}] "
                      "(that table has no load axis);",
                      "// t01, t10 repeat tZ1, tZ0: the pin enables and disables the output, it never switches it "
                      "between 0 and 1."]
    lines += ["`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(ports)});"]
    for p in ports:
        d = "output" if p in outputs else "input"
        lines.append(f"    {d} {p};")
    for o in outputs:
        f = verilog_expr(Expr(meta["function"][o]).tree)
        if o in three_state:
            lines.append(f"    assign {o} = {verilog_expr(Expr(three_state[o]).tree)} ? 1'bz : {f};")
        else:
            lines.append(f"    assign {o} = {f};")
    if paths:
        lines.append("    specify")
        for (rel, o, pol, cond), delays in paths.items():
            path = f"({rel} {pol}=> {o}) = ({', '.join(liberty.num(x) for x in delays)});"
            lines.append(f"        if ({cond}) {path}" if cond else f"        {path}")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


_NUM = r"[-+0-9.eE]+"
_PATH = re.compile(rf"^(?:if \((?P<cond>[^()]*)\) )?\((?P<src>\w+) (?P<pol>[+-]?)=> (?P<dst>\w+)\) = "
                   rf"\((?P<vals>{_NUM}(?:, {_NUM})*)\);$")


class ModelError(ValueError):
    pass


def parse_specify(text, name="<model>"):
    """Specify paths of a model: list of dict(src, dst, pol, cond, delays (tuple of 2 or 6 numbers)). Every
    line inside the specify block must be a path this module writes; anything else raises."""
    lines = [ln.strip() for ln in text.splitlines()]
    if lines.count("specify") > 1:
        raise ModelError(f"{name}: more than one specify block")
    if "specify" not in lines:
        return []
    a = lines.index("specify")
    if "endspecify" not in lines[a:]:
        raise ModelError(f"{name}: specify block not closed")
    b = lines.index("endspecify", a)
    paths = []
    for ln in lines[a + 1:b]:
        if not ln:
            continue
        m = _PATH.match(ln)
        if not m:
            raise ModelError(f"{name}: cannot read specify line {ln!r}")
        try:
            delays = tuple(float(x) for x in m.group("vals").split(", "))
        except ValueError:
            raise ModelError(f"{name}: not a number in {ln!r}") from None
        if len(delays) not in (2, 6):
            raise ModelError(f"{name}: {len(delays)} delays in {ln!r} (2 or 6 are written)")
        paths.append({"src": m.group("src"), "dst": m.group("dst"), "pol": m.group("pol"),
                      "cond": m.group("cond"), "delays": delays})
    return paths


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    meta = json.loads(Path(args.json).read_text())
    top, _ = liberty.parse_file(args.liberty)
    text = write_model(meta, top, top.args[0])
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
