// registry.hpp -- cell generators by name.  Each src/cells/upd_*.cpp registers one generator.
#pragma once

#include "geom/cell.hpp"
#include "tech/rules.hpp"
#include "tech/template.hpp"

#include <string>
#include <vector>

namespace upd {

// What a generator sees: the rule table, the template, and the hand-written schematics it reads
// its devices from.
struct Ctx {
  const Rules& rules;
  const Template& tpl;
  std::string cdl = "views/cdl/upduo.cdl";
  Coord r(const std::string& id) const { return rules.nm(id); }
};

// Kind decides where a cell sits in the CI order and how arrangements use it.
enum class CellKind { Tap, Logic, Sequential };

using Generator = Cell (*)(const Ctx&);

struct CellEntry {
  std::string name;
  CellKind kind;
  Generator build;
};

// Registers a generator (called from a static initialiser).  Contract: names are unique.
bool register_cell(const std::string& name, CellKind kind, Generator g);
// Contract: throws std::runtime_error "unknown cell 'X' (known: ...)" for a name not registered.
const CellEntry& find_cell(const std::string& name);
// All registered cells, sorted by name.
std::vector<CellEntry> all_cells();

}  // namespace upd

#define UPD_REGISTER_CELL(NAME, KIND, FN) \
  static const bool upd_registered_##NAME = ::upd::register_cell(#NAME, KIND, FN)
