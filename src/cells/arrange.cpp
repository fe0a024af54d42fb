#include "cells/arrange.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace upd {
namespace {

const char* kTap = "upd_tap_1";

// A placement: lower-left corner (x, y) of the placed boundary and the DEF orientation.
struct Placed {
  std::string name, cell;
  Coord x, y;
  Orient orient;
};

// Builds the library (children first) and the top cell from a list of placements.
Arrangement assemble(const Ctx& x, const std::string& top, const std::vector<Placed>& placed, bool plain_names) {
  Arrangement a;
  a.top = top;
  std::map<std::string, Cell> built;
  for (const Placed& p : placed)
    if (!built.count(p.cell)) built.emplace(p.cell, find_cell(p.cell).build(x));
  for (auto& [name, cell] : built) a.lib.add(cell);

  Cell t(top, x.rules);
  Coord w = 0, hmax = 0;
  std::ostringstream pl;
  std::ostringstream conns;
  std::vector<std::string> ports;
  std::map<std::string, Pin> supplies;  // VPWR / VGND: one pin, a label on every rail
  for (const Placed& p : placed) {
    const Cell& c = built.at(p.cell);
    const Rect b = c.boundary();
    // the origin goes where the oriented boundary's lower-left corner lands on (x, y)
    const Rect ob = oriented(b, p.orient);
    const Point at(p.x - xl(ob), p.y - yl(ob));
    auto place_rect = [&](const Rect& r) { return moved(oriented(r, p.orient), at.x(), at.y()); };
    auto place_point = [&](const Point& q) {
      Point o = oriented(q, p.orient);
      return Point(o.x() + at.x(), o.y() + at.y());
    };
    t.place(Instance{p.cell, p.name, at, p.orient});
    w = std::max(w, p.x + width(b));
    hmax = std::max(hmax, p.y + height(b));
    pl << "inst " << p.name << " " << p.cell << " " << p.x << " " << p.y << " " << def_name(p.orient) << "\n";
    for (const Pin& pin : c.pins()) {
      std::string net;
      if (pin.use != PinUse::Signal) {
        // Supplies and bodies: the taps tie VPB to VPWR and VNB to VGND.
        net = (pin.use == PinUse::Power) ? "VPWR" : "VGND";
        if (pin.layer == "met1") {
          auto it = supplies.find(net);
          if (it == supplies.end()) {
            Pin s = pin;
            s.shapes.clear();
            s.labels.clear();
            it = supplies.emplace(net, s).first;
          }
          for (const Rect& r : pin.shapes) it->second.shapes.push_back(place_rect(r));
          for (const Point& q : pin.labels) it->second.labels.push_back(place_point(q));
        }
      } else {
        net = plain_names ? pin.name : p.name + "_" + pin.name;
        Pin s = pin;
        s.name = net;
        s.shapes.clear();
        s.labels.clear();
        for (const Rect& r : pin.shapes) s.shapes.push_back(place_rect(r));
        for (const Point& q : pin.labels) s.labels.push_back(place_point(q));
        t.add_pin(s);
        ports.push_back(net);
      }
      conns << "conn " << p.name << " " << pin.name << " " << net << "\n";
    }
  }
  // Rail labels: one per connected piece of rail, at its leftmost label.
  for (const char* net : {"VPWR", "VGND"}) {
    auto it = supplies.find(net);
    if (it == supplies.end()) continue;
    Pin s = it->second;
    PolySet rails;
    for (const Rect& r : s.shapes) add(rails, r);
    s.shapes = rectangles(rails);
    std::vector<Point> keep;
    std::set<std::size_t> labelled;  // pieces (indices into s.shapes after merging rows) labelled
    std::vector<Point> labels = s.labels;
    std::sort(labels.begin(), labels.end(), [](const Point& a, const Point& b) {
      return a.y() != b.y() ? a.y() < b.y() : a.x() < b.x();
    });
    for (const Point& q : labels)
      for (std::size_t i = 0; i < s.shapes.size(); ++i)
        if (boost::polygon::contains(s.shapes[i], q) && labelled.insert(i).second) keep.push_back(q);
    s.labels = keep;
    t.add_pin(s);
    ports.push_back(net);
  }
  t.set_boundary(rect(0, 0, w, hmax));
  std::ostringstream out;
  out << "# Upduo placement: top, instances (lower-left corner of the placed boundary, DEF\n"
      << "# orientation), every instance pin's net, and the top-level ports in order.\n";
  out << "top " << top << " " << w << " " << hmax << "\n" << pl.str() << conns.str();
  for (const std::string& n : ports) out << "port " << n << "\n";
  a.place = out.str();
  a.lib.add(t);
  return a;
}

}  // namespace

