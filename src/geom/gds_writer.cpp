#include "geom/gds_writer.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>
#include <vector>

namespace upd {
namespace {

enum : std::uint16_t {
  HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
  BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, SREF = 0x0A00,
  TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100,
  SNAME = 0x1206, TEXTTYPE = 0x1602, PRESENTATION = 0x1701, STRING = 0x1906, STRANS = 0x1A01, ANGLE = 0x1C05,
  MAG = 0x1B05,
};

class Stream {
 public:
  void record(std::uint16_t type, const std::vector<std::uint8_t>& body = {}) {
    std::size_t len = body.size() + 4;
    put16(static_cast<std::uint16_t>(len));
    put16(type);
    buf_.insert(buf_.end(), body.begin(), body.end());
  }
  void i16(std::uint16_t type, const std::vector<std::int16_t>& v) {
    std::vector<std::uint8_t> b;
    for (auto x : v) { b.push_back(static_cast<std::uint8_t>((x >> 8) & 0xff)); b.push_back(static_cast<std::uint8_t>(x & 0xff)); }
    record(type, b);
  }
  void i32(std::uint16_t type, const std::vector<std::int32_t>& v) {
    std::vector<std::uint8_t> b;
    for (auto x : v)
      for (int s = 24; s >= 0; s -= 8) b.push_back(static_cast<std::uint8_t>((static_cast<std::uint32_t>(x) >> s) & 0xff));
    record(type, b);
  }
  void str(std::uint16_t type, const std::string& s) {
    std::vector<std::uint8_t> b(s.begin(), s.end());
    if (b.size() % 2) b.push_back(0);
    record(type, b);
  }
  void real8(std::uint16_t type, const std::vector<double>& v) {
    std::vector<std::uint8_t> b;
    for (double x : v) {
      std::uint64_t r = encode(x);
      for (int s = 56; s >= 0; s -= 8) b.push_back(static_cast<std::uint8_t>((r >> s) & 0xff));
    }
    record(type, b);
  }
  const std::vector<std::uint8_t>& bytes() const { return buf_; }

 private:
  // GDSII 8-byte real: sign bit, 7-bit excess-64 base-16 exponent, 56-bit mantissa.
  static std::uint64_t encode(double x) {
    if (x == 0) return 0;
    std::uint64_t sign = 0;
    if (x < 0) { sign = 1ull << 63; x = -x; }
    int e2 = 0;
    std::frexp(x, &e2);              // x = f * 2^e2, f in [0.5, 1)
    int exp16 = (e2 + 3) / 4;        // smallest E with x < 16^E
    if (e2 + 3 < 0 && (e2 + 3) % 4) --exp16;
    // Scaling by a power of two is exact, and a double's 53 bits fit the 56-bit mantissa.
    std::uint64_t mant = static_cast<std::uint64_t>(std::ldexp(x, 56 - 4 * exp16));
    return sign | (static_cast<std::uint64_t>(exp16 + 64) << 56) | mant;
  }
  void put16(std::uint16_t v) { buf_.push_back(static_cast<std::uint8_t>(v >> 8)); buf_.push_back(static_cast<std::uint8_t>(v & 0xff)); }
  std::vector<std::uint8_t> buf_;
};

// 2000-01-01 00:00:00, twice (modification and access).
const std::vector<std::int16_t> kDate = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

void boundary(Stream& s, const GdsLayer& l, const Rect& r) {
  s.record(BOUNDARY);
  s.i16(LAYER, {static_cast<std::int16_t>(l.layer)});
  s.i16(DATATYPE, {static_cast<std::int16_t>(l.datatype)});
  s.i32(XY, {xl(r), yl(r), xh(r), yl(r), xh(r), yh(r), xl(r), yh(r), xl(r), yl(r)});
  s.record(ENDEL);
}

void text(Stream& s, const GdsLayer& l, const Point& p, const std::string& t) {
  s.record(TEXT);
  s.i16(LAYER, {static_cast<std::int16_t>(l.layer)});
  s.i16(TEXTTYPE, {static_cast<std::int16_t>(l.datatype)});
  s.i16(PRESENTATION, {5});  // centre / middle
  s.i32(XY, {p.x(), p.y()});
  s.str(STRING, t);
  s.record(ENDEL);
}

}  // namespace

void write_gds(const Library& lib, const std::string& libname, const std::string& path) {
  Stream s;
  s.i16(HEADER, {600});
  s.i16(BGNLIB, kDate);
  s.str(LIBNAME, libname);
  s.real8(UNITS, {1e-3, 1e-9});
  for (const Cell& c : lib.cells()) {
    const Rules& rules = c.rules();
    s.i16(BGNSTR, kDate);
    s.str(STRNAME, c.name());
    for (const auto& [layer, set] : c.layers())
      for (const Rect& r : rectangles(set)) boundary(s, rules.layer(layer), r);
    for (const Pin& p : c.pins()) {
      for (const Rect& r : p.shapes) boundary(s, rules.layer(p.layer + ".pin"), r);
      for (const Point& at : p.labels) text(s, rules.layer(p.layer + ".label"), at, p.name);
    }
    for (const Instance& i : c.instances()) {
      s.record(SREF);
      s.str(SNAME, i.cell);
      // GDS applies the reflection about x first, then the rotation: FS = reflect, FN = reflect
      // and rotate 180, S = rotate 180.
      if (flips_y(i.orient) != flips_x(i.orient)) s.i16(STRANS, {static_cast<std::int16_t>(0x8000)});
      else if (i.orient == Orient::S) s.i16(STRANS, {0});
      if (flips_x(i.orient)) s.real8(ANGLE, {180.0});
      s.i32(XY, {i.at.x(), i.at.y()});
      s.record(ENDEL);
    }
    s.record(ENDSTR);
  }
  s.record(ENDLIB);
  std::ofstream out(path, std::ios::binary);
  if (!out) throw std::runtime_error("cannot write " + path);
  out.write(reinterpret_cast<const char*>(s.bytes().data()), static_cast<std::streamsize>(s.bytes().size()));
  if (!out) throw std::runtime_error("cannot write " + path);
}

}  // namespace upd
