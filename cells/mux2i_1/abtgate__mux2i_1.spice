* abtgate__mux2i_1: Y = !(S ? I1 : I0), CMOS transmission-gate switches
* (Chapter 16: Advanced MOS and Bipolar Logic Circuits, 16.4) and an output inverter.
* Schematic written as source; it is not derived from the layout.
* Sizes in plain microns (netgen's sky130A set-up compares them as written). NMOS of 0.36 um are
* sky130_fd_pr__special_nfet_01v8, the standard-cell device (specification, section 2.5).
.subckt abtgate__mux2i_1 I0 I1 S VGND VNB VPB VPWR Y
* select inverter: SB = !S (S drives only this pair and one device of each switch)
XMNS SB S VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPS SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* switch 0: I0 to M while S = 0
XMN0 I0 SB M VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP0 I0 S M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* switch 1: I1 to M while S = 1
XMN1 I1 S M VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1 I1 SB M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter: Y = !M
XMNO Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
