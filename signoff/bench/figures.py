#!/usr/bin/env python3
"""Figures (abtgate specification, sections 5.3, 7.1 and 7.2) at tt: S capacitance, S-toggle energy,
area and delays of each mux cell beside the kit cells, all measured by the same benches on
Magic-extracted layouts. Writes reports/figures.md (short, committed) and build/reports/figures.tsv
(one row per figure and mux cell: id, ours, kit, ratio, verdict, cell) for the list of unmet figures
(section 10).

The mux cells are the cells of LOGIC_CELLS with inputs I0, I1, S and one output, whatever its name;
the JSON's function says whether the output is X = S ? I1 : I0 or its inverse. Each is set beside:
  - the kit cell of the same function (section 5.3): sky130_fd_sc_hd__mux2_1 (A0, A1, S -> X) for a
    non-inverting cell, sky130_fd_sc_hd__mux2i_1 (A0, A1, S -> Y) for an inverting one;
  - sky130_fd_sc_hd__mux2_1 as well, since G-scap (7.1) and G-sE (7.2) are judged against it for every
    multiplexer cell. figures.tsv holds those two verdicts: met when ours <= the kit's.

Each kit cell is extracted at run time by Magic from the kit's GDS
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds: gds read, load, extract,
`ext2spice lvs; ext2spice cthresh 0`) into build/run/bench/kit/<cell>/; its area is the LEF SIZE of
the kit's LEF. Nothing of the kit is written into the repository. A kit cell that is not in the GDS,
a port that is missing, or an output that moves against the cell's function fails the run.

Figures per cell: S capacitance (the K-scap charge bench, largest over data states and edges);
S-toggle energy (section 7.2, the larger of data both 0 and both 1); area; data->out delay (I0 and
I1 edges) and S->out delay, each the largest over its edges at 0.1 ns input slew (20-80 %) and
0.005 pF (section 8.2); and the per-edge delay list, each edge of ours beside the same input edge of
the kit cells.

Tri-state inverters (section 5.3: the kit cell of the same function is sky130_fd_sc_hd__einvp_1): each
cell of LOGIC_CELLS with inputs A and TE and one output whose JSON function is !A and whose three_state
is !TE (Z = TE ? !A : high-Z) is set beside sky130_fd_sc_hd__einvp_1, extracted from the kit's GDS in the
same way. Figures, at tt, by the same benches on both:
  - TE capacitance: the K-scap charge bench on TE (100 ps ramps, A held at 0 and at 1, C = |Q|/VDD),
    the largest over the A states and the two edges;
  - TE-toggle energy: with A held, TE falls at T0 and rises at T0 + T_GAP (100 ps ramps), the output
    unloaded, so the output is driven to the same level before and after (held by its own capacitance
    while disabled); energy from the instance's own VPWR+VPB source over both edge windows (ramp start
    to 2 ns after its end), the TE source excluded; the larger of A = 0 and A = 1;
  - A->Z delay with TE = 1 (A rise and A fall) and TE->Z enable delay (Z held at !A by its load while
    TE is low, A changed, then TE rises: Z rises and Z falls), 50 %-50 % at 0.1 ns input slew (20-80 %)
    and 0.005 pF; each the largest over its two edges;
  - area (our JSON width x height; the kit's LEF SIZE).
None of these is a gate. The TE capacitance beside the kit's goes into build/reports/figures-reported.tsv
(id R-einvp-te-cap; columns as figures.tsv: id, ours, kit, ratio, verdict, cell; verdict met when ours <=
kit), not into figures.tsv: signoff/unmet.py reads figures.tsv and accepts G-scap and G-sE rows only.

Design target of the abtgate__mux2i_1 redraw. A project decision, reported in figures.md and never
judged as a gate: it changes no verdict and no exit status. Ratios are ours / sky130_fd_sc_hd__mux2_1's,
measured as above at tt.

| term | limit |
|---|---|
| S capacitance | at most 0.80 of sky130_fd_sc_hd__mux2_1's |
| S-toggle energy | at most 0.90 of sky130_fd_sc_hd__mux2_1's |
| data->Y and S->Y delay (0.1 ns, 0.005 pF) | below sky130_fd_sc_hd__mux2_1's |
| width | at most 8 sites |
"""
import itertools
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

KIT_GDS = bl.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = bl.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
# the kit cells: our role -> the kit cell's pin, and whether the output is the inverse of S ? I1 : I0
KITS = {
    "sky130_fd_sc_hd__mux2_1": {"role": {"I0": "A0", "I1": "A1", "S": "S", "out": "X"}, "inverts": False},
    "sky130_fd_sc_hd__mux2i_1": {"role": {"I0": "A0", "I1": "A1", "S": "S", "out": "Y"}, "inverts": True},
    "sky130_fd_sc_hd__einvp_1": {"role": {"A": "A", "TE": "TE", "out": "Z"}, "inverts": True},
}
EINVP_KIT = "sky130_fd_sc_hd__einvp_1"   # section 5.3: the kit cell of einvp_1's function
TRI_ID = "R-einvp-te-cap"                 # the TE capacitance row of figures-reported.tsv
TRI_TSV = "figures-reported.tsv"
REF_KIT = "sky130_fd_sc_hd__mux2_1"      # G-scap and G-sE of every multiplexer cell (sections 7.1, 7.2)
SAME_FUNCTION = {False: "sky130_fd_sc_hd__mux2_1", True: "sky130_fd_sc_hd__mux2i_1"}   # section 5.3
GOALS = (("G-scap", "scap", "7.1"), ("G-sE", "energy", "7.2"))
SLEW = 0.1e-9        # delays at input transition 0.1 ns (section 8.2), 20-80 %
LOAD = 0.005e-12     # and output load 0.005 pF (section 8.2)
T_GAP = 3e-9         # S rise at T0, S fall at T0 + T_GAP (energy bench)
SITE_W = 0.48        # section 2.1
COMMAND = "make figures"

