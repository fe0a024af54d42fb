// schematic.hpp -- one cell's hand-written schematic (.SUBCKT of views/cdl/upduo.cdl), as the
// layout engine reads it.  The generators take every device, net, W, L and model from here and
// never write the file: the schematic and the layout cannot disagree on a size, and LVS still
// compares the layout against this hand-written file.
#pragma once

#include "geom/poly.hpp"
#include "tech/rules.hpp"

#include <map>
#include <string>
#include <vector>

namespace upd {

// One MOSFET of the schematic.  Terminals in CDL order: drain, gate, source, body.
struct Device {
  std::string name;   // instance name as written (XN1_T)
  std::string model;  // sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8
  bool pmos = false;
  std::string d, g, s, b;
  Coord w = 0, l = 0;  // nm; w is the device's whole width
  int nf = 1;          // fingers (nf=): drawn as nf gates of w / nf each, sharing alternate terminals
  int line = 0;        // line of the device in the file
  // The diffusion terminal that is not `net` (d <-> s).  Contract: `net` is d or s, else throws.
  const std::string& other(const std::string& net) const;
  bool has_terminal(const std::string& net) const { return d == net || s == net; }
};

class Schematic {
 public:
  // Reads `.SUBCKT cell` from `path` (continuation lines '+' joined, '*' comments, '*.PININFO'
  // read).  Contract: throws std::runtime_error naming file:line and the device or net for
  //  - a file that cannot be read, or no `.SUBCKT cell` / no matching `.ENDS`;
  //  - a device with an unknown model (only the two kit devices above), a missing w= or l=, a
  //    parameter other than w=, l=, nf= (m= and the like: write fingers as nf=), an nf below 1, a W
  //    or L off the rule table's grid, a W per finger (W / nf) off the grid or below difftap.2 (the
  //    gate width inside areaid.standardc), or an L below poly.1a;
  //  - a device line with other than four nets before the model, or a duplicate device name;
  //  - a port no device uses (in a cell that has devices), an internal net only one terminal uses,
  //    or a *.PININFO entry that is not a port.
  // A cell without devices (the tap) is accepted with its ports.
  static Schematic read(const std::string& path, const std::string& cell, const Rules& rules);

  const std::string& name() const { return name_; }
  const std::string& file() const { return file_; }
  const std::vector<std::string>& ports() const { return ports_; }
  // PININFO kind of a port: 'I', 'O', 'B', 'P' (power), 'G' (ground); 0 when not given.
  char kind(const std::string& port) const;
  bool is_port(const std::string& net) const;
  const std::vector<Device>& devices() const { return devices_; }
  // Contract: throws "upd_x: no device 'XN9' in the schematic (file)" for an unknown name.
  const Device& device(const std::string& name) const;
  bool has_device(const std::string& name) const;
  // True when `net` is a port or a terminal of some device.
  bool has_net(const std::string& net) const;
  // Number of device terminals (d, g, s; not bodies) on `net`.
  int uses(const std::string& net) const;
  // "file:line" of a device.
  std::string where(const Device& d) const { return file_ + ":" + std::to_string(d.line); }

 private:
  std::string name_, file_;
  std::vector<std::string> ports_;
  std::map<std::string, char> kinds_;
  std::vector<Device> devices_;
};

}  // namespace upd
