* abtgate__conb_1: HI = 1 and LO = 0 through devices, no input.
* n0 is held at VGND by a diode-connected NMOS and gates the PMOS that drives HI; p0 is held at VPWR
* by a diode-connected PMOS and gates the NMOS that drives LO.
* Schematic written as source; it is not derived from the layout.
.subckt abtgate__conb_1 VGND VNB VPB VPWR HI LO
XMND n0 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPH HI n0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMPD p0 p0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMNL LO p0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
