#!/usr/bin/env python3
"""K-entries (abtgate specification, section 6): every Liberty entry type of section 5.2, for each cell,
compared at one table point with a bench separate from the characteriser. Limits (section 6): capacitance
and energy within 10 %; delays and slews as K-arc (within 5 % or 2 ps, whichever is larger); edge,
timing_sense and the larger/smaller of each pair as written.

The bench reads the committed Liberty (lib/<name>.lib, both corners), the cells' JSON and extracted
netlists (build/cells/<cell>/); it never reads or imports the characteriser (char/) or its run output.
It writes its own decks (one instance per request, every instance with its own sources) and measures them
with its own code (benchlib's waveform helpers).

Requests and results. From the Liberty and the JSON the bench derives a list of simulation requests (an
instance of a cell with its drives, loads and measurement). Each request's key is a hash of its instance
text, its measurement, the corner, the cell's netlist text and the bench's own source; results are kept in
build/kentries/<corner>.json. A request whose key is stored is not simulated again, so a Liberty that
changes only in its values is judged from the stored results, and only a request that changed (a new load,
a new point) is simulated. Missing requests of one kind are simulated together in one ngspice process per
corner and kind (at most BENCH_JOBS processes at a time, one thread each).

The table point (fixed here, not a corner of any table): POINT_2D = index_1[2], index_2[3] of every
slew x load table (delays, transitions, output internal power); POINT_1D = index_1[2] of every one-axis
table (input-pin internal power, three_state_disable). Energies are judged at the same point: at index_2[3]
every output energy of the library is several fJ in magnitude, while at index_2[2] the fall_power of the
two-stage outputs (mux2_1, buf_1) crosses zero (E of the fall close to 1/2 C VDD^2) and at index_2[1] that
of mux2i_1's S does; 10 % of a value near zero would judge nothing but noise. The select's input-pin
rise_power with the data held equal is below 1 fJ at every inner index of its table; it is judged at
index_1[2] like every input-pin table. The report names the smallest energy judged at each corner.

What is judged (one report line each; rules of section 5.2):
  - pin capacitance: charge method (ideal 100 ps ramp, integral of the source current to 2 ns after it,
    C = |Q| / VDD) over every state of the other inputs; rise_/fall_capacitance the largest over the states
    of the rising / falling ramp, capacitance the larger of the two. einvp_1's Z in the Z state: its output
    ramped by an ideal source with the enable off, the largest over both ramps and the data states.
  - timing groups: the set of (related_pin, timing_sense, timing_type) of each output must equal the one
    the function and three_state give (one group per sense of each input; three_state_enable and
    three_state_disable for a pin that switches the output between high-Z and driven).
  - cell_rise, cell_fall, rise_transition, fall_transition of each timing group at POINT_2D: every state
    of the other inputs that sensitises the group (in its timing_sense, its `when` if any, output enabled)
    is simulated; the Liberty value must be within tolerance of the largest and no state may exceed it by
    more than the tolerance.
  - three_state_enable: the output starts at the rail opposite its driven value (an initial condition on
    the floating output node), the enable ramps; cell_rise/rise_transition: Z -> 1, cell_fall/
    fall_transition: Z -> 0.
  - three_state_disable (one-axis tables): the output held by an ideal source at the rail opposite its
    driven value, the enabled driver pushing I0 into it; the enable ramps off; delay = from the enable's
    50 % crossing to the last crossing of 10 % of I0 by the source current. cell_rise: 0 -> Z (driven
    value 0), cell_fall: 1 -> Z. rise_/fall_transition are written scalar 0 (the arc leaves the output
    floating): checked equal to 0.
  - internal_power of each output (related_pin, without `when`: the largest over every state sensitising
    that pin, both senses): E(edge) - 1/2 C_load VDD^2, E the energy drawn from VPWR and VPB over the
    edge's window; rise_power: the output's rising edge. Tri-state enable pins: one group per side-input
    state (`when`); rise_power the enable edge to 1 (or the disable from 0), fall_power the other; 1/2 C_load
    VDD^2 is taken off the enabling edge only (the output keeps its level through a disable), as
    char/README.md ("Internal power of TE") states for these groups.
  - internal_power of input pins (`when`): the pin toggles in the states of `when` with every output
    unchanged, outputs unloaded; energy drawn from VPWR and VPB, the largest over the states of `when`.
  - leakage_power per state (`when`): VDD x DC current from VPWR and VPB, operating point with gmin 1e-15 S.
  - max_capacitance of every output: at max_capacitance the slowest 20-80 % output transition (every arc
    and state of the output, input slew index_1[0] and index_1[-1], both edges) meets the library's
    max_transition within the K-arc tolerance, and at 1.5 x max_capacitance it exceeds it. Tie outputs:
    the output starts at the opposite rail (initial condition) and recovers; its 20-80 % transition.
  - function: every input state at DC; a driven output >= 0.9 VDD or <= 0.1 VDD as the function says (K-sim
    levels). A three_state output is judged with two instances per state, the output through 10 kOhm to
    VDD and to ground: high-Z where it follows both pulls (>= 0.9 VDD pulled up, <= 0.1 VDD pulled down),
    driven where it is at its function's level unloaded and the pull towards the other rail does not take
    it to that rail's level (einvp_1 driving 1 sources about 68 uA: 10 kOhm to ground holds it near 0.6 V,
    below 0.9 VDD); the three_state expression must be true exactly where it is high-Z.
  - pairs (rise/fall capacitance of each pin, cell_rise/cell_fall and rise_/fall_transition of each group,
    rise_/fall_power of each group): where the bench's two values differ by more than K-lib's limit (1 % of
    the larger, or 0.5 ps for times: the agreement section 6 asks of two measurements of one figure), the
    Liberty's order must be the bench's; otherwise the line says "equal within 1 %" and each value is judged
    on its own line.
Writes build/reports/K-entries.txt; exits non-zero on any miss or anything unreadable.
"""
import hashlib
import itertools
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

# ---------------------------------------------------------------- limits and fixed choices
TOL_CE = 0.10               # section 6, K-entries: capacitance and energy within 10 %
TOL_T, ABS_T = 0.05, 2e-12  # section 6, K-entries: delays and slews as K-arc, 5 % or 2 ps
POINT_2D = (2, 3)           # index_1[2], index_2[3] of every slew x load table (see the docstring: energies)
POINT_1D = 2                # index_1[2] of every one-axis table
# the order of a pair is judged where the bench's two values differ by more than K-lib's limit (section 6: within
# 1 % or 0.5 ps, whichever is larger), the agreement the specification asks of two measurements of one figure;
# closer pairs are equal at that resolution and each value is judged on its own line
ORDER_REL, ORDER_ABS_T = 0.01, 0.5e-12
MAXCAP_FACTOR = 1.5         # at 1.5 x max_capacitance the slowest transition exceeds max_transition
R_FORCE = 10e3              # three_state at DC: output through 10 kOhm to each rail
HI_LVL, LO_LVL = 0.9, 0.1   # section 6, K-sim levels
GMIN_OP = 1e-15             # leakage operating points
T0 = 0.2e-9
T_RAMP_Q, T_AFTER_Q = 100e-12, 2e-9   # charge method (section 6, K-scap)
W_ARC = 1.5e-9              # settle window after a ramp (arcs, energies)
W_MAXCAP = 6e-9             # settle window after a ramp at max_capacitance
W_RECOVERY_PER_F = 40e-9 / 1e-12   # a tie output's recovery window: at least 40 ns per pF of load
W_DISABLE = 2e-9            # window after the enable ramp (three_state_disable)
CACHE = bl.B / "kentries"
SRC_FILES = ("kentries.py", "benchlib.py")
NO_ENTRY_KINDS = ("tap", "fill")


# ---------------------------------------------------------------- judging helpers (unit-tested)
def within_t(lib_v, meas_v):
    """Delays and slews: within 5 % of the bench or 2 ps, whichever is larger (section 6, K-arc)."""
    return abs(lib_v - meas_v) <= max(TOL_T * abs(meas_v), ABS_T)


def within_ce(lib_v, meas_v):
    """Capacitance and energy: within 10 % of the bench (section 6, K-entries)."""
    return abs(lib_v - meas_v) <= TOL_CE * abs(meas_v)


def tol_of(kind):
    return within_t if kind == "time" else within_ce


def worst(per_state):
    """(largest value, its state) over [(state, value)]; raises on an empty list."""
    per_state = list(per_state)
    if not per_state:
        raise bl.BenchError("largest over an empty set of states")
    st, v = per_state[0]
    for s, x in per_state[1:]:
        if x > v:
            st, v = s, x
    return v, st


def least(per_state):
    per_state = list(per_state)
    if not per_state:
        raise bl.BenchError("least over an empty set of states")
    st, v = per_state[0]
    for s, x in per_state[1:]:
        if x < v:
            st, v = s, x
    return v, st


