* abtgate__fill_2: no devices; rails, wells and implants continue (specification, section 4).
* Schematic written as source.
.subckt abtgate__fill_2 VGND VNB VPB VPWR
.ends
