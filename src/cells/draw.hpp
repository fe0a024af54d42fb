// draw.hpp -- drawing steps shared by the cell generators: the template frame, contact rows,
// pins.  Every number comes from the rule table or the template by name.
#pragma once

#include "cells/registry.hpp"

#include <string>
#include <vector>

namespace upd {

// Step "frame": prBoundary and areaid.standardc over [0, W] x [0, H]; the n-well from nwell_y
// to the top, extended nwell_ext_x past the left and right edges; met1 and li1 rails on both
// edges tied by one mcon per site (the met1 rails themselves are drawn by supply_pins).  For
// logic cells also the nsdm (below implant_y) and psdm (above) over the full width.
void draw_frame(Cell& c, const Ctx& x, int sites, bool logic_implants);

// Step "supply pins": VPWR and VGND on the met1 rails (in that order), full cell width.
void supply_pins(Cell& c, const Ctx& x);

// Lower edges of n contacts of size `size`, pitch size + space, centred in [lo + enc, hi - enc]
// (as many as fit).  Contract: at least one fits, else throws naming `what`.
std::vector<Coord> contact_row(Coord lo, Coord hi, Coord size, Coord space, Coord enc, const std::string& what);

// A vertical column of licon squares at x0 (left edge) over the y-range [lo, hi] of a
// diffusion, enclosed per licon.5a in y.  Returns the licon rectangles.
std::vector<Rect> diff_contacts(Cell& c, const Ctx& x, Coord x0, Coord lo, Coord hi);

// A signal pin on li1 whose shapes are `shapes` (drawn too) with its label on a track crossing
// (track_x(kx), track_y(ky)).  Contract: the crossing with a 0.17 um li1 landing lies inside one
// of the shapes, else throws naming the pin.
void li_pin(Cell& c, const Ctx& x, const std::string& name, const std::vector<Rect>& shapes, int kx, int ky,
            PinDir dir);

// Body pins: VPB on the n-well at `nw`, VNB on the substrate at `sub`, each a text over a 0.17 um
// pin box (nwell.pin / sub.pin), so extraction gives the schematic's VPB and VNB ports.  Never on
// a cell that ties a body to a rail itself (the tap): Magic's R extraction crashes on that.
void body_pins(Cell& c, const Ctx& x, Point nw, Point sub);

}  // namespace upd
