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
  // an unknown or missing key, or a length off the rule table's grid; and naming the key when the
  // implant frame breaks its rules: rail_implant_band below nsd.1 / psd.1 or its one-site area below
  // nsd.10a / psd.10a, or the band reaching
  // the tap implants (tap_implant_gap) or past implant_y.
  static Template load(const std::string& path, const Rules& rules);

  // Track coordinates: x of vertical track k, y of horizontal track j.
  Coord track_x(int k) const { return track_offset_x + k * track_pitch_x; }
  Coord track_y(int j) const { return track_offset_y + j * track_pitch_y; }
  // Cell width for n sites.
  Coord width(int sites) const { return sites * site; }
};

}  // namespace upd
