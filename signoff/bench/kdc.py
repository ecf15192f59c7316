#!/usr/bin/env python3
"""K-dc (abtgate specification, section 6): the cells with no logic (ROW_CELLS).

  - tie cells (JSON kind "tie"): each output under a 10 uA load: an output whose JSON function is 1
    (HI) sources 10 uA into an ideal current sink to VGND and must stay >= VDD - 0.05 V; an output whose
    function is 0 (LO) sinks 10 uA from VPWR through an ideal current source and must stay <= 0.05 V.
    Both outputs of a tie cell are loaded at once, in one instance.
  - tap and fill cells (kind "tap", "fill"): DC rail-to-rail current <= 1 nA. Section 6 sets this limit
    for tap and fill only; a tie cell's rail current is not judged.
A cell of ROW_CELLS of any other kind, a tie output whose function is neither 1 nor 0, or a tap or
fill cell with a signal port fails the check.

Per corner (tt, ss), one ngspice process holds every row cell: each cell's extracted netlist
(build/cells/<cell>/<cell>.pex.spice) is parsed line by line (an unparsed line fails) and instantiated
with its own pair of ideal sources, bodies tied as in a row: VPWR and VPB on one node at VDD, VGND and
VNB on one node at 0 V. The DC operating point (`op`) gives the current of each tap and fill cell's VDD
source. A netlist without devices is still simulated, and the parse result (device count) is reported
beside it.

Tie outputs are read after a transient, not from `op` with the loads on: a tie cell whose two devices
gate each other (as conb_1's) has, with ideal current loads on both outputs, a second DC solution with
HI low and LO high, and `op` may land on either. So the load currents are 0 at the operating point (the
cell powered, unloaded), ramp linearly to 10 uA from T_LOAD0 to T_LOAD1, and are held to T_END; the
value read is the output at T_END, and it must have settled: it may differ from the value at T_CHECK by
at most SETTLE_TOL, else the run is undecided and fails.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

LIMIT = 1e-9        # section 6, K-dc: rail current <= 1 nA (tap and fill)
TIE_LOAD = 10e-6    # section 6, K-dc: tie outputs under a 10 uA load
TIE_MARGIN = 0.05   # section 6, K-dc: HI >= VDD - 0.05 V, LO <= 0.05 V
RAIL_KINDS = ("tap", "fill")
T_LOAD0, T_LOAD1, T_CHECK, T_END = 1e-9, 2e-9, 6e-9, 10e-9   # tie loads: ramp 1-2 ns, read at 10 ns
SETTLE_TOL = 1e-3   # the output at 10 ns within 1 mV of the one at 6 ns, else the run is undecided


def tie_ok(level, v, vdd):
    """The K-dc verdict of one loaded tie output: level 1 (HI) >= VDD - 0.05 V, level 0 (LO) <= 0.05 V."""
    if level == 1:
        return v >= vdd - TIE_MARGIN
    if level == 0:
        return v <= TIE_MARGIN
    raise bl.BenchError(f"tie level {level!r} is neither 1 nor 0")


def rail_ok(cur):
    """The K-dc verdict of a tap or fill cell's rail current: |I| <= 1 nA."""
    return abs(cur) <= LIMIT


def tie_levels(meta):
    """{output: 1 or 0} of a tie cell from its JSON function; anything else raises."""
    fn = meta.get("function")
    if not isinstance(fn, dict) or set(fn) != set(meta["outputs"]) or not meta["outputs"]:
        raise bl.BenchError(f"{meta['name']}: the JSON function {fn!r} does not name each output of {meta['outputs']}")
    if meta["inputs"]:
        raise bl.BenchError(f"{meta['name']}: a tie cell with inputs {meta['inputs']}")
    out = {}
    for o in meta["outputs"]:
        e = str(fn[o]).strip()
        if e not in ("0", "1"):
            raise bl.BenchError(f"{meta['name']}: tie output {o} has function {e!r}, neither 1 nor 0")
        out[o] = int(e)
    return out


def settled_value(t, y, what):
    """The value at T_END of a tie output, which must be within SETTLE_TOL of its value at T_CHECK."""
    if t[-1] < T_END * (1 - 1e-6):
        raise bl.BenchError(f"{what}: the transient ended at {t[-1]:g} s, before {T_END:g} s")
    k = min(range(len(t)), key=lambda i: abs(t[i] - T_CHECK))
    if abs(y[-1] - y[k]) > SETTLE_TOL:
        raise bl.BenchError(f"{what}: not settled ({y[k]:.4f} V at {t[k] * 1e9:.2f} ns, {y[-1]:.4f} V at "
                            f"{t[-1] * 1e9:.2f} ns)")
    return y[-1]


def classify(cells):
    """({tie cell: levels}, [tap and fill cells]) from the JSON kind of each row cell."""
    ties, rails = {}, []
    for c, (ports, meta, devs) in cells.items():
        kind = meta.get("kind")
        if kind == "tie":
            ties[c] = tie_levels(meta)
        elif kind in RAIL_KINDS:
            sig = [p for p in ports if p not in bl.SUPPLIES]
            if sig:
                raise bl.BenchError(f"{c}: a {kind} cell with signal ports {sig}")
            rails.append(c)
        else:
            raise bl.BenchError(f"{c}: JSON kind {kind!r} is not a row-cell kind (tie, tap, fill)")
    return ties, rails