Arrangement make_row(const Ctx& x, const std::string& cell) {
  const CellEntry& e = find_cell(cell);
  const Coord wt = x.tpl.width(1);
  Cell probe = e.build(x);
  std::vector<Placed> p = {{"x0", kTap, 0, 0, Orient::N},
                           {"x1", cell, wt, 0, Orient::N},
                           {"x2", kTap, wt + width(probe.boundary()), 0, Orient::N}};
  if (e.kind == CellKind::Tap)
    p = {{"x0", kTap, 0, 0, Orient::N}, {"x1", kTap, wt, 0, Orient::N}, {"x2", kTap, 2 * wt, 0, Orient::N}};
  return assemble(x, "row_" + cell, p, true);
}

Arrangement make_array(const Ctx& x, const std::string& top, const std::vector<std::string>& cells) {
  if (cells.empty()) throw std::runtime_error("array: no cells");
  std::vector<std::string> kinds;  // the given cells, then the tap, each once, in that order
  for (const std::string& c : cells) {
    find_cell(c);
    if (c != kTap && std::find(kinds.begin(), kinds.end(), c) == kinds.end()) kinds.push_back(c);
  }
  kinds.push_back(kTap);
  std::map<std::string, Coord> width_of;
  for (const std::string& c : kinds) width_of[c] = width(find_cell(c).build(x).boundary());
  const Coord h = x.tpl.height, wt = width_of[kTap];

  std::vector<Placed> p;
  int serial[3] = {0, 0, 0};
  // Row r: N or FN in rows 0 and 2, FS or S (flipped about x) in row 1.
  auto put = [&](int r, const std::string& cell, Coord xpos, bool mirror) {
    Orient o = (r == 1) ? (mirror ? Orient::S : Orient::FS) : (mirror ? Orient::FN : Orient::N);
    p.push_back({"x" + std::to_string(r) + "_" + std::to_string(serial[r]++), cell, xpos, r * h, o});
  };
  Coord xpos = 0;
  auto tap_column = [&]() {
    for (int r = 0; r < 3; ++r) put(r, kTap, xpos, false);
    xpos += wt;
  };
  tap_column();
  for (const std::string& a : kinds) {
    for (const std::string& b : kinds) {
      for (int swap = 0; swap < (a == b ? 1 : 2); ++swap) {
        for (int orients = 0; orients < 16; ++orients) {
          // rows 0 and 2: a|b; row 1: a|b or b|a; bit k mirrors one of the four cells
          const std::string& c = swap ? b : a;
          const std::string& d = swap ? a : b;
          const Coord left = std::max(width_of[a], width_of[c]), right = std::max(width_of[b], width_of[d]);
          const Coord X = xpos + left;  // the boundary of the segment
          for (int r = 0; r < 3; ++r) {
            const std::string& l = (r == 1) ? c : a;
            const std::string& rt = (r == 1) ? d : b;
            const bool ml = (r == 1) ? (orients & 4) : (orients & 1);
            const bool mr = (r == 1) ? (orients & 8) : (orients & 2);
            for (Coord f = xpos; f < X - width_of[l]; f += wt) put(r, kTap, f, false);
            put(r, l, X - width_of[l], ml);
            put(r, rt, X, mr);
            for (Coord f = X + width_of[rt]; f < X + right; f += wt) put(r, kTap, f, false);
          }
          xpos = X + right;
          tap_column();
        }
      }
    }
  }
  // The lone tap: its n-well (nwell_ext_x past each edge, as the array's) nwell.2a from the array's.
  const Coord gap = x.rules.up(x.r("nwell.2a") + 2 * x.tpl.nwell_ext_x);
  const Coord lone_x = ((xpos + gap + wt - 1) / wt) * wt;
  p.push_back({"x_lone", kTap, lone_x, 0, Orient::N});
  return assemble(x, top, p, false);
}

}  // namespace upd