# design target of the abtgate__mux2i_1 redraw (the docstring's table): (key, term, limit, strict)
TARGET_CELL = "abtgate__mux2i_1"
TARGET = (("scap", "S capacitance", 0.80, False),
          ("energy", "S-toggle energy", 0.90, False),
          ("data", "data->Y delay", 1.0, True),
          ("select", "S->Y delay", 1.0, True))
TARGET_SITES = 8


# ------------------------------------------------------------------ verdicts and "largest"
def verdict(ours, kit):
    """G-scap, G-sE (sections 7.1, 7.2): met when ours is at or below the kit's."""
    return "met" if ours <= kit else "unmet"


def reached(value, limit, strict):
    """A design-target term: value below the limit (strict) or at most the limit."""
    return value < limit if strict else value <= limit


def target_rows(ours, ref, sites):
    """[(term, value text, limit text, reached)] of the design target; ours/ref: figure dicts with the
    keys scap, energy, data, select; sites: our cell's width in sites."""
    rows = []
    units = {"scap": (1e15, "fF", 3), "energy": (1e15, "fJ", 3), "data": (1e12, "ps", 1), "select": (1e12, "ps", 1)}
    for key, term, limit, strict in TARGET:
        r = ours[key] / ref[key]
        k, u, n = units[key]
        rows.append((f"{term} / {REF_KIT}'s", f"{r:.3f} ({ours[key] * k:.{n}f} {u} against {ref[key] * k:.{n}f} {u})",
                     f"{'below' if strict else 'at most'} {limit:.2f}", reached(r, limit, strict)))
    rows.append(("width", f"{sites} sites", f"at most {TARGET_SITES} sites", reached(sites, TARGET_SITES, False)))
    return rows


def energy_figure(per_state):
    """S-toggle energy (section 7.2): the larger of data both 0 and both 1."""
    if set(per_state) != {0, 1}:
        raise bl.BenchError(f"S-toggle energy needs data states 0 and 1, got {sorted(per_state)}")
    return bl.largest(per_state.values())


def largest_delay(edges, kind):
    """The largest delay over the edges of one kind ('data' or 'select')."""
    return bl.largest(e["delay"] for e in edges if e["kind"] == kind)


# ------------------------------------------------------------------ cells and their sense
def mux_value(state):
    return state["I1"] if state["S"] else state["I0"]


def mux_sense(meta):
    """(output, inverts) of a 2-input mux cell from its JSON: inputs I0, I1, S, one output whose
    function is S ? I1 : I0 (inverts False) or its inverse (inverts True); None when the cell is not one."""
    if set(meta["inputs"]) != {"I0", "I1", "S"} or len(meta["outputs"]) != 1 or select_pins(meta) != ["S"]:
        return None
    out = meta["outputs"][0]
    fn = meta.get("function", {})
    if not isinstance(fn, dict) or out not in fn:
        raise bl.BenchError(f"{meta['name']}: the JSON has no function of {out}")
    vals = []
    for bits in itertools.product((0, 1), repeat=3):
        st = dict(zip(("I0", "I1", "S"), bits))
        vals.append((bl.bool_eval(fn[out], st), mux_value(st)))
    if all(f == m for f, m in vals):
        return out, False
    if all(f != m for f, m in vals):
        return out, True
    raise bl.BenchError(f"{meta['name']}: {out} = {fn[out]} is neither S ? I1 : I0 nor its inverse")


def kits_for(inverts):
    """The kit cells set beside a mux cell: the one of the same function, then sky130_fd_sc_hd__mux2_1
    (the reference of G-scap and G-sE) when that is another."""
    same = SAME_FUNCTION[inverts]
    return [same] + ([REF_KIT] if same != REF_KIT else [])


def expected_out(inverts, state):
    v = mux_value(state)
    return 1 - v if inverts else v


def our_mux_cells():
    """{cell: bench entry} of the 2-input mux cells among LOGIC_CELLS, in that order."""
    out = {}
    for c in bl.env_list("LOGIC_CELLS"):
        meta = bl.cell_json(c)
        sense = mux_sense(meta)
        if sense is None:
            continue
        ports, meta, _ = bl.cell_ports(c)
        o, inv = sense
        sites = meta.get("sites")
        if not isinstance(sites, int) or abs(float(meta["width"]) - sites * SITE_W) > 1e-6:
            raise bl.BenchError(f"{c}: JSON sites {sites!r} do not make its width {meta['width']}")
        out[c] = {"ports": ports, "path": bl.pex_path(c), "role": {"I0": "I0", "I1": "I1", "S": "S", "out": o},
                  "inverts": inv, "area": float(meta["width"]) * float(meta["height"]), "sites": sites,
                  "size": (float(meta["width"]), float(meta["height"]))}
    return out


