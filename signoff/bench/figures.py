#!/usr/bin/env python3
"""Figures (abtgate specification, sections 7.1, 7.2 and 5.3) at tt: S capacitance, S-toggle energy,
area and delays of each mux cell beside sky130_fd_sc_hd__mux2_1, both measured by the same benches on
Magic-extracted layouts. Writes reports/figures.md (short, committed) and build/reports/figures.tsv
(id, ours, kit, ratio, verdict) for the list of unmet figures (section 10).

The kit cell is extracted at run time by Magic from the kit's GDS
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds: gds read, load, extract,
`ext2spice lvs; ext2spice cthresh 0`) into build/run/bench/kit/; its area is the LEF SIZE of the
kit's LEF. Nothing of the kit is written into the repository.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import measure as ms  # noqa: E402
from kscap import measure_caps, select_pins  # noqa: E402

KIT = "sky130_fd_sc_hd__mux2_1"
KIT_GDS = bl.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = bl.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
KIT_ROLE = {"I0": "A0", "I1": "A1", "S": "S"}          # our pin -> the kit cell's pin
KIT_OUT = "X"
SLEW = 0.1e-9        # delays at input transition 0.1 ns (section 8.2), 20-80 %
LOAD = 0.005e-12     # and output load 0.005 pF (section 8.2)
T_GAP = 3e-9         # S rise at T0, S fall at T0 + T_GAP (energy bench)
COMMAND = "make figures"


# ------------------------------------------------------------------ kit cell
def extract_kit():
    folder = bl.RUN / "kit"
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{KIT}.pex.spice"
    if out.exists():
        out.unlink()
    rc = bl.PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                            str(Path(__file__).resolve().parent / "kit_extract.tcl"), str(KIT_GDS), KIT, out.name],
                           cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
    except FileNotFoundError:
        raise bl.BenchError("magic is not on PATH")
    (folder / "extract.log").write_text(p.stdout)
    if p.returncode != 0 or f"KIT_EXTRACT_DONE {KIT}" not in p.stdout or not out.is_file():
        raise bl.BenchError(f"Magic extraction of {KIT} failed: "
                            + " ".join(l for l in p.stdout.splitlines() if "KIT_EXTRACT_ERROR" in l)[:500])
    ports, devs, caps, _ = bl.parse_subckt(out, KIT)
    if not devs or not caps:
        raise bl.BenchError(f"extracted {KIT} has {len(devs)} devices and {len(caps)} capacitors")
    for p_ in list(KIT_ROLE.values()) + [KIT_OUT] + list(bl.SUPPLIES):
        if p_ not in ports:
            raise bl.BenchError(f"extracted {KIT} has no port {p_} (ports {ports})")
    return out, ports, len(devs), len(caps)


def kit_area():
    if not KIT_LEF.is_file():
        raise bl.BenchError(f"missing kit LEF {KIT_LEF}")
    txt = KIT_LEF.read_text()
    m = re.search(r"^MACRO\s+" + re.escape(KIT) + r"\s*$(.*?)^END\s+" + re.escape(KIT), txt, re.M | re.S)
    if not m:
        raise bl.BenchError(f"no MACRO {KIT} in {KIT_LEF}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1))
    if not s:
        raise bl.BenchError(f"MACRO {KIT}: no SIZE")
    return float(s.group(1)), float(s.group(2))


# ------------------------------------------------------------------ energy and delay benches
class EnergyInst:
    """S rises at T0 and falls at T0+T_GAP (100 ps ramps) with the data held at `lvl`; the instance has its
    own VPWR+VPB source, so its current is the cell's alone; S is driven by its own ideal source."""

    def __init__(self, tag, cell, ports, role, lvl):
        self.tag, self.cell, self.ports, self.role, self.lvl = tag, cell, ports, role, lvl

    def lines(self, vdd, t_end):
        sup, s = f"{self.tag}_vdd", f"{self.tag}_s"
        L = [f"V{self.tag}_vdd {sup} 0 {vdd}",
             f"V{self.tag}_s {s} 0 pwl(0 0 {ms.T0:.6g} 0 {ms.T0 + ms.T_RAMP_Q:.6g} {vdd} {ms.T0 + T_GAP:.6g} {vdd} "
             f"{ms.T0 + T_GAP + ms.T_RAMP_Q:.6g} 0 {t_end:.6g} 0)"]
        conn = []
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                conn.append(sup)
            elif p in ("VGND", "VNB"):
                conn.append("vgnd")
            elif p == self.role["S"]:
                conn.append(s)
            elif p in (self.role["I0"], self.role["I1"]):
                conn.append("vpwr" if self.lvl else "vgnd")
            elif p == self.role["Y"]:
                conn.append(f"{self.tag}_y")
            else:
                raise bl.BenchError(f"{self.cell}: port {p} has no role in the energy bench")
        return L + [f"X{self.tag} {' '.join(conn)} {self.cell}"]

    def isup(self):
        return f"i(v{self.tag}_vdd)"


