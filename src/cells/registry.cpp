#include "cells/registry.hpp"

#include <algorithm>
#include <map>
#include <stdexcept>

namespace upd {
namespace {
std::map<std::string, CellEntry>& table() {
  static std::map<std::string, CellEntry> t;
  return t;
}
}  // namespace

bool register_cell(const std::string& name, CellKind kind, Generator g) {
  if (table().count(name)) throw std::logic_error("cell '" + name + "' registered twice");
  table()[name] = CellEntry{name, kind, g};
  return true;
}

const CellEntry& find_cell(const std::string& name) {
  auto it = table().find(name);
  if (it == table().end()) {
    std::string known;
    for (const auto& [n, e] : table()) known += (known.empty() ? "" : ", ") + n;
    throw std::runtime_error("unknown cell '" + name + "' (known: " + known + ")");
  }
  return it->second;
}

std::vector<CellEntry> all_cells() {
  std::vector<CellEntry> out;
  for (const auto& [n, e] : table()) out.push_back(e);
  return out;
}

}  // namespace upd
