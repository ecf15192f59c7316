* Written for the K-lvs parser tests in the form of Magic ext2spice lvs output; not extracted from a layout.
* The output PMOS is drawn as two parallel devices of 0.5 um (netgen merges them to 1.0).
.subckt abtgate__mux2i_1 I0 I1 S VGND VNB VPB VPWR Y
X0 a_10_10# S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 VPWR S a_10_10# VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X2 a_20_20# a_10_10# I0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X3 I0 S a_20_20# VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X4 a_20_20# S I1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X5 I1 a_10_10# a_20_20# VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X6 Y a_20_20# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X7 VPWR a_20_20# Y VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.15
X8 Y a_20_20# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.5 l=0.15
.ends
