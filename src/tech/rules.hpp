// rules.hpp -- the committed rule table (tech/<kit>.rules): layer GDS numbers and rule values.
#pragma once

#include "geom/poly.hpp"

#include <map>
#include <string>

namespace upd {

struct GdsLayer {
  int layer = 0;
  int datatype = 0;
};

class Rules {
 public:
  // Reads the table.  Contract: throws std::runtime_error naming file:line and the row for a
  // malformed row, an unknown record kind, a duplicate name or a length rule off the grid.
  static Rules load(const std::string& path);

  // Layer by our name.  Throws std::runtime_error "unknown layer 'X'" if the table lacks it.
  const GdsLayer& layer(const std::string& name) const;
  bool has_layer(const std::string& name) const { return layers_.count(name) != 0; }

  // Length rule in nm (value x 1000, exact on the grid).  Throws "unknown rule 'X'".
  Coord nm(const std::string& id) const;
  // Area rule in nm^2.
  double nm2(const std::string& id) const;
  // Database grid in nm (rule 'grid').
  Coord grid() const { return nm("grid"); }
  // Round a length up to the grid.
  Coord up(Coord v) const;

  const std::string& path() const { return path_; }
  const std::map<std::string, GdsLayer>& layers() const { return layers_; }

 private:
  std::string path_;
  std::map<std::string, GdsLayer> layers_;
  std::map<std::string, double> values_;  // micrometres (or um^2)
};

}  // namespace upd
