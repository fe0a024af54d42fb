// rows.hpp -- devices of the schematic placed in an n row and a p row of gate columns.
//
// The generator writes the order (an Euler order by hand is fine): a list of columns, each with
// an n slot and a p slot naming a schematic device or nothing.  Gates sit on the template's
// vertical tracks (odd half sites, router.hpp), diffusion contact columns on the site edges between
// them; a gate of length L keeps licon.11 to its contacts, so long gates (keepers) take more
// sites.  Neighbours in a row share diffusion when their facing terminals are one net; a
// diffusion break (difftap.3 between the two diffusions) is drawn otherwise, and the columns of
// both rows move apart together so the n and p gates of a column stay on one track.  A device may
// be drawn as fingers (W split evenly, terminals alternating); devices of different W share a row
// Fingers come from the schematic (nf=).  (Neighbours of different W that share diffusion sit two tracks apart: the wider diffusion keeps
// poly.7 past its own gate and poly.4 from the other gate, and the shared column's contacts stay
// within the narrower one).
//
// Geometry in y (docs/template.md): n diffusions hang down from n_edge, p diffusions stand up
// from p_edge; between them is the gate band, where each gate column has its poly pad (licon,
// npc, li1 widened by li.5 along x) on the low or the high pad row, alternating with the track so
// neighbouring pads never meet; an input pin is an li1 strip over three rows on the gate's track
// through its pad.  n_edge and p_edge are the tightest the rules allow around that band and are
// mirror images about the n-well edge, so a dual half (n and p swapped) mirrors geometrically.
#pragma once

#include "engine/router.hpp"

#include <map>
#include <utility>
#include <string>
#include <vector>

namespace upd {

enum class RowKind { N, P };
enum class Join { Auto, Share, Break };

struct Slot {
  Slot() = default;
  Slot(std::string dev, std::string left_net = "", Join j = Join::Auto, int n_fingers = 0)
      : device(std::move(dev)), left(std::move(left_net)), join(j), fingers(n_fingers) {}
  Slot(const char* dev) : Slot(std::string(dev)) {}
  std::string device;      // "" = no device of this row in the column
  std::string left;        // net facing left; "" = the one shared with the left neighbour, else
                           // the one shared with the right neighbour, else the source
  Join join = Join::Auto;  // with the left neighbour: Auto shares when the nets agree, Share
                           // insists (throws naming both nets when they differ), Break never shares
  int fingers = 0;         // 0: the schematic's nf= (the schematic holds every size); any other
                           // value must equal it (a check that the generator expects the fingers)
};

struct Column {
  Slot n, p;
};

// A device of the schematic as placed: one entry per finger.
struct Placed {
  const Device* dev = nullptr;
  RowKind row = RowKind::N;
  int column = 0;          // index in the expanded column list
  int gate = 0;            // half sites
  int left = 0, right = 0; // contact columns, half sites
  std::string lnet, rnet;
  Coord w = 0;             // per finger
  Rect diff;
};

class DeviceRows {
 public:
  // Resolves the orientation of every slot (fills Slot::left) without placing.  Contract: throws
  // for an unknown device, a device placed twice, `left` not a diffusion terminal, a Share between
  // different nets (naming both), fingers < 1, W per finger off the grid or below difftap.2, or a
  // column whose n and p gates are different nets (naming both).
  static std::vector<Column> orient(const Schematic& s, const Rules& rules, std::vector<Column> cols);

  // Places the columns and records diffusion, poly, gate pads, contacts and li1 straps (through the
  // router for conductors).  Contract: as orient(), and every device of the schematic is placed
  // exactly once (throws naming the ones left out).
  DeviceRows(const Ctx& x, const Schematic& s, Router& r, const std::vector<Column>& cols);

  // Half-site position of a device's gate (finger f, from 0), of the contact column of its terminal on
  // `net` (first finger that has it).  Contract: throws naming an unknown device, net or finger.
  int gate(const std::string& dev, int f = 0) const;
  int pad_row(const std::string& dev, int f) const;
  int term(const std::string& dev, const std::string& net) const;
  // The gate's pad row, and the three rows of an input pin through it (low .. high).
  int pad_row(const std::string& dev) const;
  std::pair<int, int> pin_rows(const std::string& dev) const;
  // Extends the li1 strap over a device terminal so it holds row j's li.1 landing.
  void reach(const std::string& dev, const std::string& net, int j);

  const std::vector<Placed>& placed() const { return placed_; }
  Coord n_edge() const { return n_edge_; }
  Coord p_edge() const { return p_edge_; }
  int pad_low() const { return pad_lo_; }
  int pad_high() const { return pad_hi_; }

  // Records the straps (after every reach) and draws the non-conductors (diffusion, npc) into `c`.
  // Returns the largest x any drawn shape needs, its keep-out included.
  Coord commit(Cell& c);

 private:
  struct Contact {
    RowKind row;
    int p;
    std::string net;
    Coord y0 = 0, y1 = 0;       // diffusion extent in y over the column
    bool contacted = false;
    std::vector<Rect> licons;
    Coord reach_lo = 0, reach_hi = 0;  // strap extent wanted
  };
  Contact& contact(RowKind row, int p);
  const Placed& first(const std::string& dev) const;

  const Ctx& x_;
  const Schematic& s_;
  Router& r_;
  std::vector<Placed> placed_;
  std::vector<Contact> contacts_;
  std::vector<Rect> npc_;
  std::map<std::string, int> pad_;  // device -> pad row
  Coord n_edge_ = 0, p_edge_ = 0;
  int pad_lo_ = 0, pad_hi_ = 0;
};

}  // namespace upd
