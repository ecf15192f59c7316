# netgen LVS of the block (abtgate specification, section 6, K-block): the Magic extraction of the merged
# GDS against the cells' own extracted netlists (each cell is compared with its schematic by K-lvs;
# here the block's connectivity is compared, and the schematics stay K-lvs's alone) and the routed netlist written by
# write_verilog -include_pwr_gnd without the tap and fill cells (toolchain notes, OpenROAD-flow-scripts).
# env: LAYOUT, SCHEMATICS (list of SPICE files), VERILOG, CELL, SETUP, OUT.
# usage: netgen -batch source block/lvs.tcl
foreach v {LAYOUT SCHEMATICS VERILOG CELL SETUP OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts stderr "lvs.tcl: $v not set"; exit 1 }
}
set layout [readnet spice $::env(LAYOUT)]
set sch [readnet spice [lindex $::env(SCHEMATICS) 0]]
foreach f [lrange $::env(SCHEMATICS) 1 end] { readnet spice $f $sch }
readnet verilog $::env(VERILOG) $sch
lvs "$layout $::env(CELL)" "$sch $::env(CELL)" $::env(SETUP) $::env(OUT) -json
