// Unit tests of the layout engine's edge keep-outs (docs/template.md, "Edge keep-outs"): every
// layer the engine draws keeps half its spacing rule from the left and from the right edge of the
// cell, poly from the bottom and top edges too, li1 li.3 clear of the rails; one case per layer
// and edge, since a mirrored cell meets its neighbour with either edge.
//
// How each keep-out is applied: the engine's own placement starts the first diffusion contact
// column and the first gate column far enough from x = 0 (diff, npc); the width covers every
// shape's extent plus its keep-out, rounded up to whole sites (every layer); a shape a generator
// names (a path, a pad, a cut, the tap's track) closer to the left edge than its keep-out is
// refused, naming the layer and the edge (poly, li1, licon1, mcon, met1, tap).
//
// With the sky130A rules the placement keep-outs do not bind (the contact columns and gate tracks
// sit on the half-site grid, farther out), so a case that proves the engine applies one raises
// that rule in a copy of the rule table until it binds: the layer then sits exactly at its
// keep-out, and one grid step more moves it a whole track or site; the case also shows that the
// sky130A placement alone would have left the layer inside the raised keep-out.  Cases of a shape
// a generator names put it exactly at the keep-out (the cell is drawn) and one grid step closer
// (refused at the left; one site wider at the right).
//
//   test_edges REPO_ROOT TMP_DIR [CASE]
// runs every case, or only CASE (exit 2 for a case it does not have).  Prints PASS/FAIL per case,
// then "N passed, N failed".  Schematics: tests/cases/unit/engine.cdl.
#include "cells/registry.hpp"
#include "engine/layout.hpp"
#include "harness.hpp"

#include <cstdio>
#include <fstream>
#include <optional>
#include <regex>
#include <sstream>

using namespace upd;
using namespace upd_test;

