# The select structure of the abtgate TG multiplexers (docs/select-structure.md): the select
# inverter and the two CMOS transmission-gate switches, shared by mux2i_1 and mux2_1. Sourced after
# gen/row.tcl. Coordinates in microns, cell origin at the lower left of the outline.
#
# Columns (gates on the x positions; B/T = outer rows at the rails, LM/HM = inner rows):
#   ci  select inverter in the inner rows: NMOS (LM) and PMOS (HM), gate S. Its drains (SB) are joined
#       in li1 on its right; its sources run straight to the rails in li1 on its left.
#   x1  switch 0 NMOS (B, gate SB) under switch 0 PMOS (T, gate S)
#   x2  switch 1 NMOS (B, gate S)  under switch 1 PMOS (T, gate SB); x2 = x1 + 0.44, so the two
#       switches of a row share the diffusion of M between them (one contact).
#   Left of x1 is I0, right of x2 is I1, in both rows: the data do not cross.
# S is one poly net: the ci column, a flag to its left with the S contact, and a bridge at y_s that
# joins the upper half of x1 and the lower half of x2. SB is li1: the inverter's drain join, a run at
# y 0.85..1.02 to the contact on the lower half of x1 and a run at y 2.205..2.375 to the contact on
# the upper half of x2. The two select nets cross each other three times (li1 over poly) and run side
# by side only where the inverter's drain join passes its own gate column between the inner rows.
# M, I0 and I1 each join their two rows by a met1 strap; M leaves in li1 at y_m.
namespace eval ::abt {}

proc ::abt::tgmux_defaults {} {
    return [dict create ci 0.54 dx1 0.70 wn_sel 0.36 wp_sel 0.42 wn_tg 0.36 wp_tg 0.42 y_s 1.46 y_m 1.665]
}

proc ::abt::tgmux_check {p} {
    dict with p {
        set e 1e-6
        set x1 [expr {$ci + $dx1}]
        set x2 [expr {$x1 + 0.44}]
        set bt [expr {$::abt::ndiff_y0 + $wn_tg}]
        set tb [expr {$::abt::pdiff_y1 - $wp_tg}]
        set lm0 [expr {$::abt::ndiff_in_y1 - $wn_sel}]
        set hm1 [expr {$::abt::pdiff_in_y0 + $wp_sel}]
        if {$ci - 0.365 < 0.135 - $e} { error "tgmux: select inverter diffusion closer than 0.135 to the cell side" }
        # the lower SB contact keeps licon.14 (0.19) from the inverter's NMOS diffusion
        if {$x1 - 0.085 - ($ci + 0.365) < 0.19 - $e} { error "tgmux: x1 too close to the select inverter (licon.14)" }
        # where the inverter's diffusion and the switches' overlap in x, the rows keep difftap.3 (0.27)
        if {$x1 - 0.365 - ($ci + 0.365) < 0.27 - $e} {
            if {$lm0 - $bt < 0.27 - $e} { error "tgmux: inner NMOS $wn_sel too wide for dx1 $dx1 (difftap.3)" }
            if {$tb - $hm1 < 0.27 - $e} { error "tgmux: inner PMOS $wp_sel too wide for dx1 $dx1 (difftap.3)" }
        }
        if {$wn_tg > 0.42 + $e} { error "tgmux: switch NMOS wider than 0.42 would push the lower SB contact into the S bridge" }
        if {$wp_tg > 0.42 + $e} { error "tgmux: switch PMOS wider than 0.42 would move the upper SB contact into psdm" }
        # the SB runs overlap the inverter's drain strips
        if {$lm0 - 0.02 > $bt + 0.19 + 0.17 - $e || $hm1 + 0.02 < 2.205 + $e} { error "tgmux: SB runs miss the drain strips" }
        if {$y_s - 0.075 < $::abt::ndiff_in_y1 + 0.075 - $e || $y_s + 0.075 > $::abt::pdiff_in_y0 - 0.075 + $e} {
            error "tgmux: the S bridge must pass between the inner rows (poly.4)" }
        if {$y_m - 0.085 < $y_s + 0.075 + 0.04 - $e} { error "tgmux: the M run overlaps the S bridge" }
        dict set p x1 $x1
        dict set p x2 $x2
        dict set p ylc [expr {$bt + 0.19}]
    }
    return $p
}

