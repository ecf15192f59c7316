# PRE_FLOORPLAN_TCL of the block (abtgate specification, section 8.1: the flow must not change the netlist).
# The netlist is read as written (block/clksel_bank.v, no synthesis). Here its supplies are connected and
# every instance and signal net is marked dont_touch, so that floorplan (eliminate_dead_logic, repair_timing),
# placement and routing repairs keep it as written; make K-block compares the routed netlist with it.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
# Signal nets only: the power grid (pdn.tcl) must still add pins to the supply nets VDD and VSS.
set signal_nets {}
foreach n [get_nets *] {
    if {[lsearch -exact {VDD VSS} [get_full_name $n]] < 0} { lappend signal_nets $n }
}
set_dont_touch [get_cells *]
set_dont_touch $signal_nets
puts "pre_floorplan: supplies connected; dont_touch on [llength [get_cells *]] instances and [llength $signal_nets] signal nets"
