// template.hpp -- the 12-track cell template (spec/template.spec), in nm.
#pragma once

#include "geom/poly.hpp"
#include "tech/rules.hpp"

#include <string>

namespace upd {

struct Template {
  Coord height = 0, site = 0, track_pitch_y = 0, track_offset_y = 0, track_pitch_x = 0,
        track_offset_x = 0, rail_width = 0, li_rail_width = 0, rail_mcon_pitch = 0, nwell_y = 0,
        nwell_ext_x = 0, implant_y = 0, tap_implant_gap = 0, rail_implant_band = 0;
  int tracks = 0;
  double tap_distance_um = 0;

  // Reads the spec.  Contract: throws std::runtime_error naming file:line for a malformed row,
  // an unknown or missing key, or a length off the rule table's grid; and naming file:line of the
  // key, the key, its value, the rule ids or definition and the bound when a key breaks the rule or
  // definition that binds it (docs/template.md, "What binds each key": tracks x track_pitch_y =
  // height, the tracks mid-site and symmetric, the rails' widths against the edge tracks, the rail
  // mcon pitch, the implant edge against the n-well edge, the lone tap's well (nwell.1) and
  // implants (nsd.1, nsd.10a), the tap implants' gap and room for the taps, and tapcell's pitch
  // against LU.2 / LU.3).  scripts/upduo/tables.py read_template checks the same, in the same words.
  static Template load(const std::string& path, const Rules& rules);

  // Track coordinates: x of vertical track k, y of horizontal track j.
  Coord track_x(int k) const { return track_offset_x + k * track_pitch_x; }
  Coord track_y(int j) const { return track_offset_y + j * track_pitch_y; }
  // Cell width for n sites.
  Coord width(int sites) const { return sites * site; }
};

}  // namespace upd
