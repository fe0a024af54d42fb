# Magic DRC, style drc(full), of one top cell read from GDS.  Run by drc_magic.sh.
# Environment: UPD_GDS (input GDS holding the top cell and all its subcells), UPD_TOP (top cell),
#              UPD_REPORT (report written here, last of all, so a failed run leaves none).
# Report: a header comment, one line "<count>  <rule message>  first at (x0 y0 x1 y1) um" per
# rule message (count = error boxes from `drc listall why`), then "total: <N>".
set gds    $::env(UPD_GDS)
set top    $::env(UPD_TOP)
set report $::env(UPD_REPORT)

source [file join [file dirname [file normalize [info script]]] load_top.tcl]

if {[catch {
    upd_load_top $gds $top
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set um [expr {[cif scale out]}]
    set lines {}
    set total 0
    foreach {why boxes} [drc listall why] {
        set n [llength $boxes]
        incr total $n
        set b [lindex $boxes 0]
        set at [format "(%.3f %.3f %.3f %.3f)" {*}[lmap v $b {expr {$v * $um}}]]
        lappend lines [format "%6d  %s  first at %s um" $n $why $at]
    }
    set f [open $report.tmp w]
    puts $f "# Magic DRC style drc(full); top $top; gds [file tail $gds]"
    foreach l [lsort -dictionary -index 1 $lines] { puts $f $l }
    puts $f "total: $total"
    close $f
    file rename -force $report.tmp $report
} msg]} {
    puts stderr "drc_magic.tcl: $msg"
    exit 3
}
exit 0
