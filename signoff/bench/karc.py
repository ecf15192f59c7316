#!/usr/bin/env python3
"""K-arc (abtgate specification, section 6): one arc per logic cell re-simulated at one table point
by a bench separate from the characteriser; delay and transition within 5 % or 2 ps, whichever is
larger.

The arc of each cell is fixed in ARCS below (a data arc of each cell). The table point is the middle
entry of both indices (index_1[n//2], index_2[n//2]; the third of five), not a corner of the table.
The Liberty read is the committed one (lib/<name>.lib), both corners.
  - index_1 (input_net_transition, per the table's lu_table_template) is the input slew as the
    Liberty counts it: the input ramp is linear and full-swing, and its time between the slew
    thresholds (slew_lower/upper_threshold_pct_rise or _fall) is index x slew_derate_from_library;
  - index_2 (total_output_net_capacitance) is an ideal capacitor on the output;
  - delay: from the input crossing input_threshold_pct_* to the output crossing
    output_threshold_pct_* (50 %-50 % in the kit's convention);
  - transition: the output's time between the slew thresholds divided by slew_derate_from_library.
Every state of the other inputs that sensitises the arc with the group's timing_sense (and satisfies the
timing group's `when`, if any) is simulated; the table value must agree with the largest of them
(specification, 5.2: a table of an arc without `when` holds the largest value over the sensitising
states). The timing_sense written is checked against the edge directions simulated; a group whose sense
no state gives fails. For a tri-state output (a `three_state` expression on the Liberty pin;
the cell's JSON three_state must name the same outputs), only the states in which that expression is
false (the output enabled) sensitise the data arc: einvp_1's A -> Z is simulated with TE = 1.
"""
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import measure as ms  # noqa: E402

# (output, related input) of the one arc re-simulated per cell
ARCS = {"abtgate__mux2i_1": ("Y", "I0"), "abtgate__mux2_1": ("X", "I1"), "abtgate__buf_1": ("X", "A"),
        "abtgate__inv_1": ("Y", "A"), "abtgate__einvp_1": ("Z", "A")}
REL, ABS = 0.05, 2e-12   # section 6, K-arc: within 5 % or 2 ps, whichever is larger
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def within(lib_v, meas_v):
    return abs(lib_v - meas_v) <= max(REL * abs(meas_v), ABS)


def largest_measured(checks):
    """The check with the largest measured value among those of one timing group and table (its sensitising
    states): the value a table of an arc without `when` holds (specification, 5.2)."""
    if not checks:
        raise bl.BenchError("no state measured for a table")
    return max(checks, key=lambda ch: ch["meas"])


def time_unit(lib):
    u = lib.attrs.get("time_unit", "").strip('"').lower()
    scale = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}.get(u)
    if scale is None:
        raise bl.BenchError(f"Liberty: unknown time_unit {u!r}")
    return scale


def thresholds(lib):
    names = {"in_rise": "input_threshold_pct_rise", "in_fall": "input_threshold_pct_fall",
             "out_rise": "output_threshold_pct_rise", "out_fall": "output_threshold_pct_fall",
             "sl_rise_lo": "slew_lower_threshold_pct_rise", "sl_rise_hi": "slew_upper_threshold_pct_rise",
             "sl_fall_lo": "slew_lower_threshold_pct_fall", "sl_fall_hi": "slew_upper_threshold_pct_fall"}
    thr = {k: lib.num(v) for k, v in names.items()}
    thr["derate"] = lib.num("slew_derate_from_library")
    return thr


def table_point(lib, tg):
    """(slew, load) in Liberty units at the middle of the table, and the indices used."""
    i1, i2, vals = bl.lib_table(tg)
    if i2 == [None]:
        raise bl.BenchError(f"table {tg.kind} has one index; K-arc needs slew x load")
    tmpl = lib.one("lu_table_template", tg.args[0]) if tg.args else None
    if tmpl is None:
        raise bl.BenchError(f"table {tg.kind} names no template")
    v1, v2 = tmpl.attrs.get("variable_1", "").strip('"'), tmpl.attrs.get("variable_2", "").strip('"')
    k1, k2 = len(i1) // 2, len(i2) // 2
    if k1 in (0, len(i1) - 1) or k2 in (0, len(i2) - 1):
        raise bl.BenchError(f"table {tg.kind} too small for a point off its corners")
    if (v1, v2) == ("input_net_transition", "total_output_net_capacitance"):
        return i1[k1], i2[k2], vals[k1][k2], (k1, k2)
    if (v2, v1) == ("input_net_transition", "total_output_net_capacitance"):
        return i2[k2], i1[k1], vals[k1][k2], (k1, k2)
    raise bl.BenchError(f"template {tg.args[0]}: variables {v1}, {v2} are not slew and load")


