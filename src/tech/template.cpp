#include "tech/template.hpp"

#include "tech/table_reader.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

namespace upd {

Template Template::load(const std::string& path, const Rules& rules) {
  std::map<std::string, double> v;
  std::map<std::string, std::string> where;
  for (const TableRow& row : read_table(path)) {
    double x = 0;
    if (row.fields.size() != 2 || !parse_number(row.fields[1], x))
      throw std::runtime_error(row.where() + ": malformed template row: " + row.text);
    if (v.count(row.fields[0])) throw std::runtime_error(row.where() + ": key '" + row.fields[0] + "' defined twice");
    v[row.fields[0]] = x;
    where[row.fields[0]] = row.where();
  }
  Template t;
  const Coord g = rules.grid();
  auto take = [&](const char* key) -> double {
    auto it = v.find(key);
    if (it == v.end()) throw std::runtime_error(path + ": missing key '" + std::string(key) + "'");
    double x = it->second;
    v.erase(it);
    return x;
  };
  auto len = [&](const char* key) -> Coord {
    std::string w = where.count(key) ? where[key] : path;
    double um = take(key);
    Coord c = static_cast<Coord>(std::llround(um * 1000.0));
    if (std::fabs(um * 1000.0 - c) > 1e-6 || c % g != 0)
      throw std::runtime_error(w + ": '" + key + "' is off the " + std::to_string(g) + " nm grid");
    return c;
  };
  t.height = len("height");
  t.site = len("site_width");
  t.tracks = static_cast<int>(take("tracks"));
  t.track_pitch_y = len("track_pitch_y");
  t.track_offset_y = len("track_offset_y");
  t.track_pitch_x = len("track_pitch_x");
  t.track_offset_x = len("track_offset_x");
  t.rail_width = len("rail_width");
  t.li_rail_width = len("li_rail_width");
  t.rail_mcon_pitch = len("rail_mcon_pitch");
  t.nwell_y = len("nwell_y");
  t.nwell_ext_x = len("nwell_ext_x");
  t.implant_y = len("implant_y");
  t.tap_implant_gap = len("tap_implant_gap");
  t.rail_implant_band = len("rail_implant_band");
  t.tap_distance_um = take("tap_distance");
  if (!v.empty()) throw std::runtime_error(where[v.begin()->first] + ": unknown key '" + v.begin()->first + "'");
  if (t.tracks * t.track_pitch_y != t.height)
    throw std::runtime_error(path + ": tracks x track_pitch_y must equal height");
  // The rail bands stand alone at a lone one-site tap: each is an implant of its own, nsd.1 /
  // psd.1 wide and nsd.10a / psd.10a in area over one site.
  const Coord band_min = std::max(rules.nm("nsd.1"), rules.nm("psd.1"));
  const double band_area = std::max(rules.nm2("nsd.10a"), rules.nm2("psd.10a"));
  if (t.rail_implant_band < band_min || static_cast<double>(t.rail_implant_band) * t.site < band_area)
    throw std::runtime_error(where["rail_implant_band"] + ": rail_implant_band is below nsd.1 / psd.1 (" +
                             std::to_string(band_min) + " nm) or gives a one-site band less than nsd.10a / psd.10a");
  // The tap's own implants lie between the bands and keep tap_implant_gap from implant_y; each
  // must keep its width (nsd.1 / psd.1) there.
  if (t.implant_y - t.tap_implant_gap - t.rail_implant_band < band_min ||
      t.height - t.rail_implant_band - (t.implant_y + t.tap_implant_gap) < band_min)
    throw std::runtime_error(where["rail_implant_band"] + ": rail_implant_band leaves the tap implants narrower than nsd.1 / psd.1");
  return t;
}

}  // namespace upd
