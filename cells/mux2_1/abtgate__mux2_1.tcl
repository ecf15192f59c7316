# abtgate__mux2_1: X = S ? I1 : I0 with CMOS transmission-gate switches (specification, section 4,
# C-mux2_1; Chapter 16: Advanced MOS and Bipolar Logic Circuits, 16.4).
#
# The select structure is mux2i_1's (gen/tgmux.tcl, docs/select-structure.md). The output stage is two
# inverters after the switches, M -> MB (column co) -> X (column cx), rather than inverters on the
# data inputs: it adds one column instead of two, leaves the select structure and the data crossing
# of mux2i_1 untouched, and gives X the same drive as mux2i_1's Y from a node (MB) that no input loads.
namespace eval ::abtgate::mux2_1 {}
proc ::abtgate::mux2_1::info {} {
    return {name abtgate__mux2_1 kind logic inputs {I0 I1 S} outputs {X} function {X "(S&I1)|(!S&I0)"} select S}
}
proc ::abtgate::mux2_1::_defaults {} {
    return [dict merge [::abt::row_defaults] [::abt::tgmux_defaults] {
        sites 9 dco 1.0 dcx 1.0 wn_mid 0.42 wp_mid 0.42 wn_out 0.65 wp_out 1.0
    }]
}
proc ::abtgate::mux2_1::_check {p} {
    set p [::abt::tgmux_check [::abt::row_check $p]]
    dict with p {
        set co [expr {$x2 + $dco}]
        set cx [expr {$co + $dcx}]
        if {$dco < 1.0 - 1e-6 || $dcx < 1.0 - 1e-6} { error "output columns closer than the diffusion spacing allows" }
        if {$cx + 0.51 > $width + 1e-6} { error "output column outside the cell" }
        dict set p co $co
        dict set p cx $cx
    }
    return $p
}
proc ::abtgate::mux2_1::_draw {p} {
    ::abt::row_draw $p
    set t [::abt::tgmux_draw $p]
    dict with p {
        # inverter M -> MB, then inverter MB -> X; M's run and MB's run to their gate contacts
        ::abt::inverter $co $wn_mid $wp_mid $y_m
        set x [::abt::inverter $cx $wn_out $wp_out $y_m]
        ::abt::li_run [dict get $t m_x0] $co $y_m
        ::abt::li_run [expr {$co + 0.255}] $cx $y_m

        ::abt::pin I0 locali {*}[dict get $t i0] 1 input signal
        ::abt::pin I1 locali {*}[dict get $t i1] 2 input signal
        ::abt::pin S  locali {*}[dict get $t s] 3 input signal
        ::abt::supply_pins $width 4
        ::abt::pin X  locali {*}$x 8 output signal
    }
}
