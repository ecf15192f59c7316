# The placement of the routed block, for the check of its fill (block/fills.py): every row and every
# instance of the final database, in database units.
# env: ODB (6_final.odb), OUT. Lines: "dbu N", "row NAME XLO YLO XHI YHI", "inst NAME MASTER X Y WIDTH
# ORIENT", and "END <rows> <instances>" last.
if {[catch {
    foreach v {ODB OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "placement.tcl: $v not set" }
    }
    read_db $::env(ODB)
    set block [ord::get_db_block]
    set f [open $::env(OUT) w]
    puts $f "dbu [$block getDefUnits]"
    set nr 0
    foreach row [$block getRows] {
        set b [$row getBBox]
        puts $f "row [$row getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
        incr nr
    }
    set ni 0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        lassign [$inst getLocation] x y
        puts $f "inst [$inst getName] [$m getName] $x $y [$m getWidth] [$inst getOrient]"
        incr ni
    }
    puts $f "END $nr $ni"
    close $f
} err]} {
    puts stderr "placement.tcl: $err"
    exit 1
}
