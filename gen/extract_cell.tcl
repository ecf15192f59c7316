# Extract one saved cell twice (abtgate specification, sections 5.1 and 6), in a fresh Magic process:
#   <cell>.lvs.spice  devices only, for K-lvs
#   <cell>.pex.spice  with parasitic capacitance (cthresh 0), for simulation and characterisation
# usage: magic ... extract_cell.tcl <cell>
if {[catch {
    set cell [lindex $argv end]
    load $cell
    select top cell
    # Magic's default extraction style: devices, area and perimeter capacitance, coupling
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.pex.spice
} err]} {
    puts stderr "extract_cell: $err"
    exit 1
}
exit 0
