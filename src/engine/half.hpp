// half.hpp -- a view of a cell for its generator: the whole cell, or one rail of a dual-rail
// cell.  A generator draws its true half through a Half, then calls the same drawing code with
// the false half, which is the true half's mirror: devices and nets go through the rail map
// (A_T <-> A_F, nd_t <-> nd_f, ...; for a dual half also VGND <-> VPWR), x positions come from
// the false devices' own placement (the mirror image of the true half's about the cell's centre),
// steps along x go the other way, and, for a dual half (the false rail is the true rail's dual:
// n and p swapped), rows j go to tracks - 1 - j.  So the two rails' wiring is alike by
// construction, and the false half's devices are checked to be the true half's mirror in the
// schematic too (CellLayout::place_dual).
//
// Points: p is a global half-site position (from gate(), term(), step()); j is a row of the
// half's own frame (mapped on drawing).  Nets are given as the true half names them.
#pragma once

#include "engine/rows.hpp"

#include <map>
#include <string>
#include <vector>

namespace upd {

class CellLayout;

class Half {
 public:
  std::string net(const std::string& n) const;  // the net this half calls n
  std::string dev(const std::string& d) const;  // the device this half calls d
  int gate(const std::string& d, int f = 0) const;
  int term(const std::string& d, const std::string& n) const;
  // p moved k half sites to the right in this half's frame (to the left in a mirrored one).
  int step(int p, int k) const { return mirrored_ ? p - k : p + k; }
  int row(int j) const;  // the global row of this half's row j
  // Nets of a device's terminals as the true half names them: drain, gate, source.
  const std::string& d_of(const std::string& d) const;
  const std::string& g_of(const std::string& d) const;
  const std::string& s_of(const std::string& d) const;

  // A point on a device terminal's strap at row j (the strap is extended to hold it).
  GridPt at(const std::string& d, const std::string& n, int j);
  // The point of a gate's pad (finger f, from 0).
  GridPt pad(const std::string& d, int f = 0) const;

  void li(const std::string& n, std::vector<GridPt> pts);
  void m1(const std::string& n, std::vector<GridPt> pts);
  void mcon(const std::string& n, GridPt at, bool horizontal);
  // A signal pin: li1 strip on track p over rows j0..j1 (this half's rows), label at row lj.
  void pin(const std::string& n, int p, int j0, int j1, int lj);
  // An input pin on a gate's own track through its pad: three rows, label on the middle one.
  void pin_gate(const std::string& d);

 private:
  friend class CellLayout;
  Half(CellLayout* L, bool mirrored, bool dual, std::map<std::string, std::string> nets,
       std::map<std::string, std::string> devs);
  GridPt g(GridPt p) const { return {p.p, row(p.j)}; }
  CellLayout* L_;
  bool mirrored_, dual_;
  std::map<std::string, std::string> nets_, devs_;
};

}  // namespace upd
