// Unit tests of the layout engine (src/engine): each case names the contract it proves.
// Schematics: tests/cases/unit/engine.cdl (a case that needs a bad input copies it and changes
// one line).  Ends with "N passed, N failed".
#include "cells/registry.hpp"
#include "engine/layout.hpp"
#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>

using namespace upd;
using namespace upd_test;

namespace {

const Rules* g_rules;
const Template* g_tpl;
std::string g_cdl;

// A copy of the case schematic with `from` replaced by `to` (once).
std::string edited(const std::string& name, const std::string& from, const std::string& to) {
  std::string s = slurp(g_cdl);
  const auto at = s.find(from);
  if (at == std::string::npos) throw std::runtime_error("case file lacks '" + from + "'");
  s.replace(at, from.size(), to);
  return write_tmp(name, s);
}

Ctx ctx(const std::string& cdl) { return Ctx{*g_rules, *g_tpl, cdl}; }

// The inverter of upd_inv_1's recipe on t_inv; `rows` the output's rows, `extra` more drawing.
Cell inverter(const std::string& cdl, int row_n, int row_p, const std::function<void(Half&)>& extra = {}) {
  const Ctx x = ctx(cdl);
  CellLayout L(x, "t_inv");
  Half h = L.place({{{"XN", "VGND"}, {"XP", "VPWR"}}});
  const int out = h.step(h.term("XN", "Y"), 1);
  h.li("Y", {h.at("XN", "Y", row_n), {out, row_n}, {out, row_p}, h.at("XP", "Y", row_p)});
  h.pin("Y", out, row_n, row_p, (row_n + row_p) / 2);
  if (extra) extra(h);
  else h.pin_gate("XN");
  return L.finish();
}

int diff_pieces(const Cell& c, Coord y_max) {
  int n = 0;
  for (const PolySet& p : pieces(c.shapes("diff"))) {
    Rect e;
    extents(p, e);
    n += yh(e) <= y_max;
  }
  return n;
}

// Access points of a pin, recounted from the drawn pin shapes alone.
int access(const Cell& c, const Pin& p) {
  PolySet s;
  for (const Rect& r : p.shapes) add(s, r);
  const Coord h = g_rules->nm("li.1") / 2;
  int n = 0;
  for (Coord x = g_tpl->track_offset_x; x < xh(c.boundary()); x += g_tpl->track_pitch_x)
    for (int j = 0; j < g_tpl->tracks; ++j) {
      const Coord y = g_tpl->track_y(j);
      n += empty(subtract(set_of(rect(x - h, y - h, x + h, y + h)), s));
    }
  return n;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: test_engine REPO_ROOT TMP_DIR\n";
    return 2;
  }
  g_root = argv[1];
  g_tmp = argv[2];
  const Rules rules = Rules::load(g_root + "/tech/sky130A.rules");
  const Template tpl = Template::load(g_root + "/spec/template.spec", rules);
  g_rules = &rules;
  g_tpl = &tpl;
  g_cdl = g_root + "/tests/cases/unit/engine.cdl";
  const std::string lib_cdl = g_root + "/views/cdl/upduo.cdl";

