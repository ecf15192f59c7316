# OpenROAD's antenna check of the routed block (abtgate specification, section 6, K-block: 0 antenna
# violations). Reads the final database of the flow and runs check_antennas on every net, with the antenna
# rules of the technology LEF and the cells' ANTENNAGATEAREA/ANTENNADIFFAREA; -verbose writes every net
# checked, so block/antenna.py can tell a report of checked nets from an empty one.
# env: ODB (6_final.odb), REPORT (the report file). The log ends with "antenna.tcl: check_antennas returned N".
if {[catch {
    foreach v {ODB REPORT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "antenna.tcl: $v not set" }
    }
    read_db $::env(ODB)
    set n [check_antennas -verbose -report_file $::env(REPORT)]
    puts "antenna.tcl: check_antennas returned $n"
} err]} {
    puts stderr "antenna.tcl: $err"
    exit 1
}