# Draws the structure; returns a dict: x1 x2, the pin rectangles s i0 i1 ({x0 y0 x1 y1}), and m_x0 m_y:
# where the M run (li1, 0.17 tall, centred on m_y) starts; the caller carries it to the output stage.
proc ::abt::tgmux_draw {p} {
    variable row_h
    dict with p {
        # ------------------------------------------------------------ devices
        set kn [fet type n w $wn_sel x $ci row inner]
        set kp [fet type p w $wp_sel x $ci row inner]
        set n0 [fet type n w $wn_tg x $x1]
        set n1 [fet type n w $wn_tg x $x2]
        set p0 [fet type p w $wp_tg x $x1]
        set p1 [fet type p w $wp_tg x $x2]
        set lm0 [dict get $kn y0]; set lm1 [dict get $kn y1]
        set hm0 [dict get $kp y0]; set hm1 [dict get $kp y1]
        set bt [dict get $n0 y1]; set tb [dict get $p0 y0]

        # ------------------------------------------------------------ S: ci column, flag, bridge
        po [expr {$ci - 0.075}] $lm1 [expr {$ci + 0.075}] $hm0
        set yc 1.575
        po [expr {$ci - 0.365}] [expr {$yc - 0.135}] [expr {$ci + 0.075}] [expr {$yc + 0.135}]
        rect polycont [expr {$ci - 0.285}] [expr {$yc - 0.085}] [expr {$ci - 0.115}] [expr {$yc + 0.085}]
        set s_pin [list [expr {$ci - 0.365}] [expr {$yc - 0.085}] [expr {$ci - 0.035}] [expr {$yc + 0.085}]]
        li {*}$s_pin
        po $ci [expr {$y_s - 0.075}] [expr {$x2 + 0.075}] [expr {$y_s + 0.075}]
        po [expr {$x1 - 0.075}] [expr {$y_s - 0.075}] [expr {$x1 + 0.075}] $tb
        po [expr {$x2 - 0.075}] $bt [expr {$x2 + 0.075}] [expr {$y_s + 0.075}]

        # ------------------------------------------------------------ SB: drain join, two runs, two contacts
        li [expr {$ci + 0.135}] [expr {$lm0 - 0.02}] [expr {$ci + 0.305}] [expr {$hm1 + 0.02}]
        set yl $ylc
        po [expr {$x1 - 0.075}] $bt [expr {$x1 + 0.075}] [expr {$yl - 0.08}]
        po [expr {$x1 - 0.135}] [expr {$yl - 0.08}] [expr {$x1 + 0.135}] [expr {$yl + 0.25}]
        rect polycont [expr {$x1 - 0.085}] $yl [expr {$x1 + 0.085}] [expr {$yl + 0.17}]
        li [expr {$ci + 0.135}] $yl [expr {$x1 + 0.165}] [expr {$yl + 0.17}]
        set yh 2.205
        po [expr {$x2 - 0.135}] [expr {$yh - 0.08}] [expr {$x2 + 0.135}] [expr {$yh + 0.25}]
        po [expr {$x2 - 0.075}] [expr {$yh + 0.25}] [expr {$x2 + 0.075}] $tb
        rect polycont [expr {$x2 - 0.085}] $yh [expr {$x2 + 0.085}] [expr {$yh + 0.17}]
        li [expr {$ci + 0.135}] $yh [expr {$x2 + 0.165}] [expr {$yh + 0.17}]

        # ------------------------------------------------------------ inverter sources to the rails
        li [expr {$ci - 0.305}] 0 [expr {$ci - 0.135}] [expr {$lm1 + 0.02}]
        li [expr {$ci - 0.305}] [expr {$hm0 - 0.02}] [expr {$ci - 0.135}] $row_h

        # ------------------------------------------------------------ I0, M, I1: met1 straps between the rows
        set yb [expr {min(0.54, $bt - 0.085)}]
        set yt [expr {max(2.79, $tb + 0.085)}]
        foreach x [list [expr {$x1 - 0.22}] [expr {$x1 + 0.22}] [expr {$x2 + 0.22}]] {
            mcon $x $yb
            mcon $x $yt
            m1 [expr {$x - 0.07}] $yb [expr {$x + 0.07}] $yt
        }
        # M leaves the strap at y_m in li1
        mcon [expr {$x1 + 0.22}] $y_m v
        set i0 [list [expr {$x1 - 0.305}] [expr {$::abt::ndiff_y0 - 0.02}] [expr {$x1 - 0.135}] [expr {$bt + 0.02}]]
        set i1 [list [expr {$x2 + 0.135}] [expr {$::abt::ndiff_y0 - 0.02}] [expr {$x2 + 0.305}] [expr {$bt + 0.02}]]
    }
    return [dict create x1 [dict get $p x1] x2 [dict get $p x2] s $s_pin i0 $i0 i1 $i1 \
        m_x0 [expr {[dict get $p x1] + 0.135}] m_y [dict get $p y_m]]
}