# ------------------------------------------------------------------ kit cells
def extract_kit(cell, run=None):
    """Magic-extract one kit cell from the kit's GDS with parasitic C into <run>/kit/<cell>/; returns
    its bench entry. A cell that is not in the GDS, or a netlist without the expected ports, raises."""
    if cell not in KITS:
        raise bl.BenchError(f"{cell} is not a kit cell of the figures (KITS)")
    if not re.fullmatch(r"[A-Za-z0-9_]+", cell):
        raise bl.BenchError(f"unusable kit cell name {cell!r}")
    folder = Path(run or bl.RUN) / "kit" / cell
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{cell}.pex.spice"
    if out.exists():
        out.unlink()
    if not KIT_GDS.is_file():
        raise bl.BenchError(f"missing kit GDS {KIT_GDS}")
    rc = bl.PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                            str(Path(__file__).resolve().parent / "kit_extract.tcl"), str(KIT_GDS), cell, out.name],
                           cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
    except FileNotFoundError:
        raise bl.BenchError("magic is not on PATH")
    (folder / "extract.log").write_text(p.stdout)
    if p.returncode != 0 or f"KIT_EXTRACT_DONE {cell}" not in p.stdout or not out.is_file():
        raise bl.BenchError(f"Magic extraction of {cell} failed: "
                            + (" ".join(l for l in p.stdout.splitlines() if "KIT_EXTRACT_ERROR" in l)[:500]
                               or f"exit {p.returncode}, no KIT_EXTRACT_DONE"))
    ports, devs, caps, _ = bl.parse_subckt(out, cell)
    if not devs or not caps:
        raise bl.BenchError(f"extracted {cell} has {len(devs)} devices and {len(caps)} capacitors")
    role = KITS[cell]["role"]
    want = set(role.values()) | set(bl.SUPPLIES)
    if set(ports) != want or len(ports) != len(want):
        raise bl.BenchError(f"extracted {cell} has ports {ports}, expected {sorted(want)}")
    w, h = kit_size(cell)
    return {"ports": ports, "path": out, "role": dict(role), "inverts": KITS[cell]["inverts"], "area": w * h,
            "size": (w, h), "devices": len(devs), "caps": len(caps)}


def extract_kits(cells, run=None):
    """Extract every kit cell (at most BENCH_JOBS Magic runs at once); any failure fails the whole."""
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_JOBS", "2"))) as ex:
        fut = {c: ex.submit(extract_kit, c, run) for c in cells}
        errors, out = [], {}
        for c, f in fut.items():
            try:
                out[c] = f.result()
            except bl.BenchError as e:
                errors.append(str(e))
    if errors:
        raise bl.BenchError("; ".join(errors))
    return out