def judge_largest(kind, lib_v, per_state):
    """A table value that is the largest over states: (ok, reason, worst value, worst state). The
    Liberty value must be within tolerance of the largest, and no state may exceed it by more than the
    tolerance."""
    w, st = worst(per_state)
    ok_fn = tol_of(kind)
    if not ok_fn(lib_v, w):
        if lib_v < w:
            low, sl = least(per_state)
            if len(per_state) > 1 and ok_fn(lib_v, low):
                return False, "Liberty holds the smallest over the states, not the largest", w, st
            return False, "Liberty below the largest over the states", w, st
        return False, "Liberty above the largest over the states", w, st
    over = [(s, x) for s, x in per_state if x > lib_v and not ok_fn(lib_v, x)]
    if over:
        return False, f"state {fmt_state(over[0][0])} exceeds the Liberty value", w, st
    return True, "", w, st


def pair_order(kind, a, b):
    """Order of a pair of bench values: '>' or '<' when they differ by more than K-lib's limit of the larger
    (ORDER_REL, and ORDER_ABS_T for times), else '=' (equal at that resolution)."""
    big = max(abs(a), abs(b))
    limit = max(ORDER_REL * big, ORDER_ABS_T) if kind == "time" else ORDER_REL * big
    if abs(a - b) <= limit:
        return "="
    return ">" if a > b else "<"


def judge_pair(kind, lib_a, lib_b, bench_a, bench_b):
    """(ok, text) for a pair: the Liberty's order must be the bench's where the bench decides it."""
    o = pair_order(kind, bench_a, bench_b)
    lo = ">" if lib_a > lib_b else ("<" if lib_a < lib_b else "=")
    if o == "=":
        return True, "bench: equal within 1 % (each value judged on its own line)"
    if lo != o:
        return False, f"bench order {o}, Liberty order {lo}"
    return True, f"bench order {o}, Liberty order {lo}"


def slowest(values):
    """The slowest (largest) transition of [(what, t)]: (t, what)."""
    return worst([(w, t) for w, t in values])


def states_txt(per, scale):
    """'largest of n: state value; ...' (every state's bench value)."""
    per = list(per)
    return f"largest of {len(per)}: " + "; ".join(f"{fmt_state(s)} {v * scale:.4g}" for s, v in per)


def fmt_state(st):
    if not st:
        return "-"
    if isinstance(st, str):
        return st
    return ",".join(f"{k}={v}" for k, v in st.items())


# ---------------------------------------------------------------- Liberty helpers
def unit_of(lib, attr, table):
    u = lib.attrs.get(attr, "").strip('"').lower()
    if u not in table:
        raise bl.BenchError(f"Liberty: unknown {attr} {u!r}")
    return table[u]


def lib_units(lib):
    tu = unit_of(lib, "time_unit", {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10})
    vu = unit_of(lib, "voltage_unit", {"1v": 1.0, "1mv": 1e-3})
    lu = unit_of(lib, "leakage_power_unit", {"1nw": 1e-9, "1pw": 1e-12, "1uw": 1e-6, "1mw": 1e-3})
    a = lib.cplx("capacitive_load_unit")
    try:
        cv = float(a[0])
    except (ValueError, IndexError):
        raise bl.BenchError(f"Liberty: unparsed capacitive_load_unit {a}")
    cs = {"pf": 1e-12, "ff": 1e-15}.get(a[1].strip().strip('"').lower() if len(a) > 1 else "")
    if cs is None:
        raise bl.BenchError(f"Liberty: unknown capacitance unit {a}")
    cu = cv * cs
    return {"t": tu, "c": cu, "e": cu * vu, "leak": lu}


def thresholds(lib):
    names = {"in_rise": "input_threshold_pct_rise", "in_fall": "input_threshold_pct_fall",
             "out_rise": "output_threshold_pct_rise", "out_fall": "output_threshold_pct_fall",
             "sl_rise_lo": "slew_lower_threshold_pct_rise", "sl_rise_hi": "slew_upper_threshold_pct_rise",
             "sl_fall_lo": "slew_lower_threshold_pct_fall", "sl_fall_hi": "slew_upper_threshold_pct_fall",
             "derate": "slew_derate_from_library"}
    return {k: lib.num(v) for k, v in names.items()}


SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)


def table_at(lib, tg, point):
    """(slew, load or None, value, indices) of a table at the fixed point, in Liberty units."""
    i1, i2, vals = bl.lib_table(tg)
    tname = tg.args[0] if tg.args else ""
    if tname == "scalar":
        raise bl.BenchError(f"table {tg.kind} is scalar, not a table")
    tmpl = [g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template") and g.args
            and g.args[0] == tname]
    if len(tmpl) != 1:
        raise bl.BenchError(f"table {tg.kind} names template {tname!r}: {len(tmpl)} found")
    v1 = tmpl[0].attrs.get("variable_1", "").strip('"')
    v2 = tmpl[0].attrs.get("variable_2", "").strip('"') or None
    if i2 == [None]:
        k = point if isinstance(point, int) else point[0]
        if k <= 0 or k >= len(i1) - 1:
            raise bl.BenchError(f"table {tg.kind}: index {k} is not inside {len(i1)} points")
        if v1 not in SLEW_VARS:
            raise bl.BenchError(f"table {tg.kind}: one-axis variable {v1} is not an input transition")
        return i1[k], None, vals[k][0], (k,)
    k1, k2 = point
    if not (0 < k1 < len(i1) - 1 and 0 < k2 < len(i2) - 1):
        raise bl.BenchError(f"table {tg.kind}: point {point} is not inside {len(i1)}x{len(i2)}")
    if v1 in SLEW_VARS and v2 in LOAD_VARS:
        return i1[k1], i2[k2], vals[k1][k2], (k1, k2)
    if v2 in SLEW_VARS and v1 in LOAD_VARS:
        return i2[k2], i1[k1], vals[k1][k2], (k1, k2)
    raise bl.BenchError(f"template {tname}: variables {v1}, {v2} are not slew and load")


def sq(s):
    return (s or "").strip().strip('"')


def states(pins):
    return [dict(zip(pins, b)) for b in itertools.product((0, 1), repeat=len(pins))]


def evalx(expr, vals):
    return bl.bool_eval(expr, vals)


# ---------------------------------------------------------------- requests (instances) and the cache
class Req:
    """One simulation request: an instance of `cell` with drives, loads, pulls, held outputs and initial
    conditions, and what to measure. `text()` (with the tag '@') and `meas` make its key."""

    def __init__(self, kind, cell, ports, drives, loads=None, pulls=None, holds=None, ics=None, meas=None):
        self.kind, self.cell, self.ports = kind, cell, ports
        self.drives, self.loads = drives, loads or {}
        self.pulls, self.holds, self.ics = pulls or {}, holds or {}, ics or {}
        self.meas = meas or {}

    def lines(self, tag, vdd, t_end):
        L, conn = [], []
        sup = f"{tag}_vdd"
        L.append(f"V{tag}_vdd {sup} 0 {vdd:g}")
        for p in self.ports:
            n = f"{tag}_{p}".lower()
            if p in ("VPWR", "VPB"):
                conn.append(sup)
            elif p in ("VGND", "VNB"):
                conn.append("vgnd")
            elif p in self.drives:
                d = self.drives[p]
                if isinstance(d, (list, tuple)):
                    L.append(f"V{tag}_{p} {n} 0 {pwl(d, vdd, t_end)}")
                    conn.append(n)
                else:
                    conn.append("vpwr" if d else "vgnd")
            elif p in self.holds:
                L.append(f"V{tag}_{p} {n} 0 {pwl(self.holds[p], vdd, t_end)}")
                conn.append(n)
            elif p in self.loads or p in self.pulls:
                conn.append(n)
                if self.loads.get(p, 0) > 0:
                    L.append(f"C{tag}_{p} {n} 0 {self.loads[p]:.6g}")
                if p in self.pulls:
                    r, rail = self.pulls[p]
                    L.append(f"R{tag}_{p} {n} {'vpwr' if rail else 'vgnd'} {r:g}")
            else:
                raise bl.BenchError(f"{self.cell}: port {p} is neither driven, loaded nor a supply")
        L.append(f"X{tag} {' '.join(conn)} {self.cell}")
        for p, lvl in self.ics.items():
            L.append(f".ic v({tag}_{p.lower()})={lvl * vdd:g}")
        return L

    def text(self, vdd, t_end):
        return "\n".join(self.lines("@", vdd, t_end))


def pwl(d, vdd, t_end):
    """d: ('ramp', rising, tfull) from T0; ('pulse', rising, tfull, t1): ramp at T0 and back at t1;
    ('level', v): constant (a fraction of VDD)."""
    if d[0] == "level":
        return f"{d[1] * vdd:g}"
    v0, v1 = (0.0, vdd) if d[1] else (vdd, 0.0)
    pts = [(0.0, v0), (T0, v0), (T0 + d[2], v1)]
    if d[0] == "pulse":
        pts += [(d[3], v1), (d[3] + d[2], v0)]
    pts.append((t_end, pts[-1][1]))
    return "pwl(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


