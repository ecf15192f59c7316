* Tap schematic for the K-lvs parser tests: four ports, no devices.
.subckt tap VGND VNB VPB VPWR
.ends
