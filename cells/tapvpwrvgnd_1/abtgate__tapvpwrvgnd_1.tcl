# abtgate__tapvpwrvgnd_1: substrate tap to VGND and nwell tap to VPWR, one site
# (specification, section 4, C-tap; tap policy in docs/row-template.md).
namespace eval ::abtgate::tapvpwrvgnd_1 {}
proc ::abtgate::tapvpwrvgnd_1::info {} {
    return {name abtgate__tapvpwrvgnd_1 kind tap lefclass {CORE WELLTAP} inputs {} outputs {} function {} supplies {VGND VPWR}}
}
proc ::abtgate::tapvpwrvgnd_1::_defaults {} {
    # tap diffusion column (x), p+ tap above the VGND rail and n+ tap below the VPWR rail (y)
    return [dict merge [::abt::row_defaults] {
        sites 1 tap_x0 0.155 tap_x1 0.325
        ptap_y0 0.32 ptap_y1 0.86 ntap_y0 2.47 ntap_y1 3.01
        psdm_y0 0.19 psdm_y1 0.985 nsdm_y0 2.345 nsdm_y1 3.14
    }]
}
proc ::abtgate::tapvpwrvgnd_1::_check {p} {
    set p [::abt::row_check $p]
    dict with p {
        if {$tap_x1 - $tap_x0 < 0.17} { error "tap narrower than one contact" }
        if {$ptap_y0 - $psdm_y0 < 0.125 || $psdm_y1 - $ptap_y1 < 0.125} { error "psdm must enclose the p+ tap by 0.125" }
        if {$ntap_y0 - $nsdm_y0 < 0.125 || $nsdm_y1 - $ntap_y1 < 0.125} { error "nsdm must enclose the n+ tap by 0.125" }
        if {$ntap_y0 - $::abt::nwell_y0 < 0.18} { error "nwell must enclose the n+ tap by 0.18" }
    }
    return $p
}
proc ::abtgate::tapvpwrvgnd_1::_draw {p} {
    dict set p wells 1
    ::abt::row_draw $p
    dict with p {
        set w $width
        set xc [expr {($tap_x0 + $tap_x1) / 2.0}]
        # p+ tap to VGND
        # contact areas: Magic places the licon squares; the tap encloses them by 0.12 along y (licon.7)
        ::abt::rect psubdiff $tap_x0 $ptap_y0 $tap_x1 $ptap_y1
        ::abt::rect psubdiffcont $tap_x0 [expr {$ptap_y0 + 0.12}] $tap_x1 [expr {$ptap_y1 - 0.12}]
        ::abt::li $tap_x0 0 $tap_x1 [expr {$ptap_y1 - 0.04}]
        # n+ tap to VPWR
        ::abt::rect nsubdiff $tap_x0 $ntap_y0 $tap_x1 $ntap_y1
        ::abt::rect nsubdiffcont $tap_x0 [expr {$ntap_y0 + 0.12}] $tap_x1 [expr {$ntap_y1 - 0.12}]
        ::abt::li $tap_x0 [expr {$ntap_y0 + 0.04}] $tap_x1 $::abt::row_h
        # implants: the taps' own bands, edge to edge, and the rail strips of the other type
        ::abt::implant_hints $w \
            [list 0 -0.19 $w $psdm_y0  0 $nsdm_y0 $w $nsdm_y1] \
            [list 0 $psdm_y0 $w $psdm_y1  0 $nsdm_y1 $w [expr {$::abt::row_h + 0.19}]]
    }
    # the taps make VNB the net VGND and VPB the net VPWR: this cell's pins are the supplies
    ::abt::supply_pins [dict get $p width] 1 0
}
