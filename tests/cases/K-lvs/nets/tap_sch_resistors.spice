* Tap schematic for the K-lvs parser tests: the well and substrate ties as zero-valued resistors.
.subckt tap VGND VNB VPB VPWR
R1 VPWR VPB 0
R2 VGND VNB 0
.ends
