#!/usr/bin/env python3
"""K-sim (abtgate specification, section 6): ngspice on the Magic-extracted netlist with parasitics,
every input combination and every single-input transition, against the Verilog model's output, at
tt and ss. Limit (section 6): logic 1 >= 0.9 VDD, logic 0 <= 0.1 VDD, settled within 5 ns.

What this bench runs, per corner, in one ngspice process holding every vector of every logic cell:
  - one instance per input combination, inputs tied to the rails, DC operating point (`op`);
  - one instance per single-input transition (each combination x each input), the toggled input
    driven by an ideal linear ramp whose 20-80 % time is 0.1 ns (the block's input transition,
    section 8.2), every output loaded with 0.005 pF (the block's output load, section 8.2). The
    transient starts from the DC operating point of the initial combination; the edge starts at
    1 ns and the window ends at 11 ns. Verdict: the output is in the band of the expected value
    just before the edge, and from 5 ns after the start of the ramp to the end of the window at
    every time point ngspice computed.
Expected values come from the committed Verilog model (cells/<short>/<cell>.v) run in iverilog over
the same vectors (combinations held 10 ns; each transition: initial combination 10 ns, then the
toggled one 10 ns). An 'x' expected value fails the vector, and so does a 'z' on an output that the
cell's JSON does not declare tri-state (`three_state`).

High-Z (a 'z' expected on a tri-state output, e.g. einvp_1's Z with TE=0) is decided by a measurement,
never skipped: each vector with a 'z' before or after its edge has two more instances, identical to the
first but for a 10 kOhm resistor from each tri-state output to VPWR in one and to VGND in the other
(the 0.005 pF load stays). Where 'z' is expected, the output pulled to VPWR must be >= 0.9 VDD and the
one pulled to VGND <= 0.1 VDD (the K-sim limits), at the DC point before the edge and at every time
point from 5 ns after the ramp start to 11 ns: an output that is driven, or that leaks towards a rail,
pulls away from the resistor's rail and misses. Where a logic level is expected on a tri-state output
(the enable on), it is judged on the first instance, with no resistor, as for every other output.
"""
import itertools
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

SLEW_2080 = 0.1e-9      # section 8.2: input transition 0.1 ns
LOAD = 0.005e-12        # section 8.2: output load 0.005 pF
T_EDGE = 1e-9
T_SETTLE = 5e-9         # section 6, K-sim: settled within 5 ns
T_END = 11e-9
HI, LO = 0.9, 0.1       # section 6, K-sim: logic 1 >= 0.9 VDD, logic 0 <= 0.1 VDD
R_PULL = 10e3           # high-Z test: each tri-state output held through 10 kOhm to one rail in turn
PULLS = (("u", "VPWR", "1"), ("d", "VGND", "0"))   # instance suffix, rail, level the output must follow