namespace {

const Rules* g_rules;
const Template* g_tpl;
std::string g_cdl;
std::vector<Rules> g_kept;  // raised rule tables live as long as the cells drawn with them

std::string um3(Coord v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", v / 1000.0);
  return b;
}

// A copy of tech/sky130A.rules with one rule's value changed (um), loaded.
const Rules& raised(const std::string& rule, Coord value) {
  std::istringstream in(slurp(g_root + "/tech/sky130A.rules"));
  std::string out, line;
  int hits = 0;
  const std::regex row("^rule +" + std::regex_replace(rule, std::regex("\\."), "\\.") + " +([0-9.]+)(.*)$");
  for (std::smatch m; std::getline(in, line);) {
    if (std::regex_match(line, m, row)) {
      line = "rule " + rule + " " + um3(value) + m[2].str();
      ++hits;
    }
    out += line + "\n";
  }
  if (hits != 1) throw std::runtime_error("the rule table has " + std::to_string(hits) + " rows of rule " + rule);
  g_kept.push_back(Rules::load(write_tmp("rules_" + rule + "_" + um3(value) + ".rules", out)));
  return g_kept.back();
}

Ctx ctx(const Rules& r) { return Ctx{r, *g_tpl, g_cdl}; }

// t_inv drawn as upd_inv_1 draws its inverter (the gate the first and the last column; the output
// Y on the free track right of the drains, rows 3..8), then `extra` (more drawing, through the
// layout and the half).
using Extra = std::function<void(CellLayout&, Half&)>;
Cell inv(const Ctx& x, const Extra& extra = {}) {
  CellLayout L(x, "t_inv");
  Half h = L.place({{{"XN", "VGND"}, {"XP", "VPWR"}}});
  const int out = h.step(h.term("XN", "Y"), 1);
  h.li("Y", {h.at("XN", "Y", 3), {out, 3}, {out, 8}, h.at("XP", "Y", 8)});
  h.pin("Y", out, 3, 8, 5);
  h.pin_gate("XN");
  if (extra) extra(L, h);
  return L.finish();
}

// The same with the devices' W changed (the poly endcaps' keep-out from the bottom and top edges).
Cell inv_w(const std::string& n_w, const std::string& p_w) {
  std::string s = slurp(g_cdl);
  for (const auto& [from, to] : {std::make_pair(std::string("VGND VNB sky130_fd_pr__nfet_01v8 w=0.60"),
                                                "VGND VNB sky130_fd_pr__nfet_01v8 w=" + n_w),
                                 std::make_pair(std::string("VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90"),
                                                "VPWR VPB sky130_fd_pr__pfet_01v8 w=" + p_w)}) {
    const auto at = s.find(from);
    if (at == std::string::npos) throw std::runtime_error("case file lacks '" + from + "'");
    s.replace(at, from.size(), to);
  }
  const Ctx x{*g_rules, *g_tpl, write_tmp("w_" + n_w + "_" + p_w + ".cdl", s)};
  return inv(x);
}

// The tap cell t_tap with its taps on half site p.
Cell tap(const Ctx& x, int p) {
  CellLayout L(x, "t_tap");
  L.well_taps(p);
  return L.finish();
}

// How far a layer's shapes keep from each edge of the cell (the li1 and met1 rails left out).
struct Margins {
  Coord left, right, bottom, top;
};
std::optional<Margins> margins_if(const Cell& c, const std::string& layer) {
  const Coord W = xh(c.boundary()), H = yh(c.boundary());
  PolySet s = c.shapes(layer);
  const Coord half = layer == "li1" ? g_tpl->li_rail_width / 2 : layer == "met1" ? g_tpl->rail_width / 2 : 0;
  if (half) s = subtract(s, unite(set_of(rect(0, -half, W, half)), set_of(rect(0, H - half, W, H + half))));
  Rect e;
  if (!extents(s, e)) return std::nullopt;
  return Margins{xl(e), W - xh(e), yl(e), H - yh(e)};
}
Margins margins(const Cell& c, const std::string& layer) {
  const auto m = margins_if(c, layer);
  if (!m) throw std::runtime_error(c.name() + " has no " + layer + " but its rails");
  return *m;
}

Coord keep_of(const Rules& r, const std::string& layer) {
  const std::map<std::string, std::string> rule = {{"diff", "difftap.3"}, {"tap", "difftap.3"}, {"npc", "npc.2"},
                                                    {"poly", "poly.2"},    {"li1", "li.3"},       {"licon1", "licon.2"},
                                                    {"mcon", "ct.2"},      {"met1", "m1.2"}};
  return r.nm(rule.at(layer)) / 2;
}

// A rule that the engine's placement applies at the left edge: the layer's left margin with the
// sky130A rules (`base`) is inside the keep-out the raised rule gives (base + site), the raised
// placement puts it exactly there, and one grid step more puts it a whole site further.
void placement_binds_at_left(const std::string& rule, const std::string& layer, const std::function<Cell(const Ctx&)>& draw) {
  const Coord site = g_tpl->site, grid = g_rules->grid();
  const Coord base = margins(draw(ctx(*g_rules)), layer).left;
  expect(base >= keep_of(*g_rules, layer), layer + " " + um3(base) + " um from the left edge with the sky130A rules, inside " +
                                               rule + " / 2");
  const Coord k = base + site;  // the keep-out that must move the layer one site
  const Rules& at = raised(rule, 2 * k);
  const Coord m = margins(draw(ctx(at)), layer).left;
  expect(m == k, layer + " " + um3(m) + " um from the left edge with " + rule + " = " + um3(2 * k) + " um, want exactly its keep-out " +
                     um3(k) + " um (the sky130A placement left it at " + um3(base) + ")");
  const Rules& past = raised(rule, 2 * k + 2 * grid);
  const Coord mp = margins(draw(ctx(past)), layer).left;
  expect(mp == k + site, layer + " " + um3(mp) + " um from the left edge with " + rule + " one grid step past, want " +
                             um3(k + site) + " um (the next track)");
}

// A rule that the width applies at the right edge: with the rule raised as at the left (so the
// layer sits one site further in), the cell is the fewest whole sites that hold the layer's
// extent plus its keep-out, which the sky130A width alone would not.
void width_binds_at_right(const std::string& rule, const std::string& layer, const std::function<Cell(const Ctx&)>& draw) {
  const Coord site = g_tpl->site;
  const Coord base = margins(draw(ctx(*g_rules)), layer).right;
  const Coord k = base + site;
  for (const Coord value : {2 * k, 2 * k + 2 * g_rules->grid()}) {
    const Rules& r = raised(rule, value);
    const Cell c = draw(ctx(r));
    const Coord keep = keep_of(r, layer), m = margins(c, layer).right;
    expect(m >= keep, layer + " " + um3(m) + " um from the right edge with " + rule + " = " + um3(value) + ", inside its keep-out " +
                          um3(keep) + " um (the sky130A width left " + um3(base) + ")");
    expect(m - keep < site, "the cell is wider than the fewest sites that hold " + layer + " plus its keep-out (" + um3(m) + " um)");
  }
}

// A shape a generator names at the left edge: drawn at exactly the keep-out, refused one grid
// step closer with a message naming the layer and the left edge.  `draw(x0)` draws the shape so
// that its left side is at x0.
void refused_at_left(const std::string& layer, const std::function<void(CellLayout&, Half&, Coord)>& draw) {
  const Coord k = keep_of(*g_rules, layer), grid = g_rules->grid();
  const Cell c = inv(ctx(*g_rules), [&](CellLayout& L, Half& h) { draw(L, h, k); });
  expect(margins(c, layer).left == k, layer + " drawn at its keep-out is " + um3(margins(c, layer).left) + " um from the left edge");
  expect_throw([&] { inv(ctx(*g_rules), [&](CellLayout& L, Half& h) { draw(L, h, k - grid); }); },
               {layer + " of net", "closer than " + um3(k) + " um to the cell's left edge"});
}

// A shape a generator names at the right edge: the cell grows to the fewest whole sites that
// hold it plus its keep-out -- with its right side exactly a keep-out short of a site edge the
// cell ends there, one grid step further and the cell is one site wider.  `draw(x1)` draws the
// shape so that its right side is at x1 (and whatever it needs under or over it no further than
// its own keep-out lets the shape decide the width).  `r`: the rule table.
void width_grows_at_right(const std::string& layer, const std::function<void(CellLayout&, Half&, Coord)>& draw,
                          const Rules& r = *g_rules) {
  const Coord k = keep_of(r, layer), grid = r.grid(), site = g_tpl->site;
  const Coord natural = xh(inv(ctx(r)).boundary());
  const Coord x1 = natural + site - k;  // the shape's right side: a keep-out short of one site more
  const Cell c = inv(ctx(r), [&](CellLayout& L, Half& h) { draw(L, h, x1); });
  expect(xh(c.boundary()) == natural + site && margins(c, layer).right == k,
         layer + " at " + um3(x1) + ": cell " + um3(xh(c.boundary())) + " um wide, " + um3(margins(c, layer).right) +
             " um from the right edge (want " + um3(natural + site) + " and its keep-out " + um3(k) + ")");
  const Cell d = inv(ctx(r), [&](CellLayout& L, Half& h) { draw(L, h, x1 + grid); });
  expect(xh(d.boundary()) == natural + 2 * site && margins(d, layer).right >= k,
         layer + " one grid step further: cell " + um3(xh(d.boundary())) + " um wide (want one site more)");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3 && argc != 4) {
    std::cerr << "usage: test_edges REPO_ROOT TMP_DIR [CASE]\n";
    return 2;
  }
  g_root = argv[1];
  g_tmp = argv[2];
  const std::string only = argc == 4 ? argv[3] : "";
  const Rules rules = Rules::load(g_root + "/tech/sky130A.rules");
  const Template tpl = Template::load(g_root + "/spec/template.spec", rules);
  g_rules = &rules;
  g_tpl = &tpl;
  g_cdl = g_root + "/tests/cases/unit/engine.cdl";
  const Coord grid = rules.grid();
  int matched = 0;
  auto test = [&](const std::string& name, const std::function<void()>& f) {
    if (!only.empty() && only != name) return;
    ++matched;
    run(name, f);
  };
  // Where generator shapes go in t_inv: the input A's pin strip on the gate's track runs over
  // rows 5..7 (pad on row 7); nothing else of any net lies left of it at row 5.  Right of the
  // output's track (rows 3..8) nothing lies at all.
  auto row_y = [&](int j) { return tpl.track_y(j); };
  const Coord li_h = rules.nm("li.1") / 2;

