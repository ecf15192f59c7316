# Netlists of the routed block, written from the final database.
#   $OUT.all.v : every instance, taps and fills included (make K-block compares it with the source)
#   $OUT.v     : without the physical-only tap and fill cells (OpenSTA, make K-sta)
#   $OUT.pg.v  : with supply connections (write_verilog -include_pwr_gnd), taps and fills removed
#                (netgen LVS against the Magic extraction of the merged GDS; toolchain notes)
# env: ODB, OUT, REMOVE (the tap and fill cell names)
if {[catch {
    read_db $::env(ODB)
    write_verilog $::env(OUT).all.v
    write_verilog -remove_cells $::env(REMOVE) $::env(OUT).v
    write_verilog -include_pwr_gnd -remove_cells $::env(REMOVE) $::env(OUT).pg.v
} err]} {
    puts stderr "write_netlists.tcl: $err"
    exit 1
}
