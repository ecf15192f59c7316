# abtgate__mux2i_1: Y = !(S ? I1 : I0) with CMOS transmission-gate switches and an output inverter
# (specification, section 4, C-mux2i_1; Chapter 16: Advanced MOS and Bipolar Logic Circuits, 16.4).
#
# Columns, left to right (gates on c1..c4; NMOS below, PMOS above):
#   c1 select inverter  S -> SB
#   c2 switch 0         NMOS gate SB, PMOS gate S  (I0 on the left, M on the right)
#   c3 switch 1         NMOS gate S,  PMOS gate SB (M on the left, I1 on the right)
#   c4 output inverter  M -> Y
# In c2 the two gates want the two select nets in the crossed order, so its gate poly steps aside
# (NMOS gate to the left, PMOS gate to the right) before reaching its contacts.
# met1 tracks across the cell: S at y_s, SB at y_sb, M at y_m.
namespace eval ::abtgate::mux2i_1 {}
proc ::abtgate::mux2i_1::info {} {
    return {name abtgate__mux2i_1 kind logic inputs {I0 I1 S} outputs {Y} function {Y "!((S&I1)|(!S&I0))"} select S}
}
proc ::abtgate::mux2i_1::_defaults {} {
    return [dict merge [::abt::row_defaults] {
        sites 9 c1 0.505 c2 1.735 c3 2.735 c4 3.735
        wn_sel 0.42 wp_sel 0.42 wn_tg 0.42 wp_tg 0.42 wn_out 0.65 wp_out 1.0
        y_s 1.37 y_sb 1.97 y_m 1.0 y_mpad 1.32 step 0.21
    }]
}
proc ::abtgate::mux2i_1::_check {p} {
    set p [::abt::row_check $p]
    dict with p {
        set e 1e-6
        if {$c2 - $c1 < 1.23 - $e} { error "c1-c2: SB and I0 li1 columns closer than 0.17" }
        if {$c3 - $c2 < 1.0 - $e || $c4 - $c3 < 1.0 - $e} { error "columns closer than the diffusion spacing allows" }
        if {$c4 + 0.51 > $width + $e} { error "output column outside the cell" }
        if {$y_sb - $y_s < 0.6 - $e} { error "S and SB tracks too close" }
        if {$wn_tg != 0.42 || $wp_tg != 0.42} { error "the stepped c2 gate is laid out for 0.42 um switches" }
    }
    return $p
}
proc ::abtgate::mux2i_1::_draw {p} {
    ::abt::row_draw $p
    dict with p {
        set k1 [::abt::column $c1 $wn_sel $wp_sel]
        set k2 [::abt::column $c2 $wn_tg $wp_tg]
        set k3 [::abt::column $c3 $wn_tg $wp_tg]
        set k4 [::abt::column $c4 $wn_out $wp_out]
        set ntop [dict get $k2 n y1]
        set pbot [dict get $k2 p y0]

        # c1: select inverter, S pin on its gate contact
        ::abt::gate_join $k1
        ::abt::strip_to_rail $k1 -1 n
        ::abt::strip_to_rail $k1 -1 p
        ::abt::polycontact $c1 $y_s
        set s_pin [list [expr {$c1 - 0.085}] [expr {$ntop + 0.19}] [expr {$c1 + 0.085}] [expr {$pbot - 0.19}]]
        ::abt::li {*}$s_pin
        ::abt::drain_join $k1 1

        # c2: switch 0; NMOS gate (SB) steps left, PMOS gate (S) steps right
        ::abt::po [expr {$c2 - $step - 0.075}] [expr {$ntop + 0.08}] [expr {$c2 + 0.075}] [expr {$ntop + 0.23}]
        ::abt::po [expr {$c2 - $step - 0.075}] [expr {$ntop + 0.08}] [expr {$c2 - $step + 0.075}] $y_sb
        ::abt::polycontact [expr {$c2 - $step}] $y_sb
        ::abt::po [expr {$c2 - 0.075}] [expr {$pbot - 0.23}] [expr {$c2 + $step + 0.075}] [expr {$pbot - 0.08}]
        ::abt::po [expr {$c2 + $step - 0.075}] $y_s [expr {$c2 + $step + 0.075}] [expr {$pbot - 0.08}]
        ::abt::polycontact [expr {$c2 + $step}] $y_s
        # I0: both left strips, joined by a li1 column clear of the stepped gate contacts
        set i0 [list [expr {$c2 - 0.635}] [expr {[dict get $k2 n y0] - 0.02}] [expr {$c2 - 0.465}] [expr {[dict get $k2 p y1] + 0.02}]]
        ::abt::li {*}$i0
        ::abt::li [expr {$c2 - 0.635}] [expr {[dict get $k2 n y0] - 0.02}] [expr {$c2 - 0.135}] [expr {$ntop + 0.02}]
        ::abt::li [expr {$c2 - 0.635}] [expr {$pbot - 0.02}] [expr {$c2 - 0.135}] [expr {[dict get $k2 p y1] + 0.02}]
        # M: right strips of c2 and left strips of c3
        ::abt::li [expr {$c2 + 0.465}] [expr {[dict get $k2 n y0] - 0.02}] [expr {$c2 + 0.745}] [expr {[dict get $k2 p y1] + 0.02}]
        ::abt::li [expr {$c2 + 0.135}] [expr {[dict get $k2 n y0] - 0.02}] [expr {$c3 - 0.135}] [expr {$ntop + 0.02}]
        ::abt::li [expr {$c2 + 0.135}] [expr {$pbot - 0.02}] [expr {$c3 - 0.135}] [expr {[dict get $k2 p y1] + 0.02}]

        # c3: switch 1; NMOS gate S below, PMOS gate SB above
        ::abt::po [expr {$c3 - 0.075}] $ntop [expr {$c3 + 0.075}] $y_s
        ::abt::polycontact $c3 $y_s
        ::abt::po [expr {$c3 - 0.075}] $y_sb [expr {$c3 + 0.075}] $pbot
        ::abt::polycontact $c3 $y_sb
        set i1 [::abt::drain_join $k3 1]

        # c4: output inverter
        ::abt::gate_join $k4
        ::abt::strip_to_rail $k4 -1 n
        ::abt::strip_to_rail $k4 -1 p
        ::abt::polycontact $c4 $y_mpad
        set y [::abt::drain_join $k4 1]

        # met1: S, SB and M tracks
        foreach x [list $c1 [expr {$c2 + $step}] $c3] { ::abt::mcon $x $y_s }
        ::abt::m1 $c1 [expr {$y_s - 0.07}] $c3 [expr {$y_s + 0.07}]
        foreach x [list [expr {$c1 + 0.34}] [expr {$c2 - $step}] $c3] { ::abt::mcon $x $y_sb }
        ::abt::m1 [expr {$c1 + 0.34}] [expr {$y_sb - 0.07}] $c3 [expr {$y_sb + 0.07}]
        ::abt::mcon [expr {$c2 + 0.605}] $y_m
        ::abt::mcon $c4 $y_mpad
        ::abt::m1 [expr {$c2 + 0.605}] [expr {$y_m - 0.07}] $c4 [expr {$y_m + 0.07}]
        ::abt::m1 [expr {$c4 - 0.145}] [expr {$y_m - 0.07}] [expr {$c4 + 0.145}] $y_mpad

        ::abt::pin I0 locali {*}$i0 1 input signal
        ::abt::pin I1 locali {*}$i1 2 input signal
        ::abt::pin S  locali {*}$s_pin 3 input signal
        ::abt::supply_pins $width 4
        ::abt::pin Y  locali {*}$y 8 output signal
    }
}