  // ---------------------------------------------------------------- the schematic
  run("schematic_gives_devices_nets_w_l_model_and_port_order", [&] {
    const Schematic s = Schematic::read(lib_cdl, "upd_wddl_and2_1", rules);
    expect(s.devices().size() == 12, "12 devices");
    const Device& d = s.device("XN1_T");
    expect(d.d == "nd_t" && d.g == "A_T" && d.s == "s_t" && d.b == "VNB" && !d.pmos && d.w == 600 && d.l == 150,
           "XN1_T as written");
    expect(s.device("XP2_F").pmos && s.device("XP2_F").w == 900, "XP2_F a pfet of 0.90");
    const std::vector<std::string> want = {"A_T", "A_F", "B_T", "B_F", "X_T", "X_F", "VPWR", "VGND", "VPB", "VNB"};
    expect(s.ports() == want, "port order of docs/conventions.md");
    expect(s.kind("X_F") == 'O' && s.kind("A_T") == 'I', "PININFO kinds");
  });
  run("schematic_unknown_model_stops_with_file_line_and_device", [&] {
    const std::string p = edited("model.cdl", "XN Y A VGND VNB sky130_fd_pr__nfet_01v8", "XN Y A VGND VNB sky130_fd_pr__nfet_05v0");
    expect_throw([&] { Schematic::read(p, "t_inv", rules); }, {"model.cdl:7:", "XN", "unknown model 'sky130_fd_pr__nfet_05v0'"});
  });
  run("schematic_w_one_grid_step_below_difftap2_stops_at_rule_passes", [&] {
    const std::string p = edited("narrow.cdl", "w=0.60 l=0.15\nXP Y A", "w=0.355 l=0.15\nXP Y A");
    expect_throw([&] { Schematic::read(p, "t_inv", rules); }, {"narrow.cdl:7:", "XN", "difftap.2"});
    const std::string q = edited("at_rule.cdl", "w=0.60 l=0.15\nXP Y A", "w=0.36 l=0.15\nXP Y A");
    expect(Schematic::read(q, "t_inv", rules).device("XN").w == 360, "W at difftap.2 accepted");
  });
  run("schematic_w_off_grid_stops_naming_the_device", [&] {
    const std::string p = edited("w_off.cdl", "w=0.60 l=0.15\nXP Y A", "w=0.602 l=0.15\nXP Y A");
    expect_throw([&] { Schematic::read(p, "t_inv", rules); }, {"w_off.cdl:7:", "XN", "w=0.602", "grid"});
  });
  run("schematic_l_off_grid_stops_naming_the_device", [&] {
    const std::string p = edited("l_off.cdl", "w=0.60 l=0.15\nXP Y A", "w=0.60 l=0.152\nXP Y A");
    expect_throw([&] { Schematic::read(p, "t_inv", rules); }, {"l_off.cdl:7:", "XN", "l=0.152", "grid"});
  });
  run("schematic_l_below_poly1a_stops", [&] {
    const std::string p = edited("l_short.cdl", "w=0.60 l=0.15\nXP Y A", "w=0.60 l=0.145\nXP Y A");
    expect_throw([&] { Schematic::read(p, "t_inv", rules); }, {"l_short.cdl:7:", "XN", "poly.1a"});
  });
  run("schematic_port_no_device_uses_stops", [&] {
    const std::string p = edited("port.cdl", ".SUBCKT t_inv A Y VPWR", ".SUBCKT t_inv A Y Q VPWR");
    expect_throw([&] { Schematic::read(p, "t_inv", rules); }, {"port.cdl:5:", "port Q: no device uses it"});
  });
  run("schematic_net_only_one_terminal_uses_stops", [&] {
    const std::string p = edited("dangle.cdl", "XN2 Z B VGND VNB", "XN2 Z B n9 VNB");
    expect_throw([&] { Schematic::read(p, "t_two", rules); }, {"dangle.cdl:25:", "XN2", "net n9"});
  });
  run("schematic_missing_subckt_is_named", [&] {
    expect_throw([&] { Schematic::read(g_cdl, "t_none", rules); }, {"no .SUBCKT t_none"});
  });
  run("router_net_no_device_or_port_uses_stops", [&] {
    expect_throw([&] { inverter(g_cdl, 3, 8, [](Half& h) { h.pin_gate("XN"); h.li("Q", {{5, 1}, {5, 2}}); }); },
                 {"net Q: no device or port uses it"});
  });

