#!/usr/bin/env python3
"""K-scap (abtgate specification, section 6): S capacitance in the Liberty against a separate ngspice
charge measurement, within 5 %.

Per corner (tt, ss) one ngspice process; for each cell with select pins (the JSON's `select` field when
present, else the inputs S, S0, S1: the mux cells' S, and einvp_1's TE, which its JSON names as its
select) and each select pin, one instance per state of the other inputs (I0,I1 in 00,01,10,11 for mux2;
A in 0,1 for einvp_1) and per direction: an ideal source ramps the select 0->VDD (or VDD->0) in 100 ps,
the data inputs held at the rails; the source current is integrated from the start of the ramp to 2 ns
after its end; C = |Q| / VDD. rise_capacitance is the largest C over the states with the select
rising, fall_capacitance the largest with it falling, capacitance the larger of the two. Each of the
three is compared with the committed Liberty (lib/<name>.lib, both corners): |Liberty - measured| <= 5 %
of measured.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import measure as ms  # noqa: E402

TOL = 0.05  # section 6, K-scap: within 5 %
ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


def select_pins(meta):
    """The select pins of a mux cell: the JSON's "select" field when present, else inputs S, S0, S1..."""
    if "select" in meta:
        sel = meta["select"].split() if isinstance(meta["select"], str) else list(meta["select"])
        for p in sel:
            if p not in meta["inputs"]:
                raise bl.BenchError(f"{meta['name']}: select {p} is not an input")
        return sel
    return [p for p in meta["inputs"] if p == "S" or (p.startswith("S") and p[1:].isdigit())]


def measure_caps(tag, corner, cells, pins_of, reuse=False):
    """{(cell, pin): {'per_state': [...], 'rise_capacitance':..., ...}} from one ngspice run.
    cells: {cell: (ports, inputs, netlist path)}; pins_of: {cell: [pins]}."""
    insts, groups = [], {}
    for ci, (cell, (ports, inputs, path)) in enumerate(cells.items()):
        for pi, pin in enumerate(pins_of[cell]):
            g = ms.charge_insts(f"c{ci}p{pi}", cell, ports, inputs, pin)
            groups[(cell, pin)] = g
            insts += g
    vecs = [i.isrc(pin) for (cell, pin), g in groups.items() for st, r, i in g]
    data = ms.run(bl.RUN / tag / corner["corner"], corner, [p for (_, _, p) in cells.values()],
                  [i for st, r, i in insts], ms.T0 + ms.T_RAMP_Q + ms.T_AFTER_Q + 0.1e-9, 1e-12,
                  f"{tag}: charge bench", vecs, reuse=reuse)
    out = {}
    for (cell, pin), g in groups.items():
        per = ms.charge_results(data, corner["vdd"], g, pin)
        d = ms.summarise_cap(per)
        d["per_state"] = per
        out[(cell, pin)] = d
    return out


def cap_unit(lib):
    """Farads per Liberty capacitance unit, from capacitive_load_unit(v, pf|ff)."""
    a = lib.cplx("capacitive_load_unit")
    try:
        v = float(a[0])
    except (ValueError, IndexError):
        raise bl.BenchError(f"Liberty: unparsed capacitive_load_unit {a}")
    u = a[1].strip().strip('"').lower() if len(a) > 1 else ""
    scale = {"pf": 1e-12, "ff": 1e-15}.get(u)
    if scale is None:
        raise bl.BenchError(f"Liberty: unknown capacitance unit {a}")
    return v * scale


def body():
    cnames = bl.env_list("CORNERS")
    crs = bl.corners(cnames)
    cells, pins_of = {}, {}
    for c in bl.env_list("LOGIC_CELLS"):
        ports, meta, _ = bl.cell_ports(c)
        if select_pins(meta):
            cells[c] = (ports, meta["inputs"], bl.pex_path(c))
            pins_of[c] = select_pins(meta)
    if not cells:
        raise bl.BenchError("no cell with a select pin (JSON select, or an input S, S0 or S1) among LOGIC_CELLS")
    libs = {cn: bl.parse_liberty(bl.lib_path(crs[cn])) for cn in cnames}
    with ThreadPoolExecutor(max_workers=int(bl.os.environ.get("BENCH_JOBS", "2"))) as ex:
        fut = {cn: ex.submit(measure_caps, "kscap", crs[cn], cells, pins_of, True) for cn in cnames}
        meas = {cn: f.result() for cn, f in fut.items()}
    lines = ["K-scap: abtgate specification, section 6 (S capacitance, Liberty within 5 % of the charge bench)",
             "bench: ideal 100 ps ramp of the select, data held; Q = integral of the source current from the ramp "
             "start to 2 ns after its end; C = |Q| / VDD; netlists build/cells/<cell>/<cell>.pex.spice", ""]
    ok = True
    for cn in cnames:
        lib = libs[cn]
        unit = cap_unit(lib)
        lines.append(f"corner {cn}: Liberty {bl.lib_path(crs[cn]).relative_to(bl.TOP)}")
        for (cell, pin), d in meas[cn].items():
            for st, r, c in d["per_state"]:
                lines.append(f"  {cell} {pin} {'rise' if r else 'fall'} "
                             + " ".join(f"{k}={v}" for k, v in st.items()) + f": {c * 1e15:.4f} fF")
            pg = bl.lib_cell(lib, cell).one("pin", pin)
            for a in ATTRS:
                lv = pg.num(a) * unit
                e = bl.rel_err(lv, d[a])
                good = abs(e) <= TOL
                ok = ok and good
                lines.append(f"  {cell} {pin} {a}: Liberty {lv * 1e15:.4f} fF, bench {d[a] * 1e15:.4f} fF, "
                             f"{e * 100:+.2f} % (limit 5 %) -> {'ok' if good else 'MISS'}")
        lines.append("")
    lines.append(ms.runs_line())
    return lines, ok


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("K-scap", body))
