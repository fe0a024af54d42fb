// upd_tap_1 -- well and substrate tap, 1 site (0.46 x 4.08 um).
//
// An n-tap in the n-well tied to VPWR and a p-tap tied to VGND, each by one licon and an li1
// strap into the li1 rail.  Implants (docs/template.md, "Wells and implants"): at each rail the
// band every cell carries there (rail_implant_band: nsdm at VGND, psdm at VPWR), so across a
// shared rail the implants of any two cells, in any orientation, are one type and merge; between
// the bands the tap's own psdm (p-tap) and nsdm (n-tap), each tap_implant_gap clear of the logic
// cells' implant edge (implant_y), so a tap abuts any logic cell (nsd.2 / psd.2).  No devices: the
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
  const Coord w = t.width(1), h = t.height, band = t.rail_implant_band;

  // Step "tap size": one licon, licon.7 past it along y, tall enough for the tap area rule.
  const Coord lc = x.r("licon.1"), tw = lc;
  need(tw >= x.r("difftap.1"), "tap narrower than difftap.1");
  Coord th = lc + 2 * x.r("licon.7");
  const double area = std::max(x.rules.nm2("nsd.10b"), x.rules.nm2("psd.10b"));
  while (static_cast<double>(tw) * th < area) th += 2 * x.rules.grid();
  const Coord tx = t.track_x(0) - tw / 2;

  // Step "implants": the rail bands, then the tap's own psdm (p-tap) and nsdm (n-tap) between
  // them, each tap_implant_gap clear of implant_y.
  const Rect nband = rect(0, 0, w, band), pband = rect(0, h - band, w, h);
  const Rect psdm = rect(0, band, w, t.implant_y - t.tap_implant_gap);
  const Rect nsdm = rect(0, t.implant_y + t.tap_implant_gap, w, h - band);
  c.add("nsdm", nband);
  c.add("psdm", pband);
  c.add("psdm", psdm);
  c.add("nsdm", nsdm);

  // Step "taps": each on the track row nearest its rail whose tap the implant encloses
  // (psd.5a / nsd.5a past the band).
  int jp = 0, jn = t.tracks - 1;
  while (jp < t.tracks && t.track_y(jp) - th / 2 - yl(psdm) < x.r("psd.5a")) ++jp;
  while (jn >= 0 && yh(nsdm) - (t.track_y(jn) + th / 2) < x.r("nsd.5a")) --jn;
  need(jp < jn, "no track rows for the taps between the rail bands");
  const Coord yp = t.track_y(jp), yn = t.track_y(jn);
  const Rect ptap = rect(tx, yp - th / 2, tx + tw, yp + th / 2);
  const Rect ntap = rect(tx, yn - th / 2, tx + tw, yn + th / 2);
  need(yh(psdm) - yh(ptap) >= x.r("psd.5a"), "psdm does not enclose the p-tap");
  need(yl(ntap) - yl(nsdm) >= x.r("nsd.5a") && yl(ntap) - t.nwell_y >= x.r("difftap.10"), "n-tap enclosure");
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
