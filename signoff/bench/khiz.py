#!/usr/bin/env python3
"""K-hiz (abtgate specification, section 6): tri-state cells with the enable off, each tri-state output
forced to each rail through 10 kOhm while the data input toggles. Leakage and disturbance are read and
reported; limits: DC deviation <= 18 mV, transient disturbance <= 0.18 V.

The cells: those of LOGIC_CELLS whose JSON has a non-empty `three_state` (output -> Liberty expression of
its high-Z condition). A cell of JSON kind "tristate" with no such entry, a three_state that does not
parse or never holds, a cell with no data input, or no tri-state cell at all fails the check.

For each tri-state output and each state of its enable inputs (the pins named in its three_state
expression) in which the expression is true (the enable off), per corner (tt, ss), in one ngspice
process per corner, every instance with its own sources (bodies tied as in a row: VPWR+VPB at VDD,
VGND+VNB at 0 V), and each tri-state output tied through a 0 V ammeter and 10 kOhm to the forced rail
(VPWR, then VGND), no other load:
  - DC: one instance per state of the data inputs (the inputs that are not enable inputs), `op`. Read:
    the leakage into the output, the DC current through the 10 kOhm (reported as the current out of the
    output pin: positive when the cell pushes current out), and the output's deviation from the forced
    rail, |V(out) - V(rail)|; the DC deviation judged is the largest over the data states.
  - transient: per data input and per state of the other data inputs, one instance in which that input
    rises at T_RISE and falls at T_FALL, each an ideal linear ramp with a 20-80 % time of 0.1 ns (the
    block's input transition, section 8.2); the transient starts from the DC operating point and runs
    to T_END with a 1 ps maximum step. The transient disturbance is the peak of |V(out) - V(rail)| from
    the first ramp's start to T_END, the largest over the instances.
Verdict (judge()): DC deviation <= 18 mV and transient disturbance <= 0.18 V, each at every corner,
forced rail, output and enable state. Writes build/reports/K-hiz.txt; exits non-zero on a miss, on a
missing or unparsed netlist or JSON, and on an ngspice run that fails or whose answer is not read.
"""
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

DC_LIMIT = 0.018     # section 6, K-hiz: DC deviation <= 18 mV
TR_LIMIT = 0.18      # section 6, K-hiz: transient disturbance <= 0.18 V
R_FORCE = 10e3       # section 6, K-hiz: output forced to each rail through 10 kOhm
RAILS = ("VPWR", "VGND")
SLEW_2080 = 0.1e-9   # section 8.2: input transition 0.1 ns
T_RISE, T_FALL, T_END = 1e-9, 3e-9, 5e-9
T_STEP = 1e-12


# ------------------------------------------------------------------ judging (numbers in, verdict out)
def judge(dc_dev, tr_dev):
    """(DC verdict, transient verdict) of one output, enable state, forced rail and corner: DC deviation
    <= 18 mV, transient disturbance <= 0.18 V (section 6). Values in volts, magnitudes."""
    if dc_dev is None or tr_dev is None or dc_dev != dc_dev or tr_dev != tr_dev:
        raise bl.BenchError("K-hiz: a deviation was not measured")
    return abs(dc_dev) <= DC_LIMIT, abs(tr_dev) <= TR_LIMIT


def dc_deviation(values, rail_v):
    """The largest |V(out) - V(rail)| over the data states (values: the DC output voltages)."""
    return bl.largest(abs(v - rail_v) for v in values)


def peak_disturbance(t, v, rail_v, t_from):
    """(peak |V(out) - V(rail)|, its time) over the computed points at or after t_from."""
    pts = [(abs(v[i] - rail_v), t[i]) for i in range(len(t)) if t[i] >= t_from]
    if not pts:
        raise bl.BenchError(f"no transient point after {t_from:g} s")
    return max(pts)


