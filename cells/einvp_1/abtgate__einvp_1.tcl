# abtgate__einvp_1: Z = TE ? !A : high-Z (specification, section 4, C-einvp_1).
#
# Three gate columns on one diffusion per row (left to right):
#   ct  the enable inverter, TE -> TEB: its drains (TEB) on the left, joined in li1; its sources on the
#       right, shared with the stack's rail contact. xe = ct + dxe: 0.08 more than the contacted gate
#       pitch (0.44), because the stack's diffusion is wider than the inverter's and must keep poly.4
#       (0.075) from the inverter's gate where it reaches above (NMOS) or below (PMOS) it.
#   xe  the enable pair of the stack: NMOS gate TE (a poly bridge from ct above the NMOS row), PMOS
#       gate TEB (its own contact, reached by the TEB run at y_teb). The poly of xe is split.
#   xa  the data pair, gate A (one poly, contact at y_a); its drains on the right are Z.
# TE is this cell's select (a clock-gating enable): it drives three gates only, the enable inverter's
# pair and the stack's NMOS, and reaches them by poly.
namespace eval ::abtgate::einvp_1 {}
proc ::abtgate::einvp_1::info {} {
    return {name abtgate__einvp_1 kind tristate inputs {A TE} outputs {Z} function {Z "!A"} three_state {Z "!TE"} select TE}
}
proc ::abtgate::einvp_1::_defaults {} {
    return [dict merge [::abt::row_defaults] {
        sites 5 ct 0.51 dxe 0.52 wn_en 0.36 wp_en 0.42 wn 0.60 wp 0.80 y_te 1.36 y_teb 1.90 y_a 1.30
    }]
}
proc ::abtgate::einvp_1::_check {p} {
    set p [::abt::row_check $p]
    dict with p {
        set e 1e-6
        set xe [expr {$ct + $dxe}]
        if {$dxe < 0.44 + 0.08 - $e && ($wn > $wn_en + $e || $wp > $wp_en + $e)} { error "dxe below 0.52: the stack's wider diffusion would come closer than poly.4 to the enable inverter's gate" }
        set xa [expr {$xe + 0.44}]
        if {$ct - 0.425 < 0.085 - $e} { error "TEB join closer than 0.085 to the cell side" }
        if {$xa + 0.365 > $width - 0.135 + $e} { error "stack diffusion closer than 0.135 to the cell side" }
        set n_top [expr {$::abt::ndiff_y0 + $wn}]
        set p_bot [expr {$::abt::pdiff_y1 - $wp}]
        if {$p_bot < $::abt::nwell_y0 + 0.18 - $e} { error "stack PMOS w $wp reaches out of the nwell" }
        # the TE bridge passes 0.075 or more above the stack's NMOS diffusion (poly to diff)
        if {$n_top + 0.08 + 0.15 > $y_te - 0.165 + $e} { error "no room for the TE bridge under the TE contact" }
        # the TEB contact keeps licon.9 (0.11) from the stack PMOS's psdm
        if {$y_teb + 0.085 > $p_bot - 0.125 - 0.11 + $e} { error "TEB contact too close to the psdm of the stack PMOS (licon.9)" }
        # A's contact: licon.14 (0.19) from the NMOS; its poly pad keeps 0.21 from the TEB pad below it
        if {$y_a - 0.085 < $n_top + 0.19 - $e} { error "A contact too close to the stack NMOS (licon.14)" }
        if {$y_a + 0.165 > $y_teb - 0.165 - 0.21 + $e} { error "A poly pad too close to the TEB pad" }
        if {$y_teb + 0.165 > $p_bot - 0.075 + $e} { error "TEB pad too close to the stack PMOS (poly.4)" }
        # li1: TE's bar ends 0.17 below the TEB run; A's bar keeps 0.17 from the inner strips
        if {$y_te + 0.165 > $y_teb - 0.085 - 0.17 + $e} { error "TE contact too close to the TEB run" }
        dict set p xe $xe
        dict set p xa $xa
        dict set p n_top $n_top
        dict set p p_bot $p_bot
    }
    return $p
}
proc ::abtgate::einvp_1::_draw {p} {
    ::abt::row_draw $p
    dict with p {
        set rh $::abt::row_h
        # ------------------------------------------------------------ devices (one diffusion per row)
        ::abt::fet type n w $wn_en x $ct
        ::abt::fet type p w $wp_en x $ct
        ::abt::fet type n w $wn x $xe
        ::abt::fet type p w $wp x $xe
        ::abt::fet type n w $wn x $xa
        ::abt::fet type p w $wp x $xa
        set ny0 [expr {$::abt::ndiff_y0 - 0.02}]
        set py1 [expr {$::abt::pdiff_y1 + 0.02}]

        # ------------------------------------------------------------ rails: the shared strip ct/xe
        set xr0 [expr {$ct + 0.135}]; set xr1 [expr {$xe - 0.135}]
        ::abt::li $xr0 0 $xr1 [expr {$n_top + 0.02}]
        ::abt::li $xr0 [expr {$p_bot - 0.02}] $xr1 $rh

        # ------------------------------------------------------------ TE: ct column, bridge to xe's NMOS, contact
        ::abt::po [expr {$ct - 0.075}] [expr {$::abt::ndiff_y0 + $wn_en}] [expr {$ct + 0.075}] [expr {$::abt::pdiff_y1 - $wp_en}]
        set yb0 [expr {$n_top + 0.08}]
        ::abt::po [expr {$ct - 0.075}] $yb0 [expr {$xe + 0.075}] [expr {$yb0 + 0.15}]
        ::abt::po [expr {$xe - 0.075}] $n_top [expr {$xe + 0.075}] [expr {$yb0 + 0.15}]
        ::abt::polycontact $ct $y_te
        # no notch between the bridge and the contact's pad (poly.2)
        ::abt::po [expr {$ct - 0.075}] $yb0 [expr {$ct + 0.135}] $y_te
        set te [list [expr {$ct - 0.085}] [expr {$y_te - 0.165}] [expr {$ct + 0.085}] [expr {$y_teb - 0.085 - 0.17}]]
        ::abt::li {*}$te

        # ------------------------------------------------------------ TEB: ct's drains, run at y_teb, xe's PMOS gate
        set xj [expr {$ct - 0.34}]
        ::abt::li [expr {$xj - 0.085}] $ny0 [expr {$xj + 0.085}] $py1
        # the run passes 0.08 past the contact on both sides (li.5); the poly pad 0.08 above and below (licon.8a)
        ::abt::li_run [expr {$xj - 0.085}] [expr {$xe + 0.165}] $y_teb
        ::abt::po [expr {$xe - 0.075}] $y_teb [expr {$xe + 0.075}] $p_bot
        ::abt::po [expr {$xe - 0.135}] [expr {$y_teb - 0.165}] [expr {$xe + 0.135}] [expr {$y_teb + 0.165}]
        ::abt::rect polycont [expr {$xe - 0.085}] [expr {$y_teb - 0.085}] [expr {$xe + 0.085}] [expr {$y_teb + 0.085}]

        # ------------------------------------------------------------ A: xa column, contact, bar
        ::abt::po [expr {$xa - 0.075}] $n_top [expr {$xa + 0.075}] $p_bot
        ::abt::polycontact $xa $y_a
        set a [list [expr {$xa - 0.085}] [expr {$y_a - 0.165}] [expr {$xa + 0.085}] [expr {$p_bot - 0.02 - 0.17}]]
        ::abt::li {*}$a

        # ------------------------------------------------------------ Z: xa's drains joined on the right
        set xz [expr {$xa + 0.34}]
        set z [list [expr {$xz - 0.085}] $ny0 [expr {$xz + 0.085}] $py1]
        ::abt::li {*}$z

        ::abt::pin A  locali {*}$a 1 input signal
        ::abt::pin TE locali {*}$te 2 input signal
        ::abt::supply_pins $width 3
        ::abt::pin Z  locali {*}$z 7 output signal
    }
}
