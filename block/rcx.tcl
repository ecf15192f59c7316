# OpenRCX on the routed block for one corner (abtgate specification, section 8.5 and section 3):
# the RC rules file is the corner's (tech/corners.tsv), one run per corner, one SPEF each.
# env: ODB (routed database), RULES (rules.openrcx.sky130A.*.calibre), SPEF (output), CORNER.
if {[catch {
    foreach v {ODB RULES SPEF CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "rcx.tcl: $v not set" }
    }
    if {![file readable $::env(RULES)]} { error "rcx.tcl: RC rules file missing: $::env(RULES)" }
    read_db $::env(ODB)
    define_process_corner -ext_model_index 0 $::env(CORNER)
    extract_parasitics -ext_model_file $::env(RULES)
    write_spef $::env(SPEF)
    puts "rcx.tcl: corner $::env(CORNER) rules [file tail $::env(RULES)] -> $::env(SPEF)"
} err]} {
    puts stderr "rcx.tcl: $err"
    exit 1
}
