// gds_writer.hpp -- GDSII stream output of a Library.
#pragma once

#include "geom/cell.hpp"

#include <string>

namespace upd {

// Writes every cell of `lib` (children before parents) to `path`.
// Database unit 1 nm, user unit 1 um.  Shapes are written as disjoint rectangles per layer
// (sorted), pins as rectangles on "<layer>.pin" plus a text on "<layer>.label", body labels as a
// text on nwell.label / sub.label, prBoundary and areaid.sc as drawn by the generator.
// Contract: output is byte-identical for identical input -- every timestamp field is the fixed
// date 2000-01-01 00:00:00.  Throws std::runtime_error if the file cannot be written.
void write_gds(const Library& lib, const std::string& libname, const std::string& path);

}  // namespace upd