KINDS = {  # kind -> (maximum time step, operating point only)
    "cap": (2e-12, False), "arc": (1e-12, False), "disable": (1e-12, False), "maxcap": (10e-12, False),
    "op": (None, True)}


def src_hash():
    h = hashlib.sha1()
    for f in SRC_FILES:
        h.update((Path(__file__).resolve().parent / f).read_bytes())
    return h.hexdigest()[:16]


def netlist_hash(cell):
    return hashlib.sha1(bl.pex_path(cell).read_bytes()).hexdigest()[:16]


def req_t_end(r):
    return r.meas.get("t_end", 0.0)


def req_key(r, corner, nh, sh):
    body = json.dumps([corner["corner"], corner["section"], corner["temp_c"], corner["vdd"], str(bl.MODELS),
                       nh[r.cell], sh, r.kind, r.text(corner["vdd"], req_t_end(r)), r.meas], sort_keys=True)
    return hashlib.sha1(body.encode()).hexdigest()


def load_cache(cn):
    p = CACHE / f"{cn}.json"
    if not p.is_file():
        return {}
    try:
        d = json.loads(p.read_text())
    except json.JSONDecodeError:
        return {}
    return d if isinstance(d, dict) else {}


def save_cache(cn, d):
    CACHE.mkdir(parents=True, exist_ok=True)
    tmp = CACHE / f"{cn}.json.tmp"
    tmp.write_text(json.dumps(d, sort_keys=True))
    tmp.replace(CACHE / f"{cn}.json")


def simulate(cn, corner, kind, reqs, cells):
    """Simulate the requests of one kind in one ngspice process; return [result dict] in order."""
    vdd = corner["vdd"]
    tmax, is_op = KINDS[kind]
    t_end = max([req_t_end(r) for r in reqs] + [0.0])
    L = [bl.deck_head(f"K-entries bench, {kind}", corner)]
    L += [f".include {bl.pex_path(c)}" for c in sorted({r.cell for r in reqs})]
    if is_op:
        L.append(f".option gmin={GMIN_OP:g}")
    L += [f"VPWR vpwr 0 {vdd:g}", "VGND vgnd 0 0"]
    vecs = []
    tags = []
    for i, r in enumerate(reqs):
        tag = f"k{i}"
        tags.append(tag)
        L += r.lines(tag, vdd, t_end)
        vecs += [v.replace("@", tag) for v in vectors_of(r)]
    vecs = list(dict.fromkeys(vecs))
    folder = bl.RUN / "kentries" / cn / kind
    if is_op:
        L += [".control", "op", *[f"print {v}" for v in vecs], "echo BENCH_DONE", ".endc", ".end", ""]
        out = bl.run_ngspice(folder, "\n".join(L))
        data = {}
        for m in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", out, re.M):
            try:
                data[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
        for v in vecs:
            if v.lower() not in data:
                raise bl.BenchError(f"ngspice printed no {v} in {folder}")
    else:
        L += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax / 2:.4g} {t_end:.6g} 0 {tmax:.4g}",
              "wrdata tran.txt " + " ".join(vecs), "echo BENCH_DONE", ".endc", ".end", ""]
        t_start = time.time()
        bl.run_ngspice(folder, "\n".join(L))
        (folder / "elapsed.txt").write_text(f"{len(reqs)} instances, {time.time() - t_start:.1f} s\n")
        data = bl.read_wrdata(folder / "tran.txt")
        for v in vecs:
            if v.lower() not in data:
                raise bl.BenchError(f"ngspice wrote no vector {v} in {folder}")
    out = []
    for r, tag in zip(reqs, tags):
        try:
            out.append(measure(r, tag, data, vdd))
        except bl.BenchError as e:   # this request's measurement failed: its items cannot be judged (a MISS)
            out.append({"error": str(e)})
    return out


class Results:
    """The results of the requests by index; a failed request raises BenchError when read."""

    def __init__(self, res):
        self.res = res

    def __getitem__(self, i):
        r = self.res[i]
        if "error" in r:
            raise bl.BenchError(r["error"])
        return r


def vectors_of(r):
    m = r.meas
    t = m["type"]
    if t == "charge":
        return [f"i(v@_{m['pin']})".lower()]
    if t == "op":
        return [f"i(v@_vdd)"] + [f"v(@_{o})".lower() for o in m["outs"]]
    if t == "edges":
        return [f"i(v@_vdd)", f"v(@_{m['pin']})".lower(), f"v(@_{m['out']})".lower()]
    if t == "disable":
        return [f"v(@_{m['pin']})".lower(), f"i(v@_{m['out']})".lower()]
    if t == "recovery":
        return [f"v(@_{m['out']})".lower()]
    raise bl.BenchError(f"unknown measurement {t}")


def vec(data, r, tag, v):
    return data[v.replace("@", tag).lower()]


def transition(t, y, vdd, rising, thr, t_from):
    if rising:
        a = bl.crossing(t, y, vdd * thr["sl_rise_lo"] / 100, t_from, True)
        b = bl.crossing(t, y, vdd * thr["sl_rise_hi"] / 100, t_from, True)
    else:
        a = bl.crossing(t, y, vdd * thr["sl_fall_hi"] / 100, t_from, False)
        b = bl.crossing(t, y, vdd * thr["sl_fall_lo"] / 100, t_from, False)
    if a is None or b is None:
        return None
    return (b - a) / thr["derate"]


def measure(r, tag, data, vdd):
    m = r.meas
    t = m["type"]
    if t == "op":
        return {"p_supply": -vec(data, r, tag, "i(v@_vdd)") * vdd,
                **{o: vec(data, r, tag, f"v(@_{o})") for o in m["outs"]}}
    tt = data["time"]
    if t == "charge":
        q = bl.integrate(tt, vec(data, r, tag, f"i(v@_{m['pin']})"), T0, T0 + T_RAMP_Q + T_AFTER_Q)
        return {"c": abs(q) / vdd}
    if t == "recovery":
        tr = transition(tt, vec(data, r, tag, f"v(@_{m['out']})"), vdd, m["rising"], m["thr"], 0.0)
        if tr is None:
            raise bl.BenchError(f"{r.cell}: {m['out']} did not recover to its level within the window")
        return {"trans": tr}
    if t == "disable":
        vin = vec(data, r, tag, f"v(@_{m['pin']})")
        i = vec(data, r, tag, f"i(v@_{m['out']})")
        thr = m["thr"]
        rising_in = m["in_rising"]
        tin = bl.crossing(tt, vin, vdd * (thr["in_rise"] if rising_in else thr["in_fall"]) / 100, 0.0, rising_in)
        k0 = max(j for j, x in enumerate(tt) if x <= T0 * 0.9)
        i0 = i[k0]
        if tin is None or abs(i0) < 1e-9:
            raise bl.BenchError(f"{r.cell}: disable bench: no enable crossing or no driver current before the ramp "
                                f"({i0:.3g} A)")
        lvl = 0.1 * abs(i0)
        last = None
        for j in range(len(tt) - 1):
            a, b = abs(i[j]), abs(i[j + 1])
            if (a - lvl) * (b - lvl) < 0 or (a == lvl):
                last = tt[j] + (lvl - a) * (tt[j + 1] - tt[j]) / (b - a) if b != a else tt[j]
        if abs(i[-1]) >= lvl or last is None:
            raise bl.BenchError(f"{r.cell}: disable bench: the held output's current did not fall below 10 % of "
                                f"I0 ({i0:.3g} A)")
        return {"delay": last - tin, "i0": i0}
    if t == "edges":
        vin = vec(data, r, tag, f"v(@_{m['pin']})")
        vout = vec(data, r, tag, f"v(@_{m['out']})")
        isup = vec(data, r, tag, "i(v@_vdd)")
        thr = m["thr"]
        res = []
        for e in m["edges"]:
            t_a, t_b = e["window"]
            energy = -vdd * bl.integrate(tt, isup, t_a, t_b)
            d = {"energy": energy}
            if e.get("out_rising") is not None:
                ir, orr = e["in_rising"], e["out_rising"]
                tin = bl.crossing(tt, vin, vdd * (thr["in_rise"] if ir else thr["in_fall"]) / 100, t_a, ir)
                tout = bl.crossing(tt, vout, vdd * (thr["out_rise"] if orr else thr["out_fall"]) / 100, t_a, orr)
                tr = transition(tt, vout, vdd, orr, thr, t_a)
                if None in (tin, tout, tr) or tout > t_b:
                    raise bl.BenchError(f"{r.cell}: {m['pin']}->{m['out']} edge at {t_a * 1e9:.3g} ns: the output did "
                                        f"not cross its thresholds within its window")
                d.update(delay=tout - tin, trans=tr)
            # the output level at the window's end (a quiet toggle must leave it unchanged)
            k = max(j for j, x in enumerate(tt) if x <= t_b)
            d["v_end"] = vout[k]
            d["v_min"] = min(vout[j] for j, x in enumerate(tt) if t_a <= x <= t_b)
            d["v_max"] = max(vout[j] for j, x in enumerate(tt) if t_a <= x <= t_b)
            res.append(d)
        return {"edges": res}
    raise bl.BenchError(f"unknown measurement {t}")


