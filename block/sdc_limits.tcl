# The max capacitance limit that the block's constraints give each driver pin at one corner (abtgate
# specification, section 8.4: "max capacitance per the Liberty"), read by block/ksdc.py (K-sdc).
# OpenSTA reads the corner's Liberty, the block's source netlist and its SDC (no parasitics: a limit does not
# depend on them) and lists every pin it applies a max capacitance limit to, with that limit: the tighter of
# the SDC's set_max_capacitance and the Liberty pin's max_capacitance, as OpenSTA applies them in K-sta.
# env: LIB, NETLIST, DESIGN, SDC. Each report starts with a line "@@ <name>".
if {[catch {
    foreach v {LIB NETLIST DESIGN SDC} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "sdc_limits.tcl: $v not set" }
    }
    puts "@@ read"
    read_liberty $::env(LIB)
    read_verilog $::env(NETLIST)
    link_design $::env(DESIGN)
    read_sdc $::env(SDC)
    puts "@@ max_capacitance"
    report_check_types -max_capacitance -max_count 100000 -digits 6
    puts "@@ end"
} err]} {
    puts "sdc_limits.tcl error: $err"
    exit 1
}