  // ---------------------------------------------------------------- rows
  run("rows_facing_terminals_of_one_net_share_diffusion_uncontacted_inside_a_stack", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_nand2");
    L.place({{{"XN2", "VGND"}, {"XP2", "VPWR"}}, {{"XN1"}, {"XP1"}}});
    expect(L.rows().gate("XN1") - L.rows().gate("XN2") == 2, "neighbouring gates one track apart");
    expect(L.rows().term("XN2", "m") == L.rows().term("XN1", "m"), "m is one shared column");
    Cell c("scratch", rules);
    L.rows().commit(c);
    expect(diff_pieces(c, tpl.nwell_y) == 1, "one n diffusion");
    const Coord xm = L.router().x_of(L.rows().term("XN1", "m"));
    for (const Rect& r : rectangles(c.shapes("licon1"))) expect(!(xl(r) < xm && xh(r) > xm && yh(r) < tpl.nwell_y), "m has no contact");
  });
  run("rows_facing_terminals_of_different_nets_break_diffusion_by_difftap3", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_two");
    L.place({{{"XN1", "VGND"}, {"XP1", "VPWR"}}, {{"XN2", "Z"}, {"XP2", "Z"}}});
    Cell c("scratch", rules);
    L.rows().commit(c);
    expect(diff_pieces(c, tpl.nwell_y) == 2, "two n diffusions");
    std::vector<Rect> n;
    for (const PolySet& p : pieces(c.shapes("diff"))) {
      Rect e;
      extents(p, e);
      if (yh(e) <= tpl.nwell_y) n.push_back(e);
    }
    expect(xl(n[1]) - xh(n[0]) >= rules.nm("difftap.3") || xl(n[0]) - xh(n[1]) >= rules.nm("difftap.3"), "difftap.3");
  });
  run("rows_share_asked_between_different_nets_stops_naming_both", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_two");
    expect_throw([&] { L.place({{{"XN1", "VGND"}, {"XP1", "VPWR"}}, {{"XN2", "Z", Join::Share}, {"XP2", "Z"}}}); },
                 {"XN2", "share", "Y and Z"});
  });
  run("rows_long_gate_keeps_licon11_to_its_contacts", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_mixed");
    L.place({{{"XN1", "VGND", Join::Auto, 2}, {"XP1", "VPWR", Join::Auto, 2}}, {{"XN2"}, {"XP2"}}});
    const Placed& p = L.rows().placed().front();
    const Coord g = L.router().x_of(p.gate), lc = rules.nm("licon.1");
    expect(p.gate % 2 == 1, "gate on a track");
    expect(L.router().x_of(p.right) - lc / 2 - (g + p.dev->l / 2) >= rules.nm("licon.11"), "right licon.11");
    expect(g - p.dev->l / 2 - (L.router().x_of(p.left) + lc / 2) >= rules.nm("licon.11"), "left licon.11");
  });
  run("rows_fingers_split_w_and_alternate_terminals", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_mixed");
    L.place({{{"XN1", "VGND", Join::Auto, 2}, {"XP1", "VPWR", Join::Auto, 2}}, {{"XN2"}, {"XP2"}}});
    std::vector<const Placed*> f;
    for (const Placed& p : L.rows().placed())
      if (p.dev->name == "XP1") f.push_back(&p);
    expect(f.size() == 2 && f[0]->w == 600 && f[1]->w == 600, "two fingers of 0.60");
    expect(f[0]->lnet == "VPWR" && f[0]->rnet == "Y" && f[1]->lnet == "Y" && f[1]->rnet == "VPWR", "d s d order");
    expect(f[0]->right == f[1]->left, "fingers share their middle column");
  });
  run("schematic_fingers_below_difftap2_or_off_grid_stop", [&] {
    const std::string p = edited("nf_narrow.cdl", "w=1.20 l=0.50 nf=2\nXP1", "w=1.20 l=0.50 nf=4\nXP1");
    expect_throw([&] { Schematic::read(p, "t_mixed", rules); }, {"nf_narrow.cdl:", "XN1", "per finger", "difftap.2"});
    const std::string q = edited("nf_grid.cdl", "w=0.84 l=0.15\nXP2", "w=0.84 l=0.15 nf=9\nXP2");
    expect_throw([&] { Schematic::read(q, "t_mixed", rules); }, {"nf_grid.cdl:", "XN2", "nf=9", "grid"});
  });
  run("schematic_parameter_other_than_w_l_nf_stops", [&] {
    const std::string p = edited("mult.cdl", "w=0.60 l=0.15\nXP Y A", "w=0.60 l=0.15 m=2\nXP Y A");
    expect_throw([&] { Schematic::read(p, "t_inv", rules); }, {"mult.cdl:7:", "XN", "parameter m= is not supported"});
  });
  run("rows_fingers_other_than_the_schematics_nf_stop", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_mixed");
    expect_throw([&] { L.place({{{"XN1", "VGND", Join::Auto, 3}, {"XP1", "VPWR"}}}); }, {"XN1", "draws 3 fingers", "nf=2"});
  });
  run("rows_neighbours_of_different_width_keep_poly7_past_own_gate_and_poly4_from_the_other", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_mixed");
    L.place({{{"XN2", "VGND"}, {"XP2", "VPWR"}}, {{"XN1", "", Join::Auto, 2}, {"XP1", "", Join::Auto, 2}}});
    const Placed *wide = nullptr, *narrow = nullptr;
    for (const Placed& p : L.rows().placed()) {
      if (p.dev->name == "XN2") wide = &p;
      if (p.dev->name == "XN1" && !narrow) narrow = &p;
    }
    expect(wide && narrow && wide->right == narrow->left, "they share a column");
    const Coord gw = L.router().x_of(wide->gate), gn = L.router().x_of(narrow->gate);
    expect(xh(wide->diff) - (gw + wide->dev->l / 2) >= rules.nm("poly.7"), "poly.7 past the wider gate");
    expect((gn - narrow->dev->l / 2) - xh(wide->diff) >= rules.nm("poly.4"), "poly.4 from the narrower gate");
  });
  run("rows_widest_drain_keeps_li3_from_the_rail_its_net_does_not_reach", [&] {
    // the n drain at the widest W the row holds: its contacts stop where the strap keeps li.3
    const std::string p = edited("wide.cdl", "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60",
                                 "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.975");
    const Cell c = inverter(p, 3, 8);
    expect(!empty(c.shapes("diff")), "drawn");
  });
  run("rows_device_left_out_is_named", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_nand2");
    expect_throw([&] { L.place({{{"XN2", "VGND"}, {"XP2", "VPWR"}}}); }, {"not placed", "XN1", "XP1"});
  });
  run("rows_column_of_two_gate_nets_stops_naming_both", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_nand2");
    expect_throw([&] { L.place({{{"XN2", "VGND"}, {"XP1", "VPWR"}}, {{"XN1"}, {"XP2"}}}); }, {"n gate B", "p gate A"});
  });

  // ---------------------------------------------------------------- router and pins
  run("router_two_nets_closer_than_li3_stop_naming_nets_and_track", [&] {
    expect_throw([&] { inverter(g_cdl, 3, 8, [](Half& h) { h.pin_gate("XN"); h.li("A", {{3, 7}, {4, 7}}); }); },
                 {"li1: nets A and Y", "below li.3", "vertical track", "horizontal track 7"});
  });
  run("router_notch_inside_one_net_stops", [&] {
    // the output strip beside the drain column over the diffusion rows leaves a 0.06 um slot
    expect_throw([&] { inverter(g_cdl, 2, 9); }, {"net Y has a notch", "li.3"});
  });
  run("router_net_in_unconnected_pieces_stops", [&] {
    expect_throw(
        [&] {
          const Ctx x = ctx(g_cdl);
          CellLayout L(x, "t_inv");
          Half h = L.place({{{"XN", "VGND"}, {"XP", "VPWR"}}});
          h.pin("Y", h.step(h.term("XN", "Y"), 1), 4, 7, 5);
          h.pin_gate("XN");
          L.finish();
        },
        {"net Y is drawn in 3 unconnected pieces"});
  });
  run("pin_with_fewer_than_three_access_points_stops", [&] {
    expect_throw([&] { inverter(g_cdl, 3, 8, [](Half& h) { const GridPt p = h.pad("XN"); h.pin("A", p.p, p.j, p.j, p.j); }); },
                 {"pin A has 1 on-grid access points", "at least 3"});
  });
  run("library_signal_pins_have_at_least_three_access_points_and_inputs_no_more_than_three", [&] {
    const Ctx x{rules, tpl, lib_cdl};
    for (const CellEntry& e : all_cells()) {
      const Cell c = e.build(x);
      const Schematic s = Schematic::read(lib_cdl, e.name, rules);
      for (const Pin& p : c.pins()) {
        if (p.use != PinUse::Signal) continue;
        const int n = access(c, p);
        expect(n >= 3, e.name + ": pin " + p.name + " has " + std::to_string(n) + " access points");
        if (s.kind(p.name) == 'I') expect(n == 3, e.name + ": input " + p.name + " longer than its three access points");
      }
    }
  });

  // ---------------------------------------------------------------- the mirror
  run("false_half_is_the_mirror_image_of_the_true_half", [&] {
    const Ctx x{rules, tpl, lib_cdl};
    CellLayout L(x, "upd_wddl_and2_1");
    // build it as the generator does, through the registry, and compare the drawn cell
    const Cell c = find_cell("upd_wddl_and2_1").build(x);
    const Coord W = xh(c.boundary()), H = yh(c.boundary());
    auto mirror = [&](const Rect& r) { return rect(W - xh(r), H - yh(r), W - xl(r), H - yl(r)); };
    // met1 and mcon are routing only: the false rail's nd_f is the point mirror of nd_t.
    const Schematic s = Schematic::read(lib_cdl, "upd_wddl_and2_1", rules);
    Router rt(x, s);
    (void)rt;
    PolySet m1 = c.shapes("met1");
    PolySet inner = intersect(m1, set_of(rect(0, tpl.rail_width, W, H - tpl.rail_width)));
    PolySet flipped;
    for (const Rect& r : rectangles(inner)) add(flipped, mirror(r));
    expect(empty(subtract(inner, flipped)) && empty(subtract(flipped, inner)), "inner met1 is point-symmetric");
    PolySet poly = c.shapes("poly"), lic = c.shapes("licon1");
    PolySet pads = intersect(poly, set_of(rect(0, tpl.track_y(4) - 200, W, tpl.track_y(7) + 200)));
    PolySet pf;
    for (const Rect& r : rectangles(pads)) add(pf, mirror(r));
    expect(empty(subtract(pads, pf)) && empty(subtract(pf, pads)), "gate band poly is point-symmetric");
    std::map<std::string, Point> lab;
    for (const Pin& p : c.pins()) lab[p.name] = p.labels.front();
    for (auto [t, f] : {std::make_pair("A_T", "A_F"), std::make_pair("B_T", "B_F"), std::make_pair("X_T", "X_F")})
      expect(lab[f] == Point(W - lab[t].x(), H - lab[t].y()), std::string("pin ") + f + " mirrors " + t);
  });
  run("false_half_without_a_mirror_device_stops_naming_it", [&] {
    const Ctx x = ctx(g_cdl);
    CellLayout L(x, "t_dual_bad");
    expect_throw([&] { L.place_dual({{{"XN1_T", "VGND"}, {"XP1_T", "VPWR"}}}, {{"A_T", "A_F"}, {"X_T", "X_F"}}, true); },
                 {"false half", "XN1_T", "want one pfet with gate A_F"});
  });
  run("half_steps_and_rows_run_the_other_way_in_the_false_half", [&] {
    const Ctx x{rules, tpl, lib_cdl};
    CellLayout L(x, "upd_wddl_and2_1");
    auto [t, f] = L.place_dual({{{"XN3_T", "X_T"}, {"XP3_T", "X_T"}}, {{"XN2_T"}, {"XP2_T"}}, {{"XN1_T"}, {"XP1_T"}}},
                               {{"A_T", "A_F"}, {"B_T", "B_F"}, {"X_T", "X_F"}, {"nd_t", "nd_f"}, {"s_t", "s_f"}}, true);
    expect(t.step(5, 1) == 6 && f.step(5, 1) == 4, "steps");
    expect(t.row(2) == 2 && f.row(2) == tpl.tracks - 3, "rows");
    expect(f.net("A_T") == "A_F" && f.net("VGND") == "VPWR" && f.dev("XN1_T") == "XP1_F", "maps");
    expect(t.gate("XN1_T") + f.gate("XN1_T") == t.gate("XN3_T") + f.gate("XN3_T"), "one axis");
  });

  // ---------------------------------------------------------------- the generators
  run("generators_hold_no_coordinates_only_grid_indices_and_device_terminals", [&] {
    namespace fs = std::filesystem;
    const std::vector<std::string> bad = {"rect(", "x.r(", "Coord", "track_y(", "track_x("};
    int n = 0;
    for (const auto& e : fs::directory_iterator(g_root + "/src/cells")) {
      const std::string name = e.path().filename().string();
      if (name.rfind("upd_", 0) != 0) continue;
      ++n;
      const std::string text = slurp(e.path().string());
      for (const std::string& b : bad) expect(text.find(b) == std::string::npos, name + " computes a coordinate ('" + b + "')");
    }
    expect(n >= 3, "generators found");
  });

  std::cout << g_pass << " passed, " << g_fail << " failed\n";
  return g_fail ? 1 : 0;
}
