# Write a cell's metadata as JSON (docs/interfaces.md) from its recipe's info and _defaults
# procedures. Runs in plain tclsh (no Magic needed).
# usage: tclsh gen/info.tcl <recipe.tcl> <out.json>
package require json::write
lassign $argv recipe out
if {[llength $argv] != 2} { puts stderr "usage: info.tcl recipe.tcl out.json"; exit 2 }
set here [file dirname [file normalize [info script]]]
source [file join $here row.tcl]
source $recipe
set short [string map {abtgate__ {}} [file rootname [file tail $recipe]]]
set ns ::abtgate::$short
set info [${ns}::info]
set p [${ns}::_defaults]
set sites [dict get $p sites]
set name [dict get $info name]
# port order from the recipe: signal inputs, the supplies and bodies, outputs (the kit's order).
# The schematic is not read here: only K-lvs reads the schematic, so a damaged schematic is caught
# by K-lvs alone (specification, section 9, P-wl and P-ports).
set supplies [expr {[dict exists $info supplies] ? [dict get $info supplies] : {VGND VNB VPB VPWR}}]
set ports [concat [dict get $info inputs] $supplies [dict get $info outputs]]
set fn {}
foreach {o e} [dict get $info function] { lappend fn $o [json::write string $e] }
# three_state (tri-state outputs, specification section 5.2): output -> the Liberty expression of the
# condition under which the output is high-Z; an empty object for other cells
set ts {}
if {[dict exists $info three_state]} {
    foreach {o e} [dict get $info three_state] { lappend ts $o [json::write string $e] }
}
set strs {}
foreach v [dict get $info inputs] { lappend strs [json::write string $v] }
set outs {}
foreach v [dict get $info outputs] { lappend outs [json::write string $v] }
set pl {}
foreach v $ports { lappend pl [json::write string $v] }
set doc [json::write object \
    name [json::write string $name] \
    kind [json::write string [dict get $info kind]] \
    sites $sites \
    width [format %.3f [expr {$sites * $::abt::site_w}]] \
    height [format %.3f $::abt::row_h] \
    inputs [json::write array {*}$strs] \
    outputs [json::write array {*}$outs] \
    function [json::write object {*}$fn] \
    three_state [json::write object {*}$ts] \
    select [json::write string [expr {[dict exists $info select] ? [dict get $info select] : ""}]] \
    ports [json::write array {*}$pl]]
set f [open $out w]; puts $f $doc; close $f