def plan_cell(lib, cell, meta, ports, corner):
    """Events to simulate and the Liberty values to compare them with."""
    out, rel = ARCS.get(cell, (meta["outputs"][0], meta["inputs"][0]))
    tu, cu = time_unit(lib), None
    from kscap import cap_unit
    cu = cap_unit(lib)
    lc = bl.lib_cell(lib, cell)
    pin = lc.one("pin", out)
    func = pin.attrs.get("function")
    if not func:
        raise bl.BenchError(f"{cell}: Liberty pin {out} has no function")
    groups = [g for g in pin.sub("timing") if g.attrs.get("related_pin", "").strip('"') == rel]
    if not groups:
        raise bl.BenchError(f"{cell}: Liberty has no timing group {rel} -> {out}")
    others = [p for p in meta["inputs"] if p != rel]
    hiz = pin.attrs.get("three_state")
    json_tri = bl.tristate_outputs(meta)
    if (hiz is not None) != (out in json_tri):
        raise bl.BenchError(f"{cell}: Liberty pin {out} three_state {hiz!r} disagrees with the JSON three_state "
                            f"{json_tri.get(out)!r}")
    checks = []
    for gi, g in enumerate(groups):
        sense = g.attrs.get("timing_sense", "").strip('"')
        when = g.attrs.get("when")
        sts = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            st = dict(zip(others, bits))
            f0 = bl.bool_eval(func, {**st, rel: 0})
            f1 = bl.bool_eval(func, {**st, rel: 1})
            enabled = hiz is None or bl.bool_eval(hiz, {**st, rel: 0}) == bl.bool_eval(hiz, {**st, rel: 1}) == 0
            of_sense = {"positive_unate": f1 > f0, "negative_unate": f1 < f0}.get(sense, True)
            if f0 != f1 and enabled and of_sense and \
                    (when is None or bl.bool_eval(when, {**st, rel: 0}) == bl.bool_eval(when, {**st, rel: 1}) == 1):
                sts.append((st, f0, f1))
        if not sts:
            raise bl.BenchError(f"{cell}: no state sensitises {rel} -> {out} as {sense} (when {when}, "
                                f"three_state {hiz})")
        for tname in TABLES:
            tgs = g.sub(tname)
            if len(tgs) != 1:
                raise bl.BenchError(f"{cell}: timing {rel} -> {out} has {len(tgs)} {tname} tables")
            slew, load, val, k = table_point(lib, tgs[0])
            out_rising = tname in ("cell_rise", "rise_transition")
            for st, f0, f1 in sts:
                in_rising = (f1 == 1) if out_rising else (f1 == 0)
                checks.append({"group": gi, "sense": sense, "when": when, "table": tname, "k": k,
                               "slew": slew * tu, "load": load * cu, "lib": val * tu, "state": st,
                               "in_rising": in_rising, "out_rising": out_rising, "out": out, "rel": rel})
    return checks