def states(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def tristate_outputs(meta):
    """Outputs that the JSON declares tri-state (a non-empty `three_state` expression)."""
    return list(bl.tristate_outputs(meta))


def needs_pull(meta, exp):
    """True when a vector expects 'z' (before or after its edge) on a tri-state output: the vector then
    gets the two 10 kOhm instances."""
    return any("z" in exp[o] for o in tristate_outputs(meta))


def sname(inputs, st):
    return "".join(f"{p}={st[p]} " for p in inputs).strip()


def vectors(meta):
    """DC vectors then transition vectors: dicts with kind, state, (input, final state)."""
    ins = meta["inputs"]
    out = [{"kind": "dc", "state": st} for st in states(ins)]
    for st in states(ins):
        for p in ins:
            fin = dict(st)
            fin[p] = 1 - st[p]
            out.append({"kind": "tr", "state": st, "input": p, "final": fin})
    return out


# ------------------------------------------------------------------ expected values from iverilog
def expected_values(cell, meta, rundir):
    """Run the committed Verilog model over the vectors; return per vector {output: (pre, post)}."""
    short = cell.replace("abtgate__", "", 1)
    vfile = bl.TOP / "cells" / short / f"{cell}.v"
    if not vfile.is_file():
        raise bl.BenchError(f"missing Verilog model {vfile}")
    rundir.mkdir(parents=True, exist_ok=True)
    ports = bl.verilog_ports(vfile, cell, rundir)
    ins, outs = meta["inputs"], meta["outputs"]
    for p in ins + outs:
        if p not in ports:
            raise bl.BenchError(f"{vfile}: module {cell} has no port {p}")
    extra = [p for p in ports if p not in ins + outs]
    for p in extra:
        if p not in bl.SUPPLIES:
            raise bl.BenchError(f"{vfile}: port {p} is neither a JSON input/output nor a supply")
    vecs = vectors(meta)
    L = ["`timescale 1ns/1ps", "module bench_tb;"]
    L += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    L += ["  supply1 VPWR_s, VPB_s;", "  supply0 VGND_s, VNB_s;"]
    conns = [f".{p}({p})" for p in ins + outs] + [f".{p}({p}_s)" for p in extra]
    L.append(f"  {cell} dut ({', '.join(conns)});")
    L.append("  initial begin")
    for k, v in enumerate(vecs):
        for p in ins:
            L.append(f"    {p} = 1'b{v['state'][p]};")
        L.append("    #10;")
        L.append(f'    $display("PRE {k} ' + " ".join(f"{o}=%b" for o in outs) + '", ' + ", ".join(outs) + ");")
        if v["kind"] == "tr":
            L.append(f"    {v['input']} = 1'b{v['final'][v['input']]};")
            L.append("    #10;")
            L.append(f'    $display("POST {k} ' + " ".join(f"{o}=%b" for o in outs) + '", ' + ", ".join(outs) + ");")
    L += ["    $display(\"TB_DONE\");", "    $finish;", "  end", "endmodule", ""]
    tb = rundir / f"tb_{cell}.v"
    tb.write_text("\n".join(L))
    exe = rundir / f"tb_{cell}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-DFUNCTIONAL", "-o", str(exe), str(tb), str(vfile)],
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        raise bl.BenchError(f"iverilog failed on {vfile}:\n{p.stdout[-2000:]}")
    p = subprocess.run(["vvp", "-n", str(exe)], text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if p.returncode != 0 or "TB_DONE" not in p.stdout:
        raise bl.BenchError(f"vvp failed on {tb}:\n{p.stdout[-2000:]}")
    (rundir / f"tb_{cell}.log").write_text(p.stdout)
    got = {}
    for ln in p.stdout.splitlines():
        f = ln.split()
        if f and f[0] in ("PRE", "POST"):
            k = int(f[1])
            vals = dict(x.split("=") for x in f[2:])
            got.setdefault(k, {})[f[0]] = vals
    res = []
    for k, v in enumerate(vecs):
        if k not in got or "PRE" not in got[k] or (v["kind"] == "tr" and "POST" not in got[k]):
            raise bl.BenchError(f"iverilog run of {cell}: no value for vector {k}")
        pre = got[k]["PRE"]
        post = got[k].get("POST", pre)
        res.append({o: (pre[o], post[o]) for o in outs})
    return res


# ------------------------------------------------------------------ ngspice
def instance_lines(L, tag, cell, ports, meta, v, vdd, ramp, pull, dc_nodes, tr_nodes):
    """One instance of a vector; pull = None, or (rail node, tri-state outputs) for a 10 kOhm pull."""
    conn = []
    for p in ports:
        if p in ("VPWR", "VPB"):
            conn.append("vpwr")
        elif p in ("VGND", "VNB"):
            conn.append("vgnd")
        elif p in meta["inputs"]:
            if v["kind"] == "tr" and p == v["input"]:
                n = f"{tag}_{p}".lower()
                v0, v1 = (0, vdd) if v["state"][p] == 0 else (vdd, 0)
                L.append(f"V{tag}_{p} {n} 0 {bl.pwl_ramp(T_EDGE, v0, v1, ramp, T_END)}")
                conn.append(n)
                tr_nodes.append(n)
            else:
                conn.append("vpwr" if v["state"][p] else "vgnd")
        elif p in meta["outputs"]:
            n = f"{tag}_{p}".lower()
            conn.append(n)
            L.append(f"C{tag}_{p} {n} 0 {LOAD}")
            if pull is not None and p in pull[1]:
                L.append(f"R{tag}_{p} {n} {pull[0]} {R_PULL:g}")
            (dc_nodes if v["kind"] == "dc" else tr_nodes).append(n)
        else:
            raise bl.BenchError(f"{cell}: port {p} is not an input, output or supply in the JSON")
    L.append(f"X{tag} {' '.join(conn)} {cell}")


def build_deck(corner, cells, expected):
    vdd = corner["vdd"]
    ramp = SLEW_2080 / 0.6  # a linear ramp's 20-80 % time is 0.6 of its 0-100 % time
    L = [bl.deck_head("K-sim bench", corner)]
    for cell, (ports, meta, _) in cells.items():
        L.append(f".include {bl.pex_path(cell)}")
    L += [f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0"]
    dc_nodes, tr_nodes = [], []
    for ci, (cell, (ports, meta, _)) in enumerate(cells.items()):
        tri = tristate_outputs(meta)
        for k, v in enumerate(vectors(meta)):
            tag = f"c{ci}v{k}"
            instance_lines(L, tag, cell, ports, meta, v, vdd, ramp, None, dc_nodes, tr_nodes)
            if needs_pull(meta, expected[cell][k]):
                for suffix, rail, _ in PULLS:
                    instance_lines(L, tag + suffix, cell, ports, meta, v, vdd, ramp, (rail.lower(), tri),
                                   dc_nodes, tr_nodes)
    L += [".control", "set wr_singlescale", "set wr_vecnames", "op",
          "wrdata dc.txt " + " ".join(f"v({n})" for n in dc_nodes + tr_nodes),
          f"tran 5p {T_END} 0 10p",
          "wrdata tran.txt " + " ".join(f"v({n})" for n in tr_nodes),
          "echo BENCH_DONE", ".endc", ".end", ""]
    return "\n".join(L)


def level_ok(v, exp, vdd):
    if exp == "1":
        return v >= HI * vdd
    if exp == "0":
        return v <= LO * vdd
    return False


def settle_text(t, y, exp, vdd):
    """Settling of one waveform: the last time point after the edge that is outside the band."""
    last_out = None
    for i in range(len(t)):
        if t[i] >= T_EDGE and not level_ok(y[i], exp, vdd):
            last_out = t[i]
    if last_out is None:
        return "settled at once"
    if last_out >= t[-1]:
        return f"not settled by {T_END * 1e9:g} ns"
    return f"settled {(last_out - T_EDGE) * 1e9:.3f} ns after the ramp start"


def wave(store, node, what):
    """The values ngspice wrote for a node (DC: one value; transient: one per time point); a node it did not
    write fails the run."""
    n = node.lower()
    if n not in store:
        raise bl.BenchError(f"ngspice wrote no {what} {n}")
    return store[n]


def pulled_waves(store, tag, o, what):
    """(rail, level the output must follow, values) of output o on each of the vector's two 10 kOhm instances
    (PULLS: to VPWR, then to VGND)."""
    return [(rail, lvl, wave(store, f"v({tag}{suffix}_{o})", what)) for suffix, rail, lvl in PULLS]


def judge_dc(dc, tag, o, exp, vdd, pulled):
    """(ok, text) of the DC value of output o expected `exp`: on the instance with no resistor for a
    logic level; for 'z' on a tri-state output (pulled), on the two 10 kOhm instances, each following
    its rail."""
    if exp == "z" and pulled:
        got = [(rail, y[0], level_ok(y[0], lvl, vdd)) for rail, lvl, y in pulled_waves(dc, tag, o, "DC value")]
        return all(good for _, _, good in got), \
            "z: " + ", ".join(f"{x:.4f} V through 10 kOhm to {rail}" for rail, x, _ in got)
    x = wave(dc, f"v({tag}_{o})", "DC value")[0]
    return level_ok(x, exp, vdd), f"{x:.4f} V"


def judge_band(tr, t, tag, o, exp, vdd, pulled):
    """(ok, text) of output o from 5 ns after the ramp start to the end of the window, expected `exp`."""
    t0 = T_EDGE + T_SETTLE
    idx = [i for i in range(len(t)) if t[i] >= t0]
    if not idx or t[-1] < T_END * (1 - 1e-6):
        raise bl.BenchError(f"transient ended at {t[-1]} before {T_END}")

    def one(y, lvl):
        band = [y[i] for i in idx]
        return (all(level_ok(x, lvl, vdd) for x in band),
                f"min {min(band):.4f} max {max(band):.4f} V, {settle_text(t, y, lvl, vdd)}")

    if exp == "z" and pulled:
        got = [(rail,) + one(y, lvl) for rail, lvl, y in pulled_waves(tr, tag, o, "transient")]
        return all(good for _, good, _ in got), \
            "z: " + "; ".join(f"through 10 kOhm to {rail} {txt}" for rail, _, txt in got)
    return one(wave(tr, f"v({tag}_{o})", "transient"), exp)


def run_corner(cname, corner, cells, expected):
    folder = bl.RUN / "ksim" / cname
    bl.run_ngspice(folder, build_deck(corner, cells, expected))
    dc = bl.read_wrdata(folder / "dc.txt", min_rows=1)
    tr = bl.read_wrdata(folder / "tran.txt")
    vdd = corner["vdd"]
    t = tr["time"]
    lines, ok_all, nvec, nbad = [], True, 0, 0
    for ci, (cell, (ports, meta, _)) in enumerate(cells.items()):
        ins = meta["inputs"]
        tri = tristate_outputs(meta)
        for k, v in enumerate(vectors(meta)):
            tag = f"c{ci}v{k}"
            pulled_vec = needs_pull(meta, expected[cell][k])
            for o in meta["outputs"]:
                pulled = pulled_vec and o in tri
                pre_e, post_e = expected[cell][k][o]
                nvec += 1
                if v["kind"] == "dc":
                    ok, txt = judge_dc(dc, tag, o, pre_e, vdd, pulled)
                    lines.append(f"{cname} {cell} DC  {sname(ins, v['state'])}: {o}={txt} "
                                 f"expected {pre_e} -> {'ok' if ok else 'MISS'}")
                else:
                    okpre, pre_txt = judge_dc(dc, tag, o, pre_e, vdd, pulled)
                    okpost, post_txt = judge_band(tr, t, tag, o, post_e, vdd, pulled)
                    ok = okpre and okpost
                    lines.append(
                        f"{cname} {cell} TR  {sname(ins, v['state'])} {v['input']} "
                        f"{'rise' if v['state'][v['input']] == 0 else 'fall'}: {o} before {pre_txt} "
                        f"(exp {pre_e}), after 5 ns {post_txt} (exp {post_e}) -> {'ok' if ok else 'MISS'}")
                if not ok:
                    ok_all = False
                    nbad += 1
    return lines, ok_all, nvec, nbad


def body():
    cnames = bl.env_list("CORNERS")
    crs = bl.corners(cnames)
    cells = {c: bl.cell_ports(c) for c in bl.env_list("LOGIC_CELLS")}
    expected = {c: expected_values(c, cells[c][1], bl.RUN / "ksim" / "verilog") for c in cells}
    with ThreadPoolExecutor(max_workers=int(bl.os.environ.get("BENCH_JOBS", "2"))) as ex:
        futs = {cn: ex.submit(run_corner, cn, crs[cn], cells, expected) for cn in cnames}
        res = {cn: f.result() for cn, f in futs.items()}
    lines = ["K-sim: abtgate specification, section 6 (logic 1 >= 0.9 VDD, logic 0 <= 0.1 VDD, settled within 5 ns)",
             f"netlists: build/cells/<cell>/<cell>.pex.spice (Magic extraction with parasitic C); models {bl.MODELS}",
             f"stimulus: ideal ramps, 20-80 % {SLEW_2080 * 1e9:g} ns (section 8.2), load {LOAD * 1e12:g} pF per output "
             "(section 8.2); edge at 1 ns, band checked from 5 ns after the ramp start to 11 ns",
             "expected: committed Verilog models run in iverilog over the same vectors",
             "high-Z ('z' expected on a tri-state output of the JSON's three_state): the vector's instance repeated "
             "with a 10 kOhm resistor from the output to VPWR, then to VGND; each must follow its rail "
             "(>= 0.9 VDD to VPWR, <= 0.1 VDD to VGND) before the edge and from 5 ns after it; logic levels are "
             "judged on the instance with no resistor", ""]
    ok = True
    for cn in cnames:
        l, o, nvec, nbad = res[cn]
        c = crs[cn]
        lines.append(f"corner {cn} ({c['section']}, {c['temp_c']:g} C, {c['vdd']:g} V): {nvec} vectors, {nbad} missed")
        lines += l
        lines.append("")
        ok = ok and o
    return lines, ok


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("K-sim", body))
