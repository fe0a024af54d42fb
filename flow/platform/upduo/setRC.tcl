# Layer R and C for estimated parasitics, per corner.  Each corner takes the RC set paired
# with it in UPDUO_CORNER_RC (corner:set, as spec/block.spec corner_rc).  layer_rc.tcl,
# written by assemble.py, holds each set's values from the kit's technology LEF of that set
# (sky130_fd_sc_hd__<set>.tlef) for a minimum-width wire: r = RPERSQ / WIDTH,
# c = CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE, via r = cut RESISTANCE; in kohm/um, pF/um, kohm.
source $::env(PLATFORM_DIR)/layer_rc.tcl

if { abs([sta::unit_scale resistance] - 1e3) > 1e-6 || abs([sta::unit_scale capacitance] / 1e-12 - 1) > 1e-6 } {
  error "setRC.tcl: Liberty units must be 1kohm and 1pF (layer_rc.tcl is in those units)"
}
foreach pair $::env(UPDUO_CORNER_RC) {
  lassign [split $pair :] corner rcset
  if { ![dict exists $::upd_layer_rc $rcset] } {
    error "setRC.tcl: unknown RC set '$rcset' for corner '$corner' (have [dict keys $::upd_layer_rc])"
  }
  dict for {layer rc} [dict get $::upd_layer_rc $rcset wire] {
    set_layer_rc -corner $corner -layer $layer -resistance [lindex $rc 0] -capacitance [lindex $rc 1]
  }
  dict for {cut r} [dict get $::upd_layer_rc $rcset via] {
    set_layer_rc -corner $corner -via $cut -resistance $r
  }
  set_wire_rc -corner $corner -signal -layer met2
  set_wire_rc -corner $corner -clock -layer met3
}
