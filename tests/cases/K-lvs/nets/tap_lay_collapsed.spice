* Written for the K-lvs parser tests in the form of Magic ext2spice lvs output; not extracted from a layout.
* A tap cell as plain 'ext2spice lvs' writes shorted ports: one name kept per shorted net.
.subckt tap VNB VPB
.ends
