#include "engine/router.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <set>
#include <stdexcept>

namespace upd {
namespace {

std::string um(Coord v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", v / 1000.0);
  return b;
}

// Squared Euclidean distance between two rectangles (0 when they touch or overlap).
double dist2(const Rect& a, const Rect& b) {
  const double dx = std::max<Coord>(0, std::max(xl(a), xl(b)) - std::min(xh(a), xh(b)));
  const double dy = std::max<Coord>(0, std::max(yl(a), yl(b)) - std::min(yh(a), yh(b)));
  return dx * dx + dy * dy;
}

bool overlaps(const Rect& a, const Rect& b) {
  return std::max(xl(a), xl(b)) < std::min(xh(a), xh(b)) && std::max(yl(a), yl(b)) < std::min(yh(a), yh(b));
}

struct Piece {
  std::string layer, net;
  PolySet set;
  std::vector<Rect> rects;
};

int find(std::vector<int>& up, int i) {
  while (up[i] != i) i = up[i] = up[up[i]];
  return i;
}

}  // namespace

Router::Router(const Ctx& x, const Schematic& s) : x_(x), tpl_(x.tpl), s_(s), half_(x.tpl.site / 2) {
  if (tpl_.site % 2 || tpl_.track_offset_x != half_ || tpl_.track_pitch_x != tpl_.site)
    throw std::runtime_error("layout engine: the vertical tracks must sit mid-site (track_offset_x = site_width / 2, "
                             "track_pitch_x = site_width)");
}

std::string Router::where(Coord x, Coord y) const {
  const long k = std::lround((x - tpl_.track_offset_x) / static_cast<double>(tpl_.track_pitch_x));
  const long j = std::lround((y - tpl_.track_offset_y) / static_cast<double>(tpl_.track_pitch_y));
  return "near x " + um(x) + " y " + um(y) + " um (vertical track " + std::to_string(k) + ", horizontal track " +
         std::to_string(j) + ")";
}

void Router::check_net(const std::string& net) const {
  if (!s_.has_net(net))
    throw std::runtime_error(s_.name() + ": net " + net + ": no device or port uses it (" + s_.file() + ")");
}

void Router::shape(const std::string& layer, const std::string& net, const Rect& r) {
  if (layer != "li1" && layer != "met1" && layer != "poly")
    throw std::runtime_error("router: '" + layer + "' is not a routing conductor (li1, met1, poly)");
  check_net(net);
  if (width(r) > 0 && height(r) > 0) shapes_.push_back({layer, net, r});
}

void Router::cut(const std::string& layer, const std::string& net, const Rect& r) {
  if (layer != "licon1" && layer != "mcon") throw std::runtime_error("router: '" + layer + "' is not a cut layer");
  check_net(net);
  for (const Shape& c : cuts_)
    if (c.layer == layer && c.r == r) {
      if (c.net != net) throw std::runtime_error(layer + " " + where(cx(r), cy(r)) + " drawn for nets " + c.net + " and " + net);
      return;
    }
  cuts_.push_back({layer, net, r});
}

void Router::path(const std::string& layer, const std::string& net, const std::vector<GridPt>& pts, Coord w) {
  if (pts.empty()) throw std::runtime_error("router: empty path for net " + net);
  const Coord h = w / 2;
  auto leg = [&](const GridPt& a, const GridPt& b) {
    if (a.p != b.p && a.j != b.j)
      throw std::runtime_error("router: net " + net + ": diagonal leg " + where(x_of(a.p), y_of(a.j)));
    const Coord x0 = std::min(x_of(a.p), x_of(b.p)), x1 = std::max(x_of(a.p), x_of(b.p));
    const Coord y0 = std::min(y_of(a.j), y_of(b.j)), y1 = std::max(y_of(a.j), y_of(b.j));
    shape(layer, net, rect(x0 - h, y0 - h, x1 + h, y1 + h));
  };
  if (pts.size() == 1) leg(pts[0], pts[0]);
  for (std::size_t i = 0; i + 1 < pts.size(); ++i) leg(pts[i], pts[i + 1]);
}

void Router::li(const std::string& net, const std::vector<GridPt>& pts) { path("li1", net, pts, x_.r("li.1")); }
void Router::m1(const std::string& net, const std::vector<GridPt>& pts) { path("met1", net, pts, x_.r("m1.1")); }

void Router::mcon(const std::string& net, GridPt at, bool horizontal) {
  const Coord c = x_.r("ct.1") / 2, x0 = x_of(at.p), y0 = y_of(at.j);
  const Rect m = rect(x0 - c, y0 - c, x0 + c, y0 + c);
  cut("mcon", net, m);
  shape("li1", net, bloat(m, (x_.r("li.1") - x_.r("ct.1")) / 2 + x_.r("ct.4")));
  const Coord e4 = x_.r("m1.4"), e5 = x_.r("m1.5");
  shape("met1", net, horizontal ? rect(xl(m) - e5, yl(m) - e4, xh(m) + e5, yh(m) + e4)
                                : rect(xl(m) - e4, yl(m) - e5, xh(m) + e4, yh(m) + e5));
}

void Router::pin(const std::string& net, int p, int j0, int j1, int label_j) {
  check_net(net);
  if (p % 2 == 0) throw std::runtime_error("pin " + net + ": x must be on a vertical track (odd half site), got " + std::to_string(p));
  if (!s_.is_port(net)) throw std::runtime_error("pin " + net + ": not a port of " + s_.name());
  const char k = s_.kind(net);
  if (k == 'P' || k == 'G') throw std::runtime_error("pin " + net + ": a supply, not a signal pin");
  for (const PinReq& q : pins_)
    if (q.net == net) throw std::runtime_error("pin " + net + " drawn twice");
  if (j0 > j1) std::swap(j0, j1);
  if (label_j < j0 || label_j > j1) throw std::runtime_error("pin " + net + ": label row outside its strip");
  li(net, {{p, j0}, {p, j1}});
  pins_.push_back({net, p, j0, j1, label_j});
}

std::vector<Rect> Router::shapes_of(const std::string& layer, const std::string& net) const {
  std::vector<Rect> out;
  for (const Shape& s : shapes_)
    if (s.layer == layer && s.net == net) out.push_back(s.r);
  for (const Shape& s : cuts_)
    if (s.layer == layer && s.net == net) out.push_back(s.r);
  std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
    return std::make_tuple(yl(a), xl(a), yh(a), xh(a)) < std::make_tuple(yl(b), xl(b), yh(b), xh(b));
  });
  return out;
}

