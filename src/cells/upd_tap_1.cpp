// upd_tap_1 -- well and substrate tap, one site: an n-tap in the n-well tied to VPWR and a p-tap
// tied to VGND (schematic: views/cdl/upduo.cdl, ports VPWR VGND, no devices).  Drawn by the layout
// engine's well_taps() on the cell's one track: implants per docs/template.md ("Wells and
// implants": the rail bands every cell carries, the tap's own psdm / nsdm tap_implant_gap clear of
// implant_y, so a tap abuts any cell in any orientation).  Also the row filler of the block.
#include "cells/registry.hpp"
#include "engine/layout.hpp"

namespace upd {
namespace {

Cell build(const Ctx& x) {
  CellLayout L(x, "upd_tap_1");
  L.well_taps(1);
  return L.finish();
}

}  // namespace

UPD_REGISTER_CELL(upd_tap_1, CellKind::Tap, build);

}  // namespace upd
