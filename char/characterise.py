#!/usr/bin/env python3
"""abtgate characteriser: one run per corner measures every cell (one ngspice process per cell), then the Liberty is written.

usage: characterise.py --corner tt --cells "abtgate__mux2i_1 ..." --cells-dir build/cells \
                       --run build/run/char/tt --out build/lib/abtgate__tt_025C_1v80.lib

Each cell is a circuit of its own (deck_<k>.cir: the models and that cell's Magic-extracted netlist; a
tri-state cell has a second circuit, its outputs held by sources). ngspice runs in pipe mode, one process per
cell, one after the other (`ngspice -p deck_<k>.cir`; the held circuit is loaded into the same process with
`source`): ngspice's `source` takes longer with every deck already sourced into a process (18, 35, 65 and
100 s for the 2nd to 5th circuit, measured here), so one process per cell keeps each load to one. This script
selects a circuit with `setcirc`, then sends `alter`, `tran`, `meas` and `op` commands and reads the answers.
The commands sent are kept in <run>/session_<k>.cmd and ngspice's answers in <run>/session_<k>.out. The
method is described in char/README.md.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import reduce  # noqa: E402
from boolexpr import arc_analysis, states, tristate_analysis, when_string  # noqa: E402
from cellinfo import Cell, read_corners  # noqa: E402

MODELS_REL = "sky130A/libs.tech/combined/sky130.lib.spice"
# Table axes (specification, section 5.2): 5 input slews from 0.01 to 1.5 ns, geometric;
# 5 loads from 0.0005 pF to the output's max_capacitance, geometric.
SLEWS = tuple(round(0.01 * 150 ** (k / 4), 7) for k in range(5))
LOAD_MIN = 0.0005          # pF
NPOINTS = 5
MAX_TRANSITION = 1.5       # ns: the block's max transition (specification, section 8.4)
SLEW_LO, SLEW_HI = 0.2, 0.8   # slew thresholds (fractions of VDD), as the kit's Liberty
DELAY_TH = 0.5             # delay threshold, input and output
CAP_RAMP = 0.1             # ns: the charge method's linear 0 -> VDD ramp (full swing)
CAP_TAIL = 2.0             # ns: integration continues this long after the ramp ends
T0 = 0.1                   # ns: first edge starts here (the transient starts from the DC operating point)
SEARCH_C = (0.05, 0.15)    # pF: the two starting loads of the max_capacitance search
SEARCH_STEPS = 2           # secant steps after the two starting loads (a count, not a tolerance)
SEARCH_WINDOW = 30.0       # ns: settle window of each search transient
SEARCH_TSTEP = 0.01        # ns: time step of the search transients (their outputs take 0.3 ns or more)
POWER_WINDOW = 3.0         # ns: window after an input-pin-power ramp ends
CAP_TSTEP = 0.001          # ns: time step of the charge-method transients
LEAK_GMIN = 1e-15          # S: gmin for the leakage operating points
NGSPICE_GMIN = 1e-12       # S: ngspice's default gmin, restored after each operating point
SETTLE = 0.002             # fraction of VDD: an output must be this close to its rail at a window's end
R_PULL = 100.0             # ohm: the switched pull of tri-state and tie outputs (it sets a starting level)
PULL_RELEASE = 0.002       # ns: the pull is released (1 ps ramp) this long before T0
DISABLE_FRACTION = 0.1     # three_state_disable: the driven current falls to this fraction of its value
DISABLE_TAIL = 2.0         # ns: a disable transient lasts the ramp plus this


RAMP_SEGMENTS = 10         # PWL segments per input ramp
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def tstep_for(t):
    """Maximum time step (ns) of a transient whose fastest waveform of interest lasts about `t` ns (the
    output transition for timing tables, the input ramp where no output switches): t / 50, within
    0.5 ps .. 10 ps. Each input ramp is RAMP_SEGMENTS PWL segments, whose corners are breakpoints."""
    return min(max(t / 50.0, 0.0005), 0.01)


class SpiceError(RuntimeError):
    pass


class Ngspice:
    """One ngspice process in pipe mode; cmd() sends lines and returns the answer up to a sentinel."""

    NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

    def __init__(self, deck, rundir, tag=""):
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.rundir = Path(rundir)
        self.log = self.rundir / f"session{tag}.out"
        self.cmdlog = open(self.rundir / f"session{tag}.cmd", "w")
        self.outlog = open(self.log, "w")
        self.p = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=self.rundir, env=env,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, bufsize=1)
        self.n = 0
        self.transients = 0
        self.ops = 0
        head = self.cmd(["set numdgt=10"])
        self.version = next((m.group(1) for m in (re.search(r"(ngspice-\S+)", ln) for ln in head) if m), None)
        if self.version is None:
            out = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True).stdout
            m = re.search(r"(ngspice-\S+)", out)
            self.version = m.group(1) if m else "ngspice (version not printed)"

    def cmd(self, lines):
        self.n += 1
        tag = f"@@end{self.n}@@"
        text = "\n".join(list(lines) + [f"echo {tag}"]) + "\n"
        self.cmdlog.write(text)
        self.cmdlog.flush()
        try:
            self.p.stdin.write(text)
            self.p.stdin.flush()
        except BrokenPipeError as e:
            raise SpiceError(f"ngspice ended early (see {self.log})") from e
        out = []
        for line in self.p.stdout:
            self.outlog.write(line)
            if line.strip() == tag:
                break
            out.append(line)
        else:
            self.outlog.flush()
            raise SpiceError(f"ngspice ended early (see {self.log})")
        bad = [ln for ln in out if re.match(r"\s*(error|fatal)", ln, re.I) or "failed" in ln.lower()
               or re.search(r"\berror\b", ln, re.I) and "ngspice" not in ln]
        if bad:
            self.outlog.flush()
            raise SpiceError(f"ngspice reported: {bad[0].strip()} (command block {self.n}, "
                             f"see {self.log})")
        return out

    def values(self, out, names):
        """Read `name = value` answers of meas/print for the given names (lower case) from out."""
        found = {}
        for ln in out:
            m = re.match(rf"\s*([a-z_][a-z0-9_]*)\s*=\s*({self.NUM})", ln.strip().lower())
            if m and m.group(1) in names:
                found[m.group(1)] = float(m.group(2))
        missing = [n for n in names if n not in found]
        if missing:
            raise SpiceError(f"no value for {missing} in ngspice's answer to block {self.n}")
        return found

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.p.stdout.read()
        self.outlog.write(rest)
        rc = self.p.wait()
        self.cmdlog.close()
        self.outlog.close()
        return rc


def ramp(t0, full, v0, v1, n=RAMP_SEGMENTS):
    """A linear ramp from (t0, v0) to (t0 + full, v1) as n equal PWL segments: each corner is a breakpoint, so
    ngspice takes at least n steps along the ramp whatever the maximum step."""
    return [(t0 + full * i / n, v0 + (v1 - v0) * i / n) for i in range(n + 1)]


def pwl(points):
    """A PWL value vector for `alter`: (time in ns, volts) pairs, written in seconds (no unit suffixes)."""
    return "[ " + " ".join(f"{t * 1e-9:.10e} {v:.9g}" for t, v in points) + " ]"


class Bench:
    """The netlist of all cells (one instance each, own supplies, sources and loads) and the measurements."""

    def __init__(self, corner, cells, rundir, pdk_root):
        self.c = corner
        self.vdd = corner["vdd"]
        self.cells = cells
        self.rundir = Path(rundir)
        self.rundir.mkdir(parents=True, exist_ok=True)
        (self.rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        self.models = str(Path(pdk_root) / MODELS_REL)
        # circuit k < len(cells): cell k, outputs loaded by capacitors; after them, one circuit per tri-state
        # cell whose outputs are held by voltage sources (three_state_disable, output capacitance in the Z state)
        self.circuits = [(cell, False) for cell in cells]
        self.held = {}
        for k, cell in enumerate(cells):
            if cell.three_state:
                self.held[k] = len(self.circuits)
                self.circuits.append((cell, True))
        self.decks = []
        for n, (cell, held) in enumerate(self.circuits):
            d = self.rundir / f"deck_{n}.cir"
            d.write_text(self._deck(n, cell, held))
            self.decks.append(d)
        self.sp = None
        self.circ = {}
        self.version = None
        self.transients = 0
        self.ops = 0

    # ---------------------------------------------------------------- netlist
    def title(self, k):
        cell, held = self.circuits[k]
        return (f"* abtgate characterisation deck, corner {self.c['corner']}, cell {k}: {cell.name}"
                + (" outputs held" if held else ""))

    @staticmethod
    def pulled(cell):
        """Outputs with a switched pull (tri-state and tie cells): it sets a tri-state output's level before an
        enabling edge, and pulls a tie output to the opposite rail before its recovery (max_capacitance)."""
        return cell.kind in ("tristate", "tie")

    def _deck(self, k, cell, held=False):
        """Circuit k: models, the cell's extracted netlist, one instance with its own supplies, one source per
        input and one capacitor per output (tri-state and tie outputs also a switched pull: a B source
        I = ctl * (V(out) - V(rail)) / R_PULL, with ctl and rail PWL sources). In a held circuit each output is a
        PWL voltage source instead."""
        c, vdd = self.c, self.vdd
        lines = [self.title(k) + f" ({c['temp']:g} C, {vdd:g} V)",
                 f".lib {self.models} {c['section']}", f".include {cell.pex_path.resolve()}",
                 f".temp {c['temp']:g}", ".option klu"]
        volts = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
        for s in cell.supplies:
            lines.append(f"v{s.lower()}{k} c{k}_{s.lower()} 0 {volts[s]:g}")
        for p in cell.inputs:
            lines.append(f"vin{k}_{p.lower()} c{k}_{p.lower()} 0 pwl(0 0 1 0)")
        for o in cell.outputs:
            ol = o.lower()
            if held:
                lines.append(f"vz{k}_{ol} c{k}_{ol} 0 pwl(0 0 1 0)")
                continue
            lines.append(f"cl{k}_{ol} c{k}_{ol} 0 1e-18")
            if self.pulled(cell):
                lines += [f"vpc{k}_{ol} pc{k}_{ol} 0 pwl(0 0 1 0)", f"vpr{k}_{ol} pr{k}_{ol} 0 pwl(0 0 1 0)",
                          f"bp{k}_{ol} c{k}_{ol} 0 i = v(pc{k}_{ol}) * (v(c{k}_{ol}) - v(pr{k}_{ol})) / {R_PULL:g}"]
        lines.append(f"x{k} " + " ".join(f"c{k}_{p.lower()}" for p in cell.ports) + f" {cell.name}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def start(self, ks):
        """One ngspice process for circuits ks (a cell's circuit and its held one): the first loaded at start,
        the others with `source`; their numbers read from `setcirc`'s list."""
        self.sp = Ngspice(self.decks[ks[0]], self.rundir, tag=f"_{ks[0]}")
        if self.version is None:
            self.version = self.sp.version
        elif self.sp.version != self.version:
            raise SpiceError(f"ngspice {self.sp.version} after {self.version}")
        for k in ks[1:]:
            self.sp.cmd([f"source {self.decks[k].name}"])
        listing = self.sp.cmd(["setcirc"])
        self.circ = {}
        for k in ks:
            title = self.title(k)
            hits = [re.match(r"^\s*(?:Current)?\s*(\d+)\s+(.*)$", ln) for ln in listing if title in ln]
            hits = [h for h in hits if h]
            if len(hits) != 1:
                raise SpiceError(f"ngspice's circuit list names circuit {k} ({self.circuits[k][0].name}) "
                                 f"{len(hits)} times: " + " | ".join(ln.strip() for ln in listing))
            self.circ[k] = int(hits[0].group(1))
        if sorted(self.circ.values()) != list(range(1, len(ks) + 1)):
            raise SpiceError(f"ngspice's circuit numbers {self.circ} are not 1..{len(ks)}")

    def stop(self):
        """End the process of start(); its counts are added to the run's."""
        sp, self.sp = self.sp, None
        self.transients += sp.transients
        self.ops += sp.ops
        rc = sp.close()
        if rc != 0:
            raise SpiceError(f"ngspice exited with {rc} (see {sp.log})")

    def characterise(self, k, cell, log):
        """Cell k in a process of its own (with its held circuit, if any)."""
        self.start([k] + ([self.held[k]] if k in self.held else []))
        try:
            res = self.characterise_cell(k, cell, log)
        except BaseException:
            try:
                self.stop()
            except (SpiceError, OSError):
                pass
            raise
        self.stop()
        return res

    def select(self, k):
        """Make circuit k the current one; the answer must name it."""
        out = self.sp.cmd([f"setcirc {self.circ[k]}"])
        if not any(self.title(k) in ln for ln in out):
            raise SpiceError(f"setcirc {self.circ[k]} did not select circuit {k}: " + " | ".join(ln.strip() for ln in out))

    # ---------------------------------------------------------------- helpers
    def _hold(self, k, cell, state, skip=None):
        """alter commands that hold the inputs of cell k at `state` (all but `skip`)."""
        return [f"alter @vin{k}_{p.lower()}[pwl] = {pwl([(0, state[p] * self.vdd), (1e9, state[p] * self.vdd)])}"
                for p in cell.inputs if p != skip]

    def _loads(self, k, cell, loads):
        """alter commands that set the output capacitors (pF; 1 aF where none is given) and switch every
        output pull off (a measurement that uses a pull sets it after these)."""
        # in farads, without a scale suffix: ngspice's `alter` reads "1e-06p" as 1e-06 F (the exponent ends the
        # number there), which held every "unloaded" output at 1 uF until this was found by K-entries
        cmds = [f"alter cl{k}_{o.lower()} = {max(loads.get(o, 0.0), 1e-6) * 1e-12:.9g}" for o in cell.outputs]
        if self.pulled(cell):
            cmds += self._pull(k, cell, {})
        return cmds

    def _pull(self, k, cell, pulls):
        """alter commands for the output pulls: pulls = {output: (rail value 0/1, ctl points [(ns, 0..1)])};
        an output not named has its pull off."""
        cmds = []
        for o in cell.outputs:
            ol = o.lower()
            rail, ctl = pulls.get(o, (0, [(0, 0), (1e9, 0)]))
            cmds.append(f"alter @vpr{k}_{ol}[pwl] = {pwl([(0, rail * self.vdd), (1e9, rail * self.vdd)])}")
            cmds.append(f"alter @vpc{k}_{ol}[pwl] = {pwl(ctl)}")
        return cmds

    def edge_pair(self, k, cell, pin, state, full, window, loads, tstep=None):
        """The pin rises at T0 (0 -> VDD in `full` ns) with the other inputs at `state`, and falls back after
        `window` ns past the ramp's end. Measures, for every output, the 50 % delays and 20-80 % transitions of
        both output edges (when it switches) and its value at each window's start and end; and the charge drawn
        from VPWR and VPB in each window. Returns a dict."""
        vdd, ta = self.vdd, T0
        tb = ta + full + window
        tend = tb + full + window
        st0 = {**state, pin: 0}
        st1 = {**state, pin: 1}
        pl = pin.lower()
        cmds = self._hold(k, cell, state, skip=pin) + self._loads(k, cell, loads)
        cmds.append(f"alter @vin{k}_{pl}[pwl] = " + pwl([(0, 0)] + ramp(ta, full, 0, vdd) + ramp(tb, full, vdd, 0)
                                                       + [(1e9, 0)]))
        step = tstep if tstep is not None else tstep_for(full)
        tmark = tend - 0.001
        cmds.append(f"tran {step:.6g}n {tend:.9g}n")
        names = []
        node = f"c{k}_{pl}"
        sw = {}
        for o in cell.outputs:
            ol = o.lower()
            v0, v1 = cell.out_value(o, st0), cell.out_value(o, st1)
            on = f"c{k}_{ol}"
            if "z" in (v0, v1):
                if v0 != v1:
                    raise ValueError(f"{cell.name}: {pin} switches {o} between high-Z and driven in state {state}: "
                                     f"a three_state arc (tri_pair), not an edge pair")
                sw[o] = (v0, v1)
                continue   # high-Z throughout: no level to check
            for tag, t in (("a", ta), ("b", tb), ("e", tmark)):
                cmds.append(f"meas tran v{tag}_{ol} find v({on}) at={t:.9g}n")
                names.append(f"v{tag}_{ol}")
            sw[o] = (v0, v1)
            if v0 == v1:
                continue
            for edge, (inp, out_dir) in (("1", ("rise", "rise" if v1 else "fall")),
                                         ("2", ("fall", "fall" if v1 else "rise"))):
                th = DELAY_TH * vdd
                cmds.append(f"meas tran d{edge}_{ol} trig v({node}) val={th:.9g} {inp}=1 "
                            f"targ v({on}) val={th:.9g} {out_dir}=1")
                lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
                if out_dir == "rise":
                    cmds.append(f"meas tran s{edge}_{ol} trig v({on}) val={lo:.9g} rise=1 targ v({on}) val={hi:.9g} rise=1")
                else:
                    cmds.append(f"meas tran s{edge}_{ol} trig v({on}) val={hi:.9g} fall=1 targ v({on}) val={lo:.9g} fall=1")
                names += [f"d{edge}_{ol}", f"s{edge}_{ol}"]
        for edge, (t1, t2) in (("1", (ta, tb)), ("2", (tb, tend))):
            cmds.append(f"meas tran qp{edge} integ i(vvpwr{k}) from={t1:.9g}n to={t2:.9g}n")
            cmds.append(f"meas tran qb{edge} integ i(vvpb{k}) from={t1:.9g}n to={t2:.9g}n")
            names += [f"qp{edge}", f"qb{edge}"]
        cmds.append("destroy all")
        out = self.sp.cmd(cmds)
        self.sp.transients += 1
        v = self.sp.values(out, names)
        res = {"outputs": {}, "energy": {}}
        for edge in ("1", "2"):
            # energy drawn from VPWR and VPB, pJ
            res["energy"][edge] = -vdd * (v[f"qp{edge}"] + v[f"qb{edge}"]) * 1e12
        for o in cell.outputs:
            ol = o.lower()
            v0, v1 = sw[o]
            if v0 == "z":
                res["outputs"][o] = {"from": v0, "to": v1}
                continue
            for tag, want in (("a", v0), ("b", v1), ("e", v0)):
                got = v[f"v{tag}_{ol}"]
                if abs(got - want * vdd) > SETTLE * vdd:
                    raise SpiceError(f"{cell.name}: {o} = {got:.4f} V at window mark {tag} of the {pin} edge pair "
                                     f"(state {state}, loads {loads}), expected {want * vdd:.3f} V: not settled or "
                                     f"wrong function")
            r = {"from": v0, "to": v1}
            if v0 != v1:
                for edge in ("1", "2"):
                    out_rises = (v1 == 1) == (edge == "1")
                    r["rise" if out_rises else "fall"] = {"delay": v[f"d{edge}_{ol}"] * 1e9,
                                                          "transition": v[f"s{edge}_{ol}"] * 1e9,
                                                          "edge": edge}
            res["outputs"][o] = r
        return res

    def charge(self, k, cell, pin, state, held_output=False):
        """Charge method (char/README.md): ramp the pin 0 -> VDD in 100 ps and back, other inputs at `state`,
        outputs unloaded; integrate the pin source's current from each ramp's start to 2 ns after its end.
        held_output: `pin` is an output of a held circuit (its source vz), the other outputs held at 0.
        Returns (C_rise, C_fall) in pF."""
        vdd, ta = self.vdd, T0
        te1 = ta + CAP_RAMP + CAP_TAIL
        tb = te1 + 0.4
        te2 = tb + CAP_RAMP + CAP_TAIL
        tend = te2 + 0.1
        pl = pin.lower()
        src = f"vz{k}_{pl}" if held_output else f"vin{k}_{pl}"
        if held_output:
            cmds = self._hold(k, cell, state) + [f"alter @vz{k}_{o.lower()}[pwl] = {pwl([(0, 0), (1e9, 0)])}"
                                                 for o in cell.outputs if o != pin]
        else:
            cmds = self._hold(k, cell, state, skip=pin) + self._loads(k, cell, {})
        cmds.append(f"alter @{src}[pwl] = " + pwl([(0, 0), (ta, 0), (ta + CAP_RAMP, vdd), (tb, vdd),
                                                  (tb + CAP_RAMP, 0), (1e9, 0)]))
        cmds.append(f"tran {CAP_TSTEP:.6g}n {tend:.9g}n")
        cmds.append(f"meas tran qr integ i({src}) from={ta:.9g}n to={te1:.9g}n")
        cmds.append(f"meas tran qf integ i({src}) from={tb:.9g}n to={te2:.9g}n")
        cmds.append("destroy all")
        v = self.sp.values(self.sp.cmd(cmds), ["qr", "qf"])
        self.sp.transients += 1
        return abs(v["qr"]) / vdd * 1e12, abs(v["qf"]) / vdd * 1e12

    def leakage(self, k, cell, state):
        """DC operating point with the inputs at `state`: power drawn from VPWR and VPB, nW."""
        # gmin (default 1e-12 S across every junction) would add pA of its own: lowered for the operating
        # point only
        # the driven outputs must sit within SETTLE of their logic level (a wrong port order, function or tie
        # state fails here); a high-Z output floats at the level its off devices' leakage gives
        srcs = [f"v{s.lower()}{k}" for s in ("VPWR", "VPB") if s in cell.supplies]
        driven = {o: cell.out_value(o, state) for o in cell.outputs if cell.out_value(o, state) != "z"}
        nodes = [f"c{k}_{o.lower()}" for o in driven]
        cmds = (self._hold(k, cell, state) + (self._pull(k, cell, {}) if self.pulled(cell) else [])
                + [f"option gmin={LEAK_GMIN:g}", "op", "print " + " ".join(f"i({s})" for s in srcs)]
                + (["print " + " ".join(f"v({n})" for n in nodes)] if nodes else [])
                + ["destroy all", f"option gmin={NGSPICE_GMIN:g}"])
        out = self.sp.cmd(cmds)
        self.sp.ops += 1
        vals, volts = {}, {}
        for ln in out:
            m = re.match(rf"\s*i\(([a-z0-9_]+)\)\s*=\s*({Ngspice.NUM})", ln.strip().lower())
            if m and m.group(1) in srcs:
                vals[m.group(1)] = float(m.group(2))
            m = re.match(rf"\s*v\(([a-z0-9_]+)\)\s*=\s*({Ngspice.NUM})", ln.strip().lower())
            if m and m.group(1) in nodes:
                volts[m.group(1)] = float(m.group(2))
        if len(vals) != len(srcs) or len(volts) != len(nodes):
            raise SpiceError(f"{cell.name}: no operating-point currents or output levels for state {state}")
        for o, want in driven.items():
            got = volts[f"c{k}_{o.lower()}"]
            if abs(got - want * self.vdd) > SETTLE * self.vdd:
                raise SpiceError(f"{cell.name}: {o} = {got:.4f} V at the operating point of state {state}, expected "
                                 f"{want * self.vdd:.3f} V")
        return -self.vdd * sum(vals.values()) * 1e9

    def tri_pair(self, k, cell, out, pin, ts, full, window, load, tstep=None):
        """A three_state_enable edge and the disabling edge after it (tri-state output `out`, pin `pin`, side
        inputs at ts["state"], a tristate_analysis entry). The output is pulled to the rail opposite its driven
        value ts["value"] until PULL_RELEASE before T0, then floats on its load capacitor alone: the pin makes
        the enabling edge at T0 (0 -> VDD or VDD -> 0 in `full` ns), the output is driven to its value, and the
        pin makes the disabling edge `window` ns after the ramp's end (the output then keeps its level on the
        capacitor). Measures the enable delay (pin 50 % to output 50 %) and 20-80 % transition, the levels at the
        start (the opposite rail) and before the disabling edge (the driven value), and the energy drawn from
        VPWR and VPB in each edge's window."""
        vdd, ta = self.vdd, T0
        tb = ta + full + window
        tend = tb + full + window
        en, v, state = ts["enable"], ts["value"], ts["state"]
        pl, ol = pin.lower(), out.lower()
        v_en, v_dis = en * vdd, (1 - en) * vdd
        ctl = [(0, 1), (ta - PULL_RELEASE, 1), (ta - PULL_RELEASE + 0.001, 0), (1e9, 0)]
        cmds = (self._hold(k, cell, state, skip=pin) + self._loads(k, cell, {out: load})
                + self._pull(k, cell, {out: (1 - v, ctl)}))
        cmds.append(f"alter @vin{k}_{pl}[pwl] = " + pwl([(0, v_dis)] + ramp(ta, full, v_dis, v_en)
                                                       + ramp(tb, full, v_en, v_dis) + [(1e9, v_dis)]))
        step = tstep if tstep is not None else tstep_for(full)
        cmds.append(f"tran {step:.6g}n {tend:.9g}n")
        node, on = f"c{k}_{pl}", f"c{k}_{ol}"
        th, lo, hi = DELAY_TH * vdd, SLEW_LO * vdd, SLEW_HI * vdd
        edge_in = "rise" if en else "fall"
        edge_out = "rise" if v else "fall"
        cmds += [f"meas tran va find v({on}) at={ta:.9g}n", f"meas tran vb find v({on}) at={tb:.9g}n",
                 f"meas tran d1 trig v({node}) val={th:.9g} {edge_in}=1 targ v({on}) val={th:.9g} {edge_out}=1"]
        if v:
            cmds.append(f"meas tran s1 trig v({on}) val={lo:.9g} rise=1 targ v({on}) val={hi:.9g} rise=1")
        else:
            cmds.append(f"meas tran s1 trig v({on}) val={hi:.9g} fall=1 targ v({on}) val={lo:.9g} fall=1")
        names = ["va", "vb", "d1", "s1"]
        for edge, (t1, t2) in (("1", (ta, tb)), ("2", (tb, tend))):
            cmds.append(f"meas tran qp{edge} integ i(vvpwr{k}) from={t1:.9g}n to={t2:.9g}n")
            cmds.append(f"meas tran qb{edge} integ i(vvpb{k}) from={t1:.9g}n to={t2:.9g}n")
            names += [f"qp{edge}", f"qb{edge}"]
        cmds.append("destroy all")
        r = self.sp.values(self.sp.cmd(cmds), names)
        self.sp.transients += 1
        for tag, want in (("va", 1 - v), ("vb", v)):
            if abs(r[tag] - want * vdd) > SETTLE * vdd:
                raise SpiceError(f"{cell.name}: {out} = {r[tag]:.4f} V at mark {tag} of the {pin} enable/disable pair "
                                 f"(state {state}, load {load} pF), expected {want * vdd:.3f} V")
        return {"delay": r["d1"] * 1e9, "transition": r["s1"] * 1e9, "value": v,
                "energy": {e: -vdd * (r[f"qp{e}"] + r[f"qb{e}"]) * 1e12 for e in ("1", "2")}}

    def disable_delay(self, k, cell, out, pin, ts, full):
        """three_state_disable delay in the held circuit k: the output is held by an ideal source at the rail
        opposite its driven value ts["value"] (the bus driven the other way), the pin makes the disabling edge at
        T0 (`full` ns ramp); the delay runs from the pin's 50 % crossing to the last time the current the cell
        drives into that source crosses DISABLE_FRACTION of its value at T0 (the driver has released the
        output). Returns (delay ns, current at T0 in A)."""
        vdd, ta = self.vdd, T0
        tend = ta + full + DISABLE_TAIL
        en, v, state = ts["enable"], ts["value"], ts["state"]
        pl = pin.lower()
        v_en, v_dis = en * vdd, (1 - en) * vdd
        cmds = self._hold(k, cell, state, skip=pin)
        for o in cell.outputs:
            lvl = (1 - v) * vdd if o == out else 0.0
            cmds.append(f"alter @vz{k}_{o.lower()}[pwl] = {pwl([(0, lvl), (1e9, lvl)])}")
        cmds.append(f"alter @vin{k}_{pl}[pwl] = " + pwl([(0, v_en)] + ramp(ta, full, v_en, v_dis) + [(1e9, v_dis)]))
        src = f"vz{k}_{out.lower()}"
        edge_in = "fall" if en else "rise"
        cmds += [f"tran {tstep_for(full):.6g}n {tend:.9g}n",
                 f"meas tran i0 find i({src}) at={ta:.9g}n",
                 f"meas tran iend find i({src}) at={tend - 0.001:.9g}n",
                 f"let ithr = {DISABLE_FRACTION:g} * i0"]
        out1 = self.sp.values(self.sp.cmd(cmds), ["i0", "iend"])
        i0, iend = out1["i0"], out1["iend"]
        # the driven current flows out of the cell into the source when the driven value is 1, into the cell
        # when it is 0 (ngspice's i(v) runs from the source's + node through it)
        if (i0 > 0) != (v == 1) or abs(iend) >= DISABLE_FRACTION * abs(i0):
            raise SpiceError(f"{cell.name}: {out} drives {i0:.4g} A into the held rail before the {pin} disabling "
                             f"edge and {iend:.4g} A at its end (state {state}): not a release")
        direction = "fall" if i0 > 0 else "rise"
        ans = self.sp.cmd([f"meas tran dz trig v(c{k}_{pl}) val={DELAY_TH * vdd:.9g} {edge_in}=1 "
                           f"targ i({src}) val=$&ithr {direction}=LAST", "destroy all"])
        self.sp.transients += 1
        return self.sp.values(ans, ["dz"])["dz"] * 1e9, i0

    def recovery(self, k, cell, out, load):
        """A tie output pulled to the opposite rail (R_PULL) and released at T0, with `load` pF: its 20-80 %
        transition back to its level (ns). The other outputs carry 1 aF."""
        vdd, ta = self.vdd, T0
        v = cell.functions[out].eval({})
        ctl = [(0, 1), (ta, 1), (ta + 0.001, 0), (1e9, 0)]
        tend = ta + SEARCH_WINDOW
        on = f"c{k}_{out.lower()}"
        lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
        cmds = self._loads(k, cell, {out: load}) + self._pull(k, cell, {out: (1 - v, ctl)})
        cmds += [f"tran {SEARCH_TSTEP:.6g}n {tend:.9g}n", f"meas tran va find v({on}) at={ta:.9g}n",
                 f"meas tran ve find v({on}) at={tend - 0.001:.9g}n"]
        if v:
            cmds.append(f"meas tran s1 trig v({on}) val={lo:.9g} rise=1 targ v({on}) val={hi:.9g} rise=1")
        else:
            cmds.append(f"meas tran s1 trig v({on}) val={hi:.9g} fall=1 targ v({on}) val={lo:.9g} fall=1")
        cmds.append("destroy all")
        r = self.sp.values(self.sp.cmd(cmds), ["va", "ve", "s1"])
        self.sp.transients += 1
        start_ok = r["va"] < lo if v else r["va"] > hi
        if not start_ok or abs(r["ve"] - v * vdd) > SETTLE * vdd:
            raise SpiceError(f"{cell.name}: {out} at {r['va']:.4f} V when released and {r['ve']:.4f} V at the end "
                             f"(load {load} pF): the pull did not hold it past the threshold, or it did not recover")
        return r["s1"] * 1e9

    # ---------------------------------------------------------------- plan per cell
    def arcs(self, cell, out):
        """Timing arcs of one output, in input order: one arc per pin and sense, without `when`
        (specification, 5.2): dict(pin, sense, states, when=None, sdf_cond=None). A pin whose effect is positive
        in some states of the other inputs and negative in others (the select of a mux) has two arcs, a
        positive_unate one over the states of that sense and a negative_unate one over the others, as the kit's
        Liberty writes the select arcs of sky130_fd_sc_hd__mux2_1. Each arc is measured in every one of its
        states; its tables hold at each point the largest value over them (worst_over_states)."""
        res = []
        f = cell.functions[out]
        for p in cell.inputs:
            a = arc_analysis(f, cell.inputs, p, cell.three_state.get(out))
            others = [n for n in cell.inputs if n != p]
            for sense, sts in (("positive_unate", a["positive"]), ("negative_unate", a["negative"])):
                if sts:
                    res.append({"pin": p, "sense": sense, "states": sts, "others": others, "when": None,
                                "sdf_cond": None})
        return res

    def tri_arcs(self, cell, out):
        """three_state arcs of a tri-state output: per pin that switches it between high-Z and driven, the
        tristate_analysis entries (side-input states, enabling pin value, driven value), one
        three_state_enable and one three_state_disable arc each. timing_sense: positive_unate when the pin's
        rise enables (or disables), negative_unate when its fall does."""
        hiz = cell.three_state.get(out)
        if hiz is None:
            return []
        res = []
        for p in cell.inputs:
            ts = tristate_analysis(cell.functions[out], hiz, cell.inputs, p)
            if not ts:
                continue
            if len({t["enable"] for t in ts}) != 1:
                raise ValueError(f"{cell.name}: {p} enables {out} on its rise in some states, on its fall in others")
            if {t["value"] for t in ts} != {0, 1}:
                raise ValueError(f"{cell.name}: {p} enables {out} to one value only; no table for the other edge")
            en = ts[0]["enable"]
            res.append({"pin": p, "states": ts, "others": [n for n in cell.inputs if n != p],
                        "enable_sense": "positive_unate" if en else "negative_unate",
                        "disable_sense": "negative_unate" if en else "positive_unate"})
        return res

    def maxcap(self, k, cell, out, arcs, log, tris=()):
        """The load at which the slowest 20-80 % output transition (all arcs of the output, combinational and
        three_state_enable, in every sensitising state, input slews at both ends of the table, both edges)
        reaches MAX_TRANSITION: two
        starting loads, then SEARCH_STEPS secant steps; the last estimate is rounded down to 4 significant
        digits."""
        def f(c):
            trs = []
            for a in arcs:
                for st in a["states"]:
                    for s in (SLEWS[0], SLEWS[-1]):
                        r = self.edge_pair(k, cell, a["pin"], st, s / (SLEW_HI - SLEW_LO), SEARCH_WINDOW,
                                           {out: c}, tstep=SEARCH_TSTEP)["outputs"][out]
                        trs += [r["rise"]["transition"], r["fall"]["transition"]]
            for a in tris:
                for ts in a["states"]:
                    for s in (SLEWS[0], SLEWS[-1]):
                        trs.append(self.tri_pair(k, cell, out, a["pin"], ts, s / (SLEW_HI - SLEW_LO), SEARCH_WINDOW,
                                                 c, tstep=SEARCH_TSTEP)["transition"])
            return reduce.worst_transition(trs)
        return self.search(cell, out, f, log)

    def tie_maxcap(self, k, cell, out, log):
        """A tie output's max_capacitance: the load at which its recovery (recovery()) has a 20-80 % transition
        of MAX_TRANSITION; the same search as maxcap()."""
        return self.search(cell, out, lambda c: self.recovery(k, cell, out, c), log)

    def search(self, cell, out, f, log):
        pts = [(c, f(c)) for c in SEARCH_C]
        for _ in range(SEARCH_STEPS):
            (c0, f0), (c1, f1) = pts[-2], pts[-1]
            c2 = reduce.secant_step(c0, f0, c1, f1, MAX_TRANSITION)
            c2 = min(max(c2, 0.002), 5.0)
            pts.append((c2, f(c2)))
        cmax = reduce.round_down(pts[-1][0], 4)
        # the fit of the last two points at different loads (the secant may land on the same load twice once it
        # has converged; seen at ss on conb_1)
        (c1, f1) = pts[-1]
        c0, f0 = next((c, t) for c, t in reversed(pts[:-1]) if c != c1)
        slope = (f1 - f0) / (c1 - c0)
        log.append(f"{cell.name}.{out}: max_capacitance search " +
                   ", ".join(f"{c:.6g} pF -> {t:.4f} ns" for c, t in pts) + f"; max_capacitance {cmax:.6g} pF")
        return cmax, {"points": pts, "slope": slope, "intercept": f1 - slope * c1}

    def characterise_cell(self, k, cell, log):
        self.select(k)
        vdd = self.vdd
        res = {"name": cell.name, "area": cell.area, "inputs": cell.inputs, "outputs": cell.outputs,
               "functions": {o: cell.meta["function"][o] for o in cell.outputs}, "devices": cell.devices,
               "pex": str(cell.pex_path), "supplies": cell.supplies, "ports": cell.ports,
               "kind": cell.kind,
               "three_state": {o: cell.meta["three_state"][o] for o in cell.three_state}}
        # leakage per input state
        res["leakage"] = []
        for st in states(cell.inputs):
            res["leakage"].append({"when": when_string(st, cell.inputs) if cell.inputs else None,
                                   "state": st, "value": self.leakage(k, cell, st)})
        res["cell_leakage_power"] = reduce.mean(x["value"] for x in res["leakage"])
        if not cell.outputs:
            return res
        if not cell.inputs:
            # a tie cell: no arc, no pin capacitance; each output's max_capacitance from its recovery
            res["pins"], res["input_power"], res["out"] = {}, {}, {}
            for o in cell.outputs:
                cmax, fit = self.tie_maxcap(k, cell, o, log)
                res["out"][o] = {"arcs": [], "power": [], "tristate": [], "max_capacitance": cmax, "loads": None,
                                 "maxcap_search": fit["points"], "capacitance": None}
            return res
        # pin capacitance, charge method, every state of the other inputs
        res["pins"] = {}
        for p in cell.inputs:
            others = [n for n in cell.inputs if n != p]
            rise, fall = {}, {}
            for st in states(others):
                key = when_string(st, others) or "-"
                rise[key], fall[key] = self.charge(k, cell, p, st)
            kr, cr = reduce.largest(rise)
            kf, cf = reduce.largest(fall)
            res["pins"][p] = {"rise_by_state": rise, "fall_by_state": fall,
                              "rise_capacitance": cr, "rise_state": kr,
                              "fall_capacitance": cf, "fall_state": kf,
                              "capacitance": reduce.pin_capacitance(cr, cf)}
        # input-pin internal power: the pin toggles in every state of the other inputs that leaves all outputs
        # unchanged; outputs unloaded
        res["input_power"] = {}
        for p in cell.inputs:
            others = [n for n in cell.inputs if n != p]
            groups = []
            for st in states(others):
                if any(cell.out_value(o, {**st, p: 0}) != cell.out_value(o, {**st, p: 1}) for o in cell.outputs):
                    continue
                rp, fp = [], []
                for s in SLEWS:
                    r = self.edge_pair(k, cell, p, st, s / (SLEW_HI - SLEW_LO), POWER_WINDOW, {})
                    rp.append(r["energy"]["1"])
                    fp.append(r["energy"]["2"])
                groups.append({"when": when_string(st, others), "rise_power": rp, "fall_power": fp})
            res["input_power"][p] = groups
        # outputs: max_capacitance, then the tables
        res["out"] = {}
        for o in cell.outputs:
            arcs = self.arcs(cell, o)
            tris = self.tri_arcs(cell, o)
            if not arcs and not tris:
                res["out"][o] = {"arcs": [], "power": [], "tristate": [], "max_capacitance": None,
                                 "capacitance": None}
                continue
            cmax, fit = self.maxcap(k, cell, o, arcs, log, tris)
            loads = [round(LOAD_MIN * (cmax / LOAD_MIN) ** (j / (NPOINTS - 1)), 7) for j in range(NPOINTS)]
            loads[-1] = cmax

            def window_for(s, c):
                tr_est = max(fit["intercept"] + fit["slope"] * c, 0.01)
                return 1.0 + 10.0 * tr_est + s / (SLEW_HI - SLEW_LO), tstep_for(tr_est)

            for a in arcs:
                per_state = []
                for st in a["states"]:
                    tabs = {n: [] for n in TABLE_NAMES}
                    for s in SLEWS:
                        row = {n: [] for n in tabs}
                        for c in loads:
                            window, step = window_for(s, c)
                            r = self.edge_pair(k, cell, a["pin"], st, s / (SLEW_HI - SLEW_LO), window, {o: c},
                                               tstep=step)
                            ro = r["outputs"][o]
                            row["cell_rise"].append(ro["rise"]["delay"])
                            row["cell_fall"].append(ro["fall"]["delay"])
                            row["rise_transition"].append(ro["rise"]["transition"])
                            row["fall_transition"].append(ro["fall"]["transition"])
                            # internal energy of each output edge: the supply energy of the edge less
                            # 1/2 C_load VDD^2, on the rise and on the fall alike (specification, 5.2)
                            row["rise_power"].append(reduce.internal_energy(r["energy"][ro["rise"]["edge"]], c, vdd))
                            row["fall_power"].append(reduce.internal_energy(r["energy"][ro["fall"]["edge"]], c, vdd))
                        for n in tabs:
                            tabs[n].append(row[n])
                    per_state.append((when_string(st, a["others"]), tabs))
                a["by_state"] = per_state
                a["measured"] = [w for w, _ in per_state]
                for n in TABLE_NAMES:
                    a[n], a[n + "_from"] = reduce.worst_over_states([(w, t[n]) for w, t in per_state])
            # output internal power: one group per related pin, without `when`: at each point the largest over
            # every state that sensitises the pin, of both senses (the kit's mux2_1 has one S group)
            power = []
            for p in cell.inputs:
                mine = [(w, t) for a in arcs if a["pin"] == p for w, t in a["by_state"]]
                if not mine:
                    continue
                g = {"pin": p, "measured": [w for w, _ in mine]}
                for n in ("rise_power", "fall_power"):
                    g[n], g[n + "_from"] = reduce.worst_over_states([(w, t[n]) for w, t in mine])
                power.append(g)
            for a in tris:
                self.tri_tables(k, cell, o, a, loads, window_for)
            trans = [max(r) for a in arcs for r in a["rise_transition"] + a["fall_transition"]]
            trans += [max(r) for a in tris for r in a["enable"]["rise_transition"] + a["enable"]["fall_transition"]]
            worst_edge = max(trans)
            log.append(f"{cell.name}.{o}: slowest table transition at max_capacitance {worst_edge:.4f} ns")
            res["out"][o] = {"arcs": arcs, "power": power, "tristate": tris, "max_capacitance": cmax, "loads": loads,
                             "maxcap_search": fit["points"], "max_table_transition": worst_edge, "capacitance": None}
        # tri-state outputs in the held circuit: three_state_disable delays, capacitance in the Z state
        if k in self.held:
            kh = self.held[k]
            self.select(kh)
            for o in cell.three_state:
                for a in res["out"][o]["tristate"]:
                    self.disable_tables(kh, cell, o, a, log)
                res["out"][o]["capacitance"] = self.z_capacitance(kh, cell, o, res["out"][o], log)
        return res

    def tri_tables(self, k, cell, out, a, loads, window_for):
        """three_state_enable tables of arc `a` (pin a["pin"]) and the internal power of its pin's edges, one
        group per side-input state. Enable: cell_rise and rise_transition from the states whose driven value is 1
        (Z -> 1), cell_fall and fall_transition from those whose value is 0 (Z -> 0); at each point the largest
        over those states (specification, 5.2: the arc has no `when`). Internal power (`when` = the side-input
        state, as the kit's einvp_1): rise_power is the energy of the edge that makes the output rise (Z -> 1 on
        enable; 0 -> Z, the Liberty's rise of a disable), fall_power that of the other edge; 1/2 C_load * VDD^2
        is subtracted from each enabling edge (the output swings over it), nothing from a disabling edge."""
        vdd = self.vdd
        per_state = []
        for ts in a["states"]:
            tab = {n: [] for n in ("delay", "transition", "e_enable", "e_disable")}
            for s in SLEWS:
                row = {n: [] for n in tab}
                for c in loads:
                    window, step = window_for(s, c)
                    r = self.tri_pair(k, cell, out, a["pin"], ts, s / (SLEW_HI - SLEW_LO), window, c, tstep=step)
                    row["delay"].append(r["delay"])
                    row["transition"].append(r["transition"])
                    # the enabling edge swings the output (Z -> 1 from 0, Z -> 0 from VDD): 1/2 C_load VDD^2 off,
                    # as every output edge (5.2); the disabling edge leaves it on its capacitor: nothing off
                    row["e_enable"].append(reduce.internal_energy(r["energy"]["1"], c, vdd))
                    row["e_disable"].append(r["energy"]["2"])
                for n in tab:
                    tab[n].append(row[n])
            per_state.append((ts, tab))
        ones = [tab for ts, tab in per_state if ts["value"] == 1]
        zeros = [tab for ts, tab in per_state if ts["value"] == 0]
        a["enable"] = {"sense": a["enable_sense"],
                       "cell_rise": reduce.worst_table([t["delay"] for t in ones]),
                       "cell_fall": reduce.worst_table([t["delay"] for t in zeros]),
                       "rise_transition": reduce.worst_table([t["transition"] for t in ones]),
                       "fall_transition": reduce.worst_table([t["transition"] for t in zeros])}
        a["power"] = []
        for ts, tab in per_state:
            rise, fall = (tab["e_enable"], tab["e_disable"]) if ts["value"] else (tab["e_disable"], tab["e_enable"])
            a["power"].append({"when": when_string(ts["state"], a["others"]), "rise_power": rise, "fall_power": fall})

    def disable_tables(self, kh, cell, out, a, log):
        """three_state_disable tables of arc `a` (held circuit kh): one value per input slew (the output is held
        by a source, so the table has no load axis). cell_rise is 0 -> Z (states whose driven value is 0),
        cell_fall 1 -> Z; each the largest over those states."""
        per_state = []
        for ts in a["states"]:
            row, i0 = [], None
            for s in SLEWS:
                d, i0 = self.disable_delay(kh, cell, out, a["pin"], ts, s / (SLEW_HI - SLEW_LO))
                row.append(d)
            per_state.append((ts, row))
            log.append(f"{cell.name}.{out}: {a['pin']} disable in state {when_string(ts['state'], a['others'])}: "
                       f"driven current {i0 * 1e6:.2f} uA before the edge")
        a["disable"] = {"sense": a["disable_sense"],
                        "cell_rise": reduce.worst_table([[r] for ts, r in per_state if ts["value"] == 0])[0],
                        "cell_fall": reduce.worst_table([[r] for ts, r in per_state if ts["value"] == 1])[0]}

    def z_capacitance(self, kh, cell, out, o_res, log):
        """Capacitance of a tri-state output in the Z state (held circuit kh): the charge method on the output's
        source, in every input state that puts it in high-Z; the largest rising or falling value."""
        vals = {}
        for st in states(cell.inputs):
            if cell.out_value(out, st) != "z":
                continue
            cr, cf = self.charge(kh, cell, out, st, held_output=True)
            vals[when_string(st, cell.inputs) + " rise"] = cr
            vals[when_string(st, cell.inputs) + " fall"] = cf
        key, cap = reduce.largest(vals)
        o_res["capacitance_by_state"] = vals
        log.append(f"{cell.name}.{out}: capacitance in the Z state {cap:.6g} pF ({key})")
        return cap


def git_commit(top):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=top, stdout=subprocess.PIPE,
                              stderr=subprocess.DEVNULL, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=top, stdout=subprocess.PIPE,
                               stderr=subprocess.DEVNULL, text=True).stdout.strip()
    except OSError:
        return "uncommitted (git not run)"
    if head.returncode != 0:
        return "uncommitted (the repository has no commit yet)"
    if dirty:
        return f"uncommitted (working tree differs from {head.stdout.strip()})"
    return head.stdout.strip()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", required=True, help="space-separated cell names")
    ap.add_argument("--cells-dir", default="build/cells")
    ap.add_argument("--corners", default="tech/corners.tsv")
    ap.add_argument("--run", required=True, help="run folder for ngspice")
    ap.add_argument("--out", required=True, help="Liberty file to write")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""), help="default: $PDK_ROOT")
    args = ap.parse_args()

    top = Path(args.corners).resolve().parent.parent
    corner = read_corners(args.corners)[args.corner]
    cells = [Cell(n, args.cells_dir) for n in args.cells.split()]
    if not args.pdk_root:
        sys.exit("PDK_ROOT is not set and --pdk-root not given")
    models = Path(args.pdk_root) / MODELS_REL
    if not models.is_file():
        sys.exit(f"models file {models} missing")
    t0 = time.time()
    bench = Bench(corner, cells, args.run, args.pdk_root)
    log = []
    # the header names the models file by $PDK_ROOT, never by this machine's path (specification, 5.2)
    results = {"corner": corner, "models": f"$PDK_ROOT/{MODELS_REL}", "cells": []}
    for k, cell in enumerate(cells):
        results["cells"].append(bench.characterise(k, cell, log))
    wall = time.time() - t0
    results.update({"ngspice": bench.version, "transients": bench.transients, "operating_points": bench.ops,
                    "wall_s": round(wall, 1), "commit": git_commit(top), "log": log,
                    "cells_dir": str(Path(args.cells_dir)), "slews": list(SLEWS)})
    run = Path(args.run)
    (run / "results.json").write_text(json.dumps(results, indent=1))
    import liberty
    text = liberty.write(results)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    summary = (f"characterised {len(cells)} cells at {args.corner}: {bench.transients} transients, "
               f"{bench.ops} operating points, {wall:.1f} s wall time; wrote {args.out}")
    (run / "summary.txt").write_text(summary + "\n" + "\n".join(log) + "\n")
    print(summary)
    for ln in log:
        print("  " + ln)


if __name__ == "__main__":
    main()
