# abtgate__conb_1: HI = 1 and LO = 0 through devices, no input (specification, section 4, C-tie).
#
# Two columns on one diffusion per row, sharing the rail contacts between them (VGND below, VPWR
# above):
#   c1  gate n0: a diode-connected NMOS (n0 to VGND) that holds n0 at VGND, and the PMOS that drives
#       HI from VPWR with n0 on its gate.
#   c2  gate p0: a diode-connected PMOS (p0 to VPWR) that holds p0 at VPWR, and the NMOS that drives
#       LO to VGND with p0 on its gate.
# n0 and p0 are driven by nothing but their diodes, so each output's driver is on whatever the
# outputs carry: no state of HI or LO can turn its own driver off (a cross-gated pair, each device
# gated by the other's output, also holds HI and LO, but under load it has a second stable state
# with both outputs wrong).
namespace eval ::abtgate::conb_1 {}
proc ::abtgate::conb_1::info {} {
    return {name abtgate__conb_1 kind tie inputs {} outputs {HI LO} function {HI 1 LO 0}}
}
proc ::abtgate::conb_1::_defaults {} {
    # wp: the PMOS that holds HI under load (K-dc: 10 uA, 0.05 V); wn: the NMOS that holds LO. The
    # diodes take the same widths, so that the shared rail contacts join diffusions of one height.
    # y_n, y_p: the gate contacts of n0 and p0, each moved 0.1 off its column (dx) away from the other
    return [dict merge [::abt::row_defaults] {
        sites 3 c1 0.50 wn 0.65 wp 1.12 y_n 1.31 y_p 1.50 dx 0.10
    }]
}
proc ::abtgate::conb_1::_check {p} {
    set p [::abt::row_check $p]
    dict with p {
        set e 1e-6
        set c2 [expr {$c1 + 0.44}]
        set n_top [expr {$::abt::ndiff_y0 + $wn}]
        set p_bot [expr {$::abt::pdiff_y1 - $wp}]
        if {$c1 - 0.365 < 0.135 - $e} { error "diffusion closer than 0.135 to the left side" }
        if {$c2 + 0.365 > $width - 0.135 + $e} { error "diffusion closer than 0.135 to the right side" }
        if {$p_bot < $::abt::nwell_y0 + 0.18 - $e} { error "PMOS w $wp reaches out of the nwell" }
        # gate contacts: licon.14 (0.19) from the NMOS diffusion, licon.9 (0.11) from the PMOS's psdm
        if {$y_n - 0.085 < $n_top + 0.19 - $e} { error "n0 contact too close to the NMOS (licon.14)" }
        if {$y_p + 0.085 > $p_bot - 0.125 - 0.11 + $e} { error "p0 contact too close to the PMOS's psdm (licon.9)" }
        # li1 (0.17): n0's pad below HI's strip, the VGND strip below n0's pad, the LO bar below p0's
        # pad, p0's pad below the VPWR strip
        if {$y_n - 0.165 < $n_top + 0.02 + 0.17 - $e} { error "n0 pad too close to the VGND strip" }
        if {$y_p + 0.165 > $p_bot - 0.02 - 0.17 + $e} { error "p0 pad too close to the VPWR strip" }
        # poly pads keep 0.21 apart
        if {(0.44 + 2 * $dx - 0.27 < 0.21 - $e) && ($y_p - $y_n < 0.33 + 0.21 - $e)} { error "gate pads closer than poly.2" }
        dict set p c2 $c2
        dict set p n_top $n_top
        dict set p p_bot $p_bot
    }
    return $p
}
proc ::abtgate::conb_1::_draw {p} {
    ::abt::row_draw $p
    dict with p {
        set rh $::abt::row_h
        foreach x [list $c1 $c2] {
            ::abt::fet type n w $wn x $x
            ::abt::fet type p w $wp x $x
            ::abt::po [expr {$x - 0.075}] $n_top [expr {$x + 0.075}] $p_bot
        }
        # rails: the shared strip between the columns
        set xm [expr {$c1 + 0.22}]
        ::abt::li [expr {$xm - 0.085}] 0 [expr {$xm + 0.085}] [expr {$n_top + 0.02}]
        ::abt::li [expr {$xm - 0.085}] [expr {$p_bot - 0.02}] [expr {$xm + 0.085}] $rh
        # n0: c1's NMOS drain (left strip) up to its gate contact, left of the column
        set xn [expr {$c1 - $dx}]
        ::abt::polycontact $xn $y_n
        ::abt::li [expr {$c1 - 0.305}] [expr {$::abt::ndiff_y0 - 0.02}] [expr {$c1 - 0.135}] [expr {$y_n + 0.085}]
        ::abt::li_run [expr {$c1 - 0.305}] $xn $y_n
        # p0: c2's PMOS drain (right strip) down to its gate contact, right of the column
        set xp [expr {$c2 + $dx}]
        ::abt::polycontact $xp $y_p
        ::abt::li [expr {$c2 + 0.135}] [expr {$y_p - 0.085}] [expr {$c2 + 0.305}] [expr {$::abt::pdiff_y1 + 0.02}]
        ::abt::li_run $xp [expr {$c2 + 0.305}] $y_p
        # HI: c1's PMOS drain strip, carried down to 0.17 above n0's pad; LO: c2's NMOS drain strip,
        # carried up to 0.17 below p0's pad
        set hi [list [expr {$c1 - 0.305}] [expr {$y_n + 0.165 + 0.17}] [expr {$c1 - 0.135}] [expr {$::abt::pdiff_y1 + 0.02}]]
        set lo [list [expr {$c2 + 0.135}] [expr {$::abt::ndiff_y0 - 0.02}] [expr {$c2 + 0.305}] [expr {$y_p - 0.165 - 0.17}]]
        ::abt::li {*}$hi
        ::abt::li {*}$lo
        ::abt::supply_pins $width 1
        ::abt::pin HI locali {*}$hi 5 output signal
        ::abt::pin LO locali {*}$lo 6 output signal
    }
}
