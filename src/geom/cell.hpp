// cell.hpp -- one layout cell: shapes on named layers, pins, text labels and placed instances.
#pragma once

#include "geom/poly.hpp"
#include "tech/rules.hpp"

#include <deque>
#include <map>
#include <string>
#include <vector>

namespace upd {

enum class PinDir { Input, Output, Inout };
enum class PinUse { Signal, Power, Ground };

// A port of the cell.  `layer` is a drawing layer ("li1", "met1") whose "<layer>.pin" and
// "<layer>.label" layers exist in the rule table, or "nwell"/"sub" for the bodies (pin boxes on
// nwell.pin / sub.pin, texts on nwell.label / sub.label; nothing drawn on a conductor).  Pins are written in the order they were added; that
// order is the port order the extractor sees.
struct Pin {
  std::string name;
  std::string layer;
  std::vector<Rect> shapes;  // pin shapes (the whole conductor of the net on that layer)
  std::vector<Point> labels; // where the texts sit (one per point; all name the same net)
  PinDir dir = PinDir::Inout;
  PinUse use = PinUse::Signal;
};

// Orientation of a placed child, by its DEF name: N (as drawn), FS (mirrored about the x axis,
// y -> -y), FN (mirrored about the y axis, x -> -x), S (both: rotated by 180 degrees).  These are
// the four a row of standard cells uses (SITE SYMMETRY Y, rows flipped about x).
enum class Orient { N, S, FN, FS };
const char* def_name(Orient o);
// The orientation's map of a point or rectangle about the origin (applied before the offset).
Point oriented(const Point& p, Orient o);
Rect oriented(const Rect& r, Orient o);
// True when the orientation mirrors x (FN, S) / y (FS, S).
inline bool flips_x(Orient o) { return o == Orient::FN || o == Orient::S; }
inline bool flips_y(Orient o) { return o == Orient::FS || o == Orient::S; }

// A placed child: a point p of the child lands on oriented(p, orient) + at.
struct Instance {
  std::string cell;
  std::string name;
  Point at;
  Orient orient = Orient::N;
};

class Cell {
 public:
  Cell(std::string name, const Rules& rules) : name_(std::move(name)), rules_(&rules) {}

  const std::string& name() const { return name_; }
  const Rules& rules() const { return *rules_; }

  // Adds a rectangle on a drawing layer.  Contract: the layer must be in the rule table
  // (throws "unknown layer 'X'") and the corners on the grid (throws naming the cell).
  void add(const std::string& layer, const Rect& r);
  void add(const std::string& layer, const PolySet& s);
  const PolySet& shapes(const std::string& layer) const;  // empty set for an unused layer
  const std::map<std::string, PolySet>& layers() const { return layers_; }

  // Adds a pin; for li1/met1 pins the shapes are also drawn on the layer itself.
  void add_pin(const Pin& p);
  const std::vector<Pin>& pins() const { return pins_; }

  void place(const Instance& i) { instances_.push_back(i); }
  const std::vector<Instance>& instances() const { return instances_; }

  // Placement boundary (prBoundary / FIXED_BBOX), lower-left at the origin.
  void set_boundary(const Rect& r) { boundary_ = r; }
  const Rect& boundary() const { return boundary_; }

 private:
  void check_grid(const Rect& r) const;
  std::string name_;
  const Rules* rules_;
  std::map<std::string, PolySet> layers_;
  std::vector<Pin> pins_;
  std::vector<Instance> instances_;
  Rect boundary_;
};

// A set of cells written together (a GDS library).  Cells are kept in insertion order; children
// must be added before their parents.
class Library {
 public:
  Cell& add(Cell c);
  const Cell* find(const std::string& name) const;
  const std::deque<Cell>& cells() const { return cells_; }

 private:
  std::deque<Cell> cells_;  // deque: references stay valid as cells are added
};

}  // namespace upd
