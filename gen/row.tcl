# abtgate row template and drawing procedures (abtgate specification, sections 1 and 2).
# Coordinates are in microns, cell origin at the lower left of the cell outline; Magic's internal
# unit is 0.005 um. The row template is documented in docs/row-template.md.
namespace eval ::abt {
    variable grid 0.005
    # section 2.1: fixed
    variable row_h   3.33
    variable site_w  0.48
    # section 2.2: fixed by the project (docs/row-template.md)
    variable rail_m1_half 0.24     ;# met1 rail 0.48 wide, centred on y = 0 and y = row_h
    variable rail_li_half 0.085    ;# li1 rail 0.17 wide under it
    variable nwell_y0 1.66         ;# nwell from here to row_h + 0.19
    variable well_ext 0.19
    variable nsdm_y1  0.845        ;# nsdm band [-0.19, 0.845] (ndiff 0.30..0.72 + 0.125)
    variable psdm_y0  2.485        ;# psdm band [2.485, row_h + 0.19] (pdiff 2.61..3.03 - 0.125)
    variable ndiff_y0 0.30         ;# bottom of every NMOS diffusion of the outer rows
    variable pdiff_y1 3.03         ;# top of every PMOS diffusion of the outer rows
    variable ndiff_in_y1 1.30      ;# top of an inner-row NMOS (difftap.9: 0.34 or more below the nwell edge)
    variable pdiff_in_y0 1.90      ;# bottom of an inner-row PMOS (difftap.8; its psdm, diff - 0.125, keeps
                                   ;# licon.9's 0.11 from a gate contact at y 1.49..1.66)
    variable sc_wmin 0.36          ;# NMOS inside areaid.sc (specification, section 2.5)
    variable implant_enc 0.125     ;# Magic writes nsdm/psdm as diffusion + 0.125
    variable implant_space 0.38    ;# nsd.2 / psd.2
    variable devices {}            ;# diffusions drawn in the current cell: {type x0 y0 x1 y1}
    variable hints_set 0
    variable cuts {}               ;# mcon cuts drawn in the current cell: {x0 y0 x1 y1}
}

proc ::abt::i {x} { return [expr {int(round($x / $::abt::grid))}] }

# paint LAYER over the rectangle x0 y0 x1 y1 (um)
proc ::abt::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} { error "empty rectangle $layer $x0 $y0 $x1 $y1" }
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}
proc ::abt::unpaint {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    erase $layer
}

