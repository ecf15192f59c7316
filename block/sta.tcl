# Sign-off timing of the routed block at one corner (abtgate specification, sections 6 K-sta and 8).
# OpenSTA reads the corner's Liberty, the routed netlist, the corner's SPEF (OpenRCX) and the block's SDC
# (section 8.2 constraints, 8.3 derates, 8.4 limits), then writes the reports that block/ksta.py parses.
# env: LIB, NETLIST, DESIGN, SPEF, SDC. Each report starts with a line "@@ <name>".
if {[catch {
    foreach v {LIB NETLIST DESIGN SPEF SDC} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "sta.tcl: $v not set" }
    }
    puts "@@ read"
    read_liberty $::env(LIB)
    read_verilog $::env(NETLIST)
    link_design $::env(DESIGN)
    read_spef $::env(SPEF)
    read_sdc $::env(SDC)
    puts "@@ annotation"
    report_parasitic_annotation
    puts "@@ check_setup"
    check_setup -verbose
    # every pin OpenSTA checks, not only the worst (block/ksta.py picks the worst and lists each violator)
    puts "@@ limits"
    report_check_types -max_slew -max_capacitance -max_fanout -max_count 100000 -digits 4
    puts "@@ limit_violators"
    report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
    puts "@@ worst"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    puts "@@ endpoints"
    report_checks -path_delay min_max -group_path_count 1000 -format end -digits 4
    puts "@@ paths"
    report_checks -path_delay max -format full_clock -fields {slew cap fanout} -digits 4
    report_checks -path_delay min -format full_clock -fields {slew cap fanout} -digits 4
    # each net's drivers and total capacitance: block/ksta.py compares the load of a driver pin that OpenSTA
    # checks no max capacitance of (an output whose Liberty function is a constant, the tie cell's) with
    # the Liberty's max_capacitance of that pin
    puts "@@ nets"
    foreach net [get_nets *] {
        report_net -digits 6 [get_full_name $net]
    }
    puts "@@ end"
} err]} {
    puts "sta.tcl error: $err"
    exit 1
}
