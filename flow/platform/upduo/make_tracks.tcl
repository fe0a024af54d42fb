# Routing tracks.  li1, met1 and met2 come from our tracks view views/lef/upduo.tracks (written
# from spec/template.spec; assemble.py copies it here as upduo.tracks): one row
# `<layer> <X|Y> <offset> <pitch>` per direction, X = vertical tracks, Y = horizontal -- 12 met1
# tracks in a 4.08 row.  met3..met5 use the PITCH/OFFSET of the kit's technology LEF.
set upd_tracks_file $::env(PLATFORM_DIR)/upduo.tracks
set upd_tracks [dict create]
set f [open $upd_tracks_file]
foreach line [split [read $f] "\n"] {
  set line [string trim [lindex [split $line "#"] 0]]
  if {$line eq ""} { continue }
  if {[llength $line] != 4 || [lindex $line 1] ni {X Y}} {
    error "$upd_tracks_file: malformed tracks row: $line"
  }
  lassign $line layer dir offset pitch
  dict set upd_tracks $layer $dir [list $offset $pitch]
}
close $f

foreach layer {li1 met1 met2} {
  foreach dir {X Y} {
    if {![dict exists $upd_tracks $layer $dir]} {
      error "$upd_tracks_file: no $layer $dir tracks"
    }
  }
  lassign [dict get $upd_tracks $layer X] x_offset x_pitch
  lassign [dict get $upd_tracks $layer Y] y_offset y_pitch
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
foreach layer {met3 met4 met5} {
  if {[dict exists $upd_tracks $layer]} {
    error "$upd_tracks_file: lists $layer; the platform takes met3..met5 from the kit's technology LEF"
  }
  make_tracks $layer
}