# ------------------------------------------------------------------ cells
def expr_pins(expr):
    """The pin names in a Liberty expression."""
    return [t for t in dict.fromkeys(re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*", expr))]


def hiz_plan(meta):
    """[(output, expression, enable inputs, [enable states with the output high-Z], data inputs)] of a
    tri-state cell; raises on a cell that cannot be benched."""
    tri = bl.tristate_outputs(meta)
    if meta.get("kind") == "tristate" and not tri:
        raise bl.BenchError(f"{meta['name']}: JSON kind tristate, but no three_state expression")
    plan = []
    for o, e in tri.items():
        ens = expr_pins(e)
        if not ens:
            raise bl.BenchError(f"{meta['name']}: three_state of {o} ({e!r}) names no input")
        for p in ens:
            if p not in meta["inputs"]:
                raise bl.BenchError(f"{meta['name']}: three_state of {o} ({e!r}) names {p}, not an input")
        off = []
        for bits in itertools.product((0, 1), repeat=len(ens)):
            st = dict(zip(ens, bits))
            if bl.bool_eval(e, st) == 1:
                off.append(st)
        if not off:
            raise bl.BenchError(f"{meta['name']}: three_state of {o} ({e!r}) never holds")
        data = [p for p in meta["inputs"] if p not in ens]
        if not data:
            raise bl.BenchError(f"{meta['name']}: no data input to toggle beside the enable {ens}")
        plan.append((o, e, ens, off, data))
    return plan


def states(pins):
    return [dict(zip(pins, b)) for b in itertools.product((0, 1), repeat=len(pins))]


def sname(st):
    return " ".join(f"{k}={v}" for k, v in st.items())


# ------------------------------------------------------------------ ngspice
class HizInst:
    """One instance: inputs held (0/1) or toggled ('toggle': rise at T_RISE, fall at T_FALL); each
    tri-state output in `forced` through a 0 V ammeter and R_FORCE to the rail node."""

    def __init__(self, tag, cell, ports, drives, forced, rail):
        self.tag, self.cell, self.ports, self.drives, self.forced, self.rail = tag, cell, ports, drives, forced, rail

    def lines(self, vdd):
        ramp = SLEW_2080 / 0.6
        L, conn = [], []
        rnode = "vpwr" if self.rail == "VPWR" else "vgnd"
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                conn.append("vpwr")
            elif p in ("VGND", "VNB"):
                conn.append("vgnd")
            elif p in self.drives:
                d = self.drives[p]
                if d == "toggle":
                    n = f"{self.tag}_{p}".lower()
                    L.append(f"V{self.tag}_{p} {n} 0 pwl(0 0 {T_RISE:.6g} 0 {T_RISE + ramp:.6g} {vdd} "
                             f"{T_FALL:.6g} {vdd} {T_FALL + ramp:.6g} 0 {T_END:.6g} 0)")
                    conn.append(n)
                else:
                    conn.append("vpwr" if d else "vgnd")
            else:
                n = f"{self.tag}_{p}".lower()
                conn.append(n)
                if p in self.forced:
                    L.append(f"VM{self.tag}_{p} {rnode} {n}_m 0")
                    L.append(f"RF{self.tag}_{p} {n}_m {n} {R_FORCE:g}")
        L.append(f"X{self.tag} {' '.join(conn)} {self.cell}")
        return L

    def vout(self, p):
        return f"v({self.tag}_{p})".lower()

    def imeter(self, p):
        return f"i(vm{self.tag}_{p})".lower()


def build(corner, cells):
    """The deck of one corner and the bench plan: [(cell, output, expr, enable state, rail, dc insts,
    tr insts)] with dc insts [(data state, inst)] and tr insts [(label, inst)]."""
    vdd = corner["vdd"]
    L = [bl.deck_head("K-hiz bench", corner)]
    L += [f".include {bl.pex_path(c)}" for c in cells]
    L += [f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0"]
    plan, dcv, trv = [], [], []
    for ci, (cell, (ports, meta, hp)) in enumerate(cells.items()):
        for oi, (o, e, ens, off, data) in enumerate(hp):
            for ei, en in enumerate(off):
                for rail in RAILS:
                    base = f"c{ci}o{oi}e{ei}{rail[1].lower()}"
                    dcs, trs = [], []
                    for k, st in enumerate(states(data)):
                        inst = HizInst(f"{base}d{k}", cell, ports, {**en, **st}, [o], rail)
                        L += inst.lines(vdd)
                        dcs.append((st, inst))
                        dcv += [inst.vout(o), inst.imeter(o)]
                    for di, d in enumerate(data):
                        others = [p for p in data if p != d]
                        for k, st in enumerate(states(others)):
                            inst = HizInst(f"{base}t{di}s{k}", cell, ports, {**en, **st, d: "toggle"}, [o], rail)
                            L += inst.lines(vdd)
                            label = f"{d} toggled" + (f" with {sname(st)}" if st else "")
                            trs.append((label, inst))
                            trv.append(inst.vout(o))
                    plan.append((cell, o, e, en, rail, dcs, trs))
    L += [".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata dc.txt " + " ".join(dcv),
          f"tran {T_STEP / 2:g} {T_END:g} 0 {T_STEP:g}", "wrdata tran.txt " + " ".join(trv),
          "echo BENCH_DONE", ".endc", ".end", ""]
    return "\n".join(L), plan


def run_corner(cn, corner, cells):
    deck, plan = build(corner, cells)
    folder = bl.RUN / "khiz" / cn
    bl.run_ngspice(folder, deck)
    dc = bl.read_wrdata(folder / "dc.txt", min_rows=1)
    tr = bl.read_wrdata(folder / "tran.txt")
    t = tr["time"]
    if t[-1] < T_END * (1 - 1e-6):
        raise bl.BenchError(f"the transient of {cn} ended at {t[-1]:g} s, before {T_END:g} s")
    vdd = corner["vdd"]
    lines, ok, rows = [], True, []
    for cell, o, e, en, rail, dcs, trs in plan:
        rail_v = vdd if rail == "VPWR" else 0.0
        vals, parts = [], []
        for st, inst in dcs:
            for key in (inst.vout(o), inst.imeter(o)):
                if key not in dc:
                    raise bl.BenchError(f"ngspice wrote no DC value {key}")
            v = dc[inst.vout(o)][0]
            # i(VM) flows from the rail through the ammeter towards the output: the current out of the
            # output pin is its negative
            i_out = -dc[inst.imeter(o)][0]
            vals.append(v)
            parts.append(f"{sname(st)}: {o} {v:.6f} V, {(v - rail_v) * 1e3:+.4f} mV from the rail, "
                         f"current out of {o} {i_out * 1e12:+.3f} pA")
        dcd = dc_deviation(vals, rail_v)
        peaks = []
        for label, inst in trs:
            key = inst.vout(o)
            if key not in tr:
                raise bl.BenchError(f"ngspice wrote no transient {key}")
            pk, tpk = peak_disturbance(t, tr[key], rail_v, T_RISE)
            peaks.append((pk, tpk, label))
        trd = bl.largest(p for p, _, _ in peaks)
        dc_ok, tr_ok = judge(dcd, trd)
        good = dc_ok and tr_ok
        ok = ok and good
        rows.append((cn, cell, o, rail, dcd, trd, good))
        lines.append(f"{cn} {cell} {o} ({e}: {sname(en)}) forced to {rail} through 10 kOhm: DC deviation "
                     f"{dcd * 1e3:.4f} mV (limit 18 mV) {'ok' if dc_ok else 'MISS'}; transient disturbance "
                     f"{trd * 1e3:.2f} mV (limit 180 mV) {'ok' if tr_ok else 'MISS'} -> {'ok' if good else 'MISS'}")
        lines += [f"    DC {p}" for p in parts]
        lines += [f"    transient {label} (rise at {T_RISE * 1e9:g} ns, fall at {T_FALL * 1e9:g} ns): peak "
                  f"|V({o}) - V({rail})| {pk * 1e3:.2f} mV at {tpk * 1e9:.4f} ns" for pk, tpk, label in peaks]
    return lines, ok, rows


def body():
    cnames = bl.env_list("CORNERS")
    crs = bl.corners(cnames)
    cells = {}
    for c in bl.env_list("LOGIC_CELLS"):
        meta = bl.cell_json(c)
        if not bl.tristate_outputs(meta) and meta.get("kind") != "tristate":
            continue
        ports, meta, _ = bl.cell_ports(c)
        cells[c] = (ports, meta, hiz_plan(meta))
    if not cells:
        raise bl.BenchError("no tri-state cell (JSON three_state) among LOGIC_CELLS")
    with ThreadPoolExecutor(max_workers=int(bl.os.environ.get("BENCH_JOBS", "2"))) as ex:
        fut = {cn: ex.submit(run_corner, cn, crs[cn], cells) for cn in cnames}
        res = {cn: f.result() for cn, f in fut.items()}
    lines = ["K-hiz: abtgate specification, section 6 (tri-state cells, enable off, output forced to each rail "
             "through 10 kOhm, data input toggled; DC deviation <= 18 mV, transient disturbance <= 0.18 V)",
             f"cells: {', '.join(cells)}; netlists build/cells/<cell>/<cell>.pex.spice; models {bl.MODELS}",
             "bench: each tri-state output through a 0 V ammeter and 10 kOhm to the forced rail, no other load; DC "
             "(`op`) per data state: output voltage, deviation from the rail (largest judged), current out of the "
             f"output (the leakage through the 10 kOhm); transient: each data input rises at {T_RISE * 1e9:g} ns "
             f"and falls at {T_FALL * 1e9:g} ns (ideal ramps, 20-80 % {SLEW_2080 * 1e9:g} ns, section 8.2), peak "
             f"|V(out) - V(rail)| from {T_RISE * 1e9:g} ns to {T_END * 1e9:g} ns, {T_STEP * 1e12:g} ps maximum step",
             ""]
    ok = True
    summary = []
    for cn in cnames:
        c = crs[cn]
        l, o, rows = res[cn]
        lines.append(f"corner {cn} ({c['section']}, {c['temp_c']:g} C, {c['vdd']:g} V)")
        lines += l
        lines.append("")
        ok = ok and o
        summary += rows
    lines.append("summary (corner, cell, output, forced rail: DC deviation, transient disturbance, verdict):")
    lines += [f"  {cn} {cell} {o} {rail}: {d * 1e3:.4f} mV, {tdev * 1e3:.2f} mV, {'ok' if g else 'MISS'}"
              for cn, cell, o, rail, d, tdev, g in summary]
    return lines, ok


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("K-hiz", body))
