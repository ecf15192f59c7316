#!/bin/bash
# Remakes the saved netgen outputs under tests/cases/K-lvs/{pass,fail}/<case>/ that the K-lvs parser
# tests read (run.txt, run.stdout, run.json and top: the top cell name). Each case is one
# `netgen -batch lvs` run with the kit's set-up on the small netlists in nets/ (written for these tests)
# and the schematics in cells/; a few fail cases are cut or edited copies of a passing run, as named.
# usage: bash tests/cases/K-lvs/saved_outputs.sh   (from the repository top)
set -eu -o pipefail
TOP=$(pwd)
HERE=$TOP/tests/cases/K-lvs
SETUP=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/netgen/sky130A_setup.tcl
WORK=$TOP/build/run/lvs-cases
rm -rf "$WORK"; mkdir -p "$WORK"
BUF=$TOP/cells/buf_1/abtgate__buf_1.spice
MUX=$TOP/cells/mux2i_1/abtgate__mux2i_1.spice

wrap() {  # wrap FILE CELL N > out : positional wrapper as K-lvs writes it
  grep -v '^\.end$' "$1"; echo
  local pins=""; for i in $(seq 1 "$3"); do pins="$pins p$i"; done
  printf '.subckt lvswrap%s\nXlvswrap%s %s\n.ends\n' "$pins" "$pins" "$2"
}
run() {  # run KIND/NAME TOP LAY SCH
  local d=$WORK/$1; mkdir -p "$d"; cp "$3" "$d/lay.spice"; cp "$4" "$d/sch.spice"
  (cd "$d" && netgen -batch lvs "lay.spice $2" "sch.spice $2" "$SETUP" run.txt -json > run.stdout 2>&1 || true)
  echo "$2" > "$d/top"
}
sed 's/^XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 /XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.424179 /' "$BUF" > "$WORK/buf_w_inside.spice"
sed 's/^XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 /XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.424264 /' "$BUF" > "$WORK/buf_w_past.spice"
sed 's/^\.subckt abtgate__buf_1 A VGND VNB VPB VPWR X$/.subckt abtgate__buf_1 X VGND VNB VPB VPWR A/' "$BUF" > "$WORK/buf_swap.spice"
head -c 300 "$BUF" > "$WORK/buf_cut.spice"
wrap "$HERE/nets/buf_lay.spice" abtgate__buf_1 6 > "$WORK/buf_lay_wrap.spice"
wrap "$WORK/buf_swap.spice" abtgate__buf_1 6 > "$WORK/buf_swap_wrap.spice"
wrap "$HERE/nets/fill.spice" fill 4 > "$WORK/fill_wrap.spice"

run pass/buf_byname abtgate__buf_1 "$HERE/nets/buf_lay.spice" "$BUF"
run pass/mux_merged_byname abtgate__mux2i_1 "$HERE/nets/mux_lay.spice" "$MUX"
run pass/buf_w_inside_0.99pct abtgate__buf_1 "$HERE/nets/buf_lay.spice" "$WORK/buf_w_inside.spice"
run pass/buf_port_swap_byname abtgate__buf_1 "$HERE/nets/buf_lay.spice" "$WORK/buf_swap.spice"
run pass/fill_wrapper lvswrap "$WORK/fill_wrap.spice" "$WORK/fill_wrap.spice"
run pass/tap_resistors_byname tap "$HERE/nets/tap_lay_resistors.spice" "$HERE/nets/tap_sch_resistors.spice"
run fail/buf_w_past_1.01pct abtgate__buf_1 "$HERE/nets/buf_lay.spice" "$WORK/buf_w_past.spice"
run fail/buf_port_swap_wrapper lvswrap "$WORK/buf_lay_wrap.spice" "$WORK/buf_swap_wrap.spice"
run fail/fill_not_checked fill "$HERE/nets/fill.spice" "$HERE/nets/fill.spice"
run fail/tap_collapsed_ports tap "$HERE/nets/tap_lay_collapsed.spice" "$HERE/nets/tap_sch_empty.spice"
run fail/buf_truncated_schematic abtgate__buf_1 "$HERE/nets/buf_lay.spice" "$WORK/buf_cut.spice"
# netgen stops when a netlist is missing: no report, no JSON
d=$WORK/fail/netgen_missing_schematic; mkdir -p "$d"; cp "$HERE/nets/buf_lay.spice" "$d/lay.spice"
(cd "$d" && netgen -batch lvs "lay.spice abtgate__buf_1" "sch.spice abtgate__buf_1" "$SETUP" run.txt -json > run.stdout 2>&1 || true)
echo abtgate__buf_1 > "$d/top"
# edited copies of pass/buf_byname
derive() { rm -rf "$WORK/fail/$1"; cp -r "$WORK/pass/buf_byname" "$WORK/fail/$1"; }
derive final_line_missing      # the report's last two lines ("Final result: ..." and ".") removed
head -n -3 "$WORK/pass/buf_byname/run.txt" > "$WORK/fail/final_line_missing/run.txt"
derive stdout_cut_short        # netgen's standard output ends before its final result
sed '/^Final result:/,$d' "$WORK/pass/buf_byname/run.stdout" > "$WORK/fail/stdout_cut_short/run.stdout"
derive json_cut_short          # the JSON file cut in the middle
head -c 200 "$WORK/pass/buf_byname/run.json" > "$WORK/fail/json_cut_short/run.json"
derive unknown_report_line     # one line this parser does not know, inserted before the final result
sed 's/^Final result: Circuits match uniquely\.$/Warning: a line K-lvs does not know\n&/' \
    "$WORK/pass/buf_byname/run.txt" > "$WORK/fail/unknown_report_line/run.txt"

for kind in pass fail; do
  for d in "$WORK/$kind"/*/; do
    n=$(basename "$d"); mkdir -p "$HERE/$kind/$n"; rm -f "$HERE/$kind/$n"/run.*
    # the kit's folder is written as $PDK_ROOT, so that no saved output names this machine's paths
    for f in run.txt run.stdout run.json top; do
      [ -f "$d/$f" ] && sed "s|$PDK_ROOT/|\$PDK_ROOT/|g" "$d/$f" > "$HERE/$kind/$n/$f"
    done
  done
done
echo "saved: $(ls "$HERE/pass" | wc -l) pass cases, $(ls "$HERE/fail" | wc -l) fail cases"
