# Upduo block: a small dual-rail netlist using every logic cell of spec/cells.tsv (upd_block.v),
# placed and routed on the upduo platform.
# Run it through flow/block/block.mk (which assembles the platform and sets the paths).
export DESIGN_NAME = upd_block
export DESIGN_NICKNAME = upd_block
export PLATFORM = upduo

export SYNTH_NETLIST_FILES = $(UPDUO_ROOT)/flow/block/upd_block.v
export SDC_FILE = $(UPDUO_ROOT)/flow/block/constraint.sdc

# Die and core on the template grid: core origin on whole sites (x) and whole rows (y) of the
# die origin, so cell pins sit on the li1/met2 columns and met1 rows of make_tracks.tcl.
# Core: 80 sites x 6 rows (36.8 x 24.48 um) -- wider than two tap pitches, so every row
# kind of tapcell's checkerboard (first/last row, R0, MX) gets taps.
export DIE_AREA = 0 0 46.0 32.64
export CORE_AREA = 4.6 4.08 41.4 28.56

export PLACE_DENSITY = 0.60
