# Magic extraction of one top cell from GDS.  Run by extract.sh in a folder of its own
# (Magic writes .ext files into the working directory).
# Environment: UPD_GDS (input GDS, may hold several cells), UPD_TOP (top cell),
#              UPD_MODE (lvs | rc | dc), UPD_OUT (output SPICE path).
set gds  $::env(UPD_GDS)
set top  $::env(UPD_TOP)
set mode $::env(UPD_MODE)
set out  $::env(UPD_OUT)

source [file join [file dirname [file normalize [info script]]] load_top.tcl]

if {[catch {
    upd_load_top $gds $top
    if {$mode eq "lvs"} {
        extract do local
        extract all
        ext2spice lvs
        ext2spice -o $out
    } elseif {$mode eq "rc"} {
        # Extracted from a flat copy of the top, named TOP (flow/signoff/README.md, trap 12):
        # hierarchically, ext2spice drops the capacitance of a subcell without devices (a tap)
        # while the parent's merge adjustments against it stay (a row of taps gave C VPWR VGND
        # -0.45 fF), and extresist misreads the hierarchy (the parent repeats a child's pin
        # network).  Only TOP's own labels name nets (-nolabels -dotoplabels): a subcell's labels
        # are not TOP's ports.  Every other cell is deleted (top cells first) so that the copy
        # can take TOP's name, also when TOP is a subcell of the GDS's top.
        set flat ${top}__rcflat
        flatten -nolabels -dotoplabels $flat
        load $flat -dereference
        while {[set others [lsearch -all -inline -not -exact [cellname list topcells] $flat]] ne ""} {
            foreach c $others { cellname delete $c }
        }
        cellname rename $flat $top
        select top cell
        extract do local
        extract do capacitance
        extract do coupling
        extract do resistance
        extract do adjust
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -o $out
    } elseif {$mode eq "dc"} {
        # Connectivity for DC continuity checks: ports that touch one net are kept, joined by
        # explicit 0-ohm resistors (ext2spice short resistor), so a probe label on a well or
        # the substrate stays a node of its own.  No resistance extraction: Magic 8.3.629
        # segfaults in `extract do resistance` on a cell whose well/substrate port is shorted
        # to a rail port.
        extract do local
        extract all
        ext2spice lvs
        ext2spice short resistor
        ext2spice -o $out
    } else {
        error "unknown extraction mode '$mode' (lvs, rc or dc)"
    }
} msg]} {
    puts stderr "extract.tcl: $msg"
    exit 3
}
exit 0
