"""Measurement benches shared by K-scap, K-arc and the figures (abtgate specification, sections 6, 7).

Each bench is a set of independent instances of a cell in one ngspice deck (one process per corner):
every instance has its own ideal sources, so the transient of one does not disturb another.

  - pin charge (K-scap, G-scap): an ideal source ramps the pin linearly 0->VDD or VDD->0 in 100 ps
    with the other inputs held at rails; the source current is integrated from the start of the ramp
    to 2 ns after it ends; C = |Q| / VDD (section 6, K-scap).
  - toggle energy (G-sE, section 7.2): S rises and falls with the data inputs held; the energy
    drawn from the instance's own VPWR+VPB source over each edge window. The S source is a separate
    ideal source, so its energy is not in the sum.
  - arc (K-arc, figures): one input ramps (linear, full swing) with the 20-80 % time asked for, the
    output loaded by an ideal capacitor; delay between threshold crossings, transition between the
    slew thresholds.
"""
import hashlib
import os
import shutil
from pathlib import Path

import benchlib as bl

# Stored ngspice output, by deck (run(..., reuse=True)): the key is the deck's text with each `.include`
# replaced by the SHA-256 of the included file's content, so a copy of the tree whose netlists and deck are
# the same reads the output of the run that made them, and any change of a netlist, a load, a ramp or a
# state runs ngspice again. Only a run that ngspice finished cleanly is stored. RUNS records, per run of this
# process, whether ngspice ran or its stored output was read; each check that reuses says so in its report.
CACHE = bl.B / "benchcache"
RUNS = []

T0 = 0.2e-9          # start of every ramp
T_RAMP_Q = 100e-12   # section 6, K-scap: 0 -> VDD in 100 ps
T_AFTER_Q = 2e-9     # section 6, K-scap: integrate to 2 ns after the ramp ends


class Inst:
    """One instance: drives {port: level 0/1 or ('ramp', rising, t_full)}, loads {port: farad}."""

    def __init__(self, tag, cell, ports, drives, loads=None, own_supply=False, vnb_port="VNB"):
        self.tag, self.cell, self.ports = tag, cell, ports
        self.drives, self.loads, self.own_supply = drives, loads or {}, own_supply

    def lines(self, vdd, t_end):
        L, conn = [], []
        sup = f"{self.tag}_vdd" if self.own_supply else "vpwr"
        if self.own_supply:
            L.append(f"V{self.tag}_vdd {sup} 0 {vdd}")
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                conn.append(sup)
            elif p in ("VGND", "VNB"):
                conn.append("vgnd")
            elif p in self.drives:
                d = self.drives[p]
                if isinstance(d, tuple):
                    _, rising, tfull = d
                    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
                    n = f"{self.tag}_{p}".lower()
                    L.append(f"V{self.tag}_{p} {n} 0 {bl.pwl_ramp(T0, v0, v1, tfull, t_end)}")
                    conn.append(n)
                else:
                    conn.append("vpwr" if d else "vgnd")
            elif p in self.loads:
                n = f"{self.tag}_{p}".lower()
                conn.append(n)
                if self.loads[p] > 0:
                    L.append(f"C{self.tag}_{p} {n} 0 {self.loads[p]:.6g}")
            else:
                raise bl.BenchError(f"{self.cell}: port {p} is neither driven, loaded nor a supply")
        L.append(f"X{self.tag} {' '.join(conn)} {self.cell}")
        return L

    def vnode(self, p):
        return f"v({self.tag}_{p})".lower()

    def isrc(self, p):
        return f"i(v{self.tag}_{p})".lower()

    def isup(self):
        return f"i(v{self.tag}_vdd)".lower()


def deck_key(lines):
    """The key of a deck's stored output: SHA-256 over its lines, each `.include <path>` line counted as the
    SHA-256 of the file's content (not its path). None when an included file is missing (nothing is reused;
    ngspice then runs and fails as it would)."""
    h = hashlib.sha256()
    for ln in lines:
        if ln.startswith(".include "):
            f = Path(ln.split(None, 1)[1].strip())
            if not f.is_file():
                return None
            ln = ".include sha256:" + hashlib.sha256(f.read_bytes()).hexdigest()
        h.update(ln.encode() + b"\n")
    return h.hexdigest()