  // ---------------------------------------------------------------- npc (the gate pads)
  test("engine_keeps_npc_half_spacing_from_left_edge", [&] {
    placement_binds_at_left("npc.2", "npc", [](const Ctx& x) { return inv(x); });
  });
  test("engine_keeps_npc_half_spacing_from_right_edge", [&] {
    width_binds_at_right("npc.2", "npc", [](const Ctx& x) { return inv(x); });
  });

  // ---------------------------------------------------------------- diffusion and taps
  test("engine_keeps_diff_half_spacing_from_left_edge", [&] {
    placement_binds_at_left("difftap.3", "diff", [](const Ctx& x) { return inv(x); });
  });
  test("engine_keeps_diff_half_spacing_from_right_edge", [&] {
    width_binds_at_right("difftap.3", "diff", [](const Ctx& x) { return inv(x); });
  });
  test("engine_keeps_tap_half_spacing_from_left_edge", [&] {
    // the taps on the first track: at difftap.3 / 2 exactly when difftap.3 is twice their margin,
    // refused one grid step past it
    const Coord m = margins(tap(ctx(rules), 1), "tap").left;
    const Cell c = tap(ctx(raised("difftap.3", 2 * m)), 1);
    expect(margins(c, "tap").left == m, "the taps moved when difftap.3 / 2 was raised to their margin");
    expect_throw([&] { tap(ctx(raised("difftap.3", 2 * m + 2 * grid)), 1); },
                 {"t_tap", "taps on half site 1", "closer than difftap.3 / 2 = " + um3(m + grid) + " um to the left edge"});
  });
  test("engine_keeps_tap_half_spacing_from_right_edge", [&] {
    // taps on the third track, difftap.3 raised until their keep-out needs one site more than the
    // sky130A width; the tap's own implants reach both edges of the wider cell
    width_binds_at_right("difftap.3", "tap", [](const Ctx& x) { return tap(x, 5); });
    const Cell c = tap(ctx(raised("difftap.3", 2 * (margins(tap(ctx(rules), 5), "tap").right + tpl.site))), 5);
    const Coord W = xh(c.boundary());
    const Rect own_p = rect(0, tpl.rail_implant_band, W, tpl.implant_y - tpl.tap_implant_gap);
    const Rect own_n = rect(0, tpl.implant_y + tpl.tap_implant_gap, W, tpl.height - tpl.rail_implant_band);
    expect(empty(subtract(set_of(own_p), c.shapes("psdm"))), "the taps' own psdm does not span the cell");
    expect(empty(subtract(set_of(own_n), c.shapes("nsdm"))), "the taps' own nsdm does not span the cell");
  });

