# Placements for the DRC checks (abtgate specification, sections 2.3 and 6: K-drc-magic, K-drc-klayout).
#
# Run by Magic in batch, in the output folder (build/placements/):
#   PLACE_CELLS="c1 c2 ..." PLACE_TAP=abtgate__tapvpwrvgnd_1 PLACE_CELLDIR=../cells \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc placements.tcl
#
# It writes, from the cells' own Magic views (PLACE_CELLDIR/<cell>/<cell>.mag):
#   place_<short>.mag   the cell abutted between two tap cells, all R0 (one per cell);
#   array_r0mx.mag      three rows R0, MX, R0 (the cells of the MX row are mirrored about the x axis,
#                       so its VPWR rail lies on the edge it shares with the row below, and the third
#                       row shares VGND with it); in every row each cell abuts each cell, itself
#                       included, on each side at least once;
#   array_mirror.mag    the same with each cell also mirrored about its vertical axis (MY in R0 rows,
#                       R180 in MX rows), as the flow's detailed placement mirrors cells
#                       (optimize_mirroring in $FLOW_HOME/scripts/detail_place.tcl);
#   placements.json     the list of placements and instances (cell, orientation, x, y in internal units).
# Taps bracket every run of non-tap cells (at most PLACE_RUN_UM wide, default 10 um, at least two cells),
# so the arrays keep the tap-cell policy of docs/row-template.md (a tap at least every 14 um along a row;
# Magic's LU.2/LU.3 ask for 15 um); the runs are cut from a de Bruijn sequence of the non-tap symbols
# (every ordered pair once), and the pairs with taps are added after it.
# Any error exits 1 (Magic itself exits 0 after a Tcl error).

proc fail {msg} { puts stderr "placements.tcl: ERROR: $msg"; exit 1 }

proc json_number {text key} {
    if {![regexp "\"$key\"\\s*:\\s*(\[-0-9.eE+\]+)" $text -> v]} { return "" }
    return $v
}

# de Bruijn sequence B(k, 2) over 0..k-1 (cyclic, k*k symbols), by the Lyndon-word construction
namespace eval db { variable a {}; variable seq {} }
proc db::rec {t p k} {
    variable a
    variable seq
    if {$t > 2} {
        if {2 % $p == 0} { for {set j 1} {$j <= $p} {incr j} { lappend seq [lindex $a $j] } }
    } else {
        lset a $t [lindex $a [expr {$t - $p}]]
        rec [expr {$t + 1}] $p $k
        for {set j [expr {[lindex $a [expr {$t - $p}]] + 1}]} {$j < $k} {incr j} {
            lset a $t $j
            rec [expr {$t + 1}] $t $k
        }
    }
}
proc debruijn2 {k} {
    set db::a [lrepeat 3 0]
    set db::seq {}
    db::rec 1 1 $k
    return $db::seq
}

