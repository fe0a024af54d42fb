#include "geom/cell.hpp"

#include <stdexcept>

namespace upd {

void Cell::check_grid(const Rect& r) const {
  const Coord g = rules_->grid();
  if (xl(r) % g || xh(r) % g || yl(r) % g || yh(r) % g)
    throw std::runtime_error("cell " + name_ + ": shape off the " + std::to_string(g) + " nm grid at (" +
                             std::to_string(xl(r)) + "," + std::to_string(yl(r)) + ")");
}

void Cell::add(const std::string& layer, const Rect& r) {
  rules_->layer(layer);  // throws for an unknown layer
  check_grid(r);
  upd::add(layers_[layer], r);
}

void Cell::add(const std::string& layer, const PolySet& s) {
  for (const Rect& r : rectangles(s)) add(layer, r);
}

const PolySet& Cell::shapes(const std::string& layer) const {
  static const PolySet none;
  auto it = layers_.find(layer);
  return it == layers_.end() ? none : it->second;
}

void Cell::add_pin(const Pin& p) {
  for (const Pin& q : pins_)
    if (q.name == p.name) throw std::runtime_error("cell " + name_ + ": pin '" + p.name + "' added twice");
  if (p.layer == "li1" || p.layer == "met1") {
    rules_->layer(p.layer + ".pin");
    rules_->layer(p.layer + ".label");
    for (const Rect& r : p.shapes) add(p.layer, r);
  } else if (p.layer == "nwell" || p.layer == "sub") {
    rules_->layer(p.layer + ".pin");
    rules_->layer(p.layer + ".label");
  } else {
    throw std::runtime_error("cell " + name_ + ": pin '" + p.name + "' on unsupported layer '" + p.layer + "'");
  }
  pins_.push_back(p);
}

Cell& Library::add(Cell c) {
  if (find(c.name())) throw std::runtime_error("library: cell '" + c.name() + "' added twice");
  for (const Instance& i : c.instances())
    if (!find(i.cell)) throw std::runtime_error("library: cell '" + c.name() + "' places unknown cell '" + i.cell + "'");
  cells_.push_back(std::move(c));
  return cells_.back();
}

const Cell* Library::find(const std::string& name) const {
  for (const Cell& c : cells_)
    if (c.name() == name) return &c;
  return nullptr;
}

const char* def_name(Orient o) {
  switch (o) {
    case Orient::N: return "N";
    case Orient::S: return "S";
    case Orient::FN: return "FN";
    case Orient::FS: return "FS";
  }
  return "?";
}

Point oriented(const Point& p, Orient o) {
  return Point(flips_x(o) ? -p.x() : p.x(), flips_y(o) ? -p.y() : p.y());
}

Rect oriented(const Rect& r, Orient o) {
  return rect(flips_x(o) ? -xl(r) : xl(r), flips_y(o) ? -yl(r) : yl(r), flips_x(o) ? -xh(r) : xh(r),
              flips_y(o) ? -yh(r) : yh(r));
}

}  // namespace upd
