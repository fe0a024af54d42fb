#include "cells/arrange.hpp"

#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace upd {
namespace {

const char* kTap = "upd_tap_1";

struct Placed {
  std::string name, cell;
  Coord x, y;
  bool flip;
};

Rect place_rect(const Rect& r, const Placed& p) {
  // mirror about x, then shift by (x, y); a flipped row's origin is at its top edge.
  Rect t = p.flip ? rect(xl(r), -yh(r), xh(r), -yl(r)) : r;
  return moved(t, p.x, p.y);
}
Point place_point(const Point& q, const Placed& p) {
  return Point(q.x() + p.x, (p.flip ? -q.y() : q.y()) + p.y);
}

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
  const Coord h = x.tpl.height;
  std::ostringstream pl;
  std::ostringstream conns;
  std::vector<std::string> ports;
  std::map<std::string, Pin> supplies;  // VPWR / VGND: one pin, a label on every rail
  for (const Placed& p : placed) {
    const Cell& c = built.at(p.cell);
    t.place(Instance{p.cell, p.name, Point(p.x, p.y), p.flip});
    w = std::max(w, p.x + xh(c.boundary()));
    hmax = std::max(hmax, p.flip ? p.y : p.y + h);
    pl << "inst " << p.name << " " << p.cell << " " << p.x << " " << (p.flip ? p.y - h : p.y) << " "
       << (p.flip ? "FS" : "N") << "\n";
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
          for (const Rect& r : pin.shapes) it->second.shapes.push_back(place_rect(r, p));
          for (const Point& q : pin.labels) it->second.labels.push_back(place_point(q, p));
        }
      } else {
        net = plain_names ? pin.name : p.name + "_" + pin.name;
        Pin s = pin;
        s.name = net;
        s.shapes.clear();
        s.labels.clear();
        for (const Rect& r : pin.shapes) s.shapes.push_back(place_rect(r, p));
        for (const Point& q : pin.labels) s.labels.push_back(place_point(q, p));
        t.add_pin(s);
        ports.push_back(net);
      }
      conns << "conn " << p.name << " " << pin.name << " " << net << "\n";
    }
  }
  // Rail labels: keep one per distinct rail (same y), at its left end.
  for (const char* net : {"VPWR", "VGND"}) {
    auto it = supplies.find(net);
    if (it == supplies.end()) continue;
    Pin s = it->second;
    std::map<Coord, Point> by_y;
    for (const Point& q : s.labels)
      if (!by_y.count(q.y()) || q.x() < by_y[q.y()].x()) by_y[q.y()] = q;
    s.labels.clear();
    for (const auto& [y, q] : by_y) s.labels.push_back(q);
    PolySet rails;
    for (const Rect& r : s.shapes) add(rails, r);
    s.shapes = rectangles(rails);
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
  std::vector<Placed> p = {{"x0", kTap, 0, 0, false},
                           {"x1", cell, wt, 0, false},
                           {"x2", kTap, wt + xh(probe.boundary()), 0, false}};
  if (e.kind == CellKind::Tap) p = {{"x0", kTap, 0, 0, false}, {"x1", kTap, wt, 0, false}, {"x2", kTap, 2 * wt, 0, false}};
  return assemble(x, "row_" + cell, p, true);
}

Arrangement make_array(const Ctx& x, const std::string& top, const std::vector<std::string>& cells, int rows) {
  if (rows < 2) throw std::runtime_error("array: at least two rows");
  std::map<std::string, Coord> width;
  for (const std::string& c : cells) width[c] = xh(find_cell(c).build(x).boundary());
  const Coord h = x.tpl.height, wt = x.tpl.width(1);
  std::vector<Placed> p;
  for (int r = 0; r < rows; ++r) {
    const bool flip = r % 2 == 1;
    const Coord y = flip ? (r + 1) * h : r * h;
    Coord xpos = 0;
    int k = 0;
    auto put = [&](const std::string& cell) {
      p.push_back({"x" + std::to_string(r) + "_" + std::to_string(k++), cell, xpos, y, flip});
      xpos += (cell == kTap) ? wt : width[cell];
    };
    put(kTap);
    for (const std::string& c : cells) {
      if (find_cell(c).kind == CellKind::Tap) continue;
      put(c);
      put(c);
      put(kTap);
    }
  }
  return assemble(x, top, p, false);
}

}  // namespace upd
