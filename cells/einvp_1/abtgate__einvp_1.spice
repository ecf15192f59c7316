* abtgate__einvp_1: Z = TE ? !A : high-Z. An enable inverter (TE -> TEB) and a four-device stack:
* VGND - (TE) - n1 - (A) - Z - (A) - p1 - (TEB) - VPWR.
* Schematic written as source; it is not derived from the layout.
* Sizes in plain microns; the 0.36 um NMOS is sky130_fd_pr__special_nfet_01v8 (specification, section 2.5).
.subckt abtgate__einvp_1 A TE VGND VNB VPB VPWR Z
* enable inverter
XMNT TEB TE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPT TEB TE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* stack
XMNE n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMNA Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPE p1 TEB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
XMPA Z A p1 VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
.ends