def build_deck(corner, cells, ties, rails):
    L = [bl.deck_head("K-dc bench", corner)]
    for c in cells:
        L.append(f".include {bl.pex_path(c)}")
    names, tnames = [], []
    for i, (c, (ports, meta, devs)) in enumerate(cells.items()):
        conn = []
        for p in ports:
            if p in ("VPWR", "VPB"):
                conn.append(f"p{i}")
            elif p in ("VGND", "VNB"):
                conn.append(f"g{i}")
            elif c in ties and p in ties[c]:
                n = f"t{i}_{p}".lower()
                conn.append(n)
                # an ideal current source: HI sources 10 uA into a sink to VGND; LO sinks 10 uA from VPWR
                ramp = (f"pwl(0 0 {T_LOAD0:g} 0 {T_LOAD1:g} {TIE_LOAD:g} {T_END:g} {TIE_LOAD:g})")
                if ties[c][p] == 1:
                    L.append(f"IL{i}_{p} {n} g{i} {ramp}")
                else:
                    L.append(f"IL{i}_{p} p{i} {n} {ramp}")
                tnames.append(f"v({n})")
            else:
                raise bl.BenchError(f"{c}: port {p} is neither a supply nor a tie output")
        L += [f"VP{i} p{i} 0 {corner['vdd']}", f"VG{i} g{i} 0 0", f"X{i} {' '.join(conn)} {c}"]
        if c in rails:
            names.append(f"i(vp{i})")
    if not names:
        raise bl.BenchError("no tap or fill cell among ROW_CELLS")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata dc.txt " + " ".join(names)]
    if tnames:
        L += [f"tran 10p {T_END:g} 0 20p", "wrdata tran.txt " + " ".join(tnames)]
    L += ["echo BENCH_DONE", ".endc", ".end", ""]
    return "\n".join(L)


def run_corner(cn, corner, cells, ties, rails):
    folder = bl.RUN / "kdc" / cn
    bl.run_ngspice(folder, build_deck(corner, cells, ties, rails))
    dc = bl.read_wrdata(folder / "dc.txt", min_rows=1)
    tr = bl.read_wrdata(folder / "tran.txt") if ties else {}
    vdd = corner["vdd"]
    lines, ok = [], True
    for i, (c, (ports, meta, devs)) in enumerate(cells.items()):
        if c in ties:
            for o, lvl in ties[c].items():
                key = f"v(t{i}_{o})".lower()
                if key not in tr:
                    raise bl.BenchError(f"ngspice wrote no {key}")
                v = settled_value(tr["time"], tr[key], key)
                good = tie_ok(lvl, v, vdd)
                ok = ok and good
                if lvl == 1:
                    what = (f"{o} (1) sourcing {TIE_LOAD * 1e6:g} uA into a sink to VGND: {v:.4f} V, "
                            f"VDD - {o} = {(vdd - v) * 1e3:.2f} mV (limit >= VDD - 0.05 V = {vdd - TIE_MARGIN:.2f} V)")
                else:
                    what = (f"{o} (0) sinking {TIE_LOAD * 1e6:g} uA from VPWR: {v:.4f} V = {v * 1e3:.2f} mV "
                            f"(limit <= 0.05 V)")
                lines.append(f"{cn} {c} tie {what} ({len(devs)} devices parsed) -> {'ok' if good else 'MISS'}")
            continue
        key = f"i(vp{i})"
        if key not in dc:
            raise bl.BenchError(f"ngspice wrote no {key}")
        cur = dc[key][0]
        good = rail_ok(cur)
        ok = ok and good
        lines.append(f"{cn} {c} (ports {' '.join(ports)}): {len(devs)} devices parsed; rail current {cur * 1e12:+.4f} pA "
                     f"(limit 1000 pA) -> {'ok' if good else 'MISS'}")
    return lines, ok


def body():
    cnames = bl.env_list("CORNERS")
    crs = bl.corners(cnames)
    # VPWR and VGND must be ports; a tap cell's bodies may be merged with the rails inside the cell
    # (then VPB and VNB are no ports, and the cell's own tap ties them as in a row)
    cells = {c: bl.cell_ports(c, supplies=("VGND", "VPWR")) for c in bl.env_list("ROW_CELLS")}
    ties, rails = classify(cells)
    with ThreadPoolExecutor(max_workers=int(bl.os.environ.get("BENCH_JOBS", "2"))) as ex:
        res = {cn: ex.submit(run_corner, cn, crs[cn], cells, ties, rails) for cn in cnames}
        res = {cn: f.result() for cn, f in res.items()}
    lines = ["K-dc: abtgate specification, section 6 (tie outputs under a 10 uA load: HI >= VDD - 0.05 V, "
             "LO <= 0.05 V; tap and fill: DC rail-to-rail current <= 1 nA)",
             "netlists: build/cells/<cell>/<cell>.pex.spice; VPWR+VPB on one source at VDD, VGND+VNB on one at 0 V; `op`",
             "tie cells (" + (", ".join(ties) or "none") + "): HI sources 10 uA into an ideal sink to VGND, LO sinks "
             "10 uA from VPWR, both outputs loaded at once; the loads are 0 at the operating point and ramp to "
             f"10 uA from {T_LOAD0 * 1e9:g} to {T_LOAD1 * 1e9:g} ns; outputs read at {T_END * 1e9:g} ns (settled: within "
             f"{SETTLE_TOL * 1e3:g} mV of {T_CHECK * 1e9:g} ns); their rail current is not judged (section 6 sets the "
             "1 nA limit for tap and fill)",
             "tap and fill cells: " + (", ".join(rails) or "none"), ""]
    ok = True
    for cn in cnames:
        c = crs[cn]
        lines.append(f"corner {cn} ({c['section']}, {c['temp_c']:g} C, {c['vdd']:g} V)")
        lines += res[cn][0]
        ok = ok and res[cn][1]
    return lines, ok


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("K-dc", body))
