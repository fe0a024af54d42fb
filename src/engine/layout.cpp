#include "engine/layout.hpp"

#include "cells/draw.hpp"

#include <algorithm>
#include <cstdio>
#include <set>
#include <stdexcept>

namespace upd {

CellLayout::CellLayout(const Ctx& x, const std::string& cell)
    : x_(x), s_(Schematic::read(x.cdl, cell, x.rules)), r_(x, s_), c_(cell, x.rules) {}

Half CellLayout::place(const std::vector<Column>& cols) {
  if (rows_) throw std::logic_error(s_.name() + ": placed twice");
  rows_ = std::make_unique<DeviceRows>(x_, s_, r_, cols);
  return Half(this, false, false, {}, {});
}

std::pair<Half, Half> CellLayout::place_dual(const std::vector<Column>& true_cols,
                                             const std::vector<std::pair<std::string, std::string>>& rails, bool dual) {
  if (rows_) throw std::logic_error(s_.name() + ": placed twice");
  std::map<std::string, std::string> nets;
  auto pair = [&](const std::string& a, const std::string& b) {
    nets[a] = b;
    nets[b] = a;
  };
  for (const auto& [a, b] : rails) pair(a, b);
  if (dual) {
    pair("VGND", "VPWR");
    pair("VNB", "VPB");
  }
  auto m = [&](const std::string& n) {
    auto it = nets.find(n);
    return it == nets.end() ? n : it->second;
  };
  const std::vector<Column> tc = DeviceRows::orient(s_, x_.rules, true_cols);
  std::set<std::string> in_true;
  for (const Column& c : tc)
    for (const Slot* sl : {&c.n, &c.p})
      if (!sl->device.empty()) in_true.insert(sl->device);
  std::map<std::string, std::string> devs;
  auto mirror_of = [&](const Slot& sl, bool want_p) -> Slot {
    if (sl.device.empty()) return Slot{};
    const Device& d = s_.device(sl.device);
    std::vector<const Device*> hits;
    for (const Device& o : s_.devices()) {
      if (in_true.count(o.name) || o.pmos != want_p || o.g != m(d.g)) continue;
      if ((o.d == m(d.d) && o.s == m(d.s)) || (o.d == m(d.s) && o.s == m(d.d))) hits.push_back(&o);
    }
    if (hits.size() != 1)
      throw std::runtime_error(s_.name() + ": false half: " + std::to_string(hits.size()) + " devices mirror " + d.name + " (" +
                               s_.where(d) + "; want one " + (want_p ? "pfet" : "nfet") + " with gate " + m(d.g) +
                               " and terminals " + m(d.d) + ", " + m(d.s) + ")");
    devs[d.name] = hits[0]->name;
    const std::string right = sl.fingers % 2 ? d.other(sl.left) : sl.left;
    Slot out;
    out.device = hits[0]->name;
    out.left = m(right);
    out.fingers = sl.fingers;
    return out;
  };
  std::vector<Column> all = tc;
  for (auto it = tc.rbegin(); it != tc.rend(); ++it) {
    Column c;
    const Slot& from_n = dual ? it->p : it->n;
    const Slot& from_p = dual ? it->n : it->p;
    c.n = mirror_of(from_n, false);
    c.p = mirror_of(from_p, true);
    all.push_back(c);
  }
  rows_ = std::make_unique<DeviceRows>(x_, s_, r_, all);
  // The placed false half must be the true half's mirror image about one axis.
  int axis = -1;
  for (const auto& [t, f] : devs) {
    const Device& d = s_.device(t);
    const int a = rows_->gate(t) + rows_->gate(f);
    if (axis < 0) axis = a;
    bool ok = a == axis;
    for (const std::string* n : {&d.d, &d.s})
      ok = ok && rows_->term(t, *n) + rows_->term(f, m(*n)) == axis;
    if (!ok)
      throw std::runtime_error(s_.name() + ": the false half is not the mirror image of the true half at " + t + " / " + f);
  }
  if (axis % 2) throw std::runtime_error(s_.name() + ": the mirror axis is not on a site edge");
  mirror_axis_ = axis;
  for (const auto& [t, f] : std::map<std::string, std::string>(devs)) devs[f] = t;
  return {Half(this, false, false, {}, {}), Half(this, true, dual, nets, devs)};
}

void CellLayout::well_taps(int p) {
  const Template& t = x_.tpl;
  const Coord h = t.height, band = t.rail_implant_band, lc = x_.r("licon.1");
  taps_ = true;
  auto need = [&](bool ok, const std::string& what) {
    if (!ok) throw std::runtime_error(s_.name() + ": " + what);
  };
  // Tap size: one licon, licon.7 past it along y, tall enough for the tap area rule.
  const Coord tw = lc;
  need(tw >= x_.r("difftap.1"), "tap narrower than difftap.1");
  Coord th = lc + 2 * x_.r("licon.7");
  const double area = std::max(x_.rules.nm2("nsd.10b"), x_.rules.nm2("psd.10b"));
  while (static_cast<double>(tw) * th < area) th += 2 * x_.rules.grid();
  // Implants: the tap's own psdm (p-tap) and nsdm (n-tap) between the rail bands, each
  // tap_implant_gap clear of implant_y, over the cell's width (finish draws them once the width is
  // known); the bands themselves come with the frame.
  tap_psdm_y_ = {band, t.implant_y - t.tap_implant_gap};
  tap_nsdm_y_ = {t.implant_y + t.tap_implant_gap, h - band};
  const Rect psdm = rect(0, tap_psdm_y_.first, 1, tap_psdm_y_.second);  // (x: unused here)
  const Rect nsdm = rect(0, tap_nsdm_y_.first, 1, tap_nsdm_y_.second);
  // Each tap on the track row nearest its rail that its implant encloses by psd.5a / nsd.5a.
  int jp = 0, jn = t.tracks - 1;
  while (jp < t.tracks && t.track_y(jp) - th / 2 - yl(psdm) < x_.r("psd.5a")) ++jp;
  while (jn >= 0 && yh(nsdm) - (t.track_y(jn) + th / 2) < x_.r("nsd.5a")) --jn;
  need(jp < jn, "no track rows for the taps between the rail bands");
  const Coord xc = r_.x_of(p), yp = t.track_y(jp), yn = t.track_y(jn);
  const Rect ptap = rect(xc - tw / 2, yp - th / 2, xc + tw / 2, yp + th / 2);
  const Rect ntap = rect(xc - tw / 2, yn - th / 2, xc + tw / 2, yn + th / 2);
  need(yh(psdm) - yh(ptap) >= x_.r("psd.5a"), "psdm does not enclose the p-tap");
  need(yl(ntap) - yl(nsdm) >= x_.r("nsd.5a") && yl(ntap) - t.nwell_y >= x_.r("difftap.10"), "n-tap enclosure");
  need(t.nwell_y - yh(ptap) >= x_.r("difftap.11"), "p-tap too close to the n-well");
  // Edge keep-out (docs/template.md, "Edge keep-outs"): the taps keep difftap.3 / 2 from the left
  // edge (the generator names the track: refused when closer) and from the right edge (finish
  // makes the width cover them plus it).
  const Coord keep = r_.edge_keep("tap");
  if (xl(ptap) < keep) {
    char b[160];
    std::snprintf(b, sizeof b, "the taps on half site %d start at x %.3f um, closer than difftap.3 / 2 = %.3f um to the left edge",
                  p, xl(ptap) / 1000.0, keep / 1000.0);
    throw std::runtime_error(s_.name() + ": " + b);
  }
  tap_right_ = xh(ptap) + keep;
  c_.add("tap", ptap);
  c_.add("tap", ntap);
  // One licon centred in each tap; an li1 strap into the rail (li.5 past the licon on the far side).
  const Rect pl = rect(xc - lc / 2, yp - lc / 2, xc + lc / 2, yp + lc / 2);
  const Rect nl = rect(xc - lc / 2, yn - lc / 2, xc + lc / 2, yn + lc / 2);
  r_.cut("licon1", "VGND", pl);
  r_.cut("licon1", "VPWR", nl);
  r_.shape("li1", "VGND", rect(xl(pl), 0, xh(pl), yh(pl) + x_.r("li.5")));
  r_.shape("li1", "VPWR", rect(xl(nl), yl(nl) - x_.r("li.5"), xh(nl), h));
}

Cell CellLayout::finish() {
  const Template& t = x_.tpl;
  Coord need = std::max(r_.right_need(), tap_right_);
  if (rows_) need = std::max(need, rows_->commit(c_));
  int sites = static_cast<int>((need + t.site - 1) / t.site);
  if (mirror_axis_) {
    if (mirror_axis_ / 2 < sites)
      throw std::runtime_error(s_.name() + ": the halves need " + std::to_string(sites) + " sites, more than their mirror's " +
                               std::to_string(mirror_axis_ / 2));
    sites = mirror_axis_ / 2;
  }
  sites = std::max(sites, 1);
  const Coord w = t.width(sites), h = t.height;
  draw_frame(c_, x_, sites, /*logic_implants=*/!taps_);
  if (taps_) {
    c_.add("psdm", rect(0, tap_psdm_y_.first, w, tap_psdm_y_.second));
    c_.add("nsdm", rect(0, tap_nsdm_y_.first, w, tap_nsdm_y_.second));
    c_.add("nsdm", rect(0, 0, w, t.rail_implant_band));
    c_.add("psdm", rect(0, h - t.rail_implant_band, w, h));
  }
  // The rails take part in the router's checks (straps join them; nothing may come too close).
  const Coord m = x_.r("ct.1");
  for (const auto& [net, y] : {std::make_pair(std::string("VGND"), Coord(0)), std::make_pair(std::string("VPWR"), h)}) {
    if (!s_.is_port(net)) throw std::runtime_error(s_.name() + ": the schematic has no port " + net);
    r_.shape("li1", net, rect(0, y - t.li_rail_width / 2, w, y + t.li_rail_width / 2));
    r_.shape("met1", net, rect(0, y - t.rail_width / 2, w, y + t.rail_width / 2));
    for (int k = 0; k * t.rail_mcon_pitch + t.track_offset_x < w; ++k) {
      const Coord xm = t.track_offset_x + k * t.rail_mcon_pitch;
      r_.cut("mcon", net, rect(xm - m / 2, y - m / 2, xm + m / 2, y + m / 2));
    }
  }
  r_.finish(c_, rect(0, 0, w, h));
  supply_pins(c_, x_);
  if (s_.is_port("VPB") || s_.is_port("VNB")) {
    if (!rows_ || rows_->placed().empty()) throw std::runtime_error(s_.name() + ": body ports without devices");
    const Placed* first_n = nullptr;
    int g = rows_->placed().front().gate;
    for (const Placed& p : rows_->placed()) {
      g = std::min(g, p.gate);
      if (p.row == RowKind::N && (!first_n || p.gate < first_n->gate)) first_n = &p;
    }
    if (!first_n) throw std::runtime_error(s_.name() + ": no n device for the substrate label");
    const Coord xg = r_.x_of(first_n->gate);
    body_pins(c_, x_, Point(r_.x_of(g), t.track_y(t.tracks - 2)), Point(xg, cy(first_n->diff)));
  }
  std::vector<std::string> order;
  for (const Pin& p : c_.pins()) order.push_back(p.name);
  if (order != s_.ports())
    throw std::runtime_error(s_.name() + ": the layout's pins are not in the schematic's port order");
  return c_;
}

}  // namespace upd
