* abtgate__tapvpwrvgnd_1: p+ tap ties the p-well to VGND, n+ tap ties the n-well to VPWR, so the
* bodies VNB and VPB are the nets VGND and VPWR here. Schematic written as source; no devices.
* Each `*.net` line lists names that are one net (a comment to SPICE readers; K-lvs compares it with
* the nets of the extracted layout, signoff/lvs/body_nets.py): VPB is the n-well, VNB the p-substrate
* and p-well (specification, section 4).
.subckt abtgate__tapvpwrvgnd_1 VGND VPWR
*.net VGND VNB
*.net VPWR VPB
.ends
