* Written for the K-lvs parser tests in the form of Magic ext2spice lvs output; not extracted from a layout.
.subckt abtgate__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_1_1# VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 a_1_1# A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X2 X a_1_1# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.65 l=0.15
X3 VPWR a_1_1# X VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
.ends