if {[catch {
    foreach v {PLACE_CELLS PLACE_TAP PLACE_CELLDIR} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { fail "environment variable $v not set" }
    }
    set cells $::env(PLACE_CELLS)
    set tap $::env(PLACE_TAP)
    set celldir $::env(PLACE_CELLDIR)
    set run_um [expr {[info exists ::env(PLACE_RUN_UM)] ? $::env(PLACE_RUN_UM) : 10.0}]
    if {[lsearch -exact $cells $tap] < 0} { fail "tap cell $tap is not in PLACE_CELLS" }

    set um [cif scale out]   ;# microns per internal unit (0.005 for sky130A)
    if {abs($um - 0.005) > 1e-6} { fail "unexpected internal unit $um um" }
    set um 0.005

    # cell sizes: from the generator's <cell>.json, cross-checked with the cell's FIXED_BBOX
    set height ""
    foreach c $cells {
        set mag [file join $celldir $c $c.mag]
        set js [file join $celldir $c $c.json]
        foreach f [list $mag $js] { if {![file readable $f]} { fail "missing $f" } }
        set fh [open $js]; set text [read $fh]; close $fh
        set w [json_number $text width]; set h [json_number $text height]
        if {$w eq "" || $h eq ""} { fail "$js has no width or height" }
        set wi [expr {round($w / $um)}]; set hi [expr {round($h / $um)}]
        if {abs($wi * $um - $w) > 1e-6 || abs($hi * $um - $h) > 1e-6} { fail "$c size $w x $h is off the 0.005 um grid" }
        if {$height eq ""} { set height $hi } elseif {$hi != $height} { fail "$c height $h differs from the other cells" }
        set W($c) $wi
        addpath [file join $celldir $c]
        load $c
        if {[cellname list self] ne $c} { fail "cell $c did not load" }
        set fb [property FIXED_BBOX]
        if {$fb ne "" && $fb ne [list 0 0 $wi $hi]} { fail "$c FIXED_BBOX {$fb} is not {0 0 $wi $hi} (json $w x $h um)" }
    }
    set H $height

    # place one instance; (x, y) is the lower left of the abutment box in the placement
    proc put {c orient x y} {
        upvar 1 W W H H insts insts
        set w $W($c)
        switch -- $orient {
            R0   { set o {};    set px $x;              set py $y }
            MX   { set o v;     set px $x;              set py [expr {$y + $H}] }
            MY   { set o h;     set px [expr {$x + $w}]; set py $y }
            R180 { set o 180;   set px [expr {$x + $w}]; set py [expr {$y + $H}] }
            default { fail "orientation $orient" }
        }
        set inst [getcell $c {*}$o child 0 0 parent ${px}i ${py}i]
        if {$inst eq ""} { fail "getcell $c failed" }
        lappend insts [list $c $orient $x $y $inst]
        return [expr {$x + $w}]
    }

    set manifest {}
    proc record {name rows} {
        upvar 1 manifest manifest insts insts H H
        set items {}
        foreach i $insts {
            lassign $i c o x y inst
            lappend items "    {\"cell\": \"$c\", \"orient\": \"$o\", \"x\": $x, \"y\": $y, \"inst\": \"$inst\"}"
        }
        lappend manifest "  {\"name\": \"$name\", \"rows\": $rows, \"height\": $H, \"instances\": \[\n[join $items ",\n"]\n  \]}"
    }

    # 1. each cell between two taps
    foreach c $cells {
        set name place_[regsub {^abtgate__} $c {}]
        load $name
        if {[llength [cellname list childinst $name]] > 0} { fail "$name already has instances" }
        set insts {}
        set x 0
        set x [put $tap R0 $x 0]
        set x [put $c R0 $x 0]
        set x [put $tap R0 $x 0]
        save $name
        record $name 1
    }

    # 2. abutment arrays: symbols are (cell, mirrored?) pairs
    proc row_sequence {syms tapsyms} {
        upvar 1 W W run_um run_um um um
        # de Bruijn over the non-tap symbols, cut into runs (taps between runs)
        set k [llength $syms]
        set seq {}
        if {$k > 0} {
            foreach i [debruijn2 $k] { lappend seq [lindex $syms $i] }
            lappend seq [lindex $seq 0]
        }
        set runs {}
        set cur {}
        set wsum 0
        foreach s $seq {
            set w [expr {$W([lindex $s 0]) * $um}]
            if {[llength $cur] >= 2 && $wsum + $w > $run_um} {
                lappend runs $cur
                set last [lindex $cur end]
                set cur [list $last]
                set wsum [expr {$W([lindex $last 0]) * $um}]
            }
            lappend cur $s
            set wsum [expr {$wsum + $w}]
        }
        if {[llength $cur] >= 2} { lappend runs $cur }
        # bracket the runs with taps of each orientation in turn
        set nt [llength $tapsyms]
        set out [list [lindex $tapsyms 0]]
        set ti 0
        foreach r $runs {
            lappend out {*}$r
            incr ti
            lappend out [lindex $tapsyms [expr {$ti % $nt}]]
        }
        # pairs still missing: tap-symbol, symbol-tap and tap-tap
        set have {}
        for {set i 0} {$i + 1 < [llength $out]} {incr i} { dict set have [list [lindex $out $i] [lindex $out [expr {$i + 1}]]] 1 }
        foreach t $tapsyms {
            foreach s $syms {
                foreach u $tapsyms {
                    if {![dict exists $have [list $t $s]] || ![dict exists $have [list $s $u]]} {
                        if {[lindex $out end] ne $t} { lappend out $t }
                        lappend out $s $u
                        for {set i 0} {$i + 1 < [llength $out]} {incr i} { dict set have [list [lindex $out $i] [lindex $out [expr {$i + 1}]]] 1 }
                    }
                }
            }
        }
        foreach t $tapsyms {
            foreach u $tapsyms {
                if {![dict exists $have [list $t $u]]} {
                    if {[lindex $out end] ne $t} { lappend out $t }
                    lappend out $u
                    dict set have [list $t $u] 1
                    for {set i 0} {$i + 1 < [llength $out]} {incr i} { dict set have [list [lindex $out $i] [lindex $out [expr {$i + 1}]]] 1 }
                }
            }
        }
        return $out
    }

    foreach {name mirror} {array_r0mx 0 array_mirror 1} {
        set syms {}; set tapsyms {}
        foreach c $cells {
            foreach m [expr {$mirror ? {0 1} : {0}}] {
                if {$c eq $tap} { lappend tapsyms [list $c $m] } else { lappend syms [list $c $m] }
            }
        }
        set seq [row_sequence $syms $tapsyms]
        load $name
        if {[llength [cellname list childinst $name]] > 0} { fail "$name already has instances" }
        set insts {}
        # rows: 0 R0 (y 0..H), 1 MX (H..2H, shares VPWR), 2 R0 (2H..3H, shares VGND); row 1 is the
        # sequence reversed (every pair also appears reversed), so that different cells sit above each other
        set r 0
        foreach rowseq [list $seq [lreverse $seq] $seq] {
            set y [expr {$r * $H}]
            set x 0
            foreach s $rowseq {
                lassign $s c m
                if {$r % 2 == 0} { set o [expr {$m ? "MY" : "R0"}] } else { set o [expr {$m ? "R180" : "MX"}] }
                set x [put $c $o $x $y]
            }
            incr r
        }
        save $name
        record $name 3
    }

    set fh [open placements.json w]
    puts $fh "\{\"unit_um\": $um, \"placements\": \[\n[join $manifest ",\n"]\n\]\}"
    close $fh
    puts "placements.tcl: wrote [llength $manifest] placements"
} err]} {
    puts stderr "placements.tcl: ERROR: $err"
    exit 1
}
quit -noprompt