def resolve(cn, corner, reqs, cells):
    """Results of every request, from the cache or simulated now (grouped by kind, one process each)."""
    nh = {c: netlist_hash(c) for c in {r.cell for r in reqs}}
    sh = src_hash()
    cache = load_cache(cn)
    keys = [req_key(r, corner, nh, sh) for r in reqs]
    todo = {}
    seen = set()
    for r, k in zip(reqs, keys):
        if k not in cache and k not in seen:
            seen.add(k)
            todo.setdefault(r.kind, []).append((k, r))
    simulated = 0
    for kind, items in todo.items():
        res = simulate(cn, corner, kind, [r for _, r in items], cells)
        for (k, _), v in zip(items, res):
            cache[k] = v
        simulated += len(items)
    if todo:
        save_cache(cn, cache)
    return Results([cache[k] for k in keys]), simulated, len(set(keys))


# ---------------------------------------------------------------- planning per cell
class Item:
    """One judged item: its report fields and a verdict function run after the results are known."""

    def __init__(self, cell, where, entry, point, judge):
        self.cell, self.where, self.entry, self.point, self.judge = cell, where, entry, point, judge


class Planner:
    def __init__(self, cn, corner, lib, cells):
        self.cn, self.corner, self.lib, self.cells = cn, corner, lib, cells
        self.vdd = corner["vdd"]
        self.u = lib_units(lib)
        self.thr = thresholds(lib)
        self.reqs = []
        self.items = []
        self.max_tr = lib.num("default_max_transition") * self.u["t"]

    def req(self, r):
        self.reqs.append(r)
        return len(self.reqs) - 1

    def add(self, cell, where, entry, point, judge):
        self.items.append(Item(cell, where, entry, point, judge))

    def tfull(self, slew, rising):
        lo, hi = (self.thr["sl_rise_lo"], self.thr["sl_rise_hi"]) if rising else \
            (self.thr["sl_fall_lo"], self.thr["sl_fall_hi"])
        return slew * self.thr["derate"] / ((hi - lo) / 100.0)

    # ---- requests
    def edge_req(self, cell, ports, meta, pin, out, st, slew, load, w, kind, out_edges, ic=None, first_rising=True):
        """A pulse on `pin` (rise at T0, fall after the window, or the reverse) with the other inputs at
        st; out_edges: [(in_rising, out_rising or None)] for the two edges in order."""
        tf = self.tfull(slew, True)
        t1 = T0 + tf + w
        drives = dict(st)
        drives[pin] = ("pulse", first_rising, tf, t1)
        loads = {o: 0.0 for o in meta["outputs"]}
        loads[out] = load
        edges = []
        for k, (ir, orr) in enumerate(out_edges):
            a = T0 if k == 0 else t1
            edges.append({"in_rising": ir, "out_rising": orr, "window": [a, a + tf + w]})
        meas = {"type": "edges", "pin": pin, "out": out, "thr": self.thr, "edges": edges,
                "t_end": t1 + tf + w + 0.05e-9}
        return self.req(Req(kind, cell, ports, drives, loads=loads, ics=ic or {}, meas=meas))

    def plan(self):
        for cell, (ports, meta) in self.cells.items():
            lc = [g for g in self.lib.sub("cell") if g.args and g.args[0] == cell]
            if len(lc) != 1:
                self.add(cell, "cell", "-", "-", lambda R, n=len(lc): (False, f"{n} cell groups in the Liberty",
                                                                        "-", "-", "-"))
                continue
            lc = lc[0]
            if meta.get("kind") in NO_ENTRY_KINDS or (not meta["inputs"] and not meta["outputs"]):
                pins = lc.sub("pin")
                self.add(cell, "cell", "pins", "-",
                         lambda R, n=len(pins): (n == 0, "" if n == 0 else f"{n} signal pins in the Liberty",
                                                 "no signal pin (no entry of section 5.2 to judge)", "-", "-"))
                continue
            self.plan_cell(cell, ports, meta, lc)

    def plan_cell(self, cell, ports, meta, lc):
        ins, outs = meta["inputs"], meta["outputs"]
        tri = bl.tristate_outputs(meta)
        pins = {g.args[0]: g for g in lc.sub("pin") if g.args}
        for p in ins + outs:
            if p not in pins:
                self.add(cell, f"pin:{p}", "pin", "-", lambda R: (False, "no pin group in the Liberty", "-", "-", "-"))
        for p in pins:
            if p not in ins + outs:
                self.add(cell, f"pin:{p}", "pin", "-",
                         lambda R: (False, "the Liberty has a pin the cell does not", "-", "-", "-"))
        funcs = {o: sq(pins[o].attrs.get("function")) for o in outs if o in pins}
        hizs = {o: sq(pins[o].attrs.get("three_state")) or None for o in outs if o in pins}
        for p in ins:
            if p in pins:
                self.plan_pin_cap(cell, ports, meta, p, pins[p])
                self.plan_input_power(cell, ports, meta, p, pins[p], funcs, hizs)
        for o in outs:
            if o not in pins:
                continue
            self.plan_function(cell, ports, meta, o, funcs, hizs, tri)
            self.plan_maxcap(cell, ports, meta, o, pins[o], funcs[o], hizs[o])
            if hizs[o]:
                self.plan_z_cap(cell, ports, meta, o, pins[o], hizs[o])
            if ins:
                self.plan_timing(cell, ports, meta, o, pins[o], funcs[o], hizs[o])
                self.plan_output_power(cell, ports, meta, o, pins[o], funcs[o], hizs[o])
        self.plan_leakage(cell, ports, meta, lc)

    # ---- pin capacitance
    def cap_reqs(self, cell, ports, meta, pin, sts, held=False):
        out = []
        for st in sts:
            for rising in (True, False):
                d = dict(st)
                ramp = ("ramp", rising, T_RAMP_Q)
                loads = {o: 0.0 for o in meta["outputs"]}
                holds = {}
                if held:
                    loads.pop(pin)
                    holds[pin] = ramp
                else:
                    d[pin] = ramp
                r = Req("cap", cell, ports, d, loads=loads, holds=holds,
                        meas={"type": "charge", "pin": pin, "t_end": T0 + T_RAMP_Q + T_AFTER_Q + 0.1e-9})
                out.append((st, rising, self.req(r)))
        return out

    def plan_pin_cap(self, cell, ports, meta, p, pg):
        others = [q for q in meta["inputs"] if q != p]
        rq = self.cap_reqs(cell, ports, meta, p, states(others))
        self._cap_items(cell, f"pin:{p}", pg, rq, ("capacitance", "rise_capacitance", "fall_capacitance"))

    def _cap_items(self, cell, where, pg, rq, attrs):
        cu = self.u["c"]

        def per(R, which):
            if which is None:   # capacitance: the larger of the rising and falling ramps over the states
                return [((fmt_state(st) + (" rise" if r else " fall")), R[i]["c"]) for st, r, i in rq]
            return [(st, R[i]["c"]) for st, r, i in rq if r == which]

        for a in attrs:
            if a not in pg.attrs:
                self.add(cell, where, a, "charge", lambda R, a=a: (False, f"no {a} in the Liberty", "-", "-", "-"))
                continue
            which = {"rise_capacitance": True, "fall_capacitance": False, "capacitance": None}[a]

            def j(R, a=a, which=which):
                lv = pg.num(a) * cu
                ok, why, w, st = judge_largest("cap", lv, per(R, which))
                return ok, why, f"{lv * 1e15:.4f} fF", f"{w * 1e15:.4f} fF ({states_txt(per(R, which), 1e15)} fF)", \
                    fmt_state(st)
            self.add(cell, where, a, "charge", j)
        if "rise_capacitance" in pg.attrs and "fall_capacitance" in pg.attrs:
            def jp(R):
                br, _ = worst(per(R, True))
                bf, _ = worst(per(R, False))
                ok, txt = judge_pair("cap", pg.num("rise_capacitance"), pg.num("fall_capacitance"), br, bf)
                return ok, "" if ok else txt, f"rise {pg.num('rise_capacitance') * cu * 1e15:.4f} fall " \
                    f"{pg.num('fall_capacitance') * cu * 1e15:.4f} fF", \
                    f"rise {br * 1e15:.4f} fall {bf * 1e15:.4f} fF; {txt if ok else ''}".rstrip("; "), "-"
            self.add(cell, where, "pair:rise/fall_capacitance", "charge", jp)

    def plan_z_cap(self, cell, ports, meta, o, pg, hiz):
        ins = meta["inputs"]
        sts = [st for st in states(ins) if evalx(hiz, st) == 1]
        if not sts:
            self.add(cell, f"pin:{o}", "capacitance(Z state)", "charge",
                     lambda R: (False, f"three_state {hiz} is never true", "-", "-", "-"))
            return
        rq = self.cap_reqs(cell, ports, meta, o, sts, held=True)
        self._cap_items(cell, f"pin:{o}", pg, rq, ("capacitance",))

    # ---- function and three_state at DC
    def plan_function(self, cell, ports, meta, o, funcs, hizs, tri):
        f, hz = funcs[o], hizs[o]
        if not f:
            self.add(cell, f"pin:{o}", "function", "DC", lambda R: (False, "no function in the Liberty", "-", "-", "-"))
            return
        if (hz is not None) != (o in tri):
            self.add(cell, f"pin:{o}", "three_state", "DC",
                     lambda R: (False, f"Liberty three_state {hz!r} but the cell's JSON three_state "
                                       f"{tri.get(o)!r}", "-", "-", "-"))
        rows = []
        tri_out = bool(hz) or o in tri
        for st in states(meta["inputs"]):
            ids = []
            # unloaded, then (three_state outputs) through R_FORCE to VDD and to ground
            for pull in ((None, 1, 0) if tri_out else (None,)):
                r = Req("op", cell, ports, dict(st), loads={q: 0.0 for q in meta["outputs"]},
                        pulls={} if pull is None else {o: (R_FORCE, pull)}, meas={"type": "op", "outs": [o]})
                ids.append(self.req(r))
            rows.append((st, ids))
        vdd = self.vdd

        def lvl(v):
            return 1 if v >= HI_LVL * vdd else (0 if v <= LO_LVL * vdd else None)

        def jf(R):
            bad, got = [], []
            for st, ids in rows:
                want = evalx(f, st)
                vals = [R[i][o] for i in ids]
                exp = str(want)
                if tri_out:
                    exp_z = bool(hz) and evalx(hz, st) == 1
                    exp = "Z" if exp_z else exp
                    free, up, dn = vals
                    if lvl(up) == 1 and lvl(dn) == 0:
                        b = "Z"
                    elif lvl(free) is not None and lvl(up) != 1 - lvl(free) and lvl(dn) != 1 - lvl(free):
                        b = str(lvl(free))  # driven: at its level unloaded, and no pull takes it to the other level
                    else:
                        b = "?"
                else:
                    b = lvl(vals[0])
                    b = "?" if b is None else str(b)
                got.append(f"{fmt_state(st)}:{b}")
                if b != exp:
                    bad.append(f"{fmt_state(st)} bench {b} ({', '.join(f'{v:.3f}' for v in vals)} V), Liberty {exp}")
            return (not bad, "; ".join(bad), f"{f}" + (f", three_state {hz}" if hz else ""), " ".join(got), "-")
        self.add(cell, f"pin:{o}", "function" + ("+three_state" if hz or o in tri else ""), "DC", jf)

    # ---- leakage
    def plan_leakage(self, cell, ports, meta, lc):
        groups = lc.sub("leakage_power")
        ins = meta["inputs"]
        if not ins:
            self.add(cell, "cell", "leakage_power", "DC",
                     lambda R, n=len(groups): (n == 0, "" if n == 0 else f"{n} leakage_power groups for a cell with no "
                                               "input", "no input state: no leakage_power group",
                                               f"{n} groups", "-"))
            return
        seen = []
        for g in groups:
            w = sq(g.attrs.get("when"))
            if not w:
                self.add(cell, "leakage", "leakage_power", "DC",
                         lambda R: (False, "leakage_power group without when", "-", "-", "-"))
                continue
            sts = [st for st in states(ins) if evalx(w, st) == 1]
            seen += [tuple(sorted(s.items())) for s in sts]
            ids = [(st, self.req(Req("op", cell, ports, dict(st), loads={q: 0.0 for q in meta["outputs"]},
                                     meas={"type": "op", "outs": []}))) for st in sts]

            def jl(R, g=g, ids=ids):
                lv = g.num("value") * self.u["leak"]
                if not ids:
                    return False, "when holds in no state", f"{lv * 1e9:.5g} nW", "-", "-"
                ok, why, wv, st = judge_largest("leak", lv, [(s, R[i]["p_supply"]) for s, i in ids])
                return ok, why, f"{lv * 1e9:.5g} nW", f"{wv * 1e9:.5g} nW", fmt_state(st)
            self.add(cell, f"leakage[{w.replace(' ', '')}]", "leakage_power", "DC", jl)
        missing = [dict(s) for s in map(lambda x: tuple(sorted(x.items())), states(ins)) if s not in seen]
        dup = len(seen) != len(set(seen))
        self.add(cell, "leakage", "leakage_power states", "DC",
                 lambda R: (not missing and not dup, ("states without a group: " + " ".join(fmt_state(m) for m in missing)
                                                      if missing else "") + (" a state in two groups" if dup else ""),
                            f"{len(groups)} groups", f"{2 ** len(ins)} states", "-"))

    # ---- timing
    def senses(self, f, hz, ins, p):
        """{'positive': [states], 'negative': [states]} of the other inputs, output enabled at both values."""
        others = [q for q in ins if q != p]
        res = {"positive": [], "negative": []}
        for st in states(others):
            a, b = {**st, p: 0}, {**st, p: 1}
            if hz and (evalx(hz, a) or evalx(hz, b)):
                continue
            fa, fb = evalx(f, a), evalx(f, b)
            if fa != fb:
                res["positive" if fb > fa else "negative"].append(st)
        return res

    def tri_states(self, f, hz, ins, p, when=None):
        """States of the other inputs in which p switches the output between high-Z and driven, and that satisfy
        the timing group's `when` if it has one: [(st, enabling value of p, driven value)]."""
        out = []
        if not hz:
            return out
        others = [q for q in ins if q != p]
        for st in states(others):
            a, b = {**st, p: 0}, {**st, p: 1}
            za, zb = evalx(hz, a), evalx(hz, b)
            if za != zb:
                en = 1 if za else 0
                out.append((st, en, evalx(f, {**st, p: en})))
        if when:
            out = [x for x in out if evalx(when, {**x[0], p: 0}) == 1]
        return out

    def expected_groups(self, f, hz, ins):
        exp = set()
        for p in ins:
            s = self.senses(f, hz, ins, p)
            if s["positive"]:
                exp.add((p, "positive_unate", "combinational"))
            if s["negative"]:
                exp.add((p, "negative_unate", "combinational"))
            ts = self.tri_states(f, hz, ins, p)
            if ts:
                ens = {en for _, en, _ in ts}
                if len(ens) != 1:
                    raise bl.BenchError(f"pin {p} enables the output at both values")
                en = ens.pop()
                exp.add((p, "positive_unate" if en == 1 else "negative_unate", "three_state_enable"))
                exp.add((p, "positive_unate" if en == 0 else "negative_unate", "three_state_disable"))
        return exp

    def plan_timing(self, cell, ports, meta, o, pg, f, hz):
        ins = meta["inputs"]
        groups = pg.sub("timing")
        have = []
        for g in groups:
            have.append((sq(g.attrs.get("related_pin")), sq(g.attrs.get("timing_sense")),
                         sq(g.attrs.get("timing_type")) or "combinational"))
        exp = self.expected_groups(f, hz, ins)
        missing = sorted(exp - set(have))
        extra = sorted(set(have) - exp)
        dup = len(have) != len(set(have))
        why = "; ".join(x for x in (("missing " + " ".join(":".join(m) for m in missing)) if missing else "",
                                    ("extra " + " ".join(":".join(m) for m in extra)) if extra else "",
                                    "a group written twice" if dup else "") if x)
        self.add(cell, f"timing:{o}", "groups", "-",
                 lambda R: (not why, why, " ".join(sorted(":".join(h) for h in set(have))),
                            " ".join(sorted(":".join(e) for e in exp)), "-"))
        for g, (p, sense, ttype) in zip(groups, have):
            when = sq(g.attrs.get("when")) or None
            where = f"timing:{p}->{o}:{sense}:{ttype}" + (f"[{when.replace(' ', '')}]" if when else "")
            if p not in ins:
                self.add(cell, where, "related_pin", "-", lambda R: (False, f"{p} is not an input", "-", "-", "-"))
                continue
            if ttype == "combinational":
                self.plan_comb(cell, ports, meta, o, g, p, sense, when, f, hz, where)
            elif ttype == "three_state_enable":
                self.plan_enable(cell, ports, meta, o, g, p, sense, when, f, hz, where)
            elif ttype == "three_state_disable":
                self.plan_disable(cell, ports, meta, o, g, p, sense, when, f, hz, where)
            else:
                self.add(cell, where, "timing_type", "-", lambda R: (False, f"timing_type {ttype} not judged", "-", "-", "-"))

    def _table_items(self, cell, where, g, table_names, per_state_fn, unit, point):
        """Judge the tables of a group: per_state_fn(R, tname) -> [(state, value)] (bench, seconds)."""
        vals = {}
        for tn in table_names:
            tgs = g.sub(tn)
            if len(tgs) != 1:
                self.add(cell, where, tn, "-", lambda R, n=len(tgs): (False, f"{n} {tn} tables", "-", "-", "-"))
                continue
            try:
                slew, load, lv, k = table_at(self.lib, tgs[0], point)
            except bl.BenchError as e:
                self.add(cell, where, tn, "-", lambda R, e=e: (False, str(e), "-", "-", "-"))
                continue
            vals[tn] = lv * self.u["t"]
            pt = f"[{']['.join(map(str, k))}]"

            def j(R, tn=tn, lv=lv * self.u["t"]):
                per = per_state_fn(R, tn)
                if not per:
                    return False, "no state sensitises this table", f"{lv * 1e12:.2f} ps", "-", "-"
                ok, why, w, st = judge_largest("time", lv, per)
                return ok, why, f"{lv * 1e12:.2f} ps", f"{w * 1e12:.2f} ps ({states_txt(per, 1e12)} ps)", fmt_state(st)
            self.add(cell, where, tn, pt, j)
        return vals

    def _delay_tables(self, cell, where, g, per):
        """The four slew x load tables of a timing group at POINT_2D (per: table name -> [(state, bench value)])
        and the order of its cell_rise/cell_fall and rise/fall_transition pairs."""
        vals = self._table_items(cell, where, g, ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                                 per, "t", POINT_2D)
        self._pair_item(cell, where, "cell_rise/cell_fall", "cell_rise", "cell_fall", vals, per)
        self._pair_item(cell, where, "rise/fall_transition", "rise_transition", "fall_transition", vals, per)

    def _pair_item(self, cell, where, pname, a, b, vals, per_state_fn, kind="time"):
        if a not in vals or b not in vals:
            return

        def jp(R):
            pa, pb = per_state_fn(R, a), per_state_fn(R, b)
            if not pa or not pb:
                return False, "no state sensitises the pair", "-", "-", "-"
            wa, wb = worst(pa)[0], worst(pb)[0]
            ok, txt = judge_pair(kind, vals[a], vals[b], wa, wb)
            sc, un = (1e12, "ps") if kind == "time" else (1e15, "fJ")
            return ok, "" if ok else txt, f"{vals[a] * sc:.2f} / {vals[b] * sc:.2f} {un}", \
                f"{wa * sc:.2f} / {wb * sc:.2f} {un}" + (f"; {txt}" if ok else ""), "-"
        self.add(cell, where, f"pair:{pname}", "-", jp)

    def arc_point(self, g):
        tgs = g.sub("cell_rise") or g.sub("cell_fall")
        if not tgs:
            raise bl.BenchError("timing group without cell_rise or cell_fall")
        slew, load, _, _ = table_at(self.lib, tgs[0], POINT_2D)
        return slew * self.u["t"], load * self.u["c"]

    def plan_comb(self, cell, ports, meta, o, g, p, sense, when, f, hz, where):
        ins = meta["inputs"]
        s = self.senses(f, hz, ins, p)
        if sense == "positive_unate":
            sts = [(st, True) for st in s["positive"]]
        elif sense == "negative_unate":
            sts = [(st, False) for st in s["negative"]]
        elif sense == "non_unate":
            sts = [(st, True) for st in s["positive"]] + [(st, False) for st in s["negative"]]
        else:
            self.add(cell, where, "timing_sense", "-", lambda R: (False, f"timing_sense {sense!r}", "-", "-", "-"))
            return
        if when:
            sts = [(st, pos) for st, pos in sts if evalx(when, {**st, p: 0}) == 1 == evalx(when, {**st, p: 1})]
        try:
            slew, load = self.arc_point(g)
        except bl.BenchError as e:
            self.add(cell, where, "tables", "-", lambda R, e=e: (False, str(e), "-", "-", "-"))
            return
        ids = []
        for st, pos in sts:
            # edge 1: p rises; edge 2: p falls
            i = self.edge_req(cell, ports, meta, p, o, st, slew, load, W_ARC, "arc",
                              [(True, pos), (False, not pos)])
            ids.append((st, pos, i))
        self.add(cell, where, "timing_sense", "-",
                 lambda R: (bool(ids), "" if ids else f"no state of the other inputs makes {o} follow {p} as "
                            f"{sense}" + (f" under when {when}" if when else ""),
                            sense, f"{len(ids)} sensitising states", "-"))

        def per(R, tn):
            out_rise = tn in ("cell_rise", "rise_transition")
            key = "delay" if tn.startswith("cell_") else "trans"
            res = []
            for st, pos, i in ids:
                for e, spec in zip(R[i]["edges"], self.reqs[i].meas["edges"]):
                    if spec["out_rising"] == out_rise:
                        res.append((st, e[key]))
            return res
        self._delay_tables(cell, where, g, per)

    def plan_enable(self, cell, ports, meta, o, g, p, sense, when, f, hz, where):
        ins = meta["inputs"]
        ts = self.tri_states(f, hz, ins, p, when)
        try:
            slew, load = self.arc_point(g)
        except bl.BenchError as e:
            self.add(cell, where, "tables", "-", lambda R, e=e: (False, str(e), "-", "-", "-"))
            return
        ids = []
        for st, en, v in ts:
            i = self.edge_req(cell, ports, meta, p, o, st, slew, load, W_ARC, "arc",
                              [(en == 1, v == 1), (en != 1, None)], ic={o: 1 - v}, first_rising=(en == 1))
            ids.append((st, v, i))
        sense_ok = bool(ts) and all((en == 1) == (sense == "positive_unate") for _, en, _ in ts)
        self.add(cell, where, "timing_sense", "-",
                 lambda R: (sense_ok, "" if sense_ok else f"the enabling edge of {p} is not {sense}", sense,
                            " ".join(f"{fmt_state(st)}: enable on {p}={en}" for st, en, _ in ts), "-"))

        def per(R, tn):
            out_rise = tn in ("cell_rise", "rise_transition")
            key = "delay" if tn.startswith("cell_") else "trans"
            return [(st, R[i]["edges"][0][key]) for st, v, i in ids if (v == 1) == out_rise]
        self._delay_tables(cell, where, g, per)

    def plan_disable(self, cell, ports, meta, o, g, p, sense, when, f, hz, where):
        ins = meta["inputs"]
        ts = self.tri_states(f, hz, ins, p, when)
        tgs = g.sub("cell_rise") or g.sub("cell_fall")
        try:
            if not tgs:
                raise bl.BenchError("no cell_rise or cell_fall")
            slew, _, _, _ = table_at(self.lib, tgs[0], POINT_1D)
        except bl.BenchError as e:
            self.add(cell, where, "tables", "-", lambda R, e=e: (False, str(e), "-", "-", "-"))
            return
        slew *= self.u["t"]
        ids = []
        for st, en, v in ts:
            dis_rising = en == 0          # the edge of p that disables
            tf = self.tfull(slew, dis_rising)
            d = dict(st)
            d[p] = ("ramp", dis_rising, tf)
            loads = {q: 0.0 for q in meta["outputs"] if q != o}
            r = Req("disable", cell, ports, d, loads=loads, holds={o: ("level", 1 - v)},
                    meas={"type": "disable", "pin": p, "out": o, "in_rising": dis_rising, "thr": self.thr,
                          "t_end": T0 + tf + W_DISABLE})
            ids.append((st, v, self.req(r)))
        sense_ok = bool(ts) and all((en == 0) == (sense == "positive_unate") for _, en, _ in ts)
        self.add(cell, where, "timing_sense", "-",
                 lambda R: (sense_ok, "" if sense_ok else f"the disabling edge of {p} is not {sense}", sense,
                            " ".join(f"{fmt_state(st)}: disable on {p}={1 - en}" for st, en, _ in ts), "-"))

        def per(R, tn):
            # cell_rise: 0 -> Z (driven value 0); cell_fall: 1 -> Z
            return [(st, R[i]["delay"]) for st, v, i in ids if (v == 0) == (tn == "cell_rise")]
        vals = self._table_items(cell, where, g, ("cell_rise", "cell_fall"), per, "t", POINT_1D)
        self._pair_item(cell, where, "cell_rise/cell_fall", "cell_rise", "cell_fall", vals, per)
        for tn in ("rise_transition", "fall_transition"):
            tgs = g.sub(tn)

            def jz(R, tgs=tgs, tn=tn):
                if len(tgs) != 1:
                    return False, f"{len(tgs)} {tn} tables", "-", "0", "-"
                i1, i2, v = bl.lib_table(tgs[0]) if tgs[0].args and tgs[0].args[0] != "scalar" else (None, None, None)
                vv = [x for row in v for x in row] if v else [float(x) for x in bl.lib_floats(tgs[0].cplx("values")[0])]
                ok = all(x == 0 for x in vv)
                return ok, "" if ok else "a disable transition is not 0", " ".join(f"{x:g}" for x in vv), \
                    "0 (the arc leaves the output floating)", "-"
            self.add(cell, where, tn, "scalar", jz)

    # ---- output internal power
    def plan_output_power(self, cell, ports, meta, o, pg, f, hz):
        ins = meta["inputs"]
        groups = pg.sub("internal_power")
        exp = set()
        for p in ins:
            s = self.senses(f, hz, ins, p)
            if s["positive"] or s["negative"]:
                exp.add((p, None))
            for st, en, v in self.tri_states(f, hz, ins, p):
                exp.add((p, "&".join(("" if st[q] else "!") + q for q in st)))
        have = [(sq(g.attrs.get("related_pin")), (sq(g.attrs.get("when")) or None)) for g in groups]

        def canon(p, w):
            if w is None:
                return (p, None)
            others = [q for q in ins if q != p]
            return (p, tuple(tuple(sorted(st.items())) for st in states(others) if evalx(w, {**st, p: 0}) == 1))
        exp_c = {canon(p, w) for p, w in exp}
        have_c = [canon(p, w) if p in ins else (p, w) for p, w in have]
        missing = [e for e in exp if canon(*e) not in have_c]
        extra = [h for h, c in zip(have, have_c) if c not in exp_c]
        why = "; ".join(x for x in (("missing " + " ".join(f"{p}[{w or 'no when'}]" for p, w in missing)) if missing else "",
                                    ("extra " + " ".join(f"{p}[{w or 'no when'}]" for p, w in extra)) if extra else "",
                                    "a group written twice" if len(have_c) != len(set(have_c)) else "") if x)
        self.add(cell, f"power:{o}", "internal_power groups", "-",
                 lambda R: (not why, why, " ".join(f"{p}[{w or '-'}]" for p, w in have),
                            " ".join(f"{p}[{w or '-'}]" for p, w in sorted(exp, key=str)), "-"))
        for g, (p, when) in zip(groups, have):
            where = f"power:{p}->{o}" + (f"[{when.replace(' ', '')}]" if when else "")
            if p not in ins:
                self.add(cell, where, "related_pin", "-", lambda R: (False, f"{p} is not an input", "-", "-", "-"))
                continue
            tgs = g.sub("rise_power") or g.sub("fall_power")
            try:
                if not tgs:
                    raise bl.BenchError("no rise_power or fall_power table")
                slew, load, _, _ = table_at(self.lib, tgs[0], POINT_2D)
            except bl.BenchError as e:
                self.add(cell, where, "tables", "-", lambda R, e=e: (False, str(e), "-", "-", "-"))
                continue
            slew, load = slew * self.u["t"], load * self.u["c"]
            half = 0.5 * load * self.vdd ** 2
            ts = self.tri_states(f, hz, ins, p)
            ids = []   # (state, request, [(edge index, output rising)])
            if ts:
                for st, en, v in ts:
                    if when and evalx(when, {**st, p: 0}) != 1:
                        continue
                    i = self.edge_req(cell, ports, meta, p, o, st, slew, load, W_ARC, "arc",
                                      [(en == 1, v == 1), (en != 1, None)], ic={o: 1 - v}, first_rising=(en == 1))
                    # rise_power: the enable to 1 (v = 1) or the disable from 0 (v = 0); fall_power the other.
                    # 1/2 C VDD^2 off the enabling edge, where the output swings; nothing off a disable, where
                    # it keeps its level on the load (char/README.md, "Internal power of TE")
                    ids.append((st, i, [(0, v == 1, 1.0), (1, v == 0, 0.0)]))
            else:
                s = self.senses(f, hz, ins, p)
                for pos in (True, False):
                    for st in s["positive" if pos else "negative"]:
                        if when and not (evalx(when, {**st, p: 0}) == 1 == evalx(when, {**st, p: 1})):
                            continue
                        i = self.edge_req(cell, ports, meta, p, o, st, slew, load, W_ARC, "arc",
                                          [(True, pos), (False, not pos)])
                        ids.append((st, i, [(0, pos, 1.0), (1, not pos, 1.0)]))

            def per(R, tn, ids=ids, half=half):
                rise = tn == "rise_power"
                return [(st, R[i]["edges"][k]["energy"] - h * half) for st, i, ek in ids for k, r, h in ek if r == rise]
            vals = {}
            for tn in ("rise_power", "fall_power"):
                tg = g.sub(tn)
                if len(tg) != 1:
                    self.add(cell, where, tn, "-", lambda R, n=len(tg), tn=tn: (False, f"{n} {tn} tables", "-", "-", "-"))
                    continue
                _, _, lv, k = table_at(self.lib, tg[0], POINT_2D)
                lv *= self.u["e"]
                vals[tn] = lv

                def j(R, tn=tn, lv=lv, per=per, half=half, ts=ts):
                    pp = per(R, tn)
                    if not pp:
                        return False, "no state sensitises this table", f"{lv * 1e12:.4f} fJ", "-", "-"
                    ok, why, w, st = judge_largest("energy", lv, pp)
                    off = "1/2 C VDD^2 " + (f"{half * 1e15:.4f} fJ taken off" if not ts else
                                            f"{half * 1e15:.4f} fJ taken off the enabling edges, none off a disable")
                    return ok, why, f"{lv * 1e15:.4f} fJ", f"{w * 1e15:.4f} fJ ({states_txt(pp, 1e15)} fJ; {off})", \
                        fmt_state(st)
                self.add(cell, where, tn, f"[{k[0]}][{k[1]}]", j)
            self._pair_item(cell, where, "rise/fall_power", "rise_power", "fall_power", vals, per, kind="energy")

    # ---- input-pin internal power
    def plan_input_power(self, cell, ports, meta, p, pg, funcs, hizs):
        ins = meta["inputs"]
        others = [q for q in ins if q != p]

        def quiet(st):
            for o in meta["outputs"]:
                f, hz = funcs.get(o), hizs.get(o)
                if not f:
                    return False
                a, b = {**st, p: 0}, {**st, p: 1}
                za = bool(hz) and evalx(hz, a) == 1
                zb = bool(hz) and evalx(hz, b) == 1
                if za != zb or (not za and evalx(f, a) != evalx(f, b)):
                    return False
            return True
        quiet_sts = [st for st in states(others) if quiet(st)]
        groups = pg.sub("internal_power")
        covered = []
        for g in groups:
            when = sq(g.attrs.get("when")) or None
            where = f"power:{p}[{when.replace(' ', '') if when else 'no when'}]"
            sts = [st for st in states(others) if when is None or evalx(when, {**st, p: 0}) == 1]
            loud = [st for st in sts if not quiet(st)]
            covered += [tuple(sorted(s.items())) for s in sts]
            if loud or not sts:
                self.add(cell, where, "when", "-",
                         lambda R, loud=loud: (False, "toggling the pin changes an output in " +
                                               " ".join(fmt_state(s) for s in loud) if loud else "when holds in no state",
                                               "-", "-", "-"))
                continue
            tgs = g.sub("rise_power") or g.sub("fall_power")
            try:
                if not tgs:
                    raise bl.BenchError("no rise_power or fall_power table")
                slew, _, _, _ = table_at(self.lib, tgs[0], POINT_1D)
            except bl.BenchError as e:
                self.add(cell, where, "tables", "-", lambda R, e=e: (False, str(e), "-", "-", "-"))
                continue
            slew *= self.u["t"]
            ids = []
            for st in sts:
                tf = self.tfull(slew, True)
                t1 = T0 + tf + W_ARC
                d = dict(st)
                d[p] = ("pulse", True, tf, t1)
                o0 = meta["outputs"][0]
                r = Req("arc", cell, ports, d, loads={o: 0.0 for o in meta["outputs"]},
                        meas={"type": "edges", "pin": p, "out": o0, "thr": self.thr, "t_end": t1 + tf + W_ARC + 0.05e-9,
                              "edges": [{"in_rising": True, "out_rising": None, "window": [T0, T0 + tf + W_ARC]},
                                        {"in_rising": False, "out_rising": None, "window": [t1, t1 + tf + W_ARC]}]})
                ids.append((st, self.req(r)))

            def per(R, tn, ids=ids):
                k = 0 if tn == "rise_power" else 1
                return [(st, R[i]["edges"][k]["energy"]) for st, i in ids]
            vals = {}
            for tn in ("rise_power", "fall_power"):
                tg = g.sub(tn)
                if len(tg) != 1:
                    self.add(cell, where, tn, "-", lambda R, n=len(tg), tn=tn: (False, f"{n} {tn} tables", "-", "-", "-"))
                    continue
                _, _, lv, k = table_at(self.lib, tg[0], POINT_1D)
                lv *= self.u["e"]
                vals[tn] = lv

                def j(R, tn=tn, lv=lv, per=per):
                    ok, why, w, st = judge_largest("energy", lv, per(R, tn))
                    return ok, why, f"{lv * 1e15:.4f} fJ", f"{w * 1e15:.4f} fJ ({states_txt(per(R, tn), 1e15)} fJ)", \
                        fmt_state(st)
                self.add(cell, where, tn, f"[{k[0]}]", j)
            self._pair_item(cell, where, "rise/fall_power", "rise_power", "fall_power", vals, per, kind="energy")
        q = {tuple(sorted(s.items())) for s in quiet_sts}
        miss = [s for s in q if s not in covered]
        self.add(cell, f"power:{p}", "input internal_power groups", "-",
                 lambda R: (not miss, ("quiet states without a group: " + " ".join(fmt_state(dict(s)) for s in miss))
                            if miss else "", f"{len(groups)} groups",
                            f"{len(quiet_sts)} states in which {p} changes no output", "-"))

    # ---- max_capacitance
    def plan_maxcap(self, cell, ports, meta, o, pg, f, hz):
        if "max_capacitance" not in pg.attrs:
            self.add(cell, f"pin:{o}", "max_capacitance", "-", lambda R: (False, "no max_capacitance", "-", "-", "-"))
            return
        mc = pg.num("max_capacitance") * self.u["c"]
        ins = meta["inputs"]
        sets = {}
        for load_name, load in (("at", mc), ("over", mc * MAXCAP_FACTOR)):
            ids = []
            if not ins:
                v = evalx(f, {})
                r = Req("maxcap", cell, ports, {}, loads={**{q: 0.0 for q in meta["outputs"]}, o: load},
                        ics={o: 1 - v}, meas={"type": "recovery", "out": o, "rising": v == 1, "thr": self.thr,
                                              "t_end": max(W_MAXCAP, W_RECOVERY_PER_F * load)})
                ids.append(("recovery", self.req(r), None))
            else:
                i1 = self.index1_of(pg)
                for slew in (i1[0], i1[-1]):
                    slew *= self.u["t"]
                    for p in ins:
                        s = self.senses(f, hz, ins, p)
                        for pos in (True, False):
                            for st in s["positive" if pos else "negative"]:
                                i = self.edge_req(cell, ports, meta, p, o, st, slew, load, W_MAXCAP, "maxcap",
                                                  [(True, pos), (False, not pos)])
                                ids.append((f"{p} {fmt_state(st)} slew {slew * 1e9:.3g}ns", i, (0, 1)))
                        for st, en, v in self.tri_states(f, hz, ins, p):
                            i = self.edge_req(cell, ports, meta, p, o, st, slew, load, W_MAXCAP, "maxcap",
                                              [(en == 1, v == 1), (en != 1, None)], ic={o: 1 - v},
                                              first_rising=(en == 1))
                            ids.append((f"{p} enable {fmt_state(st)} slew {slew * 1e9:.3g}ns", i, (0,)))
            sets[load_name] = ids

        def trans_of(R, ids):
            out = []
            for what, i, ks in ids:
                if ks is None:
                    out.append((what, R[i]["trans"]))
                else:
                    for k in ks:
                        out.append((what + (" edge 1" if k == 0 else " edge 2"), R[i]["edges"][k]["trans"]))
            return out

        def j(R):
            t_at, w_at = slowest(trans_of(R, sets["at"]))
            t_ov, w_ov = slowest(trans_of(R, sets["over"]))
            ok_at = within_t(self.max_tr, t_at)
            ok_ov = t_ov > self.max_tr
            why = []
            if not ok_at:
                why.append(f"slowest transition at max_capacitance {t_at * 1e9:.4f} ns is not max_transition "
                           f"{self.max_tr * 1e9:g} ns within 5 % or 2 ps")
            if not ok_ov:
                why.append(f"at {MAXCAP_FACTOR} x max_capacitance the slowest transition {t_ov * 1e9:.4f} ns does not "
                           f"exceed max_transition")
            return ok_at and ok_ov, "; ".join(why), f"{mc * 1e12:.5g} pF", \
                f"slowest transition {t_at * 1e9:.4f} ns at it, {t_ov * 1e9:.4f} ns at {MAXCAP_FACTOR} x " \
                f"(max_transition {self.max_tr * 1e9:g} ns)", f"{w_at} / {w_ov}"
        self.add(cell, f"pin:{o}", "max_capacitance", "slew ends", j)

    def index1_of(self, pg):
        for g in pg.sub("timing"):
            for tn in ("rise_transition", "fall_transition"):
                for tg in g.sub(tn):
                    if tg.args and tg.args[0] != "scalar":
                        i1, i2, _ = bl.lib_table(tg)
                        if i2 != [None]:
                            return i1
        raise bl.BenchError("no transition table gives the input slews of the output")


