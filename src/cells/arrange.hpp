// arrange.hpp -- sign-off arrangements of generated cells: a cell between two taps, and the
// abutment array that puts every cell beside every other in every orientation, across both rails.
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

// row_<cell>: upd_tap_1, <cell>, upd_tap_1, all N.  Top-level pins keep the cell's pin names.
// Contract: throws for an unknown cell name.
Arrangement make_row(const Ctx& x, const std::string& cell);

// The abutment array (docs/template.md, "The abutment array").  Three rows: row 0 N/FN, row 1
// flipped (FS/S) sharing VPWR with row 0, row 2 N/FN sharing VGND with row 1.  It is a sequence
// of segments, one tap column between segments and at both row ends.  A segment is a pair of
// cells a|b meeting at one boundary x in all three rows: rows 0 and 2 hold a|b, row 1 holds a|b
// or b|a (the pair over its mirror), each cell in either x orientation independently.  For every
// ordered pair (a, b) of the given cells plus upd_tap_1 (a = b included) there is a segment for
// every orientation of the four cells, with row 1 in the same order and, for a != b, swapped.
// Where a row's pair is narrower than the segment, taps fill it outwards from the boundary.
// Finally one tap stands alone, nwell.2a (plus both wells' overhang) clear of the rest.
// Top-level signal pins are named <instance>_<pin>.
// Contract: throws for an unknown cell name or an empty list.
Arrangement make_array(const Ctx& x, const std::string& top, const std::vector<std::string>& cells);

}  // namespace upd
