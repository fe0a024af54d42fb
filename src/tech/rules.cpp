#include "tech/rules.hpp"

#include "tech/table_reader.hpp"

#include <cmath>
#include <stdexcept>

namespace upd {

Rules Rules::load(const std::string& path) {
  Rules r;
  r.path_ = path;
  for (const TableRow& row : read_table(path)) {
    const auto& f = row.fields;
    if (f[0] == "layer") {
      if (f.size() != 4 || !is_uint(f[2]) || !is_uint(f[3]))
        throw std::runtime_error(row.where() + ": malformed layer row: " + row.text);
      if (r.layers_.count(f[1])) throw std::runtime_error(row.where() + ": layer '" + f[1] + "' defined twice");
      r.layers_[f[1]] = GdsLayer{std::stoi(f[2]), std::stoi(f[3])};
    } else if (f[0] == "rule") {
      double v = 0;
      if (f.size() < 3 || !parse_number(f[2], v))
        throw std::runtime_error(row.where() + ": malformed rule row: " + row.text);
      if (r.values_.count(f[1])) throw std::runtime_error(row.where() + ": rule '" + f[1] + "' defined twice");
      r.values_[f[1]] = v;
    } else {
      throw std::runtime_error(row.where() + ": unknown record '" + f[0] + "' (expected layer or rule): " + row.text);
    }
  }
  if (!r.values_.count("grid")) throw std::runtime_error(path + ": no 'rule grid' row");
  return r;
}

const GdsLayer& Rules::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw std::runtime_error("unknown layer '" + name + "' (not in " + path_ + ")");
  return it->second;
}

Coord Rules::nm(const std::string& id) const {
  auto it = values_.find(id);
  if (it == values_.end()) throw std::runtime_error("unknown rule '" + id + "' (not in " + path_ + ")");
  double v = it->second * 1000.0;
  Coord c = static_cast<Coord>(std::llround(v));
  if (std::fabs(v - c) > 1e-6) throw std::runtime_error("rule '" + id + "' is not a whole number of nm");
  return c;
}

double Rules::nm2(const std::string& id) const {
  auto it = values_.find(id);
  if (it == values_.end()) throw std::runtime_error("unknown rule '" + id + "' (not in " + path_ + ")");
  return it->second * 1e6;
}

Coord Rules::up(Coord v) const {
  Coord g = grid();
  return ((v + g - 1) / g) * g;
}

}  // namespace upd
