# abtgate__buf_1: X = A, two inverter columns (specification, section 4, C-buf_1).
namespace eval ::abtgate::buf_1 {}
proc ::abtgate::buf_1::info {} {
    return {name abtgate__buf_1 kind logic inputs {A} outputs {X} function {X A}}
}
proc ::abtgate::buf_1::_defaults {} {
    # c1: input inverter A -> AB, c2: output inverter AB -> X; y_pad: gate contacts
    return [dict merge [::abt::row_defaults] {
        sites 5 c1 0.505 c2 1.505 wn1 0.42 wp1 0.64 wn2 0.65 wp2 1.0 y_pad 1.48
    }]
}
proc ::abtgate::buf_1::_check {p} {
    set p [::abt::row_check $p]
    dict with p {
        if {$c2 - $c1 < 1.0 - 1e-6} { error "columns closer than the diffusion spacing allows" }
        if {$c2 + 0.51 > $width + 1e-6} { error "output column outside the cell" }
    }
    return $p
}
proc ::abtgate::buf_1::_draw {p} {
    ::abt::row_draw $p
    dict with p {
        # inverter A -> AB, then inverter AB -> X
        ::abt::inverter $c1 $wn1 $wp1 $y_pad
        set x [::abt::inverter $c2 $wn2 $wp2 $y_pad]
        # input A: a li1 bar through the first gate contact, as the pin
        set a [list [expr {$c1 - 0.085}] 0.91 [expr {$c1 + 0.085}] 2.20]
        ::abt::li {*}$a
        # AB: drains of c1 to the gate contact of c2
        ::abt::li_run [expr {$c1 + 0.255}] $c2 $y_pad
        ::abt::pin A locali {*}$a 1 input signal
        ::abt::supply_pins $width 2
        ::abt::pin X locali {*}$x 6 output signal
    }
}