def run_corner(cn, corner, lib, cells):
    pl = Planner(cn, corner, lib, cells)
    pl.plan()
    R, simulated, unique = resolve(cn, corner, pl.reqs, cells)
    lines, ok = [], True
    for it in pl.items:
        try:
            good, why, lv, bv, st = it.judge(R)
        except bl.BenchError as e:
            good, why, lv, bv, st = False, f"cannot judge: {e}", "-", "-", "-"
        ok = ok and good
        lines.append(f"  {cn} {it.cell} {it.where} {it.entry} @{it.point}: Liberty {lv} | bench {bv} | worst {st} -> "
                     + ("ok" if good else f"MISS ({why})"))
    # the smallest energy judged (10 % of it is the finest step the check resolves)
    small = [(abs(float(m.group(1))), ln.split(" @")[0].strip()) for ln in lines
             for m in [re.search(r"\| bench (-?[0-9.eE+-]+) fJ", ln)] if m]
    note = (f"smallest energy judged: {min(small)[0]:.3g} fJ in magnitude ({min(small)[1]})" if small else
            "no energy judged")
    return lines, ok, simulated, unique, len(pl.items), note


def body():
    cnames = bl.env_list("CORNERS")
    crs = bl.corners(cnames)
    # the make target narrows both lists to CHECK_CELLS: either may be empty, not both
    names = os.environ.get("LOGIC_CELLS", "").split() + os.environ.get("ROW_CELLS", "").split()
    if not names:
        raise bl.BenchError("$LOGIC_CELLS and $ROW_CELLS name no cell (the top Makefile exports them)")
    cells = {}
    for c in names:
        meta = bl.cell_json(c)
        if meta.get("kind") in NO_ENTRY_KINDS:
            cells[c] = (None, meta)
            continue
        ports, meta, _ = bl.cell_ports(c)
        cells[c] = (ports, meta)
    libs = {cn: bl.parse_liberty(bl.lib_path(crs[cn])) for cn in cnames}
    jobs = int(os.environ.get("BENCH_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as ex:
        fut = {cn: ex.submit(run_corner, cn, crs[cn], libs[cn], cells) for cn in cnames}
        res = {cn: f.result() for cn, f in fut.items()}
    lines = ["K-entries: abtgate specification, section 6 (every Liberty entry type of section 5.2 at one table point; "
             "capacitance and energy within 10 %, delays and slews within 5 % or 2 ps, whichever is larger; edge, "
             "timing_sense and the larger/smaller of each pair as written)",
             f"table point: index_1[{POINT_2D[0]}], index_2[{POINT_2D[1]}] of every slew x load table (delays, "
             f"transitions, output internal power); index_1[{POINT_1D}] of every one-axis table (input-pin internal "
             "power, three_state_disable); max_capacitance at index_1[0] and index_1[-1]",
             "bench: own decks (signoff/bench/kentries.py); linear full-swing input ramps (slew thresholds time = index "
             "x slew_derate_from_library), ideal capacitor loads; energy from the instance's own VPWR+VPB source; "
             "netlists build/cells/<cell>/<cell>.pex.spice; results kept by request in build/kentries/<corner>.json",
             f"energies: at the same points (output internal power index_1[{POINT_2D[0]}], index_2[{POINT_2D[1]}], where "
             f"every output energy is several fJ; input-pin internal power index_1[{POINT_1D}]); the select's rise_power "
             "with the data held equal is "
             "below 1 fJ at every inner index of its table and is judged at index_1[2] like the rest (the smallest "
             "energy judged is named per corner below)",
             "three_state at DC: high-Z where the output, through 10 kOhm to VDD and to ground in two instances, "
             "follows both pulls (>= 0.9 VDD, <= 0.1 VDD); driven where it is at its function's level unloaded and the "
             "pull towards the other rail does not take it to that rail's level",
             "pairs: the Liberty's order must be the bench's where the bench's two values differ by more than "
             "K-lib's limit (1 % of the larger, or 0.5 ps for times, whichever is larger: the agreement section 6 asks "
             "of two measurements of one figure); closer pairs are written 'equal within 1 %' and each value is "
             "judged on its own line",
             "cells: " + " ".join(names), ""]
    ok = True
    for cn in cnames:
        l, o, sim, uniq, n, note = res[cn]
        lines.append(f"corner {cn}: Liberty {bl.lib_path(crs[cn]).relative_to(bl.TOP)}; {n} items; {uniq} requests, "
                     f"{sim} simulated in this run, {uniq - sim} from stored results; {note}")
        lines += l
        lines.append("")
        ok = ok and o
    return lines, ok


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("K-entries", body))
