# abtgate__inv_1: Y = !A, one inverter column (specification, section 4, C-inv_1).
namespace eval ::abtgate::inv_1 {}
proc ::abtgate::inv_1::info {} {
    return {name abtgate__inv_1 kind logic inputs {A} outputs {Y} function {Y "!A"}}
}
proc ::abtgate::inv_1::_defaults {} {
    # c: the inverter's gate column; y_pad: its gate contact (as buf_1's input inverter)
    return [dict merge [::abt::row_defaults] {
        sites 3 c 0.505 wn 0.65 wp 1.0 y_pad 1.48
    }]
}
proc ::abtgate::inv_1::_check {p} {
    set p [::abt::row_check $p]
    dict with p {
        if {$c - 0.365 < 0.135 - 1e-6} { error "inverter diffusion closer than 0.135 to the cell side" }
        if {$c + 0.51 > $width + 1e-6} { error "inverter column outside the cell" }
    }
    return $p
}
proc ::abtgate::inv_1::_draw {p} {
    ::abt::row_draw $p
    dict with p {
        set y [::abt::inverter $c $wn $wp $y_pad]
        # input A: a li1 bar through the gate contact, as the pin
        set a [list [expr {$c - 0.085}] 1.14 [expr {$c + 0.085}] 1.84]
        ::abt::li {*}$a
        ::abt::pin A locali {*}$a 1 input signal
        ::abt::supply_pins $width 2
        ::abt::pin Y locali {*}$y 6 output signal
    }
}
