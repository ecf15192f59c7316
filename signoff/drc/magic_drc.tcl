# K-drc-magic, one placement (abtgate specification, section 6): Magic DRC in the full style.
#
# Run in a fresh Magic process that loads only the placement under test and the cells it uses
# (toolchain notes: DRC in a process holding other cells has reported errors that were not there):
#   DRC_CELL=place_mux2i_1 DRC_OUT=place_mux2i_1.magic.txt \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
# in the placement folder. Writes DRC_OUT:
#   style <current DRC style>
#   inst <instance> <cell> <llx> <lly> <urx> <ury>      bounding box of each instance, internal units
#   error <llx> <lly> <urx> <ury> <rule text>           one line per error box of `drc listall why`
#   tiles <n>                                           `drc list count total` (merged tiles, not used)
#   done
# The report is read by drc_report.py; a missing `done` line means the run did not finish.

if {[catch {
    foreach v {DRC_CELL DRC_OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "environment variable $v not set" }
    }
    set top $::env(DRC_CELL)
    if {![file readable $top.mag]} { error "missing [pwd]/$top.mag" }
    set fh [open $::env(DRC_OUT) w]
    load $top
    if {[cellname list self] ne $top} { error "cell $top did not load" }
    drc off
    drc style drc(full)
    set style [drc list style]
    puts $fh "style $style"
    foreach inst [cellname list childinst $top] {
        select clear
        select cell $inst
        set c [instance list celldef $inst]
        puts $fh "inst $inst $c [box values]"
    }
    select clear
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        regsub -all {[\r\n]+} $why { } why
        foreach b $boxes {
            puts $fh "error $b $why"
            incr n
        }
    }
    puts $fh "tiles [drc list count total]"
    puts $fh "done"
    close $fh
    puts "magic_drc.tcl: $top: $n error boxes"
} err]} {
    puts stderr "magic_drc.tcl: ERROR: $err"
    exit 1
}
quit -noprompt
