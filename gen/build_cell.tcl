# Generate one cell from its recipe and write its views (abtgate specification, section 1).
# usage (in the cell's build folder):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         build_cell.tcl <recipe.tcl> <cell>
# Writes <cell>.mag, <cell>.gds, <cell>.lef and <cell>.implants (the implant bands that gen/implants.py
# adds to the GDS). Magic exits 0 after a Tcl error, so errors exit 1 here.
if {[catch {
    set here [file dirname [file normalize [info script]]]
    lassign [lrange $argv end-1 end] recipe cell
    source [file join $here row.tcl]
    source $recipe
    set short [string map {abtgate__ {}} $cell]
    set ns ::abtgate::$short
    set p [${ns}::_check [${ns}::_defaults]]
    drc off
    snap internal
    cellname create $cell
    load $cell
    ${ns}::_draw $p
    ::abt::row_finish $p
    set w [dict get $p width]
    property FIXED_BBOX "0 0 [::abt::i $w] [::abt::i $::abt::row_h]"
    set info [${ns}::info]
    property LEFclass [expr {[dict exists $info lefclass] ? [dict get $info lefclass] : "CORE"}]
    property LEFsite abtgate_site
    property LEFsymmetry "X Y"
    select top cell
    # the implant bands go into the GDS by gen/implants.py (row.tcl, write_implants, says why)
    ::abt::write_implants $cell.implants
    gds write $cell
    lef write $cell
    ::abt::lef_add_cuts $cell.lef $cell
    save $cell
} err]} {
    puts stderr "build_cell: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