def run(folder, corner, includes, insts, t_end, tmax, title, vectors, reuse=False):
    L = [bl.deck_head(title, corner)] + [f".include {p}" for p in includes]
    L += [f"VPWR vpwr 0 {corner['vdd']}", "VGND vgnd 0 0"]
    for i in insts:
        L += i.lines(corner["vdd"], t_end)
    L += [".control", "set wr_singlescale", "set wr_vecnames",
          f"tran {tmax / 2:.4g} {t_end:.6g} 0 {tmax:.4g}",
          "wrdata tran.txt " + " ".join(vectors), "echo BENCH_DONE", ".endc", ".end", ""]
    folder = Path(folder)
    key = deck_key(L) if reuse else None
    stored = CACHE / f"{key}.txt" if key else None
    if stored is not None and stored.is_file():
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.cir").write_text("\n".join(L))
        shutil.copyfile(stored, folder / "tran.txt")
        RUNS.append((folder, "reused", key))
    else:
        bl.run_ngspice(folder, "\n".join(L))
        if stored is not None:
            CACHE.mkdir(parents=True, exist_ok=True)
            tmp = stored.with_suffix(f".{os.getpid()}.tmp")
            shutil.copyfile(folder / "tran.txt", tmp)
            os.replace(tmp, stored)
        RUNS.append((folder, "simulated", key))
    data = bl.read_wrdata(folder / "tran.txt")
    for v in vectors:
        if v.lower() not in data:
            raise bl.BenchError(f"ngspice wrote no vector {v} in {folder}")
    return data


# ------------------------------------------------------------------ pin charge
def other_states(inputs, pin):
    import itertools
    others = [p for p in inputs if p != pin]
    return others, [dict(zip(others, b)) for b in itertools.product((0, 1), repeat=len(others))]


def charge_insts(prefix, cell, ports, inputs, pin):
    """Instances for the charge bench of `pin`: every state of the other inputs, rising and falling."""
    others, sts = other_states(inputs, pin)
    insts = []
    for k, st in enumerate(sts):
        for rising in (True, False):
            d = dict(st)
            d[pin] = ("ramp", rising, T_RAMP_Q)
            insts.append((st, rising, Inst(f"{prefix}s{k}{'r' if rising else 'f'}", cell, ports, d,
                                           loads={o: 0.0 for o in ports if o not in d and o not in bl.SUPPLIES})))
    return insts


def charge_results(data, vdd, insts, pin):
    """Per instance C = |Q| / VDD with Q the source current integrated over [T0, T0+100ps+2ns]."""
    t = data["time"]
    out = []
    for st, rising, inst in insts:
        q = bl.integrate(t, data[inst.isrc(pin)], T0, T0 + T_RAMP_Q + T_AFTER_Q)
        out.append((st, rising, abs(q) / vdd))
    return out


def summarise_cap(per_state):
    """rise = largest over states of the rising-ramp C, fall likewise, capacitance = larger of the two
    (section 6, K-scap)."""
    rise = bl.largest(c for st, r, c in per_state if r)
    fall = bl.largest(c for st, r, c in per_state if not r)
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": bl.largest([rise, fall])}


# ------------------------------------------------------------------ arcs
def ramp_full(slew_thr, lo_pct, hi_pct):
    """Full-swing time of a linear ramp whose lo..hi % time is slew_thr."""
    return slew_thr / ((hi_pct - lo_pct) / 100.0)


def arc_measure(t, vin, vout, vdd, in_rising, out_rising, thr, t_from=0.0):
    """delay = out crossing - in crossing (thresholds in % of VDD), transition = slew thresholds time.
    thr: dict in_rise, in_fall, out_rise, out_fall, sl_rise_lo, sl_rise_hi, sl_fall_lo, sl_fall_hi (%)."""
    tin = bl.crossing(t, vin, vdd * (thr["in_rise"] if in_rising else thr["in_fall"]) / 100, t_from, in_rising)
    tout = bl.crossing(t, vout, vdd * (thr["out_rise"] if out_rising else thr["out_fall"]) / 100, t_from, out_rising)
    if out_rising:
        a = bl.crossing(t, vout, vdd * thr["sl_rise_lo"] / 100, t_from, True)
        b = bl.crossing(t, vout, vdd * thr["sl_rise_hi"] / 100, t_from, True)
    else:
        a = bl.crossing(t, vout, vdd * thr["sl_fall_hi"] / 100, t_from, False)
        b = bl.crossing(t, vout, vdd * thr["sl_fall_lo"] / 100, t_from, False)
    if None in (tin, tout, a, b):
        raise bl.BenchError("an arc's input or output did not cross its thresholds")
    return tout - tin, b - a


THR_5050_2080 = {"in_rise": 50, "in_fall": 50, "out_rise": 50, "out_fall": 50,
                 "sl_rise_lo": 20, "sl_rise_hi": 80, "sl_fall_lo": 20, "sl_fall_hi": 80}


def runs_line():
    """One report line: per run of this process, ngspice ran, or the stored output of the same deck was read."""
    if not RUNS:
        return "ngspice: no run"
    return "ngspice: " + "; ".join(
        f"{Path(f).name}: {'stored output of the same deck and netlists read (' + str(CACHE.relative_to(bl.TOP)) + '/' + k[:12] + '...)' if how == 'reused' else 'simulated'}"
        for f, how, k in RUNS)
