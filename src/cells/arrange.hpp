// arrange.hpp -- sign-off arrangements of generated cells: a cell between two taps, and an
// abutment array of rows (every second row flipped about x, sharing a rail with the one below).
#pragma once

#include "cells/registry.hpp"

#include <string>
#include <vector>

namespace upd {

struct Arrangement {
  Library lib;      // the children, then the top cell
  std::string top;  // name of the top cell
  std::string place;  // text description (flow/signoff/README.md, "placement files")
};

// row_<cell>: upd_tap_1, <cell>, upd_tap_1.  Top-level pins keep the cell's pin names.
// Contract: throws for an unknown cell name.
Arrangement make_row(const Ctx& x, const std::string& cell);

// `rows` rows (>= 2), each: tap, then for every logic cell: cell, cell, tap.  Row r is flipped
// when r is odd, so rows 0/1 share VPWR and rows 1/2 share VGND.  Top-level signal pins are named
// <instance>_<pin>.  Contract: throws for an unknown cell name or rows < 2.
Arrangement make_array(const Ctx& x, const std::string& top, const std::vector<std::string>& cells, int rows);

}  // namespace upd
