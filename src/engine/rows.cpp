#include "engine/rows.hpp"

#include "cells/draw.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

namespace upd {
namespace {

const char* row_name(RowKind r) { return r == RowKind::N ? "n" : "p"; }

}  // namespace

std::vector<Column> DeviceRows::orient(const Schematic& s, const Rules& rules, std::vector<Column> cols) {
  std::set<std::string> seen;
  for (RowKind row : {RowKind::N, RowKind::P}) {
    auto slot_of = [&](std::size_t i) -> Slot& { return row == RowKind::N ? cols[i].n : cols[i].p; };
    std::string prev_right;
    bool prev = false;
    for (std::size_t i = 0; i < cols.size(); ++i) {
      Slot& sl = slot_of(i);
      if (sl.device.empty()) {
        prev = false;
        continue;
      }
      const Device& d = s.device(sl.device);
      const std::string where = s.name() + ": " + sl.device + " (" + s.where(d) + ")";
      if (d.pmos != (row == RowKind::P))
        throw std::runtime_error(where + ": a " + (d.pmos ? "pfet" : "nfet") + " placed in the " + row_name(row) + " row");
      if (!seen.insert(sl.device).second) throw std::runtime_error(where + ": placed twice");
      if (sl.fingers != 0 && sl.fingers != d.nf)
        throw std::runtime_error(where + ": the generator draws " + std::to_string(sl.fingers) +
                                 " fingers, the schematic says nf=" + std::to_string(d.nf));
      sl.fingers = d.nf;
      std::string left = sl.left;
      if (!left.empty()) {
        if (!d.has_terminal(left))
          throw std::runtime_error(where + ": left net " + left + " is not a diffusion terminal (" + d.d + ", " + d.s + ")");
      } else if (prev && sl.join != Join::Break && d.has_terminal(prev_right)) {
        left = prev_right;
      } else {
        left = d.s;
        if (i + 1 < cols.size() && !slot_of(i + 1).device.empty()) {
          const Device& nx = s.device(slot_of(i + 1).device);
          // the terminal facing right is one the next device shares, if any
          const std::string right_if_d = sl.fingers % 2 ? d.s : d.d;  // right net when left = d
          if (nx.has_terminal(right_if_d) && !nx.has_terminal(sl.fingers % 2 ? d.d : d.s)) left = d.d;
        }
      }
      const bool share = prev && sl.join != Join::Break && prev_right == left;
      if (sl.join == Join::Share && !share)
        throw std::runtime_error(where + ": asked to share diffusion with its left neighbour, but they face nets " +
                                 (prev ? prev_right : std::string("(none: no left neighbour)")) + " and " + left);
      sl.left = left;
      prev_right = sl.fingers % 2 ? d.other(left) : left;
      prev = true;
    }
  }
  for (std::size_t i = 0; i < cols.size(); ++i) {
    if (cols[i].n.device.empty() || cols[i].p.device.empty()) continue;
    const Device& n = s.device(cols[i].n.device);
    const Device& p = s.device(cols[i].p.device);
    if (n.g != p.g)
      throw std::runtime_error(s.name() + ": column " + std::to_string(i) + ": n gate " + n.g + " (" + n.name + ") and p gate " +
                               p.g + " (" + p.name + ") differ; a column is one gate net");
    if (n.l != p.l)
      throw std::runtime_error(s.name() + ": column " + std::to_string(i) + ": " + n.name + " and " + p.name +
                               " have different L");
    if (cols[i].n.fingers != cols[i].p.fingers)
      throw std::runtime_error(s.name() + ": column " + std::to_string(i) + ": " + n.name + " and " + p.name +
                               " have different finger counts");
  }
  return cols;
}

DeviceRows::DeviceRows(const Ctx& x, const Schematic& s, Router& r, const std::vector<Column>& given)
    : x_(x), s_(s), r_(r) {
  const std::vector<Column> cols = orient(s, x.rules, given);
  {
    std::set<std::string> in;
    for (const Column& c : cols) {
      if (!c.n.device.empty()) in.insert(c.n.device);
      if (!c.p.device.empty()) in.insert(c.p.device);
    }
    std::string missing;
    for (const Device& d : s.devices())
      if (!in.count(d.name)) missing += (missing.empty() ? "" : ", ") + d.name;
    if (!missing.empty()) throw std::runtime_error(s.name() + ": devices of the schematic not placed: " + missing);
  }
  const Template& t = x.tpl;
  const Coord lc = x.r("licon.1"), li1 = x.r("li.1"), grid = x.rules.grid();

  // Gate band: pad rows mirror images about the middle; n_edge / p_edge as tight as the rules allow
  // around it, then made mirror images too.
  pad_lo_ = t.tracks / 2 - 2;
  pad_hi_ = t.tracks - 1 - pad_lo_;
  const Coord ylo = t.track_y(pad_lo_), yhi = t.track_y(pad_hi_);
  Coord ne = std::min({t.nwell_y - x.r("difftap.9"), ylo - lc / 2 - x.r("licon.14"),
                       ylo - li1 / 2 - x.r("li.3") - x.r("li.5") + x.r("licon.5a"),
                       ylo - lc / 2 - x.r("licon.15") - x.r("npc.4")});
  Coord pe = std::max({t.nwell_y + x.r("difftap.8"), yhi + lc / 2 + x.r("licon.9"),
                       yhi + li1 / 2 + x.r("li.3") + x.r("li.5") - x.r("licon.5a"),
                       yhi + lc / 2 + x.r("licon.15") + x.r("npc.4")});
  ne = std::min(ne, t.height - pe);
  ne -= ((ne % grid) + grid) % grid;
  n_edge_ = ne;
  p_edge_ = t.height - ne;

  // Expand fingers: one entry per gate column.
  struct Fin {
    const Slot* sl;
    const Device* d;
    int f;
    bool first_of_slot;
  };
  std::vector<std::pair<Fin, Fin>> ex;
  for (const Column& c : cols) {
    const int k = std::max(c.n.device.empty() ? 0 : c.n.fingers, c.p.device.empty() ? 0 : c.p.fingers);
    if (k == 0) {
      ex.push_back({Fin{nullptr, nullptr, 0, false}, Fin{nullptr, nullptr, 0, false}});
      continue;
    }
    for (int f = 0; f < k; ++f) {
      Fin a{nullptr, nullptr, f, f == 0}, b{nullptr, nullptr, f, f == 0};
      if (!c.n.device.empty()) a = Fin{&c.n, &s.device(c.n.device), f, f == 0};
      if (!c.p.device.empty()) b = Fin{&c.p, &s.device(c.p.device), f, f == 0};
      ex.push_back({a, b});
    }
  }

  auto xo = [&](int p) { return r.x_of(p); };
  auto even_at_least = [&](Coord v) {
    int p = static_cast<int>((v + r.x_of(1) - 1) / r.x_of(1));
    if (p < 0) p = 0;
    while (xo(p) < v) ++p;
    if (p % 2) ++p;
    return p;
  };
  auto odd_at_least = [&](Coord v) {
    int p = std::max(1, static_cast<int>(v / r.x_of(1)) - 1);
    while (xo(p) < v || p % 2 == 0) ++p;
    return p;
  };
  const Coord enc_x = x.r("licon.5c"), enc_y = x.r("licon.5a");
  auto clear = [&](Coord L) { return L / 2 + x.r("licon.11") + lc / 2; };
  // A gate pad's half widths along x: poly (licon.8 around the licon, at least the gate), npc
  // (licon.15 around it), li1 (li.5 past it).
  auto pad_poly = [&](Coord L) { return std::max(L / 2, lc / 2 + x.r("licon.8")); };
  const Coord pad_npc = lc / 2 + x.r("licon.15"), pad_li = lc / 2 + x.r("li.5");
  // Left edge keep-outs (docs/template.md, "Edge keep-outs"; the values: Router::edge_keep).  The
  // first contact column and the first gate column start far enough from x = 0 that each layer
  // they draw keeps its keep-out from the left edge, whatever the other rules put there; commit()
  // makes the width keep the same values from the right edge.  A contact column: its diffusion
  // (licon.5c past the licon), licon, li1 strap (the licon's width).
  const Coord contact_left = std::max({r.edge_keep("diff") + enc_x + lc / 2, r.edge_keep("licon1") + lc / 2,
                                       r.edge_keep("li1") + lc / 2});
  // A gate column: its pad (poly, licon, npc, li1).
  auto gate_left = [&](Coord L) {
    return std::max({r.edge_keep("poly") + pad_poly(L), r.edge_keep("licon1") + lc / 2, r.edge_keep("npc") + pad_npc,
                     r.edge_keep("li1") + pad_li});
  };

  int last[2] = {-1, -1};  // index into placed_ of the last finger in each row
  int prev_gate = -1;
  Coord prev_L = 0;
  for (std::size_t e = 0; e < ex.size(); ++e) {
    const Fin* fins[2] = {&ex[e].first, &ex[e].second};
    Coord need = 0;
    if (prev_gate >= 0) need = xo(prev_gate) + 2 * r.x_of(1);
    int lcont[2] = {-1, -1};
    bool shares[2] = {false, false};
    Coord L = 0;
    for (int k = 0; k < 2; ++k) {
      const Fin& fn = *fins[k];
      if (!fn.d) continue;
      L = fn.d->l;
      const Coord cl = clear(fn.d->l);
      std::string lnet = fn.f % 2 ? fn.d->other(fn.sl->left) : fn.sl->left;
      int c;
      if (last[k] >= 0) {
        const Placed& lp = placed_[last[k]];
        const bool adjacent = lp.column == static_cast<int>(e) - 1;
        shares[k] = adjacent && (!fn.first_of_slot || (fn.sl->join != Join::Break && lp.rnet == lnet));
        if (shares[k]) {
          c = lp.right;
          // Different widths sharing diffusion: the wider one's diffusion must reach poly.7 past its
          // own gate and stop poly.4 short of the other gate, which takes more than one site.
          if (lp.w != fn.d->w / fn.sl->fingers)
            need = std::max(need, xo(lp.gate) + lp.dev->l / 2 + x.r("poly.7") + x.r("poly.4") + fn.d->l / 2);
        } else {
          const Coord end = xo(lp.right) + lc / 2 + enc_x;
          c = even_at_least(end + x.r("difftap.3") + enc_x + lc / 2);
        }
      } else {
        c = even_at_least(contact_left);
      }
      lcont[k] = c;
      need = std::max(need, xo(c) + cl);
    }
    if (prev_gate >= 0 && L > 0) need = std::max(need, xo(prev_gate) + (L + prev_L) / 2 + x.r("poly.2"));
    if (L > 0) need = std::max(need, gate_left(L));
    const int g = odd_at_least(need);
    if (fins[0]->d || fins[1]->d) {
      prev_gate = g;
      prev_L = L;
    } else {
      prev_gate = g;  // an empty column still takes its track
    }
    for (int k = 0; k < 2; ++k) {
      const Fin& fn = *fins[k];
      if (!fn.d) continue;
      const Coord cl = clear(fn.d->l);
      Placed pl;
      pl.dev = fn.d;
      pl.row = k == 0 ? RowKind::N : RowKind::P;
      pl.column = static_cast<int>(e);
      pl.gate = g;
      pl.lnet = fn.f % 2 ? fn.d->other(fn.sl->left) : fn.sl->left;
      pl.rnet = fn.d->other(pl.lnet);
      if (shares[k]) {
        pl.left = lcont[k];
      } else {
        int c = lcont[k];
        while (xo(c + 2) <= xo(g) - cl) c += 2;  // as close to the gate as it may sit
        pl.left = c;
      }
      pl.right = even_at_least(xo(g) + cl);
      pl.w = fn.d->w / fn.sl->fingers;
      const Coord y0 = pl.row == RowKind::N ? n_edge_ - pl.w : p_edge_;
      pl.diff = rect(xo(pl.left) - lc / 2 - enc_x, y0, xo(pl.right) + lc / 2 + enc_x, y0 + pl.w);
      const Coord endcap = x.r("poly.8"), edge = x.r("poly.2") / 2;
      if (yl(pl.diff) - endcap < edge || yh(pl.diff) + endcap > t.height - edge)
        throw std::runtime_error(s.name() + ": " + fn.d->name + ": W " + std::to_string(pl.w) +
                                 " nm does not fit the " + row_name(pl.row) + " row (draw it as fingers)");
      last[k] = static_cast<int>(placed_.size());
      placed_.push_back(pl);
    }
  }

  // Where a wider device shares a contact column with a narrower one, the wider diffusion stops
  // poly.4 short of the narrower gate (its jog keeps off that gate); the column's contacts then
  // stay within the narrower diffusion, which encloses them.
  for (Placed& a : placed_)
    for (const Placed& b : placed_) {
      if (&a == &b || a.row != b.row || a.w <= b.w) continue;
      const Coord gap = b.dev->l / 2 + x.r("poly.4");
      if (b.left == a.right) a.diff = rect(xl(a.diff), yl(a.diff), std::min(xh(a.diff), xo(b.gate) - gap), yh(a.diff));
      if (b.right == a.left) a.diff = rect(std::max(xl(a.diff), xo(b.gate) + gap), yl(a.diff), xh(a.diff), yh(a.diff));
    }
  // Contact columns.
  for (const Placed& pl : placed_)
    for (auto [p, net] : {std::make_pair(pl.left, pl.lnet), std::make_pair(pl.right, pl.rnet)}) {
      Contact& c = contact(pl.row, p);
      if (c.net.empty()) {
        c.net = net;
        c.y0 = yl(pl.diff);
        c.y1 = yh(pl.diff);
      } else if (c.net != net) {
        throw std::runtime_error(s.name() + ": contact column at half site " + std::to_string(p) + " holds nets " + c.net +
                                 " and " + net);
      }
      c.y0 = std::max(c.y0, yl(pl.diff));  // the narrowest diffusion at the column holds its contacts
      c.y1 = std::min(c.y1, yh(pl.diff));
    }
  for (Contact& c : contacts_) {
    bool ext = s.is_port(c.net);
    for (const Device& d : s.devices()) ext = ext || d.g == c.net;
    for (const Contact& o : contacts_) ext = ext || (&o != &c && o.net == c.net);
    c.contacted = ext;
    if (!ext) continue;
    // A strap that does not go to its row's rail keeps li.3 from that rail's li1.
    const char kind0 = s.kind(c.net);
    const Coord keep = t.li_rail_width / 2 + x.r("li.3") + x.r("li.5");
    Coord y0 = c.y0, y1 = c.y1;
    if (c.row == RowKind::N && kind0 != 'G') y0 = std::max(y0, keep - enc_y);
    if (c.row == RowKind::P && kind0 != 'P') y1 = std::min(y1, t.height - keep + enc_y);
    for (Coord y : contact_row(y0, y1, lc, x.r("licon.2"), enc_y, s.name() + " " + c.net + " contacts")) {
      const Rect l = rect(xo(c.p) - lc / 2, y, xo(c.p) + lc / 2, y + lc);
      c.licons.push_back(l);
      r.cut("licon1", c.net, l);
    }
    c.reach_lo = yl(c.licons.front()) - x.r("li.5");
    c.reach_hi = yh(c.licons.back()) + x.r("li.5");
    const char kind = s.kind(c.net);
    if (c.row == RowKind::N && kind == 'G') c.reach_lo = 0;
    if (c.row == RowKind::P && kind == 'P') c.reach_hi = t.height;
  }

  // Gates: poly over each column's diffusions, one pad per column in the band.
  std::map<int, std::vector<const Placed*>> by_gate;
  for (const Placed& pl : placed_) by_gate[pl.gate].push_back(&pl);
  for (const auto& [g, ds] : by_gate) {
    const Placed* n = nullptr;
    const Placed* p = nullptr;
    for (const Placed* d : ds) (d->row == RowKind::N ? n : p) = d;
    const Device& dv = *(n ? n : p)->dev;
    const int k = (g - 1) / 2;
    const int row = k % 2 == 0 ? pad_lo_ : pad_hi_;
    const Coord yp = t.track_y(row), xg = xo(g), L = dv.l;
    const Rect lic = rect(xg - lc / 2, yp - lc / 2, xg + lc / 2, yp + lc / 2);
    const Coord hx = pad_poly(L), hy = lc / 2 + x.r("licon.8a");
    const Rect pad = rect(xg - hx, yp - hy, xg + hx, yp + hy);
    const Coord y0 = n ? yl(n->diff) - x.r("poly.8") : yl(pad);
    const Coord y1 = p ? yh(p->diff) + x.r("poly.8") : yh(pad);
    r.shape("poly", dv.g, rect(xg - L / 2, y0, xg + L / 2, y1));
    r.shape("poly", dv.g, pad);
    r.cut("licon1", dv.g, lic);
    npc_.push_back(rect(xg - pad_npc, yl(lic) - x.r("licon.15"), xg + pad_npc, yh(lic) + x.r("licon.15")));
    r.shape("li1", dv.g, rect(xg - pad_li, yp - lc / 2, xg + pad_li, yp + lc / 2));
    for (const Placed* d : ds)
      if (!pad_.count(d->dev->name)) pad_[d->dev->name] = row;
  }
}

DeviceRows::Contact& DeviceRows::contact(RowKind row, int p) {
  for (Contact& c : contacts_)
    if (c.row == row && c.p == p) return c;
  contacts_.push_back(Contact{row, p, "", 0, 0, false, {}, 0, 0});
  return contacts_.back();
}

const Placed& DeviceRows::first(const std::string& dev) const {
  for (const Placed& p : placed_)
    if (p.dev->name == dev) return p;
  throw std::runtime_error(s_.name() + ": device " + dev + " is not placed");
}

int DeviceRows::gate(const std::string& dev, int f) const {
  const Placed& p0 = first(dev);
  int k = 0;
  for (const Placed& p : placed_)
    if (p.dev == p0.dev && k++ == f) return p.gate;
  throw std::runtime_error(s_.name() + ": " + dev + " has no finger " + std::to_string(f));
}

int DeviceRows::pad_row(const std::string& dev, int f) const {
  const int g = gate(dev, f);
  return ((g - 1) / 2) % 2 == 0 ? pad_lo_ : pad_hi_;
}

int DeviceRows::term(const std::string& dev, const std::string& net) const {
  const Placed& f = first(dev);
  if (!f.dev->has_terminal(net))
    throw std::runtime_error(s_.name() + ": " + dev + " has no terminal on net " + net + " (" + f.dev->d + ", " + f.dev->s + ")");
  for (const Placed& p : placed_)
    if (p.dev == f.dev) {
      if (p.lnet == net) return p.left;
      if (p.rnet == net) return p.right;
    }
  throw std::runtime_error(s_.name() + ": " + dev + ": terminal " + net + " not found");
}

int DeviceRows::pad_row(const std::string& dev) const {
  first(dev);
  return pad_.at(dev);
}

std::pair<int, int> DeviceRows::pin_rows(const std::string& dev) const {
  const int row = pad_row(dev);
  return row == pad_lo_ ? std::make_pair(row, row + 2) : std::make_pair(row - 2, row);
}

void DeviceRows::reach(const std::string& dev, const std::string& net, int j) {
  const Placed& f = first(dev);
  const int p = term(dev, net);
  Contact& c = contact(f.row, p);
  if (!c.contacted) throw std::runtime_error(s_.name() + ": " + dev + " terminal " + net + " has no contacts to route to");
  const Coord y = x_.tpl.track_y(j), h = x_.r("li.1") / 2;
  c.reach_lo = std::min(c.reach_lo, y - h);
  c.reach_hi = std::max(c.reach_hi, y + h);
}

Coord DeviceRows::commit(Cell& c) {
  const Coord lc = x_.r("licon.1");
  for (const Contact& k : contacts_) {
    if (!k.contacted) continue;
    const Coord x0 = r_.x_of(k.p) - lc / 2;
    r_.shape("li1", k.net, rect(x0, k.reach_lo, x0 + lc, k.reach_hi));
  }
  // Right edge keep-outs of the non-conductors (the conductors and cuts: Router::right_need), the
  // same values the placement keeps from the left edge.
  Coord right = 0;
  for (const Placed& p : placed_) {
    c.add("diff", p.diff);
    right = std::max(right, xh(p.diff) + r_.edge_keep("diff"));
  }
  PolySet npc;
  for (const Rect& n : npc_) add(npc, n);
  c.add("npc", npc);
  Rect e;
  if (extents(npc, e)) right = std::max(right, xh(e) + r_.edge_keep("npc"));
  return right;
}

}  // namespace upd
