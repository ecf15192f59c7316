# Characterisation: Liberty, Verilog models, K-lib, K-verilog

This folder makes the per-corner Liberty files (abtgate specification, sections 3 and 5.2) and the Verilog
models (section 5.1), and holds the checks K-lib and K-verilog (section 6). Targets are in `char/char.mk`.

| target | what it does |
|---|---|
| `make lib` | one characterisation run (`char/characterise.py`) per corner of `CORNERS` (tt, ss; values from `tech/corners.tsv`) on the Magic-extracted netlists with parasitic C (`build/cells/<cell>/<cell>.pex.spice`) of all `CELLS`; writes `build/lib/<lib>.lib`. `make -j2 lib` runs both corners at once, one ngspice thread each. |
| `make verilog` | `build/cells/<cell>/<cell>.v` from the cell's JSON and `build/lib/abtgate__tt_025C_1v80.lib` |
| `make update-views` | copies `build/lib/*.lib` to `lib/` and the models to `cells/<short>/<cell>.v`, then rewrites the patches of `tests/cases/K-lib` and `tests/cases/K-verilog` (`char/fault_patches.py`), whose context lines hold figures of the views. Double-colon rule: other fragments can add their views. |
| `make K-lib` | regenerates `build/lib` (make's dependencies) and compares every figure of `lib/` with it; `build/reports/K-lib.txt` |
| `make K-verilog` | committed models against the committed tt Liberty; `build/reports/K-verilog.txt` |

Files: `characterise.py` (the ngspice session and the measurements), `liberty.py` (writer and strict parser),
`verilog.py` (model writer and specify parser), `boolexpr.py` (Liberty expressions: unateness, sensitising
states, `when`), `cellinfo.py` (JSON, port lists, corners), `reduce.py` (every worst/largest selection and
K-lib's limit, unit-tested in `tests/test_40_lib.py`), `klib.py`, `kverilog.py`, `fault_patches.py`.

## The characterisation run

- One characterisation run per corner, with one circuit per cell (`build/run/char/<corner>/deck_<k>.cir`):
  `.lib <literal path>/sky130A/libs.tech/combined/sky130.lib.spice <section>`, `.temp`, the cell's
  `.pex.spice` included and instantiated once with its own supply sources (VPWR, VPB at VDD; VGND, VNB
  at 0; a cell without VPB/VNB ports, like the tap cell, gets only the others), one PWL source per input
  and one capacitor per output. The outputs of a tri-state or tie cell also get a switched pull: a B source
  `I = ctl * (V(out) - V(rail)) / 100 ohm`, whose control `ctl` (0 or 1) and `rail` (0 or VDD) are PWL
  sources; it is off (ctl 0) in every measurement but the two that name it below. Each tri-state cell has
  a second circuit (`deck_<n>.cir` after the cells', title "... outputs held") in which each output is a
  PWL voltage source instead of the capacitor: three_state_disable and the Z-state capacitance are
  measured there. `.spiceinit`: `ngbehavior=hsa`, `ng_nomodcheck`, `num_threads=1`;
  `OMP_NUM_THREADS=1`.
- ngspice runs in pipe mode, one process per cell, one after the other (`ngspice -p deck_<k>.cir`; a
  tri-state cell's held circuit is loaded into the same process with `source`). Until release 0.1 one
  process loaded every cell's circuit with `source`; with 12 circuits that no longer works: ngspice's `source`
  takes longer with every deck already sourced into the process (on this machine, with other runs beside it,
  18, 35, 65 and 100 s for the 2nd to 5th circuit, and as slow after `remcirc` of the earlier ones), about
  19 min of loading for 12. `characterise.py` reads the circuit numbers from `setcirc`'s list (by each deck's
  title), selects a circuit with `setcirc` before measuring it (the answer must name it), then sends `alter`
  (sources, loads), `tran`, `meas`, `op` and reads the answers. A transient solves the selected cell alone.
  Every command is logged in `session_<k>.cmd`, every answer in `session_<k>.out` (k: the cell's circuit).
  Any `Error`, any failed `meas`, a missing answer, an early end or a non-zero exit of ngspice stops the run
  with a non-zero exit; every process must report the same ngspice version.
- Each transient is an edge pair: the pin ramps 0 -> VDD at 0.1 ns and back after a settle window. The ramp
  is linear, full swing, `slew / 0.6` long (the table's input transition is the 20-80 % time, slew_derate 1),
  written as 10 PWL segments (breakpoints). Maximum time step: output transition estimate / 50, within
  0.5-10 ps (against 0.2 ps steps, on 20 points of mux2i_1's S->Y arc with the schematic netlist, delays
  moved by at most 0.34 ps and internal energies by at most 7e-5 pJ). Settle window after a ramp: `1 ns + 10 x` the estimated output transition (the linear fit of the
  max_capacitance search) plus the ramp; at each window's start and end every output must be within
  0.2 % of VDD of its logic value (`boolexpr` evaluates the function), or the run fails (this also catches a
  wrong port order or function).
- Leakage: `op` per input state with `gmin` lowered to 1e-15 S for the operating point (the default
  1e-12 S adds pA of its own at every junction), then restored. At each operating point every driven output
  (not high-Z) must be within 0.2 % of VDD of its logic value (the tie cell's HI and LO included), or the run
  fails.
- Counts on this machine before release 0.1's other cells (3 logic + 2 row cells: mux2i_1, mux2_1, buf_1,
  tap, fill): 382 transients and 20 operating points per corner. tt on one core (`taskset -c 2 python3 char/characterise.py --corner tt ...`, the characteriser of
  commit d53a2c0, one circuit per cell): 395 s; the same corner at the same time on another core with the
  characteriser of its parent, all cells in one circuit: 451 s. The two Liberty files differ by at most 0.82 % (an
  internal-power entry); the committed ones are the per-cell circuits'. `make K-lib` runs the two
  corners side by side (`-j` the number of corners).
  Two runs of the tt corner gave byte-identical Liberty apart from the commit line (2 logic cells, one
  circuit).
  All 11 cells of release 0.1 (5 logic, tie, tap, 4 fill; 12 circuits), commit 8f03ac7, `make -j2 lib`
  (the two corners side by side, with other workers' runs on the machine): 544 transients and 30 operating
  points per corner; tt 278 s, ss 281 s. The figures of mux2i_1, mux2_1, buf_1, tap and fill_1 in both
  files are equal, digit for digit, to those of the Liberty made before (one process, 5 circuits).
  With one arc per pin and sense, each measured in every sensitising state (section 5.2), commit 17f912a,
  `make -j2 update-views` with other runs on the machine: 676 transients and 30 operating points per corner;
  tt 324 s, ss 323 s.

## What the Liberty holds and how each figure is measured

Units, thresholds and axes follow the kit's Liberty: time 1 ns, capacitance 1 pF, voltage 1 V, current 1 mA,
leakage 1 nW, energy in pJ (V x pF); delay 50 % in to 50 % out; transition 20-80 %, slew_derate 1.

- **Axes.** input transition (index_1): 0.01, 0.0349964, 0.1224745, 0.4286161, 1.5 ns (geometric);
  load (index_2): 0.0005 pF to max_capacitance, 5 points, geometric, the last equal to max_capacitance.
- **max_capacitance** (per output): the load at which the slowest 20-80 % output transition reaches
  1.5 ns, the block's max transition (specification, section 8.4). Slowest over every arc of the output,
  both output edges and the two table-end input transitions (0.01 and 1.5 ns). Found by count, not by
  tolerance: loads 0.05 and 0.15 pF, then 2 secant steps, the last load rounded down to 4 significant digits.
  The search and the slowest table entry at max_capacitance are printed in `build/run/char/<corner>/summary.txt`
  (tt, commit 8f03ac7: mux2i_1 0.1773 pF, slowest table transition 1.4993 ns; buf_1 0.1819 pF, 1.4994 ns;
  inv_1 0.1764 pF, 1.4991 ns; einvp_1 0.06942 pF, 1.4979 ns).
- **Timing arcs** (cell_rise, cell_fall, rise_transition, fall_transition), one `timing` group per input pin
  and sense, without `when` (specification, 5.2). The sense comes from the function: the states of the other
  inputs in which the output follows the pin are its positive_unate states, those in which it follows the
  inverse its negative_unate states. A pin with states of one sense has one arc (mux2i_1 I0->Y,
  negative_unate, over I1=0 and I1=1 with S=0); a pin with both (the select of a mux) has two, a
  positive_unate and a negative_unate one, as the kit's Liberty writes the S arcs of
  sky130_fd_sc_hd__mux2_1 (mux2i_1 S->Y: positive_unate in state I0&!I1, negative_unate in !I0&I1). Each arc
  is measured in every one of its states, and each table entry is the largest over them
  (`reduce.worst_over_states`); a comment in the group numbers the states and names, for each table, the
  state that gave every entry or a grid of state numbers (rows: input transition). Cost: the data arcs of the
  two muxes are measured in two states each. The two states of mux2i_1's data arcs differ by at most 0.21 %
  at any entry of any table (`char/characterise.py --corner tt --cells "abtgate__mux2i_1 abtgate__einvp_1"`
  on the tree of the commit that adds this paragraph): the unselected input sits behind an off transmission
  gate.
- **Pin capacitance, charge method** (the definition shared with K-scap): an ideal source ramps the pin
  linearly 0 -> VDD in 100 ps with the other inputs held, outputs unloaded (1 aF; the Liberty files made before
  commit 17f912a wrote the load as `1e-06p`, which ngspice's `alter` reads as 1 uF, so those
  files' pin capacitances and input-pin powers were measured with every output held; K-entries found it:
  inv_1 A 2.203 fF written against 2.592 fF measured at tt); the source current is
  integrated from the start of the ramp to 2 ns after its end; C = |Q| / VDD. The falling ramp (VDD -> 0,
  same window) starts 0.4 ns after the rising one's window. rise_capacitance = the largest over the states
  of the other inputs of the rising-ramp value, fall_capacitance likewise from the falling ramp, and
  `capacitance` = the larger of the two (section 6, K-scap). 1 ps time step.
- **Internal power of output arcs** (rise_power, fall_power tables; one internal_power group per related
  pin, without `when`, as the kit's mux2_1 has one S group): E = the energy drawn from VPWR and VPB together,
  VDD x (charge from both), integrated over the edge's window (ramp start to the end of its settle window),
  less 1/2 C_load x VDD^2 on the rising and on the falling edge alike (specification, 5.2, as the kit's
  Liberty counts it; `reduce.internal_energy`): rise plus fall is the cycle's energy less C_load x VDD^2, and
  the fall_power of a large load is negative, as the kit's (sky130_fd_sc_hd__mux2i_1 at tt, 0.0686745 pF: S->Y
  rise_power 0.1198 pJ, fall_power -0.1055 pJ, with 1/2 C VDD^2 = 0.111 pJ). rise_power is the output's
  rising edge. Each entry is the largest over every state that sensitises the pin (both senses; the same
  transients as the timing tables); the group's comment names the state of each entry. Leakage over the window
  (below 1e-6 pJ) is not subtracted.
- **Internal power of input pins** (rise_power, fall_power vs input transition): for every state of the
  other inputs in which toggling the pin changes no output, one internal_power group with that `when`
  (mux2i_1 S: `!I0&!I1` and `I0&I1`, i.e. S toggling with the data held equal; I0: `!I1&S`, `I1&S`; I1:
  `!I0&!S`, `I0&!S`). Energy drawn from VPWR and VPB over the ramp and a 3 ns window, outputs unloaded; the
  pin's own driver (the ideal source) is not counted. buf_1's A changes X in every state, so A has no
  input-pin group (as the kit's buf_1); its energy is in the A->X output tables.
- **Leakage**: leakage_power per input state (`when` over all inputs) = VDD x the DC current drawn from
  VPWR and VPB; cell_leakage_power = their mean (as the kit). A high-Z output floats at the level the
  leakage of its off devices gives. Tap and fill cells (fill_1, fill_2, fill_4, fill_8): area,
  cell_leakage_power (their extracted netlists hold capacitors only: 0) and pg_pins; no signal pin.
- **Other entries**: area (JSON width x height), function (JSON), max_transition 1.5 ns on every signal pin
  and default_max_transition 1.5, power_down_function on outputs, pg_pin VPWR (primary_power),
  VGND (primary_ground), VPB (nwell), VNB (pwell) for the supplies the cell has, voltage_map, related_power_pin
  and related_ground_pin on every signal pin; library attributes as the kit's (units, nom_process/
  temperature/voltage, operating_conditions named after the library, default_* values, thresholds,
  slew_derate_from_library, templates). No wire-load models: the block is timed with extracted parasitics.
- **Header comment**: tool and version, transient and operating-point counts, models file and section,
  corner, netlist kind (read from each netlist: Magic's `NGSPICE file created from <cell>.ext` header, and
  the capacitor count), and `git rev-parse --short HEAD`, or "uncommitted" with the reason (no commit yet,
  or a dirty tree and the HEAD it differs from).

## Tri-state outputs (einvp_1)

The JSON's `three_state` gives each tri-state output's high-Z condition (einvp_1: Z high-Z when `!TE`).
A state in which the output is high-Z at either value of a pin blocks that pin's combinational arc; a pin that
switches the output between high-Z and driven has a three_state_enable and a three_state_disable arc.

- **Pin Z**: `function` (JSON, "!A") and `three_state` (JSON, "!TE"), written as the JSON gives them;
  `capacitance` in the Z state: the charge method (as for input pins) on the held circuit's output source, with
  TE = 0 and A at 0 and at 1, the largest of the rising and falling ramps over those states (einvp_1 writes
  no rise/fall_capacitance on Z, as the kit).
- **A -> Z** (combinational, negative_unate, no `when`): measured as every combinational arc, with TE = 1,
  the only state of TE that sensitises it.
- **three_state_enable** (TE rising; `timing_sense` positive_unate as the kit's einvp_1): cell_rise and
  rise_transition are Z -> 1 (A = 0), cell_fall and fall_transition Z -> 0 (A = 1); 5 x 5 tables on the same
  axes as the output's other arcs. Measurement (one transient per state, input transition and load): the
  output's pull holds Z at the rail opposite its driven value (A = 0: Z at 0) until 2 ps before the TE ramp
  starts and is then off (released with a 1 ps ramp); Z floats on the load capacitor alone, TE ramps, and the
  delay is TE 50 % to Z 50 %, the transition Z's 20-80 %. Z must be at the opposite rail when TE starts and
  at its driven value (0.2 % of VDD) before TE falls back. Each entry is the largest over the side-input states
  that give that output edge (specification, 5.2; for einvp_1 one state each).
- **three_state_disable** (TE falling; `timing_sense` negative_unate as the kit's): cell_rise is 0 -> Z
  (A = 1), cell_fall 1 -> Z (A = 0), the Liberty's convention. The kit's einvp_1 disable tables are nearly
  flat along their load axis and its disable transitions are scalar 0. Measurement used here: in the held
  circuit Z is held by an ideal source at the rail opposite its driven value (A = 0: Z held at 0, as by a bus
  driven the other way), TE = 1 at first, so the enabled driver drives its saturation current I0 into that
  source (tt: 68 uA from the PMOS pair, -159 uA from the NMOS pair); TE then ramps down, and the delay runs
  from TE's 50 % crossing to the last time the current the cell drives into the source crosses 10 % of I0:
  the time after which the driver has released the output. At a slow TE the current can fall to 10 % before
  TE reaches 50 %: the delay is then negative (ss, 0 -> Z at 0.43 and 1.5 ns), as the kit's tables hold
  negative delays too. With Z held by a source the load plays no part,
  so the tables have one axis (input transition; template `del_1_5`, variable_1 `input_net_transition`),
  not a load axis filled with repeated values. rise_transition and fall_transition are scalar 0, as the kit
  writes them: the arc leaves the output floating and makes no transition of its own (OpenSTA warns on a
  disable arc without transition tables). The run fails when the current before the edge has the wrong sign
  or the current at the end of the transient (ramp + 2 ns) is not below 10 % of I0.
- **Internal power of TE** (as the kit's einvp_1: internal_power groups on Z with `related_pin : "TE"`,
  one per state of A, `when : "!A"` and `when : "A"`; TE has no input-pin group, since toggling it always
  changes Z between driven and high-Z): from the enable transient above (Z on its load capacitor, pull off),
  the energy drawn from VPWR and VPB in the window of each TE edge. rise_power is the edge that makes Z rise in
  the Liberty's sense (state !A: the enable, Z -> 1; state A: the disable, 0 -> Z), fall_power the other one;
  1/2 C_load x VDD^2 is subtracted from each enabling edge, where Z swings (from 0 to 1, or from VDD to 0 after
  the pull held it there), as from every output edge of this library (specification, 5.2); nothing is
  subtracted from a disable, where Z keeps its level on the capacitor. An output rise (enable to 1) and an
  output fall (enable to 0) together are then that cycle's energy less C_load x VDD^2, as for the other arcs.
- **Internal power of A**: one input-pin group, `when : "!TE"` (A toggling while Z is high-Z changes no
  output), measured as every input-pin group with Z floating.
- **max_capacitance** on Z: the search of every output, over the A -> Z arc and the two enable edges.

## Tie outputs (conb_1)

conb_1 has no input: no timing arc, no pin capacitance, one leakage state (cell_leakage_power only, no
leakage_power group, as the kit's conb_1), pg_pins, and outputs HI (`function : "1"`) and LO
(`function : "0"`) with max_transition, power_down_function, related_power_pin and related_ground_pin.
**max_capacitance** of a tie output: with no input there is no output transition to bound, so this library
bounds the output's recovery: the output's pull (100 ohm to the opposite rail) holds it past the 20 % (80 %)
threshold, is released at T0 (1 ps), and the output's 20-80 % transition back to its level is measured;
max_capacitance is the load at which that transition reaches 1.5 ns, found by the search of the logic
outputs (loads 0.05 and 0.15 pF, 2 secant steps, rounded down to 4 digits). The kit's conb_1 writes
max_capacitance 1.90 / 2.05 pF (HI / LO) at tt; its measurement is not stated in its Liberty.

## Verilog models

`timescale 1ns/1ps`, `celldefine`, ports in the schematic's order. Power ports are always in the port list
(no USE_POWER_PINS switch), declared `input`, and not read by the logic: a netlist that connects them
(write_verilog -include_pwr_gnd) and one that leaves them out both simulate. The function is an `assign`
from the Liberty function. `specify`: one path per Liberty timing arc, `(pin +=> out)` for positive_unate,
`-=>` for negative_unate, `=>` for non_unate, conditional arcs as `if (<sdf_cond>) (...)`; a select pin with
an arc per sense has two paths, `(S +=> X)` and `(S -=> X)` (iverilog 12 accepts both on one pin pair);
(rise, fall) = (cell_rise, cell_fall) of the tt Liberty at index_1[2] = 0.1224745 ns, index_2[2] (the
centre of each 5 x 5 table, 0-based), written with the Liberty's digits. Tap and fill models have their
supply ports only.

- Tri-state output: `assign Z = ~TE ? 1'bz : ~A;` (the JSON's three_state, then its function). The
  three_state_enable and three_state_disable arcs of TE become one path with Verilog's six delays,
  `(TE => Z) = (t01, t10, t0Z, tZ1, t1Z, tZ0);` (non-polar, as the kit's einvp_1 model): tZ1, tZ0 = the
  enable's cell_rise, cell_fall at index_1[2], index_2[2]; t0Z, t1Z = the disable's cell_rise (0 -> Z),
  cell_fall (1 -> Z) at index_1[2] (that table has no load axis); t01 and t10 repeat tZ1 and tZ0, since TE
  never switches Z between 0 and 1 itself (the kit's model writes 0 for all six). A -> Z is
  `(A -=> Z) = (rise, fall);`, unconditional like its Liberty arc (the kit writes `if (TE)`). iverilog
  (`-gspecify`) was run on the model: TE rising with A = 0 gives Z 1 after tZ1, TE falling gives z after t1Z.
- Tie cell: `assign HI = 1'b1; assign LO = 1'b0;` and no specify block.

## Checks

- **K-lib**: for each corner of `CORNERS`, `lib/<lib>.lib` and the regenerated `build/lib/<lib>.lib` must
  both parse completely (the parser raises on any text it cannot read, on a table whose shape does not
  match its axes, and on two entries it cannot tell apart). Entries are keyed by group path (timing,
  internal_power and leakage_power groups by related_pin, when, timing_sense). Missing or extra entries
  fail; strings must be equal; numbers are compared with the regenerated value as reference: time figures
  (ns: delay and transition tables, input-transition axes, max_transition) within max(1 %, 0.5 ps); every
  other figure (capacitances, energies, leakage, load axes, voltages) within 1 %, with no absolute floor,
  as section 6 gives a floor only for time. Comments are not compared, but the committed file's header
  comment must name tool, models, corner, netlists and commit. lib/ must hold no other .lib file.
  OpenSTA and OpenROAD then read each committed file; any line with "warning" or "error", or a cell
  count other than the file's, fails.
- **K-verilog**: each committed model must exist; its specify lines must all parse; each Liberty arc
  (related pin, output, polarity, sdf_cond) must have exactly one path with (rise, fall) equal to the tt
  Liberty's values at the stated point, and no path may lack an arc; a pin's three_state_enable and
  three_state_disable arcs are one path whose six delays must equal the Liberty's as mapped above (an
  enable without its disable, or the reverse, fails); a tie cell (no timing arc) must have no path. The model is regenerated from the
  committed tt Liberty and the cell's JSON and must equal the committed text. (The comparison is with the
  committed Liberty, not build/lib: K-lib already bounds the committed Liberty against the regenerated one,
  and this keeps K-verilog exact on a machine whose ngspice differs in the last digits.)

## Planted faults and limit cases (`make update-views` writes them: `char/fault_patches.py`)

Every `.patch` of `tests/cases/K-lib/{fail,pass}` and `tests/cases/K-verilog/fail` is rewritten from the
committed views (old ones removed first); the edit descriptions (`*.json`) are not. Per logic cell:
P-libdelay (a delay halved) for every cell without one (the first mux cell's `P-libdelay.patch`; buf_1 has
`P-libdelay-buf_1.json` at ss and mux2_1 `P-libdelay-mux2_1.json` at tt; the other corner of each logic cell is
in `P-libdelay-tt-*.json` and `P-libdelay-ss-*.json`), so `P-libdelay-inv_1.patch`, `P-libdelay-einvp_1.patch`
(A -> Z), and for the tri-state cell `P-libdelay-einvp_1-enable.patch` and `-disable.patch`; its
three_state expression inverted, and its Z-state capacitance +1.2 % (fail) and +0.8 % (pass); the tie cell's
first function inverted. K-verilog: every delay of every specify path of every logic cell +1 ps, one patch
each, and the tie model's first constant inverted.

## Limits of this version

- The internal power split (C_load x VDD^2 subtracted on an output rise) is not yet the specification's
  (5.2: ½ C_load VDD^2 on each edge); the tri-state cell uses the library's present split, so that one rule
  holds for every cell until it changes for all of them.
- conb_1's leakage: its two devices have no subthreshold path between the rails (each has Vds = 0) and the
  extracted netlist holds no well diode, so the operating point gives a value at the solver's residue
  (|P| below 1e-7 nW, either sign); it is written as computed.