def kit_size(cell):
    if not KIT_LEF.is_file():
        raise bl.BenchError(f"missing kit LEF {KIT_LEF}")
    txt = KIT_LEF.read_text()
    m = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), txt, re.M | re.S)
    if not m:
        raise bl.BenchError(f"no MACRO {cell} in {KIT_LEF}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1))
    if not s:
        raise bl.BenchError(f"MACRO {cell}: no SIZE")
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
            elif p == self.role["out"]:
                conn.append(f"{self.tag}_out")
            else:
                raise bl.BenchError(f"{self.cell}: port {p} has no role in the energy bench")
        return L + [f"X{self.tag} {' '.join(conn)} {self.cell}"]

    def isup(self):
        return f"i(v{self.tag}_vdd)"


def delay_cases():
    """(kind, label, pin, state before, rising) of the delay bench: I0 edges with S=0 I1=0 and I1 edges
    with S=1 I0=0 (data -> out); S edges with (I0, I1) = (0, 1) and (1, 0) (S -> out)."""
    cases = []
    for pin, st in (("I0", {"S": 0, "I1": 0}), ("I1", {"S": 1, "I0": 0})):
        for r in (True, False):
            other = " ".join(f"{k}={v}" for k, v in st.items())
            cases.append(("data", f"{pin} {'rise' if r else 'fall'}, {other}", pin, {**st, pin: 0 if r else 1}, r))
    for a, b in ((0, 1), (1, 0)):
        for r in (True, False):
            cases.append(("select", f"S {'rise' if r else 'fall'}, I0={a} I1={b}", "S",
                          {"I0": a, "I1": b, "S": 0 if r else 1}, r))
    return cases


def delay_insts(prefix, cell, ports, role):
    full = ms.ramp_full(SLEW, 20, 80)
    out = []
    for k, (kind, label, pin, before, r) in enumerate(delay_cases()):
        drives = {role[p]: v for p, v in before.items() if p != pin}
        drives[role[pin]] = ("ramp", r, full)
        after = {**before, pin: 1 if r else 0}
        out.append((kind, label, pin, before, after, r,
                    ms.Inst(f"{prefix}d{k}", cell, ports, drives, loads={role["out"]: LOAD})))
    return out


def simulate(L, vecs, t_end, folder):
    """Close the deck L (a transient to t_end, every vector of vecs written), run ngspice in folder and read
    the vectors back; a vector that ngspice did not write fails the run. Shared by the mux and the tri-state
    benches."""
    L = L + [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {t_end:.6g} 0 1p",
             "wrdata tran.txt " + " ".join(vecs), "echo BENCH_DONE", ".endc", ".end", ""]
    bl.run_ngspice(folder, "\n".join(L))
    data = bl.read_wrdata(folder / "tran.txt")
    for v in vecs:
        if v.lower() not in data:
            raise bl.BenchError(f"ngspice wrote no vector {v} in {folder}")
    return data


def toggle_energy(data, inst, vdd):
    """The energy drawn from an instance's own VPWR+VPB source over the two edge windows of a toggle bench
    (the input falls or rises at T0 and back at T0 + T_GAP; each window from the ramp's start to 2 ns after
    its end): -VDD times the integral of the source current (ngspice's sign)."""
    t, i = data["time"], data[inst.isup().lower()]
    e = 0.0
    for start in (ms.T0, ms.T0 + T_GAP):
        e += bl.integrate(t, i, start, start + ms.T_RAMP_Q + ms.T_AFTER_Q)
    return -vdd * e


def run_tt(corner, cells, tag="figures"):
    """One ngspice process: energy and delay instances of the cells given (ours or the kit's).
    cells: {cell: bench entry (ports, path, role, inverts)}."""
    vdd = corner["vdd"]
    t_end = ms.T0 + T_GAP + ms.T_RAMP_Q + ms.T_AFTER_Q + 0.2e-9
    energy, delays = {}, {}
    for ci, (cell, e) in enumerate(cells.items()):
        energy[cell] = [(lvl, EnergyInst(f"c{ci}e{lvl}", cell, e["ports"], e["role"], lvl)) for lvl in (0, 1)]
        delays[cell] = delay_insts(f"c{ci}", cell, e["ports"], e["role"])
    L = [bl.deck_head("figures: energy and delay benches", corner)]
    L += [f".include {e['path']}" for e in cells.values()]
    L += [f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0"]
    vecs = []
    for cell in cells:
        for lvl, inst in energy[cell]:
            L += inst.lines(vdd, t_end)
            vecs.append(inst.isup())
        role = cells[cell]["role"]
        for kind, label, pin, before, after, r, inst in delays[cell]:
            L += inst.lines(vdd, t_end)
            vecs += [inst.vnode(role[pin]), inst.vnode(role["out"])]
    data = simulate(L, vecs, t_end, bl.RUN / tag / corner["corner"])
    t = data["time"]
    res = {}
    for cell, e in cells.items():
        per = {lvl: toggle_energy(data, inst, vdd) for lvl, inst in energy[cell]}
        edges = []
        for kind, label, pin, before, after, r, inst in delays[cell]:
            vin, vout = data[inst.vnode(e["role"][pin])], data[inst.vnode(e["role"]["out"])]
            want_before, want_after = expected_out(e["inverts"], before), expected_out(e["inverts"], after)
            if want_before == want_after:
                raise bl.BenchError(f"{cell} {label}: this edge does not switch the output")
            out_rising = want_after == 1
            # the sense must be the cell's: settled output before and after the edge at the expected rails
            if abs(vout[0] - want_before * vdd) > 0.1 * vdd or abs(vout[-1] - want_after * vdd) > 0.1 * vdd:
                raise bl.BenchError(f"{cell} {label}: output {vout[0]:.3f} V -> {vout[-1]:.3f} V, expected "
                                    f"{want_before * vdd:g} V -> {want_after * vdd:g} V "
                                    f"({'inverting' if e['inverts'] else 'non-inverting'})")
            dly, tr = ms.arc_measure(t, vin, vout, vdd, r, out_rising, ms.THR_5050_2080)
            edges.append({"kind": kind, "label": label, "out_rising": out_rising, "delay": dly, "slew": tr})
        res[cell] = {"energy_states": per, "energy": energy_figure(per), "edges": edges,
                     "data": largest_delay(edges, "data"), "select": largest_delay(edges, "select")}
    return res


# ------------------------------------------------------------------ tri-state inverters (einvp)
def einvp_sense(meta):
    """The output of a cell that is Z = TE ? !A : high-Z (inputs A, TE; one output; JSON function !A and
    three_state !TE, checked over every state); None when the cell is not one."""
    if set(meta["inputs"]) != {"A", "TE"} or len(meta["outputs"]) != 1:
        return None
    out = meta["outputs"][0]
    tri = bl.tristate_outputs(meta)
    if out not in tri:
        return None
    fn = meta.get("function", {})
    if not isinstance(fn, dict) or out not in fn:
        raise bl.BenchError(f"{meta['name']}: the JSON has no function of {out}")
    for a in (0, 1):
        for te in (0, 1):
            st = {"A": a, "TE": te}
            if bl.bool_eval(tri[out], st) != 1 - te:
                return None
            if te and bl.bool_eval(fn[out], st) != 1 - a:
                return None
    return out


def our_einvp_cells():
    """{cell: bench entry} of the tri-state inverters among LOGIC_CELLS, in that order."""
    out = {}
    for c in bl.env_list("LOGIC_CELLS"):
        meta = bl.cell_json(c)
        o = einvp_sense(meta)
        if o is None:
            continue
        ports, meta, _ = bl.cell_ports(c)
        sites = meta.get("sites")
        if not isinstance(sites, int) or abs(float(meta["width"]) - sites * SITE_W) > 1e-6:
            raise bl.BenchError(f"{c}: JSON sites {sites!r} do not make its width {meta['width']}")
        out[c] = {"ports": ports, "path": bl.pex_path(c), "role": {"A": "A", "TE": "TE", "out": o},
                  "inverts": True, "area": float(meta["width"]) * float(meta["height"]), "sites": sites,
                  "size": (float(meta["width"]), float(meta["height"]))}
    return out


class PwlInst(ms.Inst):
    """measure.Inst whose inputs may also follow piecewise-linear waveforms given as [(time, level 0/1)]:
    each such input is a node of its own, driven by a PWL source (held at its first level from 0 and at its
    last to t_end); every other port is measure.Inst's (constant drives, loads, supplies, own VPWR+VPB
    source when own_supply)."""

    def __init__(self, tag, cell, ports, drives, loads, own_supply=False):
        self.pwl = {p: d for p, d in drives.items() if isinstance(d, list)}
        held = {p: d for p, d in drives.items() if not isinstance(d, list)}
        # a PWL input is, to measure.Inst, an unloaded node of its own (f"{tag}_{port}")
        super().__init__(tag, cell, ports, held, loads={**(loads or {}), **{p: 0.0 for p in self.pwl}},
                         own_supply=own_supply)

    def lines(self, vdd, t_end):
        L = super().lines(vdd, t_end)
        src = []
        for p, d in self.pwl.items():
            pts = [(0.0, d[0][1])] + d + [(t_end, d[-1][1])]
            src.append(f"V{self.tag}_{p} {f'{self.tag}_{p}'.lower()} 0 pwl("
                       + " ".join(f"{a:.6g} {b * vdd:.6g}" for a, b in pts) + ")")
        return L[:-1] + src + L[-1:]


def edge(t0, v0, v1, t_ramp):
    return [(t0, v0), (t0 + t_ramp, v1)]


T_EN = (ms.T0, ms.T0 + 1e-9, ms.T0 + 2e-9)   # enable bench: TE falls, A changes, TE rises


def einvp_cases():
    """(kind, label, before A, A rising or None, TE edge) of the delay bench: A edges with TE = 1
    (A -> Z), and TE rising after A changed while TE was low (TE -> Z, enable)."""
    return [("data", "A rise, TE=1", 0, True), ("data", "A fall, TE=1", 1, False),
            ("enable", "TE rise, A 1->0 while TE=0 (Z rises)", 1, False),
            ("enable", "TE rise, A 0->1 while TE=0 (Z falls)", 0, True)]


def run_tt_einvp(corner, cells, tag="figures_einvp"):
    """One ngspice process: TE-toggle energy and delay instances of the tri-state inverters (ours and the
    kit's). cells: {cell: bench entry}."""
    vdd = corner["vdd"]
    full = ms.ramp_full(SLEW, 20, 80)
    t_end = max(ms.T0 + T_GAP + ms.T_RAMP_Q + ms.T_AFTER_Q + 0.2e-9, T_EN[2] + full + 2e-9)
    L = [bl.deck_head("figures: tri-state inverter energy and delay benches", corner)]
    L += [f".include {e['path']}" for e in cells.values()]
    L += [f"VPWR vpwr 0 {vdd}", "VGND vgnd 0 0"]
    plan, vecs = {}, []
    for ci, (cell, e) in enumerate(cells.items()):
        r = e["role"]
        en = []
        for a in (0, 1):
            te = edge(ms.T0, 1, 0, ms.T_RAMP_Q) + edge(ms.T0 + T_GAP, 0, 1, ms.T_RAMP_Q)
            inst = PwlInst(f"c{ci}e{a}", cell, e["ports"], {r["A"]: a, r["TE"]: te}, {r["out"]: 0.0}, own_supply=True)
            L += inst.lines(vdd, t_end)
            vecs.append(inst.isup())
            en.append((a, inst))
        dl = []
        for k, (kind, label, a0, a_rise) in enumerate(einvp_cases()):
            if kind == "data":
                drives = {r["TE"]: 1, r["A"]: edge(ms.T0, a0, 1 - a0, full)}
                t_from, pin = 0.0, r["A"]
            else:
                drives = {r["TE"]: edge(T_EN[0], 1, 0, full) + edge(T_EN[2], 0, 1, full),
                          r["A"]: edge(T_EN[1], a0, 1 - a0, full)}
                t_from, pin = T_EN[2], r["TE"]
            inst = PwlInst(f"c{ci}d{k}", cell, e["ports"], drives, {r["out"]: LOAD})
            L += inst.lines(vdd, t_end)
            vecs += [inst.vnode(pin), inst.vnode(r["out"])]
            dl.append((kind, label, a0, pin, t_from, inst))
        plan[cell] = (en, dl)
    vecs = list(dict.fromkeys(vecs))
    data = simulate(L, vecs, t_end, bl.RUN / tag / corner["corner"])
    t = data["time"]
    res = {}
    for cell, e in cells.items():
        en, dl = plan[cell]
        per = {a: toggle_energy(data, inst, vdd) for a, inst in en}
        edges = []
        for kind, label, a0, pin, t_from, inst in dl:
            vin, vout = data[inst.vnode(pin)], data[inst.vnode(e["role"]["out"])]
            want_before, want_after = 1 - a0, a0       # Z = !A before (driven, or held) and after
            out_rising = want_after == 1
            k0 = max(i for i in range(len(t)) if t[i] <= (t_from if kind == "enable" else ms.T0))
            if abs(vout[k0] - want_before * vdd) > 0.1 * vdd or abs(vout[-1] - want_after * vdd) > 0.1 * vdd:
                raise bl.BenchError(f"{cell} {label}: output {vout[k0]:.3f} V -> {vout[-1]:.3f} V, expected "
                                    f"{want_before * vdd:g} V -> {want_after * vdd:g} V")
            in_rising = True if kind == "enable" else (a0 == 0)
            dly, tr = ms.arc_measure(t, vin, vout, vdd, in_rising, out_rising, ms.THR_5050_2080, t_from=t_from)
            edges.append({"kind": kind, "label": label, "out_rising": out_rising, "delay": dly, "slew": tr})
        res[cell] = {"energy_states": per, "energy": energy_figure(per), "edges": edges,
                     "data": largest_delay(edges, "data"), "enable": largest_delay(edges, "enable")}
    return res


def einvp_table(c, o, k, kit):
    """The table of one tri-state inverter beside the kit's einvp_1 (every figure reported)."""
    ne = {kind: sum(1 for e in o["edges"] if e["kind"] == kind) for kind in ("data", "enable")}
    return [f"| figure | {c} | {kit} | ratio | verdict |", "|---|---|---|---|---|",
            f"| TE capacitance (rise / fall) | {o['tecap'] * 1e15:.3f} fF ({o['tecap_rise'] * 1e15:.3f} / "
            f"{o['tecap_fall'] * 1e15:.3f}) | {k['tecap'] * 1e15:.3f} fF ({k['tecap_rise'] * 1e15:.3f} / "
            f"{k['tecap_fall'] * 1e15:.3f}) | {o['tecap'] / k['tecap']:.3f} | reported ({TRI_ID}: "
            f"{verdict(o['tecap'], k['tecap'])}) |",
            f"| TE-toggle energy (A=0 / A=1) | {o['energy'] * 1e15:.3f} fJ ({o['energy_states'][0] * 1e15:.3f} / "
            f"{o['energy_states'][1] * 1e15:.3f}) | {k['energy'] * 1e15:.3f} fJ ({k['energy_states'][0] * 1e15:.3f} / "
            f"{k['energy_states'][1] * 1e15:.3f}) | {o['energy'] / k['energy']:.3f} | reported |",
            f"| area (width x height) | {o['area']:.3f} um2 ({o['size'][0]:g} x {o['size'][1]:g}, {o['sites']} sites) | "
            f"{k['area']:.3f} um2 ({k['size'][0]:g} x {k['size'][1]:g}) | {o['area'] / k['area']:.3f} | reported |",
            f"| delay A->Z (TE=1), largest of {ne['data']} edges | {o['data'] * 1e12:.1f} ps | {k['data'] * 1e12:.1f} ps | "
            f"{o['data'] / k['data']:.3f} | reported |",
            f"| delay TE->Z (enable), largest of {ne['enable']} edges | {o['enable'] * 1e12:.1f} ps | "
            f"{k['enable'] * 1e12:.1f} ps | {o['enable'] / k['enable']:.3f} | reported |"]


# ------------------------------------------------------------------ report
def tsv_row(fid, cell, ours, kit):
    """One row of figures.tsv: id, ours, kit (fF or fJ), ratio, verdict, cell."""
    return f"{fid}\t{ours * 1e15:.4f}\t{kit * 1e15:.4f}\t{ours / kit:.4f}\t{verdict(ours, kit)}\t{cell}"


def pair_table(c, o, k, kit):
    """The table of one cell beside one kit cell."""
    ref = kit == REF_KIT
    goal = {"scap": "G-scap (7.1): ", "energy": "G-sE (7.2): "} if ref else {"scap": "", "energy": ""}

    def judged(key, ov, kv):
        if ref:
            return "met" if verdict(ov, kv) == "met" else "not met"
        return "reported"

    ne = {kind: sum(1 for e in o["edges"] if e["kind"] == kind) for kind in ("data", "select")}
    rows = [f"| figure | {c} | {kit} | ratio | verdict |", "|---|---|---|---|---|",
            f"| {goal['scap']}S capacitance (rise / fall) | {o['scap'] * 1e15:.3f} fF ({o['scap_rise'] * 1e15:.3f} / "
            f"{o['scap_fall'] * 1e15:.3f}) | {k['scap'] * 1e15:.3f} fF ({k['scap_rise'] * 1e15:.3f} / "
            f"{k['scap_fall'] * 1e15:.3f}) | {o['scap'] / k['scap']:.3f} | {judged('scap', o['scap'], k['scap'])} |",
            f"| {goal['energy']}S-toggle energy (data both 0 / both 1) | {o['energy'] * 1e15:.3f} fJ "
            f"({o['energy_states'][0] * 1e15:.3f} / {o['energy_states'][1] * 1e15:.3f}) | {k['energy'] * 1e15:.3f} fJ "
            f"({k['energy_states'][0] * 1e15:.3f} / {k['energy_states'][1] * 1e15:.3f}) | "
            f"{o['energy'] / k['energy']:.3f} | {judged('energy', o['energy'], k['energy'])} |",
            f"| area (width x height) | {o['area']:.3f} um2 ({o['size'][0]:g} x {o['size'][1]:g}, {o['sites']} sites) | "
            f"{k['area']:.3f} um2 ({k['size'][0]:g} x {k['size'][1]:g}) | {o['area'] / k['area']:.3f} | reported |",
            f"| delay I0->out, I1->out (data), largest of {ne['data']} edges | {o['data'] * 1e12:.1f} ps | "
            f"{k['data'] * 1e12:.1f} ps | {o['data'] / k['data']:.3f} | reported |",
            f"| delay S->out, largest of {ne['select']} edges | {o['select'] * 1e12:.1f} ps | {k['select'] * 1e12:.1f} ps | "
            f"{o['select'] / k['select']:.3f} | reported |"]
    return rows


def body():
    # a stale table must not outlive a run that fails (signoff/unmet.py reads it)
    for name in ("figures.tsv", TRI_TSV):
        stale = bl.REPORTS / name
        if stale.exists():
            stale.unlink()
    cn = "tt"
    corner = bl.corners([cn])[cn]
    ours = our_mux_cells()
    if not ours:
        raise bl.BenchError("no 2-input mux cell (inputs I0, I1, S, one output) among LOGIC_CELLS")
    tri = our_einvp_cells()
    pairs = {c: kits_for(e["inverts"]) for c, e in ours.items()}
    need = [k for k in KITS if any(k in p for p in pairs.values())] + ([EINVP_KIT] if tri else [])
    kits = extract_kits(need)
    cells = {**ours, **{k: e for k, e in kits.items() if k != EINVP_KIT}}
    tcells = {**tri, **({EINVP_KIT: kits[EINVP_KIT]} if tri else {})}
    # three ngspice processes (the model library alone takes seconds to load), BENCH_JOBS at once: the
    # charge bench of every cell (S of the mux cells, TE of the tri-state inverters), the energy and delay
    # benches of the mux cells, and those of the tri-state inverters
    cap_cells = {c: (e["ports"], [e["role"][p] for p in ("I0", "I1", "S")], e["path"]) for c, e in cells.items()}
    cap_cells.update({c: (e["ports"], [e["role"][p] for p in ("A", "TE")], e["path"]) for c, e in tcells.items()})
    cap_pins = {c: [e["role"]["S"]] for c, e in cells.items()}
    cap_pins.update({c: [e["role"]["TE"]] for c, e in tcells.items()})
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_JOBS", "2"))) as ex:
        fcaps = ex.submit(measure_caps, "figures_scap", corner, cap_cells, cap_pins)
        fsim = ex.submit(run_tt, corner, cells)
        ftri = ex.submit(run_tt_einvp, corner, tcells) if tcells else None
        caps, sim = fcaps.result(), fsim.result()
        tsim = ftri.result() if ftri else {}
    fig = {}
    for c, e in cells.items():
        d = caps[(c, e["role"]["S"])]
        fig[c] = {**sim[c], "scap": d["capacitance"], "scap_rise": d["rise_capacitance"],
                  "scap_fall": d["fall_capacitance"], "area": e["area"], "size": e["size"], "sites": e.get("sites")}
    tfig = {}
    for c, e in tcells.items():
        d = caps[(c, e["role"]["TE"])]
        tfig[c] = {**tsim[c], "tecap": d["capacitance"], "tecap_rise": d["rise_capacitance"],
                   "tecap_fall": d["fall_capacitance"], "area": e["area"], "size": e["size"], "sites": e.get("sites")}
    rid = bl.run_id(COMMAND)
    md = ["# Figures: abtgate mux cells and tri-state inverters beside the kit cells (tt)", "",
          f"run: {rid}. Written by signoff/bench/figures.py (specification, sections 5.3, 7.1, 7.2). Corner tt: "
          f"models `sky130.lib.spice` section tt, {corner['temp_c']:g} C, VDD {corner['vdd']:g} V. Every cell is a "
          "Magic-extracted layout with parasitic C, measured by the same benches in the same ngspice runs: ours from "
          "build/cells/<cell>/<cell>.pex.spice; the kit cells extracted at run time from the kit's GDS ("
          + "; ".join(f"{k}: {e['devices']} devices, {e['caps']} capacitors" for k, e in kits.items()) + ").", "",
          "Benches: S capacitance by the K-scap charge bench (100 ps ramps of S, data held at 00/01/10/11, C = |Q|/VDD, "
          "largest over states and edges); S-toggle energy (section 7.2): S rises then falls with data both 0 and "
          "both 1, energy from the cell's VPWR+VPB source, the larger state; delays 50 %-50 % at input slew "
          f"{SLEW * 1e9:g} ns (20-80 %) and {LOAD * 1e12:g} pF, largest over the edges. The kit's A0, A1, S stand for "
          "I0, I1, S; sky130_fd_sc_hd__mux2_1 does not invert, sky130_fd_sc_hd__mux2i_1 does. G-scap and G-sE are "
          "judged against sky130_fd_sc_hd__mux2_1 for every mux cell: met when ours <= kit.", ""]
    skipped = [c for c in bl.env_list("LOGIC_CELLS") if c.split("__")[-1].startswith("mux") and c not in ours]
    if skipped:
        md += [f"Not measured here (not a 2-input mux with I0, I1, S and one output): {', '.join(skipped)}.", ""]
    tsv = ["id\tours\tkit\tratio\tverdict\tcell"]
    for c in ours:
        for kit in pairs[c]:
            why = [w for w, on in (("same function", kit == SAME_FUNCTION[ours[c]["inverts"]]),
                                   ("the reference of G-scap and G-sE", kit == REF_KIT)) if on]
            md += [f"## {c} beside {kit} ({', '.join(why)})", ""] + pair_table(c, fig[c], fig[kit], kit) + [""]
        for fid, key, _ in GOALS:
            tsv.append(tsv_row(fid, c, fig[c][key], fig[REF_KIT][key]))
    md += ["## Delay edges", "", "Each input edge: output edge, delay, 20-80 % slew; ours, then the kit cells.", ""]
    for c in ours:
        for i, e in enumerate(fig[c]["edges"]):
            parts = [f"{c} {'rise' if e['out_rising'] else 'fall'} {e['delay'] * 1e12:.1f} ps / {e['slew'] * 1e12:.1f} ps"]
            for kit in pairs[c]:
                ke = fig[kit]["edges"][i]
                if ke["label"] != e["label"]:
                    raise bl.BenchError(f"edge lists of {c} and {kit} differ at {i}")
                parts.append(f"{kit.split('__')[1]} {'rise' if ke['out_rising'] else 'fall'} {ke['delay'] * 1e12:.1f} ps / "
                             f"{ke['slew'] * 1e12:.1f} ps")
            md.append(f"- {e['label']}: " + "; ".join(parts))
        md.append("")
    if TARGET_CELL in ours:
        md += [f"## Design target of the {TARGET_CELL} redraw", "",
               "A project decision (signoff/bench/figures.py), reported here and never judged as a gate: it changes "
               "no verdict and no exit status.", "",
               "| term | value | limit | |", "|---|---|---|---|"]
        for term, val, lim, ok in target_rows(fig[TARGET_CELL], fig[REF_KIT], fig[TARGET_CELL]["sites"]):
            md.append(f"| {term} | {val} | {lim} | {'reached' if ok else 'not reached'} |")
        md.append("")
    rtsv = ["id\tours\tkit\tratio\tverdict\tcell"]
    if tri:
        md += ["# Tri-state inverters beside sky130_fd_sc_hd__einvp_1 (tt)", "",
               "Section 5.3: the kit cell of the same function, measured by the same benches on its Magic-extracted "
               "layout in the same ngspice runs. TE capacitance by the K-scap charge bench on TE (100 ps ramps, A held "
               "at 0 and at 1, largest over the A states and edges); TE-toggle energy: with A held at 0, then at 1, "
               "TE falls then rises (100 ps ramps, 3 ns apart), output unloaded, energy from the cell's VPWR+VPB "
               "source over both edges, the TE source excluded, the larger A state; delays 50 %-50 % at input slew "
               f"{SLEW * 1e9:g} ns (20-80 %) and {LOAD * 1e12:g} pF: A->Z with TE=1, and TE->Z enable (Z held at !A "
               "by its load while TE is low, A changed, TE rises), each the largest of its two edges. Every figure "
               f"is reported, none is a gate; the TE capacitance beside the kit's is row {TRI_ID} of "
               f"build/reports/{TRI_TSV}.", ""]
        for c in tri:
            md += [f"## {c} beside {EINVP_KIT} (same function)", ""] + einvp_table(c, tfig[c], tfig[EINVP_KIT], EINVP_KIT)
            md += ["", "Edges (output edge, delay, 20-80 % slew; ours, then the kit cell):", ""]
            for i, e in enumerate(tfig[c]["edges"]):
                ke = tfig[EINVP_KIT]["edges"][i]
                if ke["label"] != e["label"]:
                    raise bl.BenchError(f"edge lists of {c} and {EINVP_KIT} differ at {i}")
                md.append(f"- {e['label']}: {c} {'rise' if e['out_rising'] else 'fall'} {e['delay'] * 1e12:.1f} ps / "
                          f"{e['slew'] * 1e12:.1f} ps; einvp_1 {'rise' if ke['out_rising'] else 'fall'} "
                          f"{ke['delay'] * 1e12:.1f} ps / {ke['slew'] * 1e12:.1f} ps")
            md.append("")
            rtsv.append(tsv_row(TRI_ID, c, tfig[c]["tecap"], tfig[EINVP_KIT]["tecap"]))
    md += ["build/reports/figures.tsv: one row per figure and mux cell (id, ours, kit, ratio, verdict, cell); kit is "
           "sky130_fd_sc_hd__mux2_1; fF for G-scap, fJ for G-sE; ratio = ours/kit; verdict met when ours <= kit.",
           f"build/reports/{TRI_TSV}: the same columns, one {TRI_ID} row per tri-state inverter (TE capacitance in fF "
           f"beside {EINVP_KIT}'s; verdict met when ours <= kit); a reported figure, kept out of figures.tsv because "
           "signoff/unmet.py reads only G-scap and G-sE rows there.", ""]
    out_md = bl.TOP / "reports" / "figures.md"
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(md))
    bl.REPORTS.mkdir(parents=True, exist_ok=True)
    (bl.REPORTS / "figures.tsv").write_text("\n".join(tsv) + "\n")
    (bl.REPORTS / TRI_TSV).write_text("\n".join(rtsv) + "\n")
    return md + [f"wrote reports/figures.md, build/reports/figures.tsv and build/reports/{TRI_TSV}"], True


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("figures", body))
