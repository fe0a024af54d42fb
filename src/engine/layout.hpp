// layout.hpp -- the layout engine's front: one cell drawn from its schematic on the template.
//
//   CellLayout L(x, "upd_inv_1");                 // reads .SUBCKT upd_inv_1 (x.cdl)
//   Half h = L.place({{{"XMN0", "VGND"}, {"XMP0", "VPWR"}}});
//   h.li(...); h.pin_gate("XMN0"); ...
//   return L.finish();
//
// finish() sizes the cell to whole sites (or to the mirror's width), draws the frame (boundary,
// areaid.standardc, n-well, implants, rails), runs the router's checks and adds the pins in the
// schematic's port order: signal pins, VPWR, VGND, then VPB / VNB (labels on the n-well and the
// substrate at the first gate).
#pragma once

#include "engine/half.hpp"

#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace upd {

class CellLayout {
 public:
  // Contract: throws as Schematic::read for the cell's .SUBCKT in x.cdl.
  CellLayout(const Ctx& x, const std::string& cell);

  const Ctx& ctx() const { return x_; }
  const Schematic& schematic() const { return s_; }
  Router& router() { return r_; }
  const DeviceRows& rows() const { return *rows_; }
  DeviceRows& rows() { return *rows_; }

  // A single-rail cell: the columns as given; the identity half.
  Half place(const std::vector<Column>& cols);

  // A dual-rail cell: the true half's columns, then the false half's: the same columns reversed
  // with every device replaced by its mirror -- the device of the target row (the other row when
  // `dual`) whose gate and terminals are the true device's through `rails` (pairs of names, used
  // both ways; with `dual` VGND <-> VPWR and VNB <-> VPB are added).  Contract: throws naming the
  // device when its mirror is missing or not unique, and when the placed false half is not the
  // true half's mirror image; the cell is then as wide as the mirror needs (centred).
  std::pair<Half, Half> place_dual(const std::vector<Column>& true_cols,
                                   const std::vector<std::pair<std::string, std::string>>& rails, bool dual);

  // The tap cell's taps on track p: a p-tap to VGND and an n-tap to VPWR (docs/template.md,
  // "Taps"), one licon each on the track rows nearest their rails that their implants enclose,
  // li1 straps into the rails, the tap implants between the rail bands.  Contract: throws when the
  // taps come closer than their edge keep-out (difftap.3 / 2) to the left edge; finish() makes
  // the width keep it from the right edge.
  void well_taps(int p);

  // Contract: throws as Router::finish, and when the cell needs more sites than `max_sites`
  // (0 = no limit).
  Cell finish();

 private:
  friend class Half;
  const Ctx& x_;
  Schematic s_;
  Router r_;
  std::unique_ptr<DeviceRows> rows_;
  Cell c_;
  int mirror_axis_ = 0;  // half sites; 0 = none
  bool taps_ = false;
  std::pair<Coord, Coord> tap_psdm_y_, tap_nsdm_y_;  // the taps' own implants in y (in x: the cell's width)
  Coord tap_right_ = 0;  // the largest x the taps need, their keep-out included
};

}  // namespace upd
