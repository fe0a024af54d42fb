// upd_inv_1 -- unit inverter (devices and sizes: views/cdl/upduo.cdl, .SUBCKT upd_inv_1).
//
// On the layout engine (src/engine/layout.hpp): one gate column, sources on the left facing the
// rails, drains on the right; the output Y joins both drains through the free track right of the
// drain column, which is also its pin; the input pin is the gate's own three-row strip.
#include "cells/registry.hpp"
#include "engine/layout.hpp"

namespace upd {
namespace {

// Rows where the output leaves the n and the p drain: at their inner ends, so the strip beside
// the drain column never runs parallel to it (no notch).
constexpr int kRowN = 3, kRowP = 8;

Cell build(const Ctx& x) {
  CellLayout L(x, "upd_inv_1");
  Half h = L.place({{{"XMN0", "VGND"}, {"XMP0", "VPWR"}}});
  const std::string y = h.d_of("XMN0");
  const int out = h.step(h.term("XMN0", y), 1);  // the free track right of the drains
  h.li(y, {h.at("XMN0", y, kRowN), {out, kRowN}, {out, kRowP}, h.at("XMP0", y, kRowP)});
  h.pin(y, out, kRowN, kRowP, (kRowN + kRowP) / 2);
  h.pin_gate("XMN0");
  return L.finish();
}

}  // namespace

UPD_REGISTER_CELL(upd_inv_1, CellKind::Logic, build);

}  // namespace upd
