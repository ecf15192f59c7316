# Independent benches: K-sim, K-dc, K-scap, K-arc, K-hiz, K-entries and the figures

Benches of the abtgate specification, section 6, written apart from the characteriser (`char/` is
neither read nor imported). Each is a make target (`signoff/bench.mk`) that writes
`build/reports/<id>.txt` and exits non-zero on a miss, a missing input, an unparsed line or a tool
failure. Every ngspice run has its own folder under `build/run/bench/` with a `.spiceinit`
(`ngbehavior=hsa`, `ng_nomodcheck`, `num_threads=1`) and `OMP_NUM_THREADS=1`; one process per corner,
at most two at once (`BENCH_JOBS`, default 2). Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,
section, temperature and VDD from `tech/corners.tsv`. Netlists: `build/cells/<cell>/<cell>.pex.spice`
(Magic extraction with parasitic C); their port list must equal the JSON's `ports`.

| target | what runs | verdict (section 6) |
|---|---|---|
| `K-sim` | per corner: `op` of one instance per input combination; a transient of one instance per single-input transition (ideal ramp, 20-80 % 0.1 ns, 0.005 pF per output: the block's figures of section 8.2; edge at 1 ns, end at 11 ns). Expected values: the committed Verilog model in iverilog over the same vectors. A vector that expects `z` on a tri-state output (JSON `three_state`) gets two more instances, the output through 10 kOhm to VPWR in one and to VGND in the other | before the edge and at every computed point from 5 ns after the ramp start to 11 ns: logic 1 >= 0.9 VDD, logic 0 <= 0.1 VDD (on the instance with no resistor); `z`: the output pulled to VPWR >= 0.9 VDD and the one pulled to VGND <= 0.1 VDD; `x`, or `z` on an output not declared tri-state, fails |
| `K-dc` | per corner, each row cell (ROW_CELLS) by its JSON kind, VPWR+VPB on one source at VDD, VGND+VNB on one at 0 V; the netlist is parsed line by line first. Tap and fill: `op`, the VDD source's current. Tie (conb_1): HI sources 10 uA into an ideal sink to VGND and LO sinks 10 uA from VPWR, both at once; the loads are 0 at the operating point and ramp in (1-2 ns), the outputs are read at 10 ns and must have settled (within 1 mV of 6 ns) | tap and fill: abs(I) <= 1 nA; tie: HI >= VDD - 0.05 V, LO <= 0.05 V (the tie cell's rail current is not judged) |
| `K-scap` | per corner: each select pin of each mux cell ramped 0->VDD and VDD->0 in 100 ps, other inputs held in every state; Q = integral of the source current from ramp start to 2 ns after its end; C = abs(Q)/VDD | capacitance, rise_capacitance, fall_capacitance of the committed Liberty within 5 % of the bench |
| `K-arc` | per corner: arc I0->Y of mux2i_1, I1->X of mux2_1, A->X of buf_1, A->Y of inv_1 and A->Z of einvp_1 at the middle table point (index_1[n//2], index_2[n//2]); linear input ramp whose slew-threshold time is index_1 x slew_derate_from_library; every sensitising state of the other inputs in which a tri-state output is enabled (its Liberty `three_state` false: TE=1 for einvp_1) | cell_rise, cell_fall, rise_transition, fall_transition within 5 % or 2 ps, whichever is larger; timing_sense agrees with the edges |
| `K-entries` | per corner, every logic cell of LOGIC_CELLS and every row cell of ROW_CELLS (both narrowed by CHECK_CELLS), from the committed Liberty and the JSON: one request (an instance with its own sources) per state, edge kind and point; requests of one kind (charge, arcs, disable, max_capacitance, operating points) in one ngspice process per corner, at most two at once; results kept by request (a hash of the instance text, the measurement, the corner, the cell's netlist and the bench's source) in `build/kentries/<corner>.json`, so a Liberty edited only in its values is re-judged without simulating. Table point index_1[2], index_2[3] (index_1[2] for one-axis tables), fixed in the source; at index_2[3] every output energy is several fJ in magnitude (at index_2[2] the fall_power of mux2_1 and buf_1 crosses zero). Pin capacitance by charge (as K-scap) over every state; Z-state capacitance with the output ramped by a source, enable off. Timing: a pulse on the pin (rise, then fall) in every state that sensitises the group in its timing_sense (output enabled, `when` if any), ideal load; three_state_enable from an initial condition at the opposite rail on the floating output; three_state_disable with the output held at the opposite rail by a source, from the enable's 50 % to the last crossing of 10 % of the driver's current. Energies from the instance's own VPWR+VPB source over each edge's window (ramp + 1.5 ns). Leakage: `op` with gmin 1e-15 S. max_capacitance: every arc and state of the output at index_1[0] and index_1[-1], both edges, at max_capacitance and 1.5 x; a tie output recovers from an initial condition at the opposite rail. Function at DC: every state, unloaded, and for a tri-state output also through 10 kOhm to each rail | capacitance and energy within 10 % of the bench, delays and slews within 5 % or 2 ps (each table: of the largest over the states, and no state above it by more than that); the (related_pin, timing_sense, timing_type) groups of each output equal those the function and three_state give (one per sense; enable/disable for a pin that switches high-Z); output internal_power: one group per related pin (per side-input state for an enable pin), E - 1/2 C VDD^2 (on a tri-state enable pin's enabling edges only, none off a disable, as char/README.md counts them); input-pin groups exactly for the states in which the pin changes no output; max_capacitance: slowest transition at it within the K-arc tolerance of max_transition and above it at 1.5 x; function levels >= 0.9 / <= 0.1 VDD; high-Z where the output follows both pulls to those levels, driven where it is at its level unloaded and the opposite pull does not take it to the other level; the order of each rise/fall pair as the bench's where the bench's two differ by more than K-lib's limit (1 % of the larger, or 0.5 ps for times: the agreement section 6 asks of two measurements of one figure), else "equal within 1 %" with each value judged. Report `build/reports/K-entries.txt`, one line per item. Cost on this machine (every cell, both corners, two ngspice processes at once): 226 requests per corner, 1 min 52 s with no stored result, 0.7 s with all stored; `tests/test_52_entries.py` (the real run, then 39 planted and limit cases, three of which simulate new requests) 3 min 50 s from an empty store |
| `K-hiz` | per corner: each tri-state cell (JSON `three_state`), enable off, each tri-state output through a 0 V ammeter and 10 kOhm to VPWR, then to VGND, no other load; `op` per data state (output voltage, current out of the output); a transient per data input, rising at 1 ns and falling at 3 ns (20-80 % 0.1 ns), 1 ps step | DC deviation from the forced rail (largest over data states) <= 18 mV; transient disturbance (peak of abs(V(out) - V(rail)) from 1 ns to 5 ns) <= 0.18 V; report `build/reports/K-hiz.txt` per corner and forced rail |
| (K-arc, K-scap: stored output) | `measure.run(..., reuse=True)`: ngspice's output of each deck is kept in `build/benchcache/<key>.txt`, the key the SHA-256 of the deck's lines with each `.include` counted as the SHA-256 of the file's content; a later run (a copy of the tree whose Liberty differs only in its values) with the same deck and netlists reads it instead of running ngspice, and any change of a netlist, point, ramp or state runs ngspice again. The report's last line says, per corner, whether ngspice ran or the stored output was read. The figures do not reuse. On this machine, 2 cores: `tests/test_51_arc.py` 60 s and `tests/test_50_scap.py` 39 s from an empty store (each planted case about 1 s) | unchanged |
| `figures` | tt: each mux cell of LOGIC_CELLS (inputs I0, I1, S, one output) beside the kit cell of the same function (sky130_fd_sc_hd__mux2_1 or sky130_fd_sc_hd__mux2i_1) and beside sky130_fd_sc_hd__mux2_1 (section 5.3); Magic extracts each kit cell from the kit's GDS into `build/run/bench/kit/<cell>/`; the K-scap bench, the S-toggle energy bench and a delay bench (I0, I1 and S edges; each output edge checked against the cell's function) run on every cell | writes `reports/figures.md` (a table per cell and kit cell, the delay edges, the design target of mux2i_1, reported only) and `build/reports/figures.tsv` (one row per figure and mux cell: id, ours, kit, ratio, verdict, cell; fF and fJ); G-scap and G-sE met when ours <= sky130_fd_sc_hd__mux2_1's. Fails only when it cannot run. Also each tri-state inverter (inputs A, TE; Z = TE ? !A : high-Z) beside sky130_fd_sc_hd__einvp_1, extracted the same way: TE capacitance (charge bench, A held at 0 and 1, largest), TE-toggle energy (A held, TE falls then rises, output unloaded, VPWR+VPB, larger A state), A->Z and TE->Z enable delays at 0.1 ns / 0.005 pF, area; all reported, the TE capacitance row (R-einvp-te-cap) in `build/reports/figures-reported.tsv` (same columns; `signoff/unmet.py` reads only G-scap and G-sE rows from figures.tsv) |

S-toggle energy (section 7.2): S rises at 0.2 ns and falls at 3.2 ns (100 ps ramps) with both data inputs
at 0, then at 1; the energy is VDD times the charge drawn from the instance's own VPWR+VPB source over
each edge window (ramp start to 2 ns after the ramp end), summed over the two edges; the larger data
state is reported. S has its own ideal source, whose energy is not counted.

## Test cases

`tests/cases/K-*/{pass,fail}/*.json` describe edits of generated files (extracted netlists, committed
Liberty): `signoff/bench/caseedit.py` turns each into a unified diff against the current tree and the
test applies it to a copy (`conftest.damaged`). A description rather than a fixed diff, because the
edited files are regenerated and a fixed diff of their numbers would stop applying. No check target
calls `caseedit.py`.
