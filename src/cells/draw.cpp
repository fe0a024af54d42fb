#include "cells/draw.hpp"

#include <stdexcept>

namespace upd {

void draw_frame(Cell& c, const Ctx& x, int sites, bool logic_implants) {
  const Template& t = x.tpl;
  const Coord w = t.width(sites), h = t.height;
  const Rect box = rect(0, 0, w, h);
  c.set_boundary(box);
  c.add("prBoundary", box);
  c.add("areaid.sc", box);
  c.add("nwell", rect(-t.nwell_ext_x, t.nwell_y, w + t.nwell_ext_x, h));
  if (logic_implants) {
    c.add("nsdm", rect(0, 0, w, t.implant_y));
    c.add("psdm", rect(0, t.implant_y, w, h));
  }
  const Coord m = x.r("ct.1");
  for (Coord y : {Coord(0), h}) {
    const Rect li = rect(0, y - t.li_rail_width / 2, w, y + t.li_rail_width / 2);
    c.add("li1", li);
    for (int k = 0; k * t.rail_mcon_pitch + t.track_offset_x < w; ++k) {
      Coord cxm = t.track_offset_x + k * t.rail_mcon_pitch;
      c.add("mcon", rect(cxm - m / 2, y - m / 2, cxm + m / 2, y + m / 2));
    }
  }
}

void supply_pins(Cell& c, const Ctx& x) {
  const Template& t = x.tpl;
  const Coord w = xh(c.boundary());
  for (Coord y : {t.height, Coord(0)}) {
    Pin p;
    p.name = (y == 0) ? "VGND" : "VPWR";
    p.layer = "met1";
    p.shapes = {rect(0, y - t.rail_width / 2, w, y + t.rail_width / 2)};
    p.labels = {Point(t.track_x(0), y)};
    p.dir = PinDir::Inout;
    p.use = (y == 0) ? PinUse::Ground : PinUse::Power;
    c.add_pin(p);
  }
}

std::vector<Coord> contact_row(Coord lo, Coord hi, Coord size, Coord space, Coord enc, const std::string& what) {
  const Coord avail = (hi - enc) - (lo + enc);
  if (avail < size) throw std::runtime_error(what + ": no room for a contact (" + std::to_string(hi - lo) + " nm)");
  const int n = static_cast<int>((avail + space) / (size + space));
  const Coord used = n * size + (n - 1) * space;
  Coord start = lo + enc + (avail - used) / 2;
  start -= start % 5;  // keep on the 5 nm grid, rounding towards lo (enclosure only grows at hi)
  if (start < lo + enc) start += 5;
  std::vector<Coord> out;
  for (int i = 0; i < n; ++i) out.push_back(start + i * (size + space));
  return out;
}

std::vector<Rect> diff_contacts(Cell& c, const Ctx& x, Coord x0, Coord lo, Coord hi) {
  const Coord s = x.r("licon.1");
  std::vector<Rect> out;
  for (Coord y : contact_row(lo, hi, s, x.r("licon.2"), x.r("licon.5a"), c.name() + " diffusion contacts")) {
    Rect r = rect(x0, y, x0 + s, y + s);
    c.add("licon1", r);
    out.push_back(r);
  }
  return out;
}

void li_pin(Cell& c, const Ctx& x, const std::string& name, const std::vector<Rect>& shapes, int kx, int ky,
            PinDir dir) {
  const Point at(x.tpl.track_x(kx), x.tpl.track_y(ky));
  const Rect landing = bloat(rect(at.x(), at.y(), at.x(), at.y()), x.r("li.1") / 2);
  bool ok = false;
  for (const Rect& r : shapes)
    if (boost::polygon::contains(r, landing)) ok = true;
  if (!ok) throw std::runtime_error(c.name() + ": pin " + name + " has no li1 landing on track crossing (" +
                                    std::to_string(at.x()) + "," + std::to_string(at.y()) + ")");
  Pin p;
  p.name = name;
  p.layer = "li1";
  p.shapes = shapes;
  p.labels = {at};
  p.dir = dir;
  p.use = PinUse::Signal;
  c.add_pin(p);
}

void body_pins(Cell& c, const Ctx& x, Point nw, Point sub) {
  const Coord half = x.r("li.1") / 2;  // a landing-sized pin box under each body text
  auto box = [&](Point p) { return bloat(rect(p.x(), p.y(), p.x(), p.y()), half); };
  Pin vpb;
  vpb.name = "VPB";
  vpb.layer = "nwell";
  vpb.shapes = {box(nw)};
  vpb.labels = {nw};
  vpb.use = PinUse::Power;
  c.add_pin(vpb);
  Pin vnb;
  vnb.name = "VNB";
  vnb.layer = "sub";
  vnb.shapes = {box(sub)};
  vnb.labels = {sub};
  vnb.use = PinUse::Ground;
  c.add_pin(vnb);
}

}  // namespace upd