  // ---------------------------------------------------------------- poly
  // a poly stub of A from the gate's pad along row 7
  auto poly_stub = [&](CellLayout& L, Half& h, Coord x0, Coord x1) {
    const GridPt pad = h.pad("XN");
    const Coord y = row_y(pad.j), hw = rules.nm("poly.1a") / 2;
    L.router().shape("poly", "A", rect(x0, y - hw, x1, y + hw));
  };
  test("engine_refuses_poly_closer_than_half_spacing_to_left_edge", [&] {
    refused_at_left("poly", [&](CellLayout& L, Half& h, Coord x0) { poly_stub(L, h, x0, L.router().x_of(h.gate("XN"))); });
  });
  test("engine_keeps_poly_half_spacing_from_right_edge", [&] {
    width_grows_at_right("poly", [&](CellLayout& L, Half& h, Coord x1) { poly_stub(L, h, L.router().x_of(h.gate("XN")), x1); });
  });
  // the gate's endcap: the widest device a row holds ends poly.8 + poly.2 / 2 from the edge; one
  // grid step wider is refused; a generator's poly one grid step past poly.2 / 2 is refused
  auto gate_stub = [&](CellLayout& L, Half& h, Coord y0, Coord y1) {
    const Coord xg = L.router().x_of(h.gate("XN")), hw = rules.nm("poly.1a") / 2;
    L.router().shape("poly", "A", rect(xg - hw, y0, xg + hw, y1));
  };
  const Coord pk = rules.nm("poly.2") / 2;
  test("engine_keeps_poly_half_spacing_from_bottom_edge", [&] {
    expect(margins(inv_w("0.975", "0.90"), "poly").bottom == pk, "the n endcap at 0.975 um is not at poly.2 / 2");
    expect_throw([&] { inv_w("0.98", "0.90"); }, {"XN", "W 980", "does not fit the n row"});
    const Coord yg = row_y(1);  // below the n diffusion: on the gate's poly
    const Cell c = inv(ctx(rules), [&](CellLayout& L, Half& h) { gate_stub(L, h, pk, yg); });
    expect(margins(c, "poly").bottom == pk, "a gate stub at poly.2 / 2 not drawn there");
    expect_throw([&] { inv(ctx(rules), [&](CellLayout& L, Half& h) { gate_stub(L, h, pk - grid, yg); }); },
                 {"poly of net A", "closer than " + um3(pk) + " um to the cell's bottom edge"});
  });
  test("engine_keeps_poly_half_spacing_from_top_edge", [&] {
    expect(margins(inv_w("0.60", "0.975"), "poly").top == pk, "the p endcap at 0.975 um is not at poly.2 / 2");
    expect_throw([&] { inv_w("0.60", "0.98"); }, {"XP", "W 980", "does not fit the p row"});
    const Coord H = tpl.height, yg = row_y(tpl.tracks - 2);  // above the p diffusion: on the gate's poly
    const Cell c = inv(ctx(rules), [&](CellLayout& L, Half& h) { gate_stub(L, h, yg, H - pk); });
    expect(margins(c, "poly").top == pk, "a gate stub at poly.2 / 2 not drawn there");
    expect_throw([&] { inv(ctx(rules), [&](CellLayout& L, Half& h) { gate_stub(L, h, yg, H - pk + grid); }); },
                 {"poly of net A", "closer than " + um3(pk) + " um to the cell's top edge"});
  });

