# Magic batch script: extract one kit cell from the kit's own GDS, with parasitic capacitance, for the
# figures of the abtgate specification, sections 5.3, 7.1 and 7.2. Run in a folder under build/ (the
# .ext and SPICE files land there; nothing of it is committed).
# usage: magic -dnull -noconsole -rcfile <sky130A.magicrc> kit_extract.tcl <gds> <cell> <out.spice>
# Magic exits 0 after a Tcl error: the body is caught and exits 1; the caller also parses the output.
if {[catch {
    lassign [lrange $argv end-2 end] gds cell out
    if {![file readable $gds]} { error "cannot read $gds" }
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "cell $cell not in $gds" }
    load $cell
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $out
    if {![file exists $out]} { error "ext2spice wrote no $out" }
    puts "KIT_EXTRACT_DONE $cell"
} err]} {
    puts "KIT_EXTRACT_ERROR $err"
    exit 1
}
exit 0