std::vector<std::string> Router::nets() const {
  std::set<std::string> n;
  for (const Shape& s : shapes_) n.insert(s.net);
  return {n.begin(), n.end()};
}

// ---------------------------------------------------------------- checks


void Router::check_spacing(const std::string& layer, Coord rule, const std::string& rule_name) const {
  std::map<std::string, PolySet> by_net;
  for (const Shape& s : shapes_)
    if (s.layer == layer) add(by_net[s.net], s.r);
  std::vector<Piece> ps;
  for (const auto& [net, set] : by_net)
    for (const PolySet& one : pieces(set)) ps.push_back({layer, net, one, rectangles(one)});
  // A notch: a gap narrower than the rule inside one piece (what closing the piece by the rule fills).
  for (const Piece& p : ps) {
    const PolySet notch = subtract(sized(sized(p.set, (rule - 1) / 2), -((rule - 1) / 2)), p.set);
    if (!empty(notch)) {
      Rect e;
      extents(notch, e);
      throw std::runtime_error(s_.name() + ": " + layer + ": net " + p.net + " has a notch narrower than " + rule_name + " " +
                               um(rule) + " um, " + where(cx(e), cy(e)));
    }
  }
  const double r2 = static_cast<double>(rule) * rule;
  for (std::size_t a = 0; a < ps.size(); ++a)
    for (std::size_t b = a + 1; b < ps.size(); ++b)
      for (const Rect& ra : ps[a].rects)
        for (const Rect& rb : ps[b].rects) {
          const double d2 = dist2(ra, rb);
          if (d2 >= r2) continue;
          const Coord gx = (std::max(xl(ra), xl(rb)) + std::min(xh(ra), xh(rb))) / 2;
          const Coord gy = (std::max(yl(ra), yl(rb)) + std::min(yh(ra), yh(rb))) / 2;
          const std::string what = ps[a].net == ps[b].net ? "two unconnected pieces of net " + ps[a].net
                                                          : "nets " + ps[a].net + " and " + ps[b].net;
          throw std::runtime_error(s_.name() + ": " + layer + ": " + what + " " +
                                   (d2 == 0 ? std::string("touch") : um(static_cast<Coord>(std::sqrt(d2))) + " um apart") +
                                   ", below " + rule_name + " " + um(rule) + " um, " + where(gx, gy));
        }
}

