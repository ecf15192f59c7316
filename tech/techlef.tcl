# Build the project's technology LEF: the routing and cut layers of the sky130 high-speed
# platform's technology LEF (read at build time from $FLOW_HOME, never copied into the repository),
# with its SITE definitions replaced by the project's own (tech/abtgate_site.lef).
# usage: tclsh tech/techlef.tcl <platform.tlef> <site.lef> <out.lef>
lassign $argv tlef site out
if {[llength $argv] != 3} { puts stderr "usage: techlef.tcl tlef site out"; exit 2 }
set f [open $tlef]; set lines [split [read $f] "\n"]; close $f
set f [open $site]; set ours [read $f]; close $f
set o {}; set insite 0; set placed 0; set dropped 0
foreach l $lines {
    if {[regexp {^SITE\s+(\S+)} $l -> name]} { set insite 1; incr dropped
        if {!$placed} { lappend o [string trimright $ours]; set placed 1 }
        continue }
    if {$insite} { if {[regexp "^END\\s+$name" $l]} { set insite 0 }; continue }
    lappend o $l
}
if {!$placed || $dropped == 0} { puts stderr "techlef: no SITE found in $tlef"; exit 1 }
if {[lsearch -regexp $o {^LAYER met1}] < 0} { puts stderr "techlef: no met1 layer in $tlef"; exit 1 }
set f [open $out w]; puts -nonewline $f [join $o "\n"]; close $f
