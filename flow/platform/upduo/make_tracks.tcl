# Routing tracks.  li1, met1 and met2 come from spec/template.spec (via template.tcl, written by
# assemble.py): li1/met2 columns at track_offset_x + k*track_pitch_x, li1/met1 rows at
# track_offset_y + k*track_pitch_y -- 12 met1 tracks in a 4.08 row.  met3..met5 use the
# PITCH/OFFSET of the kit's technology LEF.
source $::env(PLATFORM_DIR)/template.tcl

make_tracks li1 -x_offset $::upd(track_offset_x) -x_pitch $::upd(track_pitch_x) \
  -y_offset $::upd(track_offset_y) -y_pitch $::upd(track_pitch_y)
make_tracks met1 -x_offset $::upd(track_offset_y) -x_pitch $::upd(track_pitch_y) \
  -y_offset $::upd(track_offset_y) -y_pitch $::upd(track_pitch_y)
make_tracks met2 -x_offset $::upd(track_offset_x) -x_pitch $::upd(track_pitch_x) \
  -y_offset $::upd(track_offset_x) -y_pitch $::upd(track_pitch_x)
make_tracks met3
make_tracks met4
make_tracks met5