void Router::check_cuts(const std::string& layer, Coord rule, const std::string& rule_name) const {
  const double r2 = static_cast<double>(rule) * rule;
  for (std::size_t a = 0; a < cuts_.size(); ++a)
    for (std::size_t b = a + 1; b < cuts_.size(); ++b) {
      if (cuts_[a].layer != layer || cuts_[b].layer != layer) continue;
      if (dist2(cuts_[a].r, cuts_[b].r) < r2 || overlaps(cuts_[a].r, cuts_[b].r))
        throw std::runtime_error(s_.name() + ": " + layer + " of nets " + cuts_[a].net + " and " + cuts_[b].net +
                                 " closer than " + rule_name + " " + um(rule) + " um, " +
                                 where(cx(cuts_[a].r), cy(cuts_[a].r)));
    }
}

void Router::check_connected() const {
  // Nodes: connected pieces of each net on li1, met1 and poly.
  std::map<std::pair<std::string, std::string>, PolySet> by;
  for (const Shape& s : shapes_) add(by[{s.layer, s.net}], s.r);
  std::vector<Piece> ps;
  for (const auto& [k, set] : by)
    for (const PolySet& one : pieces(set)) ps.push_back({k.first, k.second, one, rectangles(one)});
  std::vector<int> up(ps.size());
  std::iota(up.begin(), up.end(), 0);
  auto hit = [&](const Piece& p, const Rect& r) { return !empty(intersect(p.set, set_of(r))); };
  auto covers = [&](const Piece& p, const Rect& r) { return empty(subtract(set_of(r), p.set)); };
  for (const Shape& c : cuts_) {
    const bool m = c.layer == "mcon";
    std::vector<int> joined;
    bool below = false, above = false;
    for (std::size_t i = 0; i < ps.size(); ++i) {
      if (ps[i].net != c.net || !hit(ps[i], c.r)) continue;
      if (ps[i].layer == "li1") below = below || covers(ps[i], c.r);
      if (ps[i].layer == (m ? "met1" : "poly")) above = above || covers(ps[i], c.r);
      if (ps[i].layer == "li1" || ps[i].layer == (m ? "met1" : "poly")) joined.push_back(static_cast<int>(i));
    }
    if (m && (!below || !above))
      throw std::runtime_error(s_.name() + ": mcon of net " + c.net + " " + where(cx(c.r), cy(c.r)) + " is not covered by " +
                               (!below ? "li1" : "met1") + " of its net");
    if (!m && !below)
      throw std::runtime_error(s_.name() + ": licon1 of net " + c.net + " " + where(cx(c.r), cy(c.r)) + " has no li1 of its net over it");
    for (std::size_t k = 1; k < joined.size(); ++k) up[find(up, joined[k])] = find(up, joined[0]);
  }
  std::map<std::string, std::set<int>> roots;
  for (std::size_t i = 0; i < ps.size(); ++i) roots[ps[i].net].insert(find(up, static_cast<int>(i)));
  for (const auto& [net, r] : roots)
    if (r.size() > 1) {
      std::string at;
      for (std::size_t i = 0; i < ps.size(); ++i)
        if (ps[i].net == net) {
          Rect e;
          extents(ps[i].set, e);
          at += "; " + ps[i].layer + " " + where(cx(e), cy(e));
        }
      throw std::runtime_error(s_.name() + ": net " + net + " is drawn in " + std::to_string(r.size()) +
                               " unconnected pieces" + at);
    }
  // Area rules per piece.
  for (const Piece& p : ps) {
    const std::string rule = p.layer == "li1" ? "li.6" : p.layer == "met1" ? "m1.6" : "";
    if (rule.empty()) continue;
    if (area_nm2(p.set) < x_.rules.nm2(rule)) {
      Rect e;
      extents(p.set, e);
      throw std::runtime_error(s_.name() + ": " + p.layer + " of net " + p.net + " " + where(cx(e), cy(e)) + " has area " +
                               std::to_string(area_nm2(p.set) / 1e6) + " um2, below " + rule);
    }
  }
}

