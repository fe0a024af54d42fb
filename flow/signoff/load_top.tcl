# Shared by the Magic scripts: read a GDS read-only and load its top cell, refusing a name the GDS
# lacks (Magic's `load` of an unknown name makes a new empty cell that would pass every check).
proc upd_load_top {gds top} {
    drc off
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "no cell '$top' in $gds"
    }
    load $top -dereference
    select top cell
}
