#include "tech/template.hpp"

#include "tech/table_reader.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

namespace upd {

namespace {

// Numbers as printf's %g writes them (the Python reader, scripts/upduo/tables.py, writes the same).
std::string g(double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%g", x);
  return b;
}
std::string um(double nm) { return g(nm / 1000.0); }

// Every key against the rule or definition that binds it (docs/template.md, "What binds each key"),
// in the order and words of template_problems in scripts/upduo/tables.py: throws "<file>:<line>:
// <key> <value> ... <rule ids> = <bound> (why)" for the first key past its bound.
void check_bounds(const Template& t, double tracks, const Rules& rules, std::map<std::string, std::string>& where) {
  auto fail = [&](const char* key, const std::string& msg) { throw std::runtime_error(where[key] + ": " + msg); };
  auto r = [&](const char* id) -> long long { return rules.nm(id); };
  const long long grid = rules.grid();
  const long long H = t.height, S = t.site, PY = t.track_pitch_y, OY = t.track_offset_y, PX = t.track_pitch_x,
                  OX = t.track_offset_x;
  // the definition: the cell is its tracks high
  if (tracks != std::floor(tracks) || tracks < 1)
    fail("tracks", "tracks " + g(tracks) + " is not a whole number of tracks (at least 1)");
  if (t.tracks * PY != H)
    fail("height", "height " + um(H) + " is not tracks x track_pitch_y = " + g(tracks) + " x " + um(PY) + " = " +
                       um(t.tracks * PY) + " (the definition: the cell is its tracks high)");
  // the one-site tap holds a tap one licon wide, the diff/tap edge keep-out clear of either edge
  long long b = std::max(r("licon.1"), r("difftap.1")) + 2 * (r("difftap.3") / 2);
  if (S < b)
    fail("site_width", "site_width " + um(S) + " is below max(licon.1, difftap.1) + difftap.3 = " + um(b) +
                           " (the one-site tap holds a tap one licon wide, difftap.3 / 2 clear of either edge)");
  b = std::max(r("li.1") + r("li.3"), r("m1.1") + r("m1.2"));
  if (PY < b)
    fail("track_pitch_y", "track_pitch_y " + um(PY) + " is below max(li.1 + li.3, m1.1 + m1.2) = " + um(b) +
                              " (minimum-width li1 and met1 wires on neighbouring horizontal tracks)");
  if (2 * OY != PY)
    fail("track_offset_y", "track_offset_y " + um(OY) + " is not track_pitch_y / 2 = " + um(PY / 2.0) +
                               " (the tracks are symmetric about the cell's middle, as the engine mirrors a dual "
                               "half's rows, and keep their pitch across a rail a flipped row shares)");
  if (PX != S)
    fail("track_pitch_x", "track_pitch_x " + um(PX) + " is not site_width = " + um(S) +
                              " (the layout engine: one vertical track per site)");
  if (2 * OX != S)
    fail("track_offset_x", "track_offset_x " + um(OX) + " is not site_width / 2 = " + um(S / 2.0) +
                               " (the layout engine: the vertical tracks mid-site, also in a mirrored cell)");
  // the rails, centred on the cell edge: met1 over the edge track, li1 clear of the first free row
  struct Rail {
    const char *key, *layer;
    long long w;
    const char* lo_expr;
    long long lo;
    const char* hi_expr;
    long long hi;
    const char *why_lo, *why_hi;
  };
  const Rail rails[] = {
      {"rail_width", "met1", t.rail_width, "2 x track_offset_y + m1.1", 2 * OY + r("m1.1"),
       "2 x (track_offset_y + track_pitch_y - m1.2) - m1.1", 2 * (OY + PY - r("m1.2")) - r("m1.1"),
       "the rail covers the edge met1 track with a m1.1 wire on it",
       "the rail keeps m1.2 from a m1.1 wire on the next met1 track"},
      {"li_rail_width", "li1", t.li_rail_width, "max(li.1, ct.1 + 2 x ct.4)", std::max(r("li.1"), r("ct.1") + 2 * r("ct.4")),
       "2 x (track_offset_y + track_pitch_y - li.3) - li.1", 2 * (OY + PY - r("li.3")) - r("li.1"),
       "the li1 rail is li.1 wide and encloses the rail mcons by ct.4",
       "the li1 rail keeps li.3 from an li.1 landing on the first track row above it"}};
  for (const Rail& x : rails) {
    const std::string k = x.key;
    if (x.w % (2 * grid))
      fail(x.key, k + " " + um(x.w) + " puts the " + x.layer + " rail's edges, " + um(x.w / 2.0) +
                      " either side of the cell edge, off the " + std::to_string(grid) + " nm grid (rule grid)");
    if (x.w < x.lo) fail(x.key, k + " " + um(x.w) + " is below " + x.lo_expr + " = " + um(x.lo) + " (" + x.why_lo + ")");
    if (x.w > x.hi) fail(x.key, k + " " + um(x.w) + " is above " + x.hi_expr + " = " + um(x.hi) + " (" + x.why_hi + ")");
  }
  const long long p = t.rail_mcon_pitch;
  b = r("ct.1") + r("ct.2");
  if (p < b) fail("rail_mcon_pitch", "rail_mcon_pitch " + um(p) + " is below ct.1 + ct.2 = " + um(b) + " (two mcons of one rail)");
  if (S % p && p % S)
    fail("rail_mcon_pitch", "rail_mcon_pitch " + um(p) + " neither divides site_width " + um(S) +
                                " nor is a whole multiple of it (every cell, mirrored or not, puts its rail mcons on "
                                "one lattice of the row, so abutting cells' mcons keep ct.2)");
  // the implant edge encloses any diffusion the well rules let the engine draw
  const long long NY = t.nwell_y, IY = t.implant_y;
  const long long lo = NY - r("difftap.9") + r("nsd.5a"), hi = NY + r("difftap.8") - r("psd.5a");
  if (IY < lo || IY > hi)
    fail("implant_y", "implant_y " + um(IY) + " is outside [nwell_y - difftap.9 + nsd.5a, nwell_y + difftap.8 - psd.5a] = [" +
                          um(lo) + ", " + um(hi) + "] for nwell_y " + um(NY) +
                          " (n / p diffusion may come difftap.9 / difftap.8 from the n-well edge and keeps nsd.5a / "
                          "psd.5a inside its implant)");
  const long long E = t.nwell_ext_x;
  if (S + 2 * E < r("nwell.1"))
    fail("nwell_ext_x", "nwell_ext_x " + um(E) + " is below (nwell.1 - site_width) / 2 = " + um((r("nwell.1") - S) / 2.0) +
                            " (the lone one-site tap's n-well, site_width + 2 x nwell_ext_x = " + um(S + 2 * E) +
                            " wide, must meet nwell.1)");
  b = std::max(r("difftap.8"), r("difftap.10")) - r("difftap.3") / 2;
  if (E < b)
    fail("nwell_ext_x", "nwell_ext_x " + um(E) + " is below max(difftap.8, difftap.10) - difftap.3 / 2 = " + um(b) +
                            " (p diffusion or an n-tap difftap.3 / 2 from a row end keeps difftap.8 / difftap.10 of n-well)");
  const long long G = t.tap_implant_gap, B = t.rail_implant_band;
  b = std::max(r("nsd.2"), r("psd.2"));
  if (G < b)
    fail("tap_implant_gap", "tap_implant_gap " + um(G) + " is below max(nsd.2, psd.2) = " + um(b) +
                                " (a tap cell's own implant meets a logic neighbour's same implant corner to corner)");
  b = std::max(r("nsd.1"), r("psd.1"));
  const double area = std::max(rules.nm2("nsd.10a"), rules.nm2("psd.10a"));
  if (B < b)
    fail("rail_implant_band", "rail_implant_band " + um(B) + " is below max(nsd.1, psd.1) = " + um(b) +
                                  " (each band is an implant of its own at a lone one-site tap)");
  if (static_cast<double>(B) * S < area)
    fail("rail_implant_band", "rail_implant_band " + um(B) + " gives a one-site band of " + g(static_cast<double>(B) * S / 1e6) +
                                  " um2, below max(nsd.10a, psd.10a) = " + g(area / 1e6) +
                                  " um2 (each band is an implant of its own at a lone one-site tap)");
  const long long tap_h = r("licon.1") + 2 * r("licon.7");
  struct Side {
    const char* implant;
    long long has;
    const char *d1, *d5;
  };
  for (const Side& x : {Side{"psdm", IY - G - B, "psd.1", "psd.5a"}, Side{"nsdm", H - B - IY - G, "nsd.1", "nsd.5a"}}) {
    b = std::max(r(x.d1), 2 * r(x.d5) + tap_h);
    if (x.has < b)
      fail("tap_implant_gap", "tap_implant_gap " + um(G) + " with rail_implant_band " + um(B) + " and implant_y " + um(IY) +
                                  " leaves the tap cell's own " + x.implant + " " + um(x.has) + " high, below max(" + x.d1 +
                                  ", 2 x " + x.d5 + " + licon.1 + 2 x licon.7) = " + um(b) + " (its tap: one licon, licon.7 of tap past it, " +
                                  x.d5 + " inside the implant)");
  }
  // latch-up: tapcell's pitch (docs/template.md, "Tap pitch")
  const double td = t.tap_distance_um;
  const long long TD = std::llround(td * 1000.0);
  if (2 * TD < S)
    fail("tap_distance", "tap_distance " + g(td) + " is below site_width / 2 = " + um(S / 2.0) +
                             " (tapcell's pitch site_width x floor(2 x tap_distance / site_width) would hold no tap)");
  // tapcell's pitch P = n sites; a band has a tap every P / 2, each on a site: P / 2 rounded up to a
  // site, + the tap's own site
  const long long n = 2 * TD / S, P = n * S, dx = (n + 1) / 2 * S + S;
  struct Lu {
    const char *rule, *dy_expr;
    long long dy;
    const char* band;
  };
  for (const Lu& x : {Lu{"LU.2", "2 x nwell_y - difftap.9 - difftap.11", 2 * NY - r("difftap.9") - r("difftap.11"), "p-well band"},
                      Lu{"LU.3", "2 x (height - nwell_y) - difftap.8 - difftap.10", 2 * (H - NY) - r("difftap.8") - r("difftap.10"),
                         "n-well band"}}) {
    const long long dy = std::max(x.dy, 0LL), d2 = dx * dx + dy * dy, lu = r(x.rule);
    if (d2 > lu * lu)
      fail("tap_distance", "tap_distance " + g(td) + ": tapcell's pitch P = site_width x floor(2 x tap_distance / site_width) = " +
                               um(P) + " leaves a diffusion up to sqrt((P / 2 up to a site + site_width)^2 + dy^2) = " +
                               um(std::floor(std::sqrt(static_cast<double>(d2)) + 0.5)) + " from a tap contact, dy = " + x.dy_expr +
                               " = " + um(dy) + " across the two rows of a " + x.band + ": past " + x.rule + " = " + um(lu));
  }
}

}  // namespace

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
  const double tracks = take("tracks");
  t.tracks = static_cast<int>(tracks);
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
  check_bounds(t, tracks, rules, where);
  return t;
}

}  // namespace upd
