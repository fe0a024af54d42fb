#include "geom/mag_writer.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <utility>
#include <vector>

namespace upd {
namespace {

constexpr long kTimestamp = 946684800;  // 2000-01-01 00:00:00 UTC, fixed for reproducible output
constexpr Coord kUnit = 5;              // nm per .mag unit under "magscale 1 2"

std::string u(Coord nm) { return std::to_string(nm / kUnit); }

std::string rect_text(const Rect& r) {
  return u(xl(r)) + " " + u(yl(r)) + " " + u(xh(r)) + " " + u(yh(r));
}

const char* dir_text(PinDir d) {
  switch (d) {
    case PinDir::Input: return "input";
    case PinDir::Output: return "output";
    default: return "bidirectional";
  }
}
const char* use_text(PinUse u) {
  switch (u) {
    case PinUse::Power: return "power";
    case PinUse::Ground: return "ground";
    default: return "signal";
  }
}

// Magic types of the cell's own shapes, in a fixed order.
std::vector<std::pair<std::string, PolySet>> magic_types(const Cell& c) {
  const PolySet& nwell = c.shapes("nwell");
  const PolySet& diff = c.shapes("diff");
  const PolySet& tap = c.shapes("tap");
  const PolySet& poly = c.shapes("poly");
  const PolySet& licon = c.shapes("licon1");
  const PolySet& nsdm = c.shapes("nsdm");
  const PolySet& psdm = c.shapes("psdm");
  const PolySet& sc = c.shapes("areaid.sc");
  const PolySet& mcon = c.shapes("mcon");

  PolySet diff_n = subtract(intersect(diff, nsdm), nwell);
  PolySet diff_p = intersect(intersect(diff, psdm), nwell);
  PolySet tap_n = intersect(tap, nsdm);
  PolySet tap_p = intersect(tap, psdm);
  auto fail = [&](const char* what) {
    throw std::runtime_error("cell " + c.name() + ": " + what + " has no Magic type");
  };
  if (!empty(subtract(diff, unite(diff_n, diff_p)))) fail("diffusion outside nsdm-outside-nwell / psdm-inside-nwell");
  if (!empty(subtract(tap, unite(tap_n, tap_p)))) fail("tap without nsdm or psdm");
  if (!empty(intersect(tap_n, tap_p)) || !empty(intersect(nsdm, psdm))) fail("overlapping nsdm and psdm");

  PolySet gate_n = intersect(diff_n, poly), gate_p = intersect(diff_p, poly);
  PolySet pc = subtract(intersect(licon, poly), diff);
  PolySet ndc = intersect(licon, diff_n), pdc = intersect(licon, diff_p);
  PolySet nsc = intersect(licon, tap_n), psc = intersect(licon, tap_p);
  PolySet classified = unite(unite(unite(pc, ndc), unite(pdc, nsc)), psc);
  if (!empty(subtract(licon, classified))) fail("licon not on poly, diffusion or tap");
  if (!empty(intersect(licon, intersect(poly, diff)))) fail("licon over a gate");

  PolySet pwell_seed = sized(subtract(unite(diff, tap), nwell), 130);
  PolySet pwell = subtract(sized(sized(pwell_seed, 420), -420), nwell);

  std::vector<std::pair<std::string, PolySet>> t;
  t.emplace_back("nwell", nwell);
  t.emplace_back("pwell", pwell);
  t.emplace_back("scnmos", intersect(gate_n, sc));
  t.emplace_back("nmos", subtract(gate_n, sc));
  t.emplace_back("scpmos", intersect(gate_p, sc));
  t.emplace_back("pmos", subtract(gate_p, sc));
  t.emplace_back("ndiff", subtract(subtract(diff_n, poly), licon));
  t.emplace_back("pdiff", subtract(subtract(diff_p, poly), licon));
  t.emplace_back("nsubdiff", subtract(tap_n, licon));
  t.emplace_back("psubdiff", subtract(tap_p, licon));
  t.emplace_back("ndiffc", ndc);
  t.emplace_back("pdiffc", pdc);
  t.emplace_back("nsubdiffcont", nsc);
  t.emplace_back("psubdiffcont", psc);
  t.emplace_back("poly", subtract(subtract(poly, diff), licon));
  t.emplace_back("polycont", pc);
  t.emplace_back("locali", subtract(subtract(c.shapes("li1"), licon), mcon));
  t.emplace_back("viali", mcon);
  t.emplace_back("metal1", subtract(c.shapes("met1"), mcon));
  return t;
}

std::string magic_layer(const std::string& pin_layer) {
  if (pin_layer == "li1") return "locali";
  if (pin_layer == "met1") return "metal1";
  if (pin_layer == "nwell") return "nwell";
  return "pwell";
}

// Bounding box of everything a cell draws, children included (in the cell's coordinates).
Rect bbox(const Cell& c, const Library& lib) {
  PolySet all;
  for (const auto& [layer, set] : c.layers()) all = unite(all, set);
  for (const Instance& i : c.instances()) {
    const Cell* child = lib.find(i.cell);
    if (!child) throw std::runtime_error("cell " + c.name() + ": unknown child '" + i.cell + "'");
    Rect b = bbox(*child, lib);
    add(all, moved(oriented(b, i.orient), i.at.x(), i.at.y()));
  }
  Rect r;
  if (!extents(all, r)) r = c.boundary();
  return r;
}

}  // namespace

void write_mag(const Cell& cell, const Library& lib, const std::string& path) {
  std::ostringstream o;
  o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp " << kTimestamp << "\n";
  for (const auto& [type, set] : magic_types(cell)) {
    std::vector<Rect> rs = rectangles(set);
    if (rs.empty()) continue;
    o << "<< " << type << " >>\n";
    for (const Rect& r : rs) o << "rect " << rect_text(r) << "\n";
  }
  for (const Instance& i : cell.instances()) {
    // transform a b c d e f maps (x, y) to (a x + b y + c, d x + e y + f).
    o << "use " << i.cell << "  " << i.name << "\n";
    o << "timestamp " << kTimestamp << "\n";
    o << "transform " << (flips_x(i.orient) ? -1 : 1) << " 0 " << u(i.at.x()) << " 0 " << (flips_y(i.orient) ? -1 : 1)
      << " " << u(i.at.y()) << "\n";
    const Cell* child = lib.find(i.cell);
    if (!child) throw std::runtime_error("cell " + cell.name() + ": unknown child '" + i.cell + "'");
    o << "box " << rect_text(bbox(*child, lib)) << "\n";
  }
  if (!cell.pins().empty()) {
    o << "<< labels >>\n";
    int index = 1;
    for (const Pin& p : cell.pins()) {
      for (const Point& pt : p.labels) {
        Rect at = rect(pt.x(), pt.y(), pt.x(), pt.y());
        for (const Rect& r : p.shapes)
          if (boost::polygon::contains(r, pt)) at = r;
        o << "flabel " << magic_layer(p.layer) << " s " << rect_text(at) << " 0 FreeSans 200 0 0 0 " << p.name << "\n";
        o << "port " << index << " nsew " << use_text(p.use) << " " << dir_text(p.dir) << "\n";
      }
      ++index;
    }
  }
  const Rect& b = cell.boundary();
  o << "<< properties >>\n";
  o << "string FIXED_BBOX " << rect_text(b) << "\n";
  o << "<< end >>\n";
  std::ofstream out(path);
  if (!out) throw std::runtime_error("cannot write " + path);
  out << o.str();
  if (!out) throw std::runtime_error("cannot write " + path);
}

}  // namespace upd
