// upd_inv_1 -- unit inverter, 3 sites (1.38 x 4.08 um).
//
// Sizing: Wn = 0.60 um, Wp = 0.90 um, L = 0.15 um.  P/N = 1.5 sits near the square root of the
// n/p mobility ratio, the ratio that minimises the average of rise and fall delay per unit input
// capacitance (logical effort of the inverter = 1 by definition).
// Netlist (hand-written in views/cdl/upduo.cdl): XMN0 Y A VGND VNB nfet_01v8, XMP0 Y A VPWR VPB
// pfet_01v8.
//
// Layout, in named steps: frame (template), pin columns (A on vertical track 0, Y on track 2,
// each an li1 strip over horizontal tracks 1..10), gate column as far left as the A strip allows,
// input contact on horizontal track 5, diffusions placed as close to the input contact as the
// rules allow, contacts, li1 straps (sources to the rails, both drains to the Y strip), pins.
// Every distance is a rule looked up by name.
#include "cells/draw.hpp"

#include <algorithm>
#include <stdexcept>

namespace upd {
namespace {

constexpr int kSites = 3;
constexpr Coord kWn = 600, kWp = 900;
constexpr int kContactRow = 5;  // horizontal track of the input contact
// Label rows.  A's text sits one row below its contact pad: with the text on the pad, Magic's
// resistance extraction (extresist) splits node A into sub-nodes with a negative capacitance.
constexpr int kRowA = kContactRow - 1, kRowY = kContactRow;

void need(bool ok, const std::string& what) {
  if (!ok) throw std::runtime_error("upd_inv_1: " + what);
}

Cell build(const Ctx& x) {
  const Template& t = x.tpl;
  Cell c("upd_inv_1", x.rules);
  need(kWn >= x.r("difftap.2"), "Wn below the standard-cell gate width");

  // Step "frame".
  draw_frame(c, x, kSites, /*logic_implants=*/true);
  const Coord w = t.width(kSites), h = t.height;

  // Step "pin columns": A and Y are li1 strips on vertical tracks 0 and 2 over the horizontal
  // tracks 1 .. tracks-2 (every track that clears the li1 rails), 0.17 um landings on each.
  const Coord li1 = x.r("li.1");
  const Coord pin_y0 = t.track_y(1) - li1 / 2, pin_y1 = t.track_y(t.tracks - 2) + li1 / 2;
  need(pin_y0 >= t.li_rail_width / 2 + x.r("li.3"), "pin strips too close to the li1 rails");
  const Rect a_strip = rect(t.track_x(0) - li1 / 2, pin_y0, t.track_x(0) + li1 / 2, pin_y1);

  // Step "gate column": the source contact column li.3 right of the A strip, the gate licon.11
  // right of it; drain contacts licon.11 past the gate, diffusion licon.5c past the contacts.
  const Coord L = x.r("poly.1a"), lc = x.r("licon.1");
  const Coord src_x = xh(a_strip) + x.r("li.3");  // left edge of the source contact column
  const Coord g0 = src_x + lc + x.r("licon.11"), g1 = g0 + L;
  const Coord xg = (g0 + g1) / 2;
  const Coord drn_x = g1 + x.r("licon.11");       // left edge of the drain contact column
  const Coord dx0 = src_x - x.r("licon.5c"), dx1 = drn_x + lc + x.r("licon.5c");
  need(g0 - dx0 >= x.r("poly.7") && dx1 - g1 >= x.r("poly.7"), "source/drain shorter than poly.7");
  need(dx0 >= x.r("difftap.3") / 2 && w - dx1 >= x.r("difftap.3") / 2, "diffusion too close to the cell edge");
  const Rect y_strip = rect(t.track_x(2) - li1 / 2, pin_y0, t.track_x(2) + li1 / 2, pin_y1);
  need(xl(y_strip) >= drn_x, "Y strip left of the drain contacts");

  // Step "input contact": poly licon on track row kContactRow, as far left as the npc keep-out allows.
  const Coord ya = t.track_y(kContactRow);
  const Coord pc_x = x.r("npc.2") / 2 + x.r("licon.15");
  const Rect pc = rect(pc_x, ya - lc / 2, pc_x + lc, ya + lc / 2);
  const Rect head = rect(xl(pc) - x.r("licon.8a"), yl(pc) - x.r("licon.8"), g1, yh(pc) + x.r("licon.8"));
  need(xl(head) >= x.r("poly.2") / 2, "poly head too close to the cell edge");
  const Rect a_li = rect(xl(a_strip), yl(pc) - x.r("li.5"), xh(pc), yh(pc) + x.r("li.5"));
  c.add("licon1", pc);
  c.add("poly", head);
  c.add("npc", bloat(pc, x.r("licon.15")));

  // Step "diffusions": n below the input contact, p above, each as close as the rules allow.
  const Coord n_top = std::min({yl(pc) - x.r("licon.14"), t.nwell_y - x.r("difftap.9"),
                                yl(a_li) - x.r("li.3") - x.r("li.5") + x.r("licon.5a")});
  const Coord p_bot = std::max({yh(pc) + x.r("licon.9"), t.nwell_y + x.r("difftap.8"),
                                yh(a_li) + x.r("li.3") + x.r("li.5") - x.r("licon.5a")});
  const Rect ndiff = rect(dx0, n_top - kWn, dx1, n_top);
  const Rect pdiff = rect(dx0, p_bot, dx1, p_bot + kWp);
  need(yh(pdiff) + x.r("poly.8") <= h - x.r("poly.2") / 2, "p diffusion too tall for the template");
  need(yl(ndiff) - x.r("poly.8") >= x.r("poly.2") / 2, "n diffusion too low for the template");
  c.add("diff", ndiff);
  c.add("diff", pdiff);
  c.add("poly", rect(g0, yl(ndiff) - x.r("poly.8"), g1, yh(pdiff) + x.r("poly.8")));

  // Step "contacts".
  auto ns = diff_contacts(c, x, src_x, yl(ndiff), yh(ndiff));
  auto nd = diff_contacts(c, x, drn_x, yl(ndiff), yh(ndiff));
  auto ps = diff_contacts(c, x, src_x, yl(pdiff), yh(pdiff));
  auto pd = diff_contacts(c, x, drn_x, yl(pdiff), yh(pdiff));

  // Step "straps": sources to the li1 rails; both drains to the Y column (vertical track 2).
  const Coord li5 = x.r("li.5");
  c.add("li1", rect(src_x, 0, src_x + lc, yh(ns.back()) + li5));
  c.add("li1", rect(src_x, yl(ps.front()) - li5, src_x + lc, h));
  const Rect y_li = rect(drn_x, yl(nd.front()) - li5, xh(y_strip), yh(pd.back()) + li5);
  need(yl(y_li) >= t.li_rail_width / 2 + x.r("li.3") && yh(y_li) <= h - t.li_rail_width / 2 - x.r("li.3"),
       "Y strap too close to a rail");
  need(yh(ns.back()) + li5 + x.r("li.3") <= yl(a_li) && yh(a_li) + x.r("li.3") <= yl(ps.front()) - li5,
       "source straps too close to the A contact pad");

  // Step "pins": A, Y, VPWR, VGND, VPB, VNB -- the schematic's port order.
  li_pin(c, x, "A", rectangles(unite(set_of(a_strip), set_of(a_li))), 0, kRowA, PinDir::Input);
  li_pin(c, x, "Y", rectangles(unite(set_of(y_strip), set_of(y_li))), 2, kRowY, PinDir::Output);
  supply_pins(c, x);
  body_pins(c, x, Point(xg, t.track_y(t.tracks - 2)), Point(xg, cy(ndiff)));
  return c;
}

}  // namespace

UPD_REGISTER_CELL(upd_inv_1, CellKind::Logic, build);

}  // namespace upd
