// upduo-gen -- generate Upduo cells and sign-off arrangements as GDS and Magic .mag.
//
//   upduo-gen --list
//   upduo-gen --cell NAME --gds OUT.gds [--mag OUT.mag]
//   upduo-gen --row NAME --gds OUT.gds [--magdir DIR] [--place OUT.place]
//   upduo-gen --array NAME[,NAME...] [--top NAME] --gds OUT.gds [--magdir DIR] [--place F]
// Common: --tech FILE (default tech/$PDK.rules), --template FILE (default spec/template.spec),
//         --cdl FILE (the hand-written schematics the generators read their devices from; default
//         views/cdl/upduo.cdl).
// Exit 0 on success, 2 on bad input (unknown or missing kit -- checked first, naming the kit and
// PDK_ROOT; unknown cell, layer; malformed table), with one line on stderr naming it.  Nothing is written unless generation succeeded.
#include "cells/arrange.hpp"
#include "cells/registry.hpp"
#include "geom/gds_writer.hpp"
#include "geom/mag_writer.hpp"
#include "tech/kit.hpp"

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace upd;

namespace {

std::vector<std::string> split(const std::string& s, char sep) {
  std::vector<std::string> out;
  std::stringstream ss(s);
  for (std::string item; std::getline(ss, item, sep);)
    if (!item.empty()) out.push_back(item);
  return out;
}

// Writes to a temporary file beside `path`, then renames: a failure never leaves a partial file.
template <typename F>
void write_atomic(const std::string& path, F&& write) {
  if (path.empty()) return;
  fs::path p(path);
  if (p.has_parent_path()) fs::create_directories(p.parent_path());
  std::string tmp = path + ".tmp";
  write(tmp);
  fs::rename(tmp, path);
}

int run(int argc, char** argv) {
  const std::string kit = require_kit();  // first: nothing is read or written for a kit not there
  std::map<std::string, std::string> opt;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--list") { opt["list"] = "1"; continue; }
    if (a.rfind("--", 0) != 0 || i + 1 >= argc) throw std::invalid_argument("bad argument '" + a + "' (see the header of src/tools/upduo_gen.cpp)");
    opt[a.substr(2)] = argv[++i];
  }
  static const char* known[] = {"list", "tech", "template", "cdl", "cell", "row", "array", "top", "gds", "mag", "magdir", "place"};
  for (const auto& [k, v] : opt) {
    bool ok = false;
    for (const char* n : known) ok = ok || k == n;
    if (!ok) throw std::invalid_argument("unknown option '--" + k + "'");
  }
  const Rules rules = Rules::load(opt.count("tech") ? opt["tech"] : "tech/" + kit + ".rules");
  const Template tpl = Template::load(opt.count("template") ? opt["template"] : "spec/template.spec", rules);
  const Ctx ctx{rules, tpl, opt.count("cdl") ? opt["cdl"] : "views/cdl/upduo.cdl"};

  if (opt.count("list")) {
    for (const CellEntry& e : all_cells())
      std::cout << e.name << "\t" << (e.kind == CellKind::Tap ? "tap" : e.kind == CellKind::Sequential ? "sequential" : "logic") << "\n";
    return 0;
  }
  if (!opt.count("gds")) throw std::invalid_argument("--gds OUT.gds is required");

  if (opt.count("cell")) {
    Library lib;
    lib.add(find_cell(opt["cell"]).build(ctx));
    const Cell& c = lib.cells().back();
    write_atomic(opt["gds"], [&](const std::string& f) { write_gds(lib, c.name(), f); });
    write_atomic(opt.count("mag") ? opt["mag"] : "", [&](const std::string& f) { write_mag(c, lib, f); });
    return 0;
  }
  Arrangement a;
  if (opt.count("row")) {
    a = make_row(ctx, opt["row"]);
  } else if (opt.count("array")) {
    a = make_array(ctx, opt.count("top") ? opt["top"] : "array", split(opt["array"], ','));
  } else {
    throw std::invalid_argument("one of --cell, --row, --array is required");
  }
  write_atomic(opt["gds"], [&](const std::string& f) { write_gds(a.lib, a.top, f); });
  if (opt.count("magdir"))
    for (const Cell& c : a.lib.cells())
      write_atomic(opt["magdir"] + "/" + c.name() + ".mag", [&](const std::string& f) { write_mag(c, a.lib, f); });
  write_atomic(opt.count("place") ? opt["place"] : "", [&](const std::string& f) {
    FILE* fp = std::fopen(f.c_str(), "w");
    if (!fp) throw std::runtime_error("cannot write " + f);
    std::fputs(a.place.c_str(), fp);
    std::fclose(fp);
  });
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const std::exception& e) {
    std::cerr << "upduo-gen: error: " << e.what() << "\n";
    return 2;
  }
}
