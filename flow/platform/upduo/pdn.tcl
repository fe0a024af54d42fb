# Power grid: met1 followpins on the cells' rails (rail_width of spec/template.spec) and met4
# straps joined to them by via stacks; the straps carry the block's VPWR/VGND pins.
source $::env(PLATFORM_DIR)/template.tcl

add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width $::upd(rail_width) -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width $::env(UPDUO_PDN_STRAP_WIDTH) \
  -pitch $::env(UPDUO_PDN_STRAP_PITCH) -offset $::env(UPDUO_PDN_STRAP_OFFSET)
add_pdn_connect -grid {grid} -layers {met1 met4}