def delay_insts(prefix, cell, ports, role):
    """data -> out: I0 rising and falling with S=0, I1=0; S -> out: S rising and falling with
    (I0,I1) = (0,1) and (1,0)."""
    full = ms.ramp_full(SLEW, 20, 80)
    cases = []
    for r in (True, False):
        cases.append(("data", f"I0 {'rise' if r else 'fall'}, S=0 I1=0", "I0",
                      {role["S"]: 0, role["I1"]: 0, role["I0"]: ("ramp", r, full)}, r))
    for a, b in ((0, 1), (1, 0)):
        for r in (True, False):
            cases.append(("select", f"S {'rise' if r else 'fall'}, I0={a} I1={b}", "S",
                          {role["I0"]: a, role["I1"]: b, role["S"]: ("ramp", r, full)}, r))
    out = []
    for k, (kind, label, pin, drives, r) in enumerate(cases):
        out.append((kind, label, role[pin], r, ms.Inst(f"{prefix}d{k}", cell, ports, drives, loads={role["Y"]: LOAD})))
    return out


def run_tt(corner, ours, kit_path, kit_ports):
    """One ngspice process: energy and delay instances of every mux cell and of the kit cell."""
    vdd = corner["vdd"]
    t_end = ms.T0 + T_GAP + ms.T_RAMP_Q + ms.T_AFTER_Q + 0.2e-9
    cells = dict(ours)
    cells[KIT] = (kit_ports, None, kit_path)
    energy, delays = {}, {}
    for ci, (cell, (ports, meta, path)) in enumerate(cells.items()):
        role = {"I0": "I0", "I1": "I1", "S": "S", "Y": meta["outputs"][0]} if meta else {**KIT_ROLE, "Y": KIT_OUT}
        energy[cell] = (role, [(lvl, EnergyInst(f"c{ci}e{lvl}", cell, ports, role, lvl)) for lvl in (0, 1)])
        delays[cell] = (role, delay_insts(f"c{ci}", cell, ports, role))
    L = [bl.deck_head("figures: energy and delay benches", corner)]
    L += [f".include {p}" for (_, _, p) in cells.values()]
    L += [f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0"]
    vecs = []
    for cell, (role, e) in energy.items():
        for lvl, inst in e:
            L += inst.lines(vdd, t_end)
            vecs.append(inst.isup())
    for cell, (role, d) in delays.items():
        for kind, label, pin, r, inst in d:
            L += inst.lines(vdd, t_end)
            vecs += [inst.vnode(pin), inst.vnode(role["Y"])]
    L += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {t_end:.6g} 0 1p",
          "wrdata tran.txt " + " ".join(vecs), "echo BENCH_DONE", ".endc", ".end", ""]
    folder = bl.RUN / "figures" / corner["corner"]
    bl.run_ngspice(folder, "\n".join(L))
    data = bl.read_wrdata(folder / "tran.txt")
    t = data["time"]
    res = {}
    for cell, (role, e) in energy.items():
        per = {}
        for lvl, inst in e:
            i = data[inst.isup()]
            w1 = (ms.T0, ms.T0 + ms.T_RAMP_Q + ms.T_AFTER_Q)
            w2 = (ms.T0 + T_GAP, ms.T0 + T_GAP + ms.T_RAMP_Q + ms.T_AFTER_Q)
            # energy drawn from the instance's VPWR+VPB source: -VDD * integral of i (ngspice's sign)
            per[lvl] = -vdd * (bl.integrate(t, i, *w1) + bl.integrate(t, i, *w2))
        res.setdefault(cell, {})["energy_states"] = per
        res[cell]["energy"] = bl.largest(per.values())
    for cell, (role, d) in delays.items():
        rows = []
        for kind, label, pin, r, inst in d:
            vin, vout = data[inst.vnode(pin)], data[inst.vnode(role["Y"])]
            # output direction: the settled output after the edge against before it
            out_rising = vout[-1] > vout[0]
            if abs(vout[-1] - vout[0]) < 0.5 * vdd:
                raise bl.BenchError(f"{cell} {label}: the output did not switch")
            dly, tr = ms.arc_measure(t, vin, vout, vdd, r, out_rising, ms.THR_5050_2080)
            rows.append((kind, label, out_rising, dly, tr))
        res[cell]["delays"] = rows
    return res


