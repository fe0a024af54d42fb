# Well taps: tapcell's checkerboard at the template's tap_distance (spec/template.spec).
# In-row pitch = 2 x distance rounded down to whole tap widths (first and last row: 1 x);
# R0 rows start at half the pitch, MX rows at the full pitch, so each n-well/p-well band
# (an R0 row and the MX row sharing its well) has a tap every ~distance.
source $::env(PLATFORM_DIR)/template.tcl

tapcell \
  -distance $::upd(tap_distance) \
  -tapcell_master "$::env(TAP_CELL_NAME)"
