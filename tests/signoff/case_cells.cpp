// case_cells -- the case cells of the sign-off tests, drawn by the layout engine (src/engine) and
// written with their sign-off row (make_row: upd_tap_1 | cell | upd_tap_1).  They are registered
// in this program only: upduo-gen and the library never see them.
//
//   case_cells --case-cdl CASES.cdl --cell NAME --out DIR
//              [--lib-cdl views/cdl/upduo.cdl] [--tech tech/$PDK.rules] [--template spec/template.spec]
//
// Writes into DIR: cells.cdl (the library's schematics, then the case file: the one schematic the
// generators read through Ctx::cdl, also the LVS schematic of the row), NAME.gds, NAME.mag,
// row_NAME.gds, row_NAME.place and mag/row_NAME/*.mag.  Exit 0 on success; 2 on bad input (kit
// missing or unknown -- checked first; unknown case cell; a case cell named in the library's
// schematic; a drawing the engine refuses) with one line on stderr, and nothing written.
//
// tst_pincap_inv (tests/cases/signoff/pincap_cells.cdl): the base of the pin-capacitance gate's
// stub cases (tests/signoff/test_pincap.py): a large inverter, each device two fingers
// (VGND | A | Y | A | VGND, the same over VPWR), so its input's wiring is a small part of its
// devices' load.  Each finger's gate has its own poly pad, on one pad row or the other: li1 joins
// them, along the second finger's pad row with a leg on each gate track whose pad is on the other
// row (the first one's leg is the input pin's strip).  Y cannot cross the gate band on li1 (the
// pads sit beside the drain column), so the n and p drains meet on met1 up the drain column; met1
// along a row inside the n contacts takes Y to its pin, an li1 strip kOutSites sites right of the
// last contact column.  Nothing of Y runs along the gate band right of the drains: the row through
// the input pin's label stays free for the stub the cases draw along it (damage.py pin_stub: the
// stubs past the limit run about 6 um).
#include "cells/arrange.hpp"
#include "cells/registry.hpp"
#include "engine/layout.hpp"
#include "geom/gds_writer.hpp"
#include "geom/mag_writer.hpp"
#include "tech/kit.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace upd {
namespace {

constexpr int kFingers = 2;
constexpr int kRowN = 2, kRowP = 9;  // where Y leaves the n and the p drains (inside their contacts)
constexpr int kOutSites = 14;        // the Y pin's track: this many sites right of the last contact column

Cell build_tst_pincap_inv(const Ctx& x) {
  CellLayout L(x, "tst_pincap_inv");
  Half h = L.place({{Slot{"XMN0", "VGND", Join::Auto, kFingers}, Slot{"XMP0", "VPWR", Join::Auto, kFingers}}});
  const std::string a = h.g_of("XMN0"), y = h.d_of("XMN0");
  // A: each finger's gate has its own pad, on one of the two pad rows (rows.hpp); li1 joins them
  // along the second finger's pad row, with a leg up or down each gate track whose pad is on the
  // other row.  The pads are found from the engine's own record of net A's li1.
  std::vector<GridPt> pads;
  for (const Placed& f : L.rows().placed()) {
    if (f.dev->name != h.dev("XMN0")) continue;
    const Coord xg = L.router().x_of(f.gate);
    int row = -1;
    for (const Rect& r : L.router().shapes_of("li1", a))
      for (int j : {L.rows().pad_low(), L.rows().pad_high()})
        if (xl(r) < xg && xh(r) > xg && yl(r) < L.router().y_of(j) && yh(r) > L.router().y_of(j)) row = j;
    if (row < 0) throw std::runtime_error("tst_pincap_inv: no pad found on the gate at half site " + std::to_string(f.gate));
    pads.push_back({f.gate, row});
  }
  if (pads.size() < 2) throw std::runtime_error("tst_pincap_inv: want at least two fingers");
  const int along = pads[1].j;
  for (const GridPt& p : pads)
    if (p.j != along) h.li(a, {p, {p.p, along}});
  h.li(a, {{pads.front().p, along}, {pads.back().p, along}});
  h.pin_gate("XMN0");
  // Y: each drain column (between two fingers) up on met1 from an mcon on its n strap to one on
  // its p strap (rows inside the contacts); met1 along the n strap row joins them and runs to the
  // pin, an li1 strip kOutSites sites right of the last contact column.  Nothing of Y comes near
  // the gate band's rows right of the drains: the row through A's label stays free.
  std::vector<int> ycols;
  int right = 0;
  for (const Placed& f : L.rows().placed()) {
    right = std::max(right, f.right);
    for (auto [p, n] : {std::make_pair(f.left, f.lnet), std::make_pair(f.right, f.rnet)})
      if (n == y && f.row == RowKind::N && std::find(ycols.begin(), ycols.end(), p) == ycols.end()) ycols.push_back(p);
  }
  const int out = h.step(right, 2 * kOutSites - 1);
  for (int c : ycols) {
    h.mcon(y, {c, kRowN}, true);
    h.mcon(y, {c, kRowP}, false);
    h.m1(y, {{c, kRowN}, {c, kRowP}});
  }
  h.m1(y, {{*std::min_element(ycols.begin(), ycols.end()), kRowN}, {out, kRowN}});
  h.mcon(y, {out, kRowN}, true);
  h.pin(y, out, kRowN - 1, kRowN + 1, kRowN);
  return L.finish();
}

const char* kCases[] = {"tst_pincap_inv"};

std::string slurp(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read '" + path + "'");
  std::stringstream s;
  s << f.rdbuf();
  return s.str();
}

bool defines(const std::string& cdl, const std::string& cell) {
  std::istringstream in(cdl);
  for (std::string line; std::getline(in, line);) {
    std::istringstream t(line);
    std::string k, n;
    t >> k >> n;
    for (char& c : k) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    if (k == ".SUBCKT" && n == cell) return true;
  }
  return false;
}

int run(int argc, char** argv) {
  const std::string kit = require_kit();  // first: nothing is read or written for a kit not there
  std::map<std::string, std::string> opt;
  static const char* known[] = {"case-cdl", "lib-cdl", "cell", "out", "tech", "template"};
  for (int i = 1; i < argc; ++i) {
    const std::string k = argv[i];
    bool ok = k.rfind("--", 0) == 0 && i + 1 < argc;
    if (ok) {
      ok = false;
      for (const char* n : known) ok = ok || k.substr(2) == n;
    }
    if (!ok) throw std::invalid_argument("bad argument '" + k + "' (see the header of tests/signoff/case_cells.cpp)");
    opt[k.substr(2)] = argv[++i];
  }
  for (const char* need : {"case-cdl", "cell", "out"})
    if (!opt.count(need)) throw std::invalid_argument(std::string("--") + need + " is required");
  const std::string cell = opt["cell"];
  bool is_case = false;
  for (const char* c : kCases) is_case = is_case || cell == c;
  if (!is_case) throw std::invalid_argument("unknown case cell '" + cell + "' (known: tst_pincap_inv)");
  const std::string lib_cdl = slurp(opt.count("lib-cdl") ? opt["lib-cdl"] : "views/cdl/upduo.cdl");
  const std::string case_cdl = slurp(opt["case-cdl"]);
  for (const char* c : kCases)
    if (defines(lib_cdl, c)) throw std::invalid_argument(std::string("case cell '") + c + "' is defined in the library's schematic");
  if (!defines(case_cdl, cell)) throw std::invalid_argument("no .SUBCKT " + cell + " in " + opt["case-cdl"]);
  const Rules rules = Rules::load(opt.count("tech") ? opt["tech"] : "tech/" + kit + ".rules");
  const Template tpl = Template::load(opt.count("template") ? opt["template"] : "spec/template.spec", rules);

  // Everything is made in a scratch folder beside DIR and moved in at the end: a refusal leaves
  // DIR as it was.
  const fs::path out(opt["out"]);
  const fs::path tmp = out.string() + ".tmp";
  fs::remove_all(tmp);
  fs::create_directories(tmp);
  try {
    const std::string cdl = (tmp / "cells.cdl").string();
    {
      std::ofstream f(cdl);
      f << lib_cdl << "\n* ---- case cells: " << opt["case-cdl"] << "\n" << case_cdl;
      if (!f) throw std::runtime_error("cannot write " + cdl);
    }
    const Ctx ctx{rules, tpl, cdl};
    Library lib;
    lib.add(find_cell(cell).build(ctx));
    const Cell& c = lib.cells().back();
    const Arrangement row = make_row(ctx, cell);
    write_gds(lib, c.name(), (tmp / (cell + ".gds")).string());
    write_mag(c, lib, (tmp / (cell + ".mag")).string());
    write_gds(row.lib, row.top, (tmp / (row.top + ".gds")).string());
    fs::create_directories(tmp / "mag" / row.top);
    for (const Cell& k : row.lib.cells()) write_mag(k, row.lib, (tmp / "mag" / row.top / (k.name() + ".mag")).string());
    std::ofstream p(tmp / (row.top + ".place"));
    p << row.place;
    if (!p) throw std::runtime_error("cannot write the .place file");
  } catch (...) {
    fs::remove_all(tmp);
    throw;
  }
  // the new cell's files replace the old ones; files of other case cells in DIR stay
  fs::create_directories(out);
  for (const auto& e : fs::recursive_directory_iterator(tmp)) {
    const fs::path to = out / fs::relative(e.path(), tmp);
    if (e.is_directory()) fs::create_directories(to);
    else fs::rename(e.path(), to);
  }
  fs::remove_all(tmp);
  return 0;
}

}  // namespace

UPD_REGISTER_CELL(tst_pincap_inv, CellKind::Logic, build_tst_pincap_inv);

}  // namespace upd

int main(int argc, char** argv) {
  try {
    return upd::run(argc, argv);
  } catch (const std::exception& e) {
    std::cerr << "case_cells: error: " << e.what() << "\n";
    return 2;
  }
}
