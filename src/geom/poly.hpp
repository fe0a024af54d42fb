// poly.hpp -- the only header that includes Boost.Polygon.
//
// All geometry in Upduo is Manhattan, in integer database units of 1 nm.  This header gives the
// typedefs and the handful of thin wrappers the rest of the code uses, so no other file names a
// Boost.Polygon type or function directly.
#pragma once

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <cstdint>
#include <vector>

namespace upd {

using Coord = std::int32_t;  // nanometres
using Point = boost::polygon::point_data<Coord>;
using Rect = boost::polygon::rectangle_data<Coord>;
using PolySet = boost::polygon::polygon_90_set_data<Coord>;

// Rectangle from corners (any order).  Contract: none; a zero-area rectangle is allowed and adds
// nothing to a set.
inline Rect rect(Coord x0, Coord y0, Coord x1, Coord y1) {
  return Rect(std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1));
}
inline Coord xl(const Rect& r) { return boost::polygon::xl(r); }
inline Coord xh(const Rect& r) { return boost::polygon::xh(r); }
inline Coord yl(const Rect& r) { return boost::polygon::yl(r); }
inline Coord yh(const Rect& r) { return boost::polygon::yh(r); }
inline Coord width(const Rect& r) { return xh(r) - xl(r); }
inline Coord height(const Rect& r) { return yh(r) - yl(r); }
inline Coord cx(const Rect& r) { return (xl(r) + xh(r)) / 2; }
inline Coord cy(const Rect& r) { return (yl(r) + yh(r)) / 2; }
inline Rect bloat(const Rect& r, Coord d) { return rect(xl(r) - d, yl(r) - d, xh(r) + d, yh(r) + d); }
inline Rect moved(const Rect& r, Coord dx, Coord dy) {
  return rect(xl(r) + dx, yl(r) + dy, xh(r) + dx, yh(r) + dy);
}

inline void add(PolySet& s, const Rect& r) {
  if (width(r) > 0 && height(r) > 0) s.insert(r);
}
inline PolySet set_of(const Rect& r) {
  PolySet s;
  add(s, r);
  return s;
}
inline PolySet unite(const PolySet& a, const PolySet& b) {
  using namespace boost::polygon::operators;
  PolySet out(a);
  out |= b;
  return out;
}
inline PolySet intersect(const PolySet& a, const PolySet& b) {
  using namespace boost::polygon::operators;
  PolySet out(a);
  out &= b;
  return out;
}
inline PolySet subtract(const PolySet& a, const PolySet& b) {
  using namespace boost::polygon::operators;
  PolySet out(a);
  out -= b;
  return out;
}
// Grow (d > 0) or shrink (d < 0) every edge by |d|, square corners.
inline PolySet sized(const PolySet& a, Coord d) {
  PolySet out(a);
  if (d > 0) out.bloat(d, d, d, d);
  if (d < 0) out.shrink(-d, -d, -d, -d);
  return out;
}
inline bool empty(const PolySet& s) { return s.empty(); }
inline double area_nm2(const PolySet& s) { return static_cast<double>(boost::polygon::area(s)); }

// Disjoint rectangles covering the set, sliced horizontally, in a deterministic order
// (sorted by y, then x).
inline std::vector<Rect> rectangles(const PolySet& s) {
  std::vector<Rect> out;
  s.get_rectangles(out);
  std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
    if (yl(a) != yl(b)) return yl(a) < yl(b);
    if (xl(a) != xl(b)) return xl(a) < xl(b);
    if (yh(a) != yh(b)) return yh(a) < yh(b);
    return xh(a) < xh(b);
  });
  return out;
}
inline bool extents(const PolySet& s, Rect& out) { return s.extents(out); }

// The connected pieces of a set (each a set of its own), in a deterministic order (by the lower
// left corner of each piece's extents).  Pieces that only touch at an edge are one piece.
inline std::vector<PolySet> pieces(const PolySet& s) {
  std::vector<boost::polygon::polygon_90_with_holes_data<Coord>> polys;
  s.get(polys);
  std::vector<PolySet> out;
  for (const auto& p : polys) {
    PolySet one;
    one.insert(p);
    out.push_back(one);
  }
  std::sort(out.begin(), out.end(), [](const PolySet& a, const PolySet& b) {
    Rect ra, rb;
    a.extents(ra);
    b.extents(rb);
    if (yl(ra) != yl(rb)) return yl(ra) < yl(rb);
    return xl(ra) < xl(rb);
  });
  return out;
}

}  // namespace upd