  // ---------------------------------------------------------------- li1
  // an li1 stub of A along row 5 from the left into its pin strip; of Y from its output track to the right
  auto a_stub = [&](CellLayout& L, Half& h, Coord x0) {
    L.router().shape("li1", "A", rect(x0, row_y(5) - li_h, L.router().x_of(h.gate("XN")), row_y(5) + li_h));
  };
  auto y_stub = [&](CellLayout& L, Half& h, Coord x1) {
    L.router().shape("li1", "Y", rect(L.router().x_of(h.step(h.term("XN", "Y"), 1)), row_y(5) - li_h, x1, row_y(5) + li_h));
  };
  test("engine_refuses_li1_closer_than_half_spacing_to_left_edge", [&] { refused_at_left("li1", a_stub); });
  test("engine_keeps_li1_half_spacing_from_right_edge", [&] { width_grows_at_right("li1", y_stub); });
  // li1 of Y down (up) a free track right of the cell to li.3 from the VGND (VPWR) rail; one grid
  // step closer is refused; and a drain's strap keeps li.3 from the rail it does not reach even on
  // the widest device the row holds
  auto y_drop = [&](CellLayout& L, Half& h, Coord y0, Coord y1) {
    const int p = h.step(h.term("XN", "Y"), 3);
    L.router().li("Y", {{h.step(h.term("XN", "Y"), 1), 5}, {p, 5}});
    const Coord x = L.router().x_of(p);
    L.router().shape("li1", "Y", rect(x - li_h, y0, x + li_h, y1));
  };
  const Coord rail_keep = tpl.li_rail_width / 2 + rules.nm("li.3");
  test("engine_keeps_li1_li3_clear_of_bottom_rail", [&] {
    const Cell c = inv(ctx(rules), [&](CellLayout& L, Half& h) { y_drop(L, h, rail_keep, row_y(5)); });
    expect(!empty(c.shapes("li1")), "drawn");
    expect_throw([&] { inv(ctx(rules), [&](CellLayout& L, Half& h) { y_drop(L, h, rail_keep - grid, row_y(5)); }); },
                 {"li1: nets VGND and Y", "below li.3"});
    expect(!empty(inv_w("0.975", "0.90").shapes("li1")), "the widest n drain's strap");
  });
  test("engine_keeps_li1_li3_clear_of_top_rail", [&] {
    const Coord H = tpl.height;
    const Cell c = inv(ctx(rules), [&](CellLayout& L, Half& h) { y_drop(L, h, row_y(5), H - rail_keep); });
    expect(!empty(c.shapes("li1")), "drawn");
    expect_throw([&] { inv(ctx(rules), [&](CellLayout& L, Half& h) { y_drop(L, h, row_y(5), H - rail_keep + grid); }); },
                 {"li1: nets VPWR and Y", "below li.3"});
    expect(!empty(inv_w("0.60", "0.975").shapes("li1")), "the widest p drain's strap");
  });

  // ---------------------------------------------------------------- licon1 (on the li1 stubs)
  const Coord lc = rules.nm("licon.1");
  test("engine_refuses_licon1_closer_than_half_spacing_to_left_edge", [&] {
    refused_at_left("licon1", [&](CellLayout& L, Half& h, Coord x0) {
      a_stub(L, h, keep_of(rules, "li1"));
      L.router().cut("licon1", "A", rect(x0, row_y(5) - lc / 2, x0 + lc, row_y(5) + lc / 2));
    });
  });
  test("engine_keeps_licon1_half_spacing_from_right_edge", [&] {
    // licon.2 = li.3 in sky130A, and the li1 over a licon reaches at least as far: licon.2 raised
    // by two grid steps so the licon, not its li1, decides the width
    width_grows_at_right(
        "licon1",
        [&](CellLayout& L, Half& h, Coord x1) {
          y_stub(L, h, x1);
          L.router().cut("licon1", "Y", rect(x1 - lc, row_y(5) - lc / 2, x1, row_y(5) + lc / 2));
        },
        raised("licon.2", rules.nm("li.3") + 2 * grid));
  });

