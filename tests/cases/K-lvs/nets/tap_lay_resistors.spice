* Written for the K-lvs parser tests in the form of Magic ext2spice lvs output; not extracted from a layout.
* A tap cell as 'ext2spice short resistor' writes shorted ports: one zero-valued resistor per short.
.subckt tap VGND VNB VPB VPWR
R0 VPB VPWR 0.000000
R1 VNB VGND 0.000000
.ends
