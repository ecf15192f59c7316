# Passing input of K-drc-klayout (abtgate specification, section 6), not a library cell: a test cell of
# three sites whose one NMOS is 0.36 um wide, drawn with the standard-cell gate type `scnfet`, so that
# Magic writes areaid.sc (81/4) over the cell (the sc gates grown to the FIXED_BBOX). Inside areaid.sc
# the kit's transistor-width minimum is 0.36 um (difftap.2b, checked under the category difftap.2 by
# sky130A.lydrc): both decks must pass it. tests/test_10_drc.py copies it to
# cells/probe_1/abtgate__probe_1.tcl in a copy of the tree, as it does the failing twin in ../fail.
namespace eval ::abtgate::probe_1 {}
proc ::abtgate::probe_1::info {} {
    return {name abtgate__probe_1 kind test inputs {} outputs {} function {}}
}
proc ::abtgate::probe_1::_defaults {} {
    # x: gate centre; w, l: the NMOS; gate_type: Magic's gate layer (nfet: plain, scnfet: standard cell)
    return [dict merge [::abt::row_defaults] {sites 3 x 0.72 w 0.36 l 0.15 gate_type scnfet}]
}
proc ::abtgate::probe_1::_check {p} { return [::abt::row_check $p] }
proc ::abtgate::probe_1::_draw {p} {
    ::abt::row_draw $p
    dict with p {
        # Magic's generator straight (its _check would clamp w to 0.42), as the toolchain notes show
        set gp [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] [dict create w $w l $l nf 1 \
            gate_type $gate_type guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]]
        set top [cellname list self]
        set dev [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$gp]
        # the device is centred on its own origin; copy it flat with its diffusion from y 0.30 up
        load $dev
        select top cell
        lassign [box values] bx0 by0 bx1 by1
        load $top
        set ox [expr {round($x / 0.005) + $bx0}]
        set oy [expr {round((0.30 + $w / 2.0) / 0.005) + $by0}]
        box values $ox $oy $ox $oy
        # the sc gate types stay locked outside the generator, and a locked type is not copied
        tech unlock *
        dump $dev
        tech revert
        ::abt::supply_pins $width 1
    }
}
