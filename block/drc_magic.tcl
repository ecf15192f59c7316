# Magic DRC of the block's merged GDS, full style (abtgate specification, section 6, K-block).
# Reads GDS into a fresh process, loads CELL, runs `drc style drc(full)`, checks the whole cell and writes
# every box of `drc listall why` to REPORT (toolchain notes: `drc list count total` counts merged tiles).
# env: GDS, CELL, REPORT. The report ends with "END <boxes>"; no END line means the run did not finish.
if {[catch {
    foreach v {GDS CELL REPORT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "drc_magic.tcl: $v not set" }
    }
    gds read $::env(GDS)
    if {[lsearch [cellname list allcells] $::env(CELL)] < 0} { error "cell $::env(CELL) not in $::env(GDS)" }
    load $::env(CELL)
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set f [open $::env(REPORT) w]
    puts $f "style [drc list style]"
    puts $f "cell $::env(CELL) bbox_um [lmap v [box values] {format %.3f [expr {$v * [cif scale out]}]}] children [llength [cellname list childinst $::env(CELL)]]"
    set n 0
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            set um [lmap v $b {format %.3f [expr {$v * [cif scale out]}]}]
            puts $f "BOX {$why} $um"
            incr n
        }
    }
    puts $f "END $n"
    close $f
} err]} {
    puts stderr "drc_magic.tcl: $err"
    exit 1
}
exit 0
