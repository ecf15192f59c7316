# Magic extraction of the block's merged GDS for LVS (toolchain notes, Extraction): the cells keep their
# hierarchy, each extracted from its own GDS as placed; cells without devices (tap, fill) are left out
# of the netlist by `ext2spice lvs`.
# env: GDS, CELL, OUT (the SPICE file). Run in its own folder (extract writes .ext files there).
if {[catch {
    foreach v {GDS CELL OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "extract.tcl: $v not set" }
    }
    gds read $::env(GDS)
    if {[lsearch [cellname list allcells] $::env(CELL)] < 0} { error "cell $::env(CELL) not in $::env(GDS)" }
    load $::env(CELL)
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $::env(OUT)
    if {![file exists $::env(OUT)]} { error "no netlist written" }
} err]} {
    puts stderr "extract.tcl: $err"
    exit 1
}
exit 0
