// router.hpp -- the nets of a cell on li1 and met1 along the template's tracks, and the checks
// that every drawn conductor passes before it reaches the cell.
//
// Grid: a point is (p, j).  p counts half sites from the cell's left edge: x = p * site / 2, so
// odd p lie on the template's vertical tracks (x = 0.23 + 0.46 k, where pins and gates sit) and
// even p on the site edges between them (where the diffusion contact columns sit); j is a
// horizontal track, y = track_y(j).  Paths run between grid points on the track lines.
//
// Every conductor (li1, met1, poly) and cut (licon1, mcon) is recorded with its net.  finish()
// refuses the cell (std::runtime_error, naming the nets and the nearest track) when two pieces of
// different nets, or two unconnected pieces of one net, are closer than the layer's spacing rule
// (li.3, m1.2, poly.2; cuts licon.2, ct.2), when a net's conductors are not one connected piece,
// when a piece is below its area rule (li.6, m1.6), when a shape breaks its edge keep-out
// (docs/template.md: li1 li.3/2, met1 m1.2/2, poly poly.2/2, cuts half their spacing), or when a
// signal pin has fewer than three on-grid access points.
#pragma once

#include "cells/registry.hpp"
#include "engine/schematic.hpp"

#include <map>
#include <string>
#include <vector>

namespace upd {

struct GridPt {
  int p = 0;  // half sites
  int j = 0;  // horizontal track
};

class Router {
 public:
  // Contract: the template's vertical tracks must lie on odd half sites (track_offset_x =
  // site / 2, track_pitch_x = site), else throws naming the template keys.
  Router(const Ctx& x, const Schematic& s);

  Coord x_of(int p) const { return p * half_; }
  Coord y_of(int j) const { return tpl_.track_y(j); }
  // Nearest grid indices of a coordinate (for messages).
  std::string where(Coord x, Coord y) const;

  // A conductor of `net` on li1, met1 or poly.  Contract: the net is a port or device net of the
  // schematic (else throws "net X: no device or port uses it"); the layer is one of the three.
  void shape(const std::string& layer, const std::string& net, const Rect& r);
  // A cut (licon1 or mcon) of `net`; it joins the conductors of that net it overlaps.
  void cut(const std::string& layer, const std::string& net, const Rect& r);

  // A path of li1 (width li.1) / met1 (width m1.1) through grid points, each leg horizontal or
  // vertical (else throws), square ends half a width past the end points.
  void li(const std::string& net, const std::vector<GridPt>& pts);
  void m1(const std::string& net, const std::vector<GridPt>& pts);
  // An mcon at a grid point with its li1 landing (li.1 square) and met1 pad (m1.4 on all sides,
  // m1.5 along the met1 wire: horizontal or vertical).
  void mcon(const std::string& net, GridPt at, bool horizontal);

  // A signal pin: an li1 strip on track p (odd) over rows j0..j1 (drawn), the label on the
  // crossing nearest the strip's middle.  The pin's shapes are the whole connected li1 of the net
  // that holds the strip.  Contract: p odd; the net a signal port of the schematic; one pin per port.
  void pin(const std::string& net, int p, int j0, int j1, int label_j);

  // Checks (see the header), then draws every recorded shape into `c` and adds the signal pins in
  // the schematic's port order (the caller adds supply and body pins in their places).
  // `boundary` is the cell's placement boundary.
  void finish(Cell& c, const Rect& boundary);

  // Access points of a signal pin after finish (track crossings whose li1.1 landing lies in it).
  int access_points(const std::string& pin) const;
  // Rectangles recorded for a net on a layer (for tests and the mirror check).
  std::vector<Rect> shapes_of(const std::string& layer, const std::string& net) const;
  std::vector<std::string> nets() const;
  // The largest x a recorded shape needs, its edge keep-out included (the cell is at least this wide).
  Coord right_need() const;
  // A layer's edge keep-out (docs/template.md, "Edge keep-outs"): half its spacing rule -- li1
  // li.3, met1 m1.2, poly poly.2, licon1 licon.2, mcon ct.2, diff and tap difftap.3, npc npc.2.
  // The one table of them: the engine applies each value at the left edge (the placement starts
  // the first shape that far from x = 0, finish() refuses one closer) and at the right edge (the
  // width covers every shape's extent plus it), poly at the bottom and top edges too.  Contract:
  // throws naming a layer without one.
  Coord edge_keep(const std::string& layer) const;

 private:
  struct Shape {
    std::string layer, net;
    Rect r;
  };
  struct PinReq {
    std::string net;
    int p, j0, j1, label_j;
  };
  void check_net(const std::string& net) const;
  void path(const std::string& layer, const std::string& net, const std::vector<GridPt>& pts, Coord w);
  void check_spacing(const std::string& layer, Coord rule, const std::string& rule_name) const;
  void check_cuts(const std::string& layer, Coord rule, const std::string& rule_name) const;
  void check_connected() const;
  void check_edges(const Rect& b) const;

  const Ctx& x_;
  const Template& tpl_;
  const Schematic& s_;
  Coord half_;
  std::vector<Shape> shapes_, cuts_;
  std::vector<PinReq> pins_;
  std::map<std::string, int> access_;
};

}  // namespace upd
