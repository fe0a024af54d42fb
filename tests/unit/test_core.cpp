// Unit tests of the C++ core: each case names what it proves.  Ends with "N passed, N failed".
#include "cells/arrange.hpp"
#include "cells/draw.hpp"
#include "cells/registry.hpp"
#include "geom/gds_writer.hpp"
#include "geom/mag_writer.hpp"
#include "tech/kit.hpp"
#include "harness.hpp"

#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace upd;

using namespace upd_test;

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: test_core REPO_ROOT TMP_DIR\n";
    return 2;
  }
  g_root = argv[1];
  g_tmp = argv[2];
  const Rules rules = Rules::load(g_root + "/tech/sky130A.rules");
  const Template tpl = Template::load(g_root + "/spec/template.spec", rules);
  const Ctx ctx{rules, tpl, g_root + "/views/cdl/upduo.cdl"};

  run("gds_two_builds_identical_bytes", [&] {
    for (const CellEntry& e : all_cells()) {
      Library a, b;
      a.add(e.build(ctx));
      b.add(e.build(ctx));
      write_gds(a, e.name, g_tmp + "/a.gds");
      write_gds(b, e.name, g_tmp + "/b.gds");
      expect(slurp(g_tmp + "/a.gds") == slurp(g_tmp + "/b.gds"), e.name + ": GDS bytes differ");
      write_mag(a.cells().back(), a, g_tmp + "/a.mag");
      write_mag(b.cells().back(), b, g_tmp + "/b.mag");
      expect(slurp(g_tmp + "/a.mag") == slurp(g_tmp + "/b.mag"), e.name + ": .mag bytes differ");
    }
  });
  run("gds_units_decode_to_exactly_1e-3_and_1e-9", [&] {
    Library lib;
    lib.add(Cell("empty", rules));
    write_gds(lib, "t", g_tmp + "/u.gds");
    std::string s = slurp(g_tmp + "/u.gds");
    const std::string head("\x00\x14\x03\x05", 4);
    std::size_t at = s.find(head);
    expect(at != std::string::npos, "no UNITS record");
    auto real8 = [&](std::size_t p) {
      const unsigned char* b = reinterpret_cast<const unsigned char*>(s.data() + p);
      std::uint64_t mant = 0;
      for (int i = 1; i < 8; ++i) mant = (mant << 8) | b[i];
      double v = std::ldexp(static_cast<double>(mant), 4 * ((b[0] & 0x7f) - 64) - 56);
      return (b[0] & 0x80) ? -v : v;
    };
    expect(real8(at + 4) == 1e-3, "user unit is not 1e-3");
    expect(real8(at + 12) == 1e-9, "database unit is not 1e-9");
  });
  run("gds_has_no_clock_time", [&] {
    Library lib;
    lib.add(find_cell("upd_inv_1").build(ctx));
    write_gds(lib, "t", g_tmp + "/d.gds");
    std::string s = slurp(g_tmp + "/d.gds");
    // BGNLIB: length 28, type 0x0102, then year 2000 (0x07d0), month 1, day 1.
    expect(s.substr(6, 10) == std::string("\x00\x1c\x01\x02\x07\xd0\x00\x01\x00\x01", 10), "BGNLIB date not fixed");
  });
  run("rules_malformed_row_names_file_and_line", [&] {
    std::string p = write_tmp("bad.rules", "rule grid 0.005\nrule li.3 zero\n");
    expect_throw([&] { Rules::load(p); }, {"bad.rules:2", "malformed rule row", "li.3 zero"});
  });
  run("rules_unknown_record_is_refused", [&] {
    std::string p = write_tmp("rec.rules", "rule grid 0.005\nlayre li1 67 20\n");
    expect_throw([&] { Rules::load(p); }, {"rec.rules:2", "unknown record 'layre'"});
  });
  run("rules_duplicate_is_refused", [&] {
    std::string p = write_tmp("dup.rules", "rule grid 0.005\nlayer li1 67 20\nlayer li1 67 20\n");
    expect_throw([&] { Rules::load(p); }, {"dup.rules:3", "li1"});
  });
  run("rules_missing_file_is_named", [&] {
    expect_throw([&] { Rules::load(g_tmp + "/none.rules"); }, {"none.rules"});
  });
  run("unknown_layer_is_named", [&] {
    Cell c("t", rules);
    expect_throw([&] { c.add("met9", rect(0, 0, 100, 100)); }, {"unknown layer 'met9'"});
  });
  run("unknown_rule_is_named", [&] { expect_throw([&] { rules.nm("li.99"); }, {"unknown rule 'li.99'"}); });
  run("offgrid_shape_is_refused", [&] {
    Cell c("t", rules);
    expect_throw([&] { c.add("li1", rect(0, 0, 101, 100)); }, {"cell t", "grid"});
  });
  run("unknown_cell_is_named", [&] { expect_throw([&] { find_cell("upd_nand9"); }, {"unknown cell 'upd_nand9'"}); });
  run("nokit_is_named", [&] {
    setenv("PDK", "nokit", 1);
    expect_throw([&] { require_kit(); }, {"unknown kit 'nokit'"});
    setenv("PDK", "sky130A", 1);
    expect(require_kit() == "sky130A", "sky130A refused");
  });
  run("nokit_under_pdk_root_is_named_with_pdk_root", [&] {
    const char* saved = std::getenv("PDK_ROOT");
    const std::string keep = saved ? saved : "";
    setenv("PDK_ROOT", g_tmp.c_str(), 1);  // a folder without sky130A/libs.tech
    expect_throw([&] { require_kit(); }, {"kit 'sky130A' not found", "PDK_ROOT=" + g_tmp});
    unsetenv("PDK_ROOT");
    expect_throw([&] { require_kit(); }, {"kit 'sky130A'", "PDK_ROOT is not set"});
    if (saved) setenv("PDK_ROOT", keep.c_str(), 1);
    expect(require_kit() == "sky130A", "restored kit refused");
  });
  run("template_offgrid_and_unknown_key_are_refused", [&] {
    std::string base = slurp(g_root + "/spec/template.spec");
    std::string p1 = write_tmp("t1.spec", base + "rail_width_extra 0.48\n");
    expect_throw([&] { Template::load(p1, rules); }, {"unknown key 'rail_width_extra'"});
    std::string off = base;
    off.replace(off.find("site_width        0.46"), 21, "site_width        0.462");
    std::string p2 = write_tmp("t2.spec", off);
    expect_throw([&] { Template::load(p2, rules); }, {"t2.spec", "site_width", "grid"});
  });
  run("rail_implant_band_one_grid_below_its_area_rule_is_refused_at_rule_accepted", [&] {
    // 0.58 x 0.46 um = 0.2668 um2 >= nsd.10a / psd.10a 0.265; 0.575 x 0.46 = 0.2645 is below.
    std::string base = slurp(g_root + "/spec/template.spec");
    const std::string key = "rail_implant_band 0.58";
    expect(base.find(key) != std::string::npos, "template has " + key);
    std::string low = base;
    low.replace(low.find(key), key.size(), "rail_implant_band 0.575");
    expect_throw([&] { Template::load(write_tmp("band_low.spec", low), rules); },
                 {"band_low.spec", "rail_implant_band", "nsd.10a"});
    expect(Template::load(write_tmp("band_at.spec", base), rules).rail_implant_band == 580, "0.58 accepted");
  });
  run("mag_refuses_diffusion_without_implant", [&] {
    Cell c("bare", rules);
    c.add("diff", rect(0, 0, 500, 500));
    Library lib;
    lib.add(c);
    expect_throw([&] { write_mag(lib.cells().back(), lib, g_tmp + "/bare.mag"); }, {"cell bare", "diffusion"});
  });
  run("contact_row_centres_and_fits", [&] {
    auto r = contact_row(0, 600, 170, 170, 40, "t");
    expect(r.size() == 2, "two contacts in 0.60 um");
    expect(r.front() >= 40 && r.back() + 170 <= 560, "enclosure kept");
    expect_throw([&] { contact_row(0, 200, 170, 170, 40, "tiny"); }, {"tiny", "no room"});
  });
  run("cells_have_template_size_and_pins_on_tracks", [&] {
    for (const CellEntry& e : all_cells()) {
      Cell c = e.build(ctx);
      expect(yh(c.boundary()) == tpl.height, e.name + ": height");
      expect(xh(c.boundary()) % tpl.site == 0, e.name + ": width not whole sites");
      for (const Pin& p : c.pins())
        if (p.use == PinUse::Signal)
          for (const Point& q : p.labels)
            expect((q.x() - tpl.track_offset_x) % tpl.track_pitch_x == 0 &&
                       (q.y() - tpl.track_offset_y) % tpl.track_pitch_y == 0,
                   e.name + ": pin " + p.name + " label off the track grid");
    }
  });
  run("array_has_every_pair_in_every_orientation_over_its_mirror_across_both_rails", [&] {
    Arrangement a = make_array(ctx, "arr", {"upd_inv_1"});
    const Cell& top = a.lib.cells().back();
    // (row, lower-left x) -> (cell, orientation), from the instances as placed
    std::map<std::pair<int, Coord>, std::pair<std::string, Orient>> at;
    std::map<std::pair<int, Coord>, Coord> right_edge;
    int lone = 0;
    for (const Instance& i : top.instances()) {
      const Rect b = moved(oriented(a.lib.find(i.cell)->boundary(), i.orient), i.at.x(), i.at.y());
      if (yl(b) % tpl.height != 0 || yl(b) / tpl.height > 2) throw std::runtime_error(i.name + " off the rows");
      const int r = yl(b) / tpl.height;
      expect(flips_y(i.orient) == (r == 1), i.name + ": row " + std::to_string(r) + " orientation " + def_name(i.orient));
      at[{r, xl(b)}] = {i.cell, i.orient};
      right_edge[{r, xl(b)}] = xh(b);
      if (i.name == "x_lone") ++lone;
    }
    expect(lone == 1, "one lone tap");
    // every boundary x of row 0: the cells left and right of it in each row
    auto left_of = [&](int r, Coord X) -> const std::pair<std::string, Orient>* {
      for (const auto& [k, v] : right_edge)
        if (k.first == r && v == X) return &at.at(k);
      return nullptr;
    };
    auto right_of = [&](int r, Coord X) -> const std::pair<std::string, Orient>* {
      auto it = at.find({r, X});
      return it == at.end() ? nullptr : &it->second;
    };
    std::set<std::string> seen;
    for (const auto& [k, v] : at) {
      if (k.first != 0) continue;
      const Coord X = k.second;
      const auto *l0 = left_of(0, X), *r0 = right_of(0, X), *l1 = left_of(1, X), *r1 = right_of(1, X),
                 *l2 = left_of(2, X), *r2 = right_of(2, X);
      if (!l0 || !r0 || !l1 || !r1 || !l2 || !r2) continue;
      if (*l0 != *l2 || *r0 != *r2) continue;  // rows 0 and 2 hold the same pair
      std::string key = l0->first + ":" + def_name(l0->second) + "|" + r0->first + ":" + def_name(r0->second) +
                        " / " + l1->first + ":" + def_name(l1->second) + "|" + r1->first + ":" + def_name(r1->second);
      seen.insert(key);
    }
    const std::vector<std::string> cells = {"upd_inv_1", "upd_tap_1"};
    int want = 0;
    for (const std::string& ca : cells)
      for (const std::string& cb : cells)
        for (int swap = 0; swap < 2; ++swap)
          for (Orient oa : {Orient::N, Orient::FN})
            for (Orient ob : {Orient::N, Orient::FN})
              for (Orient oc : {Orient::FS, Orient::S})
                for (Orient od : {Orient::FS, Orient::S}) {
                  const std::string& cc = swap ? cb : ca;
                  const std::string& cd = swap ? ca : cb;
                  std::string key = ca + ":" + def_name(oa) + "|" + cb + ":" + def_name(ob) + " / " + cc + ":" +
                                    def_name(oc) + "|" + cd + ":" + def_name(od);
                  ++want;
                  expect(seen.count(key), "missing boundary " + key);
                }
    expect(want == 128, "case count");
    expect(yh(top.boundary()) == 3 * tpl.height, "three rows high");
    expect_throw([&] { make_array(ctx, "arr", {}); }, {"no cells"});
    expect_throw([&] { make_array(ctx, "arr", {"upd_nand9"}); }, {"upd_nand9"});
  });
  run("orientations_map_points_as_def_names_them", [&] {
    const Point q(3, 5);
    expect(oriented(q, Orient::N) == Point(3, 5) && oriented(q, Orient::FS) == Point(3, -5) &&
               oriented(q, Orient::FN) == Point(-3, 5) && oriented(q, Orient::S) == Point(-3, -5),
           "point map");
    const Rect r = oriented(rect(1, 2, 4, 7), Orient::S);
    expect(xl(r) == -4 && yl(r) == -7 && xh(r) == -1 && yh(r) == -2, "rect map");
  });
  std::cout << g_pass << " passed, " << g_fail << " failed\n";
  return g_fail ? 1 : 0;
}