def body():
    # a stale table must not outlive a run that fails (signoff/unmet.py reads it)
    stale = bl.REPORTS / "figures.tsv"
    if stale.exists():
        stale.unlink()
    cn = "tt"
    corner = bl.corners([cn])[cn]
    ours = {}
    for c in bl.env_list("LOGIC_CELLS"):
        ports, meta, _ = bl.cell_ports(c)
        if select_pins(meta) == ["S"] and {"I0", "I1"} <= set(meta["inputs"]) and len(meta["outputs"]) == 1:
            ours[c] = (ports, meta, bl.pex_path(c))
    if not ours:
        raise bl.BenchError("no 2-input mux cell (inputs I0, I1, S) among LOGIC_CELLS")
    kit_path, kit_ports, kdev, kcap = extract_kit()
    kw, kh = kit_area()
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_JOBS", "2"))) as ex:
        fcaps = ex.submit(measure_caps, "figures_scap", corner,
                          {**{c: (p, m["inputs"], pp) for c, (p, m, pp) in ours.items()},
                           KIT: (kit_ports, list(KIT_ROLE.values()), kit_path)},
                          {**{c: ["S"] for c in ours}, KIT: ["S"]})
        fsim = ex.submit(run_tt, corner, ours, kit_path, kit_ports)
        caps, sim = fcaps.result(), fsim.result()
    rid = bl.run_id(COMMAND)
    kcap_s = caps[(KIT, "S")]["capacitance"]
    ke = sim[KIT]["energy"]
    md = ["# Figures: abtgate mux cells beside sky130_fd_sc_hd__mux2_1 (tt)", "",
          f"Written by signoff/bench/figures.py; run: {rid}. Corner tt: models "
          f"`sky130.lib.spice` section tt, {corner['temp_c']:g} C, VDD {corner['vdd']:g} V. Both cells are "
          "Magic-extracted layouts with parasitic C (ours: build/cells/<cell>/<cell>.pex.spice; the kit cell: "
          "extracted at run time from the kit's GDS with `ext2spice lvs; ext2spice cthresh 0`, "
          f"{kdev} devices, {kcap} capacitors), measured by the same benches in one ngspice run each.", "",
          "Benches: S capacitance, the K-scap charge bench (S ramps 0->VDD and VDD->0 in 100 ps, data held at "
          "00/01/10/11, Q integrated to 2 ns after the ramp, C = |Q|/VDD, largest over states and edges). "
          "S-toggle energy (section 7.2): S rises then falls (100 ps ramps, 3 ns apart) with data held both 0 "
          "and both 1, energy from the cell's VPWR+VPB source over each edge (ramp start to 2 ns after), the "
          "larger state reported; the S source's own energy is not counted. Delays: 50 %-50 %, input ramp "
          f"20-80 % {SLEW * 1e9:g} ns, load {LOAD * 1e12:g} pF (the block's figures, section 8.2); the kit "
          "cell's pins A0, A1, S, X stand for I0, I1, S and our output (ours inverts, the kit's does not).", "",
          "| figure | cell | ours | sky130_fd_sc_hd__mux2_1 | ours/kit | verdict |", "|---|---|---|---|---|---|"]
    # one row per figure (signoff/unmet.py keys on the id): the cell with the largest ratio; met only
    # when every mux cell meets it; the sixth column names that cell
    tsv = ["id\tours\tkit\tratio\tverdict\tcell"]
    worst = {}
    for c, (ports, meta, _) in ours.items():
        cs = caps[(c, "S")]["capacitance"]
        e = sim[c]["energy"]
        g1 = "met" if cs <= kcap_s else "unmet"
        g2 = "met" if e <= ke else "unmet"
        area = float(meta["width"]) * float(meta["height"])
        md.append(f"| G-scap (7.1): S capacitance | {c} | {cs * 1e15:.3f} fF | {kcap_s * 1e15:.3f} fF | "
                  f"{cs / kcap_s:.3f} | {g1} (goal: ours <= kit) |")
        md.append(f"| G-sE (7.2): S-toggle energy | {c} | {e * 1e15:.3f} fJ | {ke * 1e15:.3f} fJ | "
                  f"{e / ke:.3f} | {g2} (goal: ours <= kit) |")
        md.append(f"| area (JSON width x height; kit LEF SIZE) | {c} | {area:.4f} um2 ({float(meta['width']):g} x "
                  f"{float(meta['height']):g}) | {kw * kh:.4f} um2 ({kw:g} x {kh:g}) | {area / (kw * kh):.3f} | reported |")
        for kind, name in (("data", "I0->out (A0->X)"), ("select", "S->out")):
            o = [r for r in sim[c]["delays"] if r[0] == kind]
            k = [r for r in sim[KIT]["delays"] if r[0] == kind]
            om, km = max(r[3] for r in o), max(r[3] for r in k)
            md.append(f"| delay {name}, largest of {len(o)} edges | {c} | {om * 1e12:.1f} ps | {km * 1e12:.1f} ps | "
                      f"{om / km:.3f} | reported |")
        md.append(f"| S-toggle energy per data state (both 0 / both 1) | {c} | "
                  f"{sim[c]['energy_states'][0] * 1e15:.3f} / {sim[c]['energy_states'][1] * 1e15:.3f} fJ | "
                  f"{sim[KIT]['energy_states'][0] * 1e15:.3f} / {sim[KIT]['energy_states'][1] * 1e15:.3f} fJ | | reported |")
        md.append(f"| S rise / fall capacitance | {c} | {caps[(c, 'S')]['rise_capacitance'] * 1e15:.3f} / "
                  f"{caps[(c, 'S')]['fall_capacitance'] * 1e15:.3f} fF | {caps[(KIT, 'S')]['rise_capacitance'] * 1e15:.3f} / "
                  f"{caps[(KIT, 'S')]['fall_capacitance'] * 1e15:.3f} fF | | reported |")
        for fid, o, k in (("G-scap", cs, kcap_s), ("G-sE", e, ke)):
            if fid not in worst or o / k > worst[fid][0] / worst[fid][1]:
                worst[fid] = (o, k, c)
    for fid, (o, k, c) in worst.items():
        tsv.append(f"{fid}\t{o * 1e15:.4f}\t{k * 1e15:.4f}\t{o / k:.4f}\t{'met' if o <= k else 'unmet'}\t{c}")
    md += ["", "Delay edges (ours | kit):", ""]
    for c in ours:
        for (kind, label, orise, d, tr), (_, _, korise, kd, ktr) in zip(sim[c]["delays"], sim[KIT]["delays"]):
            md.append(f"- {c} {label}: out {'rise' if orise else 'fall'} {d * 1e12:.1f} ps, slew {tr * 1e12:.1f} ps | "
                      f"kit out {'rise' if korise else 'fall'} {kd * 1e12:.1f} ps, slew {ktr * 1e12:.1f} ps")
    md += ["", "build/reports/figures.tsv: one row per figure (id, ours, kit, ratio, verdict, cell), the mux cell with "
           "the largest ratio; fF for G-scap, fJ for G-sE; ratio = ours/kit; verdict met when ours <= kit.", ""]
    out_md = bl.TOP / "reports" / "figures.md"
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(md))
    bl.REPORTS.mkdir(parents=True, exist_ok=True)
    (bl.REPORTS / "figures.tsv").write_text("\n".join(tsv) + "\n")
    return md + ["wrote reports/figures.md and build/reports/figures.tsv"], True


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("figures", body))
