* abtgate__tapvpwrvgnd_1: p+ tap ties the p-well to VGND, n+ tap ties the n-well to VPWR, so the
* bodies VNB and VPB are the nets VGND and VPWR here. Schematic written as source; no devices.
.subckt abtgate__tapvpwrvgnd_1 VGND VPWR
.ends
