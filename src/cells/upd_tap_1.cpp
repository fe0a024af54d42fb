// upd_tap_1 -- well and substrate tap, 1 site (0.46 x 4.08 um).
//
// An n-tap in the n-well tied to VPWR and a p-tap tied to VGND, each by one licon and an li1
// strap into the li1 rail.  The tap implants keep tap_implant_gap away from the logic cells'
// implant edge (implant_y), so a tap abuts any logic cell (nsd.2 / psd.2).  No devices: the
// schematic (views/cdl/upduo.cdl) has ports VPWR VGND only.  Also the row filler of the block.
#include "cells/draw.hpp"

#include <algorithm>
#include <stdexcept>

namespace upd {
namespace {

void need(bool ok, const std::string& what) {
  if (!ok) throw std::runtime_error("upd_tap_1: " + what);
}

Cell build(const Ctx& x) {
  const Template& t = x.tpl;
  Cell c("upd_tap_1", x.rules);

  // Step "frame" (no logic implants).
  draw_frame(c, x, 1, /*logic_implants=*/false);
  const Coord w = t.width(1), h = t.height;

  // Step "tap size": one licon, licon.7 past it along y, tall enough for the tap area rule.
  const Coord lc = x.r("licon.1"), tw = lc;
  need(tw >= x.r("difftap.1"), "tap narrower than difftap.1");
  Coord th = lc + 2 * x.r("licon.7");
  const double area = std::max(x.rules.nm2("nsd.10b"), x.rules.nm2("psd.10b"));
  while (static_cast<double>(tw) * th < area) th += 2 * x.rules.grid();
  const Coord tx = t.track_x(0) - tw / 2;

  // Step "implants": psdm below, nsdm above, each tap_implant_gap clear of implant_y.
  const Rect psdm = rect(0, 0, w, t.implant_y - t.tap_implant_gap);
  const Rect nsdm = rect(0, t.implant_y + t.tap_implant_gap, w, h);
  c.add("psdm", psdm);
  c.add("nsdm", nsdm);

  // Step "taps": p-tap centred on track row 1, n-tap on row tracks-2 (one row in from each rail).
  const Coord yp = t.track_y(1), yn = t.track_y(t.tracks - 2);
  const Rect ptap = rect(tx, yp - th / 2, tx + tw, yp + th / 2);
  const Rect ntap = rect(tx, yn - th / 2, tx + tw, yn + th / 2);
  need(yl(ptap) - yl(psdm) >= x.r("psd.5a") && yh(psdm) - yh(ptap) >= x.r("psd.5a"), "psdm does not enclose the p-tap");
  need(yl(ntap) - yl(nsdm) >= x.r("nsd.5a") && h - yh(ntap) >= x.r("difftap.10"), "n-tap enclosure");
  need(t.nwell_y - yh(ptap) >= x.r("difftap.11"), "p-tap too close to the n-well");
  c.add("tap", ptap);
  c.add("tap", ntap);

  // Step "contacts and straps": licon centred in each tap, li1 strap to the rail (li.5 past the
  // licon on the far side).
  const Rect pl = rect(tx, yp - lc / 2, tx + lc, yp + lc / 2);
  const Rect nl = rect(tx, yn - lc / 2, tx + lc, yn + lc / 2);
  c.add("licon1", pl);
  c.add("licon1", nl);
  c.add("li1", rect(tx, 0, tx + lc, yh(pl) + x.r("li.5")));
  c.add("li1", rect(tx, yl(nl) - x.r("li.5"), tx + lc, h));

  // Step "pins".
  supply_pins(c, x);
  return c;
}

}  // namespace

UPD_REGISTER_CELL(upd_tap_1, CellKind::Tap, build);

}  // namespace upd
