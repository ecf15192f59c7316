* abtgate__buf_1: X = A, two inverters.
* Schematic written as source; it is not derived from the layout.
.subckt abtgate__buf_1 A VGND VNB VPB VPWR X
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X AB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