# ---------------------------------------------------------------- row: rails, wells, implants
proc ::abt::row_defaults {} {
    return [dict create sites 1 rail_mcon 1 wells 1]
}
proc ::abt::row_check {p} {
    set s [dict get $p sites]
    if {![string is integer -strict $s] || $s < 1} { error "row: sites must be a whole number >= 1 (got $s)" }
    dict set p width [expr {$s * $::abt::site_w}]
    return $p
}
proc ::abt::row_draw {p} {
    variable row_h; variable rail_m1_half; variable rail_li_half; variable well_ext
    set w [dict get $p width]
    set ::abt::cuts {}
    # rails: met1 over li1, joined by mcon at every site centre
    foreach {y} [list 0 $row_h] {
        rect metal1 0 [expr {$y - $rail_m1_half}] $w [expr {$y + $rail_m1_half}]
        rect locali 0 [expr {$y - $rail_li_half}] $w [expr {$y + $rail_li_half}]
        if {[dict get $p rail_mcon]} {
            for {set k 0} {$k < [dict get $p sites]} {incr k} {
                set xc [expr {($k + 0.5) * $::abt::site_w}]
                rect viali [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
                lappend ::abt::cuts [list [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]]
            }
        }
    }
    set ::abt::devices {}
    set ::abt::hints_set 0
    if {[dict get $p wells]} {
        # wells reach 0.19 past the outline, so a lone cell keeps the nwell enclosure of its taps
        rect nwell [expr {-$well_ext}] $::abt::nwell_y0 [expr {$w + $well_ext}] [expr {$row_h + $well_ext}]
        rect pwell [expr {-$well_ext}] [expr {-$well_ext}] [expr {$w + $well_ext}] $::abt::nwell_y0
    }
}
# After a cell is drawn: its implant bands (gen/implants.py puts them into the GDS). The bands of the
# row template, plus, for each diffusion whose implant (diffusion + 0.125) reaches past its band, that
# implant as drawn; where
# such an implant ends closer than the implant spacing (0.38) to a side of the cell, it is carried
# to the side, so that two abutted cells' implants either touch or keep 0.38 apart.
proc ::abt::row_finish {p} {
    variable implant_enc; variable implant_space; variable well_ext; variable row_h
    if {$::abt::hints_set || ![dict get $p wells]} { return }
    set w [dict get $p width]
    # Magic's pfet generator draws an nwell around each PMOS; under an inner-row PMOS it reaches below
    # the row's nwell edge (difftap.9 to the inner NMOS). The wells are the row template's alone: the
    # nwell is cut back to its edge, the body region below it repainted, and the nwell above it
    # repainted too (an erase may have notched it where the generator's well reached past the sides).
    unpaint nwell [expr {-$well_ext - 1}] [expr {-$well_ext - 1}] [expr {$w + $well_ext + 1}] $::abt::nwell_y0
    rect pwell [expr {-$well_ext}] [expr {-$well_ext}] [expr {$w + $well_ext}] $::abt::nwell_y0
    rect nwell [expr {-$well_ext}] $::abt::nwell_y0 [expr {$w + $well_ext}] [expr {$row_h + $well_ext}]
    set nx {}; set px {}
    foreach d $::abt::devices {
        lassign $d t x0 y0 x1 y1
        set x0 [expr {$x0 - $implant_enc}]; set x1 [expr {$x1 + $implant_enc}]
        if {$x0 < $implant_space} { set x0 0 }
        if {$x1 > $w - $implant_space} { set x1 $w }
        if {$t eq "n" && $y1 + $implant_enc > $::abt::nsdm_y1} {
            lappend nx $x0 $::abt::nsdm_y1 $x1 [expr {$y1 + $implant_enc}]
        }
        if {$t eq "p" && $y0 - $implant_enc < $::abt::psdm_y0} {
            lappend px $x0 [expr {$y0 - $implant_enc}] $x1 $::abt::psdm_y0
        }
    }
    implant_hints $w [concat $nx [list 0 [expr {-$::abt::well_ext}] $w $::abt::nsdm_y1]] \
        [concat $px [list 0 $::abt::psdm_y0 $w [expr {$::abt::row_h + $::abt::well_ext}]]]
}
# Full-width implant bands added to the GDS as drawn (gen/implants.py): every cell has the same band
# edges at its sides, so any two cells abut without implant spacing faults. nsdm, psdm: flat lists of
# rectangles x0 y0 x1 y1 (um); by default the two bands of the row template.
proc ::abt::implant_hints {w {nsdm {}} {psdm {}}} {
    variable row_h; variable well_ext
    if {$nsdm eq {}} { set nsdm [list 0 [expr {-$well_ext}] $w $::abt::nsdm_y1] }
    if {$psdm eq {}} { set psdm [list 0 $::abt::psdm_y0 $w [expr {$row_h + $well_ext}]] }
    set ::abt::hint_nsdm $nsdm
    set ::abt::hint_psdm $psdm
    set ::abt::hints_set 1
}
# The implant rectangles, one per line "nsdm|psdm x0 y0 x1 y1" (um, on Magic's grid), for
# gen/implants.py to add to the GDS. Magic's MASKHINTS properties are not used: in Magic 8.3.629 the
# GDS kept the rectangles of one of the two properties and lost the other's, depending on the order in
# which the cell's properties were set (seen on abtgate__mux2_1 and abtgate__mux2i_1; the abutment DRC
# showed it). Nor does the .mag keep them: `property MASKHINTS_NSDM "x0 y0 x1 y1"` reads back empty at
# once, `save` writes the line `string MASKHINTS_NSDM` with no value, and each later read of the .mag
# (extraction, the placements, every K-drc-magic run) prints "Skipping bad property line: string
# MASKHINTS_NSDM" (Magic's reader wants a name and a value). Measured with Magic 8.3.629 on f4f85df, whose
# generator set both properties: two per cell in each extract.log, 8 in placements.log, and the report of
# K-drc-magic listed 12 (two per placement) and passed; K-drc-magic now fails a placement on any such
# line (signoff/drc/drc_report.py).
proc ::abt::write_implants {file} {
    set f [open $file w]
    if {$::abt::hints_set} {
        foreach {layer rects} [list nsdm $::abt::hint_nsdm psdm $::abt::hint_psdm] {
            set g {}
            foreach v $rects { lappend g [expr {[i $v] * $::abt::grid}] }
            foreach {x0 y0 x1 y1} $g { puts $f [format "%s %.3f %.3f %.3f %.3f" $layer $x0 $y0 $x1 $y1] }
        }
    }
    close $f
}

# ---------------------------------------------------------------- devices (Magic's sky130 generators)
# fet: {type n|p w W l L x X row outer|inner} -> a flat copy of sky130_fd_pr__nfet_01v8 /
# pfet_01v8 with its gate centred on x. Outer row: NMOS diffusion starts at ndiff_y0, PMOS diffusion
# ends at pdiff_y1 (docs/row-template.md). Inner row (the select stack, docs/select-structure.md):
# NMOS diffusion ends at ndiff_in_y1, PMOS diffusion starts at pdiff_in_y0. An NMOS narrower than
# 0.42 um is drawn with the standard-cell gate type scnfet (0.36 um minimum inside areaid.sc,
# specification section 2.5; Magic extracts it as sky130_fd_pr__special_nfet_01v8). No gate contacts
# (the cell draws its own poly wiring); source and drain contacts with li1 from the generator.
proc ::abt::fet_defaults {} {
    return [dict create type n w 0.42 l 0.15 x 0.0 row outer]
}
proc ::abt::fet_check {p} {
    set t [dict get $p type]
    set w [dict get $p w]
    if {$t ni {n p}} { error "fet: type must be n or p" }
    if {[dict get $p row] ni {outer inner}} { error "fet: row must be outer or inner" }
    if {$t eq "p" && $w < 0.42 - 1e-9} { error "fet: PMOS w $w below 0.42 (no pfet_01v8 model bin below it)" }
    if {$t eq "n" && $w < $::abt::sc_wmin - 1e-9} { error "fet: NMOS w $w below the standard-cell minimum $::abt::sc_wmin" }
    if {[dict get $p l] < 0.15} { error "fet: l [dict get $p l] below 0.15" }
    dict set p model [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    dict set p gate_type [expr {$t eq "n" && $w < 0.42 - 1e-9 ? "scnfet" : ""}]
    return $p
}
proc ::abt::fet_draw {p} {
    set m [dict get $p model]
    set gp [dict merge [sky130::${m}_defaults] [dict create w [dict get $p w] l [dict get $p l] nf 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]]
    if {[dict get $p gate_type] ne ""} {
        # _check clamps w to the type's wmin; gencell_makecell with the sc gate type draws it as asked
        dict set gp wmin $::abt::sc_wmin
        dict set gp gate_type [dict get $p gate_type]
    }
    set gp [sky130::${m}_check $gp]
    set top [cellname list self]
    set scratch [magic::gencell_makecell sky130::$m {*}$gp]
    # the device cell is centred on its own origin: diffusion from -w/2 to +w/2
    set w [dict get $p w]
    set t [dict get $p type]
    if {[dict get $p row] eq "outer"} {
        set dy [expr {$t eq "n" ? $::abt::ndiff_y0 + $w / 2.0 : $::abt::pdiff_y1 - $w / 2.0}]
    } else {
        set dy [expr {$t eq "n" ? $::abt::ndiff_in_y1 - $w / 2.0 : $::abt::pdiff_in_y0 + $w / 2.0}]
    }
    # dump puts the scratch cell's lower-left corner at the box: offset by its own bounding box
    load $scratch
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    load $top
    set ox [expr {[i [dict get $p x]] + $bx0}]
    set oy [expr {[i $dy] + $by0}]
    box values $ox $oy $ox $oy
    # the standard-cell gate types are locked: dump drops an sc gate without a word unless they are
    # unlocked around it (docs/sc-devices.md)
    tech unlock *
    dump $scratch
    tech revert
    set x [dict get $p x]
    lappend ::abt::devices [list $t [expr {$x - [dict get $p l] / 2.0 - 0.29}] \
        [expr {$dy - $w / 2.0}] [expr {$x + [dict get $p l] / 2.0 + 0.29}] [expr {$dy + $w / 2.0}]]
    return [dict create y0 [expr {$dy - $w / 2.0}] y1 [expr {$dy + $w / 2.0}]]
}
proc ::abt::fet {args} {
    set p [fet_check [dict merge [fet_defaults] $args]]
    return [fet_draw $p]
}

# ---------------------------------------------------------------- wiring
# a poly contact (licon on poly) centred on x y, with its poly pad (0.05/0.08 enclosure) and li1 pad
proc ::abt::polycontact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# an mcon (li1 to met1) centred on x y with its met1 pad; dir h: 0.06 enclosure left/right
proc ::abt::mcon {x y {dir h}} {
    if {$dir eq "h"} { set ex 0.145; set ey 0.115 } else { set ex 0.115; set ey 0.145 }
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    lappend ::abt::cuts [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
}
proc ::abt::li  {x0 y0 x1 y1} { rect locali $x0 $y0 $x1 $y1 }
proc ::abt::m1  {x0 y0 x1 y1} { rect metal1 $x0 $y0 $x1 $y1 }
proc ::abt::po  {x0 y0 x1 y1} { rect poly $x0 $y0 $x1 $y1 }

# ---------------------------------------------------------------- pins
# A pin label on LAYER over the rectangle; class input|output|inout, use signal|power|ground
proc ::abt::pin {name layer x0 y0 x1 y1 index class use} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
    select clear
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}
# supplies and bodies, on every cell (section 4): VGND, VNB, VPB, VPWR after the signal inputs.
# With bodies 0 (the tap cell, whose taps make VNB the net VGND and VPB the net VPWR) only the supplies.
proc ::abt::supply_pins {w first {bodies 1}} {
    variable row_h
    set xm [expr {$w / 2.0}]
    pin VGND metal1 0 -0.24 $w 0.24 $first inout ground
    if {$bodies} {
        pin VNB pwell [expr {$xm - 0.085}] 0.30 [expr {$xm + 0.085}] 0.47 [expr {$first + 1}] inout ground
        pin VPB nwell [expr {$xm - 0.085}] [expr {$row_h - 0.47}] [expr {$xm + 0.085}] [expr {$row_h - 0.30}] [expr {$first + 2}] inout power
        pin VPWR metal1 0 [expr {$row_h - 0.24}] $w [expr {$row_h + 0.24}] [expr {$first + 3}] inout power
    } else {
        pin VPWR metal1 0 [expr {$row_h - 0.24}] $w [expr {$row_h + 0.24}] [expr {$first + 1}] inout power
    }
}

# ---------------------------------------------------------------- columns
# A column is one NMOS under one PMOS, gates on x. Source/drain contact strips of the generator's
# devices sit at x -/+ 0.22 (0.17 wide) over each diffusion, li1 reaching 0.02 past it.
proc ::abt::column {x wn wp {l 0.15}} {
    set n [fet type n w $wn l $l x $x]
    set p [fet type p w $wp l $l x $x]
    return [dict create x $x n $n p $p]
}
# li1 from a strip (side -1 left, +1 right) of the column's NMOS down to VGND or PMOS up to VPWR
proc ::abt::strip_to_rail {col side which} {
    set x [expr {[dict get $col x] + $side * 0.22}]
    if {$which eq "n"} {
        li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {[dict get $col n y1] + 0.02}]
    } else {
        li [expr {$x - 0.085}] [expr {[dict get $col p y0] - 0.02}] [expr {$x + 0.085}] $::abt::row_h
    }
}
# li1 strip of the column's NMOS (n) or PMOS (p) on side -1/+1, as {x0 y0 x1 y1}
proc ::abt::strip {col side which} {
    set x [expr {[dict get $col x] + $side * 0.22}]
    set d [dict get $col $which]
    return [list [expr {$x - 0.085}] [expr {[dict get $d y0] - 0.02}] [expr {$x + 0.085}] [expr {[dict get $d y1] + 0.02}]]
}
# a vertical li1 net joining the NMOS and PMOS strips of one side, moved out by 0.12 so that it
# clears a poly-contact pad on the gate line (0.17 li1 spacing); returns its rectangle
proc ::abt::drain_join {col side} {
    lassign [strip $col $side n] nx0 ny0 nx1 ny1
    lassign [strip $col $side p] px0 py0 px1 py1
    set x [expr {[dict get $col x] + $side * 0.34}]
    set r [list [expr {$x - 0.085}] $ny0 [expr {$x + 0.085}] $py1]
    li {*}$r
    return $r
}
# An inverter in one column x: NMOS (wn) under PMOS (wp) in the outer rows, one gate, the sources to
# the rails on the left, a gate contact at height y, the drains joined on the right. Returns the
# drain join's rectangle (the output net's li1).
proc ::abt::inverter {x wn wp y} {
    set k [column $x $wn $wp]
    gate_join $k
    strip_to_rail $k -1 n
    strip_to_rail $k -1 p
    polycontact $x $y
    return [drain_join $k 1]
}
# a li1 run 0.17 tall centred on y, from x0 to x1 (a net carried to a gate contact at x1)
proc ::abt::li_run {x0 x1 y} {
    li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}
# straight poly joining the NMOS and PMOS gates of a column (same gate net)
proc ::abt::gate_join {col {l 0.15}} {
    set x [dict get $col x]
    po [expr {$x - $l / 2.0}] [dict get $col n y1] [expr {$x + $l / 2.0}] [dict get $col p y0]
}

# The cell's mcon cuts as LEF obstructions, so that the router places no cut of its own partly over
# one of them (Magic's LEF writer lists li1 and met1 only). Adds them to the OBS section of FILE.
proc ::abt::lef_add_cuts {file cell} {
    if {![llength $::abt::cuts]} { return }
    set f [open $file]; set t [read $f]; close $f
    set r {}
    foreach c $::abt::cuts { append r [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}$c] }
    if {[regexp {\n  OBS\n} $t]} {
        set i [string first "\n  OBS\n" $t]
        set j [string first "\n  END\n" $t $i]
        set t "[string range $t 0 $j]      LAYER mcon ;\n$r[string range $t [expr {$j + 1}] end]"
    } else {
        set j [string first "\nEND $cell\n" $t]
        if {$j < 0} { error "lef_add_cuts: no END $cell in $file" }
        set t "[string range $t 0 $j]  OBS\n      LAYER mcon ;\n$r  END\n[string range $t [expr {$j + 1}] end]"
    }
    set f [open $file w]; puts -nonewline $f $t; close $f
}

# ---------------------------------------------------------------- fill cells
# A fill cell of SITES sites: rails, wells and implant bands, no devices (specification, section 4,
# C-fill). Defines the recipe procedures info, _defaults, _check and _draw of ::abtgate::<short>;
# each cells/fill_<n>/ recipe is one call of this.
proc ::abt::fill_recipe {short sites} {
    namespace eval ::abtgate::$short {}
    proc ::abtgate::${short}::info {} [list return [list name abtgate__$short kind fill \
        lefclass {CORE SPACER} inputs {} outputs {} function {}]]
    proc ::abtgate::${short}::_defaults {} "return \[dict merge \[::abt::row_defaults\] {sites $sites}\]"
    proc ::abtgate::${short}::_check {p} { return [::abt::row_check $p] }
    proc ::abtgate::${short}::_draw {p} {
        ::abt::row_draw $p
        ::abt::supply_pins [dict get $p width] 1
    }
}

# ---------------------------------------------------------------- shared structures
# the TG multiplexers' select structure (mux2i_1, mux2_1)
source [file join [file dirname [file normalize [info script]]] tgmux.tcl]