  // ---------------------------------------------------------------- met1 (stubs of the VGND rail)
  const Coord m1w = rules.nm("m1.1"), up = tpl.rail_width + rules.nm("m1.1");
  test("engine_refuses_met1_closer_than_half_spacing_to_left_edge", [&] {
    refused_at_left("met1", [&](CellLayout& L, Half&, Coord x0) { L.router().shape("met1", "VGND", rect(x0, 0, x0 + m1w, up)); });
  });
  test("engine_keeps_met1_half_spacing_from_right_edge", [&] {
    width_grows_at_right("met1", [&](CellLayout& L, Half&, Coord x1) { L.router().shape("met1", "VGND", rect(x1 - m1w, 0, x1, up)); });
  });

  // ---------------------------------------------------------------- mcon (on the li1 stubs, a met1 pad over it)
  const Coord ct = rules.nm("ct.1");
  // an mcon with its left side at x0 and a met1 pad over it from pad_x0 (m1.6 of area)
  auto mcon_at = [&](CellLayout& L, const std::string& net, Coord x0, Coord pad_x0) {
    const Coord y = row_y(5);
    L.router().cut("mcon", net, rect(x0, y - ct / 2, x0 + ct, y + ct / 2));
    // the pad reaches (ct.2 - m1.2) / 2 past the mcon on each side: at the left edge its side then
    // sits at met1's keep-out where the mcon's sits at its own
    const Coord pw = ct + 2 * (keep_of(rules, "mcon") - keep_of(rules, "met1"));
    const Coord ph = (static_cast<Coord>(rules.nm2("m1.6") / pw) / 10 + 1) * 10;
    L.router().shape("met1", net, rect(pad_x0, y - ph / 2, pad_x0 + pw, y + ph / 2));
  };
  test("engine_refuses_mcon_closer_than_half_spacing_to_left_edge", [&] {
    refused_at_left("mcon", [&](CellLayout& L, Half& h, Coord x0) {
      a_stub(L, h, keep_of(rules, "li1"));
      mcon_at(L, "A", x0, keep_of(rules, "met1"));
    });
  });
  test("engine_keeps_mcon_half_spacing_from_right_edge", [&] {
    // the li1 under it and the met1 pad over it end where it ends: their keep-outs (li.3 / 2,
    // m1.2 / 2) are smaller, so the mcon's decides the width
    width_grows_at_right("mcon", [&](CellLayout& L, Half& h, Coord x1) {
      const Coord pw = ct + 2 * (keep_of(rules, "mcon") - keep_of(rules, "met1"));
      y_stub(L, h, x1);
      mcon_at(L, "Y", x1 - ct, x1 - pw);
    });
  });

  // ---------------------------------------------------------------- the library
  test("library_cells_keep_every_layer_out_of_both_edges", [&] {
    const Ctx x{rules, tpl, g_root + "/views/cdl/upduo.cdl"};
    int n = 0;
    for (const CellEntry& e : all_cells()) {
      const Cell c = e.build(x);
      for (const char* l : {"diff", "tap", "npc", "poly", "licon1", "li1", "mcon", "met1"}) {
        const auto mi = margins_if(c, l);
        if (!mi) continue;  // none but the rails (they cross both edges and abut their own copies)
        const Margins m = *mi;
        const Coord k = keep_of(rules, l);
        expect(m.left >= k && m.right >= k, e.name + ": " + l + " " + um3(m.left) + " / " + um3(m.right) +
                                                 " um from the left / right edge, inside its keep-out " + um3(k));
        if (std::string(l) == "poly") expect(m.bottom >= k && m.top >= k, e.name + ": poly inside its keep-out of the bottom / top edge");
        ++n;
      }
    }
    expect(n >= 10, "layers measured");
  });

  if (!only.empty() && matched == 0) {
    std::cerr << "test_edges: no case " << only << "\n";
    return 2;
  }
  std::cout << g_pass << " passed, " << g_fail << " failed\n";
  return g_fail ? 1 : 0;
}
