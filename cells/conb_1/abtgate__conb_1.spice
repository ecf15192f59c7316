* abtgate__conb_1: HI = 1 and LO = 0 through devices, no input.
* Each device is gated by the other's output: LO has no path to VPWR, so it settles at VGND, which
* turns the PMOS on (HI at VPWR), which turns the NMOS on.
* Schematic written as source; it is not derived from the layout.
.subckt abtgate__conb_1 VGND VNB VPB VPWR HI LO
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
