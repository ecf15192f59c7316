# abtgate__conb_1: HI = 1 and LO = 0 through devices, no input (specification, section 4, C-tie).
#
# Two devices, each gated by the other's output: a PMOS (column c1, VPWR to HI, gate LO) and an NMOS
# (column c2, VGND to LO, gate HI). LO has no path to VPWR, so it settles at VGND; that turns the PMOS
# fully on and HI settles at VPWR, which turns the NMOS fully on. No gate is driven from a pin or a
# rail directly. HI and LO cross between the two columns without touching: LO runs from the NMOS drain
# (left of c2) up to the PMOS gate contact at y_lo; HI runs from the PMOS drain (right of c1) down to
# the NMOS gate contact at y_hi, above LO.
namespace eval ::abtgate::conb_1 {}
proc ::abtgate::conb_1::info {} {
    return {name abtgate__conb_1 kind tie inputs {} outputs {HI LO} function {HI 1 LO 0}}
}
proc ::abtgate::conb_1::_defaults {} {
    # wp: the PMOS that holds HI under load (K-dc: 10 uA, 0.05 V); wn: the NMOS that holds LO
    return [dict merge [::abt::row_defaults] {
        sites 4 c1 0.62 c2 1.32 wn 0.65 wp 1.12 y_lo 1.20 y_hi 1.62
    }]
}
proc ::abtgate::conb_1::_check {p} {
    set p [::abt::row_check $p]
    dict with p {
        set e 1e-6
        if {$c1 - 0.365 < 0.135 - $e} { error "PMOS diffusion closer than 0.135 to the cell side" }
        if {$c2 + 0.365 > $width - 0.135 + $e} { error "NMOS diffusion closer than 0.135 to the cell side" }
        # the two gate pads keep poly spacing (0.21)
        if {$c2 - $c1 < 0.27 + 0.21 - $e} { error "columns closer than the gate pads allow" }
        # LO's run and pad keep li1 spacing (0.17) from HI's run
        if {$y_hi - $y_lo < 0.42 - $e} { error "y_hi - y_lo below 0.42: HI and LO runs too close" }
        # gate contacts: licon.14 (0.19) from the NMOS diffusion, li1 spacing from the PMOS strips
        if {$y_hi - 0.085 < $::abt::ndiff_y0 + $wn + 0.19 - $e} { error "HI contact too close to the NMOS (licon.14)" }
        if {$::abt::pdiff_y1 - $wp < $::abt::nwell_y0 + 0.18 - $e} { error "PMOS w $wp reaches out of the nwell" }
        if {$y_lo + 0.165 > $::abt::pdiff_y1 - $wp - 0.02 - 0.17 + $e} { error "LO pad too close to the PMOS strips" }
    }
    return $p
}
proc ::abtgate::conb_1::_draw {p} {
    ::abt::row_draw $p
    dict with p {
        set pm [::abt::fet type p w $wp x $c1]
        set nm [::abt::fet type n w $wn x $c2]
        set p0 [dict get $pm y0]; set n1 [dict get $nm y1]
        # sources: PMOS left strip to VPWR, NMOS right strip to VGND
        ::abt::li [expr {$c1 - 0.305}] [expr {$p0 - 0.02}] [expr {$c1 - 0.135}] $::abt::row_h
        ::abt::li [expr {$c2 + 0.135}] 0 [expr {$c2 + 0.305}] [expr {$n1 + 0.02}]
        # LO: the NMOS drain strip up to y_lo, along to the PMOS gate contact at c1
        ::abt::po [expr {$c1 - 0.075}] $y_lo [expr {$c1 + 0.075}] $p0
        ::abt::polycontact $c1 $y_lo
        set lo [list [expr {$c2 - 0.305}] [expr {$::abt::ndiff_y0 - 0.02}] [expr {$c2 - 0.135}] [expr {$y_lo + 0.085}]]
        ::abt::li {*}$lo
        ::abt::li_run $c1 [expr {$c2 - 0.135}] $y_lo
        # HI: the PMOS drain strip down to y_hi, along to the NMOS gate contact at c2
        ::abt::po [expr {$c2 - 0.075}] $n1 [expr {$c2 + 0.075}] $y_hi
        ::abt::polycontact $c2 $y_hi
        set hi [list [expr {$c1 + 0.135}] [expr {$y_hi - 0.085}] [expr {$c1 + 0.305}] [expr {$::abt::pdiff_y1 + 0.02}]]
        ::abt::li {*}$hi
        ::abt::li_run [expr {$c1 + 0.135}] $c2 $y_hi
        ::abt::supply_pins $width 1
        ::abt::pin HI locali {*}$hi 5 output signal
        ::abt::pin LO locali {*}$lo 6 output signal
    }
}
