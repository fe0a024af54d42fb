// mag_writer.hpp -- Magic .mag output of one cell (tech sky130A, magscale 1 2: 5 nm units).
#pragma once

#include "geom/cell.hpp"

#include <string>

namespace upd {

// Writes `cell` to `path` as a Magic layout.  Drawing layers are turned into Magic's types the
// way Magic's own GDS reader (cifinput style sky130) does: diffusion split by implant and well
// into ndiff/pdiff and (inside areaid.standardc) scnmos/scpmos gates, licon into ndiffc/pdiffc/
// nsubdiffcont/psubdiffcont/polycont by what lies under it, mcon into viali, and tiles of one
// plane never overlap.  Instances become `use` records.
// Contract: throws std::runtime_error naming the cell for a diffusion, tap or licon shape that has
// no Magic type (e.g. diffusion without implant).  Output is byte-identical for identical input
// (fixed timestamp).
// `lib` supplies the children of `cell` (for the bounding boxes of `use` records).
void write_mag(const Cell& cell, const Library& lib, const std::string& path);

}  // namespace upd