Coord Router::edge_keep(const std::string& layer) const {
  static const std::map<std::string, std::string> rule = {{"li1", "li.3"},     {"met1", "m1.2"},   {"poly", "poly.2"},
                                                          {"licon1", "licon.2"}, {"mcon", "ct.2"},  {"diff", "difftap.3"},
                                                          {"tap", "difftap.3"}, {"npc", "npc.2"}};
  auto it = rule.find(layer);
  if (it == rule.end()) throw std::logic_error("layout engine: no edge keep-out for layer '" + layer + "'");
  return x_.r(it->second) / 2;
}

void Router::check_edges(const Rect& b) const {
  auto test = [&](const Shape& s) {
    if (xl(s.r) <= xl(b) && xh(s.r) >= xh(b)) return;  // a rail: crosses both edges, abuts its own copy
    const Coord k = edge_keep(s.layer);
    const bool ys = s.layer == "poly";  // poly keeps out of every edge; the rest of the top and bottom by spacing to the rails
    std::string edge;
    if (xl(s.r) - xl(b) < k) edge = "left";
    else if (xh(b) - xh(s.r) < k) edge = "right";
    else if (ys && yl(s.r) - yl(b) < k) edge = "bottom";
    else if (ys && yh(b) - yh(s.r) < k) edge = "top";
    if (!edge.empty())
      throw std::runtime_error(s_.name() + ": " + s.layer + " of net " + s.net + " " + where(cx(s.r), cy(s.r)) +
                               " is closer than " + um(k) + " um to the cell's " + edge + " edge (half its spacing rule)");
  };
  for (const Shape& s : shapes_) test(s);
  for (const Shape& s : cuts_) test(s);
}

void Router::finish(Cell& c, const Rect& boundary) {
  check_edges(boundary);
  check_spacing("li1", x_.r("li.3"), "li.3");
  check_spacing("met1", x_.r("m1.2"), "m1.2");
  check_spacing("poly", x_.r("poly.2"), "poly.2");
  check_cuts("licon1", x_.r("licon.2"), "licon.2");
  check_cuts("mcon", x_.r("ct.2"), "ct.2");
  check_connected();
  for (const Shape& s : shapes_) c.add(s.layer, s.r);
  for (const Shape& s : cuts_) c.add(s.layer, s.r);
  // Pins: the connected li1 of the net that holds each strip, in the schematic's port order.
  const Coord land = x_.r("li.1") / 2;
  for (const std::string& port : s_.ports()) {
    auto it = std::find_if(pins_.begin(), pins_.end(), [&](const PinReq& q) { return q.net == port; });
    const char k = s_.kind(port);
    if (it == pins_.end()) {
      if (k == 'I' || k == 'O' || k == 'B')
        throw std::runtime_error(s_.name() + ": signal port " + port + " has no pin");
      continue;
    }
    PolySet li;
    for (const Shape& s : shapes_)
      if (s.layer == "li1" && s.net == port) add(li, s.r);
    const Rect strip = rect(x_of(it->p) - land, y_of(it->j0) - land, x_of(it->p) + land, y_of(it->j1) + land);
    PolySet mine;
    for (const PolySet& one : pieces(li))
      if (!empty(intersect(one, set_of(strip)))) mine = one;
    int n = 0;
    for (int p = 1; x_of(p) < xh(boundary); p += 2)
      for (int j = 0; j < tpl_.tracks; ++j) {
        const Rect l = rect(x_of(p) - land, y_of(j) - land, x_of(p) + land, y_of(j) + land);
        n += empty(subtract(set_of(l), mine));
      }
    if (n < 3)
      throw std::runtime_error(s_.name() + ": pin " + port + " has " + std::to_string(n) +
                               " on-grid access points (at least 3: track crossings whose li.1 landing it holds)");
    access_[port] = n;
    Pin pin;
    pin.name = port;
    pin.layer = "li1";
    pin.shapes = rectangles(mine);
    pin.labels = {Point(x_of(it->p), y_of(it->label_j))};
    pin.dir = k == 'O' ? PinDir::Output : k == 'I' ? PinDir::Input : PinDir::Inout;
    pin.use = PinUse::Signal;
    c.add_pin(pin);
  }
}

Coord Router::right_need() const {
  Coord need = 0;
  for (const Shape& s : shapes_) need = std::max(need, xh(s.r) + edge_keep(s.layer));
  for (const Shape& s : cuts_) need = std::max(need, xh(s.r) + edge_keep(s.layer));
  return need;
}

int Router::access_points(const std::string& pin) const {
  auto it = access_.find(pin);
  return it == access_.end() ? 0 : it->second;
}

}  // namespace upd