def run_corner(cn, corner, lib, cells):
    thr = thresholds(lib)
    insts, keys, plan = [], {}, {}
    t_end = 0.0
    for ci, (cell, (ports, meta)) in enumerate(cells.items()):
        checks = plan_cell(lib, cell, meta, ports, corner)
        plan[cell] = checks
        for ch in checks:
            key = (cell, tuple(sorted(ch["state"].items())), ch["in_rising"], ch["slew"], ch["load"])
            if key in keys:
                ch["inst"] = keys[key]
                continue
            lo, hi = (thr["sl_rise_lo"], thr["sl_rise_hi"]) if ch["in_rising"] else (thr["sl_fall_lo"], thr["sl_fall_hi"])
            tfull = ms.ramp_full(ch["slew"] * thr["derate"], lo, hi)
            t_end = max(t_end, ms.T0 + tfull + 6e-9)
            drives = dict(ch["state"])
            drives[ch["rel"]] = ("ramp", ch["in_rising"], tfull)
            loads = {o: 0.0 for o in meta["outputs"]}
            loads[ch["out"]] = ch["load"]
            inst = ms.Inst(f"c{ci}e{len(keys)}", cell, ports, drives, loads)
            keys[key] = inst
            ch["inst"] = inst
            insts.append(inst)
    vecs = []
    for cell, checks in plan.items():
        for ch in checks:
            vecs += [ch["inst"].vnode(ch["rel"]), ch["inst"].vnode(ch["out"])]
    vecs = list(dict.fromkeys(vecs))
    data = ms.run(bl.RUN / "karc" / cn, corner, [bl.pex_path(c) for c in cells], insts, t_end, 1e-12,
                  "K-arc bench", vecs, reuse=True)
    t = data["time"]
    lines, ok = [], True
    for cell, checks in plan.items():
        # one judgement per timing group and table: the Liberty value against the largest over the group's
        # sensitising states (specification, 5.2: a table of an arc without `when` holds the largest)
        judged = {}
        for ch in checks:
            i = ch["inst"]
            d, tr = ms.arc_measure(t, data[i.vnode(ch["rel"])], data[i.vnode(ch["out"])], corner["vdd"],
                                   ch["in_rising"], ch["out_rising"], thr)
            ch["meas"] = d if ch["table"].startswith("cell_") else tr / thr["derate"]
            ch["sense_ok"] = (ch["sense"] == "non_unate" or
                              (ch["sense"] == "positive_unate" and ch["in_rising"] == ch["out_rising"]) or
                              (ch["sense"] == "negative_unate" and ch["in_rising"] != ch["out_rising"]))
            judged.setdefault((ch["group"], ch["table"]), []).append(ch)
        for (_, table), chs in judged.items():
            c0 = chs[0]
            worst = largest_measured(chs)
            good = within(c0["lib"], worst["meas"])
            sense_ok = all(ch["sense_ok"] for ch in chs)
            ok = ok and good and sense_ok
            per = "; ".join(f"{' '.join(f'{k}={v}' for k, v in ch['state'].items())}; {ch['rel']} "
                            f"{'rise' if ch['in_rising'] else 'fall'}: {ch['meas'] * 1e12:.2f} ps" for ch in chs)
            st = " ".join(f"{k}={v}" for k, v in worst["state"].items())
            lines.append(
                f"  {cn} {cell} {c0['rel']}->{c0['out']} ({c0['sense']}{', when ' + c0['when'] if c0['when'] else ''}; "
                f"{st}; {c0['rel']} {'rise' if worst['in_rising'] else 'fall'}) {table}"
                f"[{c0['k'][0]}][{c0['k'][1]}] slew {c0['slew'] * 1e9:.4g} ns load {c0['load'] * 1e12:.4g} pF: "
                f"Liberty {c0['lib'] * 1e12:.2f} ps, bench {worst['meas'] * 1e12:.2f} ps (the largest over "
                f"{len(chs)} state{'s' if len(chs) > 1 else ''}: {per}), "
                f"{(c0['lib'] - worst['meas']) * 1e12:+.2f} ps ({bl.rel_err(c0['lib'], worst['meas']) * 100:+.2f} %)"
                f"{'' if sense_ok else ' timing_sense contradicts the edges'} -> {'ok' if good and sense_ok else 'MISS'}")
    return lines, ok, thr


def body():
    cnames = bl.env_list("CORNERS")
    crs = bl.corners(cnames)
    cells = {}
    for c in bl.env_list("LOGIC_CELLS"):
        ports, meta, _ = bl.cell_ports(c)
        cells[c] = (ports, meta)
    libs = {cn: bl.parse_liberty(bl.lib_path(crs[cn])) for cn in cnames}
    with ThreadPoolExecutor(max_workers=int(bl.os.environ.get("BENCH_JOBS", "2"))) as ex:
        fut = {cn: ex.submit(run_corner, cn, crs[cn], libs[cn], cells) for cn in cnames}
        res = {cn: f.result() for cn, f in fut.items()}
    lines = ["K-arc: abtgate specification, section 6 (one arc per cell at one table point; within 5 % or 2 ps, "
             "whichever is larger)",
             "table point: index_1[n//2], index_2[n//2] (the middle of each index, not a corner of the table); "
             "arcs: " + ", ".join(f"{c} {ARCS.get(c, ('?', '?'))[1]}->{ARCS.get(c, ('?', '?'))[0]}" for c in cells),
             "bench: ideal linear input ramp (slew thresholds time = index_1 x slew_derate_from_library), ideal "
             "capacitor load = index_2; netlists build/cells/<cell>/<cell>.pex.spice", ""]
    ok = True
    for cn in cnames:
        l, o, thr = res[cn]
        lines.append(f"corner {cn}: Liberty {bl.lib_path(crs[cn]).relative_to(bl.TOP)}; thresholds in "
                     f"{thr['in_rise']:g}/{thr['in_fall']:g} %, out {thr['out_rise']:g}/{thr['out_fall']:g} %, slew "
                     f"{thr['sl_rise_lo']:g}-{thr['sl_rise_hi']:g} % / {thr['sl_fall_lo']:g}-{thr['sl_fall_hi']:g} %, "
                     f"slew_derate_from_library {thr['derate']:g}")
        lines += l
        lines.append("")
        ok = ok and o
    lines.append(ms.runs_line())
    return lines, ok


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("K-arc", body))
