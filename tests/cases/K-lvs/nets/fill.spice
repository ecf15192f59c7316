* Fill cell for the K-lvs parser tests: four ports, no devices.
.subckt fill VGND VNB VPB VPWR
.ends
