#!/usr/bin/env bash
# One KLayout process of K-drc-klayout (signoff/physical.mk): deck `mr` (the kit's sky130A_mr.drc with its
# front-end, back-end and off-grid groups on) or `lydrc` (the run-time copy of sky130A.lydrc with FEOL on)
# on one placement. Writes <run>/<deck>/<placement>.lyrdb and .klayout.log; when KLayout exits non-zero
# its status goes into the log and the lyrdb is removed, so the report reader fails that placement.
# Always exits 0: the verdict is the report reader's (signoff/drc/drc_report.py).
# usage: klayout_deck.sh mr|lydrc <placement> (environment: KLAYOUT, PHYS_PL, PHYS_RUN_KL, PHYS_DECK)
set -u
deck=$1 p=$2
out=$PHYS_RUN_KL/$deck
case $deck in
  mr)    "$KLAYOUT" -b -r "$PHYS_DECK" -rd input="$PHYS_PL/$p.gds" -rd top_cell="$p" \
           -rd report="$out/$p.lyrdb" -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
           > "$out/$p.klayout.log" 2>&1 ;;
  lydrc) "$KLAYOUT" -b -r "$PHYS_RUN_KL/sky130A_feol.lydrc" -rd input="$PHYS_PL/$p.gds" \
           -rd report="$out/$p.lyrdb" > "$out/$p.klayout.log" 2>&1 ;;
  *)     echo "klayout_deck.sh: unknown deck $deck" > "$out/$p.klayout.log"; exit 0 ;;
esac
rc=$?
if [ $rc != 0 ]; then echo "klayout exit status $rc" >> "$out/$p.klayout.log"; rm -f "$out/$p.lyrdb"; fi
exit 0
