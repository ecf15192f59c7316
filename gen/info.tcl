# Write a cell's metadata as JSON (docs/interfaces.md) from its recipe's info and _defaults
# procedures and its schematic's .subckt line. Runs in plain tclsh (no Magic needed).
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
# port order from the schematic written as source
set sch [file rootname $recipe].spice
set f [open $sch]; set text [read $f]; close $f
if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} { puts stderr "info: no .subckt $name in $sch"; exit 1 }
set fn {}
foreach {o e} [dict get $info function] { lappend fn $o [json::write string $e] }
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
    select [json::write string [expr {[dict exists $info select] ? [dict get $info select] : ""}]] \
    ports [json::write array {*}$pl]]
set f [open $out w]; puts $f $doc; close $f
