# abtgate__mux2i_1: Y = !(S ? I1 : I0) with CMOS transmission-gate switches and an output inverter
# (specification, section 4, C-mux2i_1; Chapter 16: Advanced MOS and Bipolar Logic Circuits, 16.4).
#
# The select structure (select inverter in the inner rows, the two switches in the outer rows, data
# on the outside, S and SB side by side only along the select inverter's drain join) is
# gen/tgmux.tcl, shared with mux2_1; its reasons are in docs/select-structure.md. This recipe adds
# the output inverter M -> Y in column co.
namespace eval ::abtgate::mux2i_1 {}
proc ::abtgate::mux2i_1::info {} {
    return {name abtgate__mux2i_1 kind logic inputs {I0 I1 S} outputs {Y} function {Y "!((S&I1)|(!S&I0))"} select S}
}
proc ::abtgate::mux2i_1::_defaults {} {
    return [dict merge [::abt::row_defaults] [::abt::tgmux_defaults] {
        sites 7 dco 1.0 wn_out 0.65 wp_out 1.0
    }]
}
proc ::abtgate::mux2i_1::_check {p} {
    set p [::abt::tgmux_check [::abt::row_check $p]]
    dict with p {
        set co [expr {$x2 + $dco}]
        if {$dco < 1.0 - 1e-6} { error "output column closer than the diffusion spacing allows" }
        if {$co + 0.51 > $width + 1e-6} { error "output column outside the cell" }
        dict set p co $co
    }
    return $p
}
proc ::abtgate::mux2i_1::_draw {p} {
    ::abt::row_draw $p
    set t [::abt::tgmux_draw $p]
    dict with p {
        # output inverter M -> Y; M's run from the switches to its gate contact
        set y [::abt::inverter $co $wn_out $wp_out $y_m]
        ::abt::li_run [dict get $t m_x0] $co $y_m

        ::abt::pin I0 locali {*}[dict get $t i0] 1 input signal
        ::abt::pin I1 locali {*}[dict get $t i1] 2 input signal
        ::abt::pin S  locali {*}[dict get $t s] 3 input signal
        ::abt::supply_pins $width 4
        ::abt::pin Y  locali {*}$y 8 output signal
    }
}
