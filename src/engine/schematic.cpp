#include "engine/schematic.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace upd {
namespace {

std::vector<std::string> words(const std::string& s) {
  std::vector<std::string> out;
  std::istringstream in(s);
  for (std::string w; in >> w;) out.push_back(w);
  return out;
}

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

struct Line {
  int no;
  std::string text;
};

}  // namespace

const std::string& Device::other(const std::string& net) const {
  if (net == d) return s;
  if (net == s) return d;
  throw std::runtime_error("device " + name + ": '" + net + "' is not a diffusion terminal (" + d + ", " + s + ")");
}

Schematic Schematic::read(const std::string& path, const std::string& cell, const Rules& rules) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read schematic " + path);
  // Join continuation lines, keep the first line number of each logical line.
  std::vector<Line> lines;
  std::string raw;
  for (int no = 1; std::getline(in, raw); ++no) {
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    if (!raw.empty() && raw[0] == '+' && !lines.empty()) {
      lines.back().text += " " + raw.substr(1);
      continue;
    }
    lines.push_back({no, raw});
  }
  Schematic s;
  s.name_ = cell;
  s.file_ = path;
  auto at = [&](int no) { return path + ":" + std::to_string(no) + ": " + cell + ": "; };
  bool inside = false, done = false;
  int start = 0;
  std::set<std::string> names;
  for (const Line& ln : lines) {
    std::vector<std::string> w = words(ln.text);
    if (w.empty()) continue;
    const std::string head = lower(w[0]);
    if (!inside) {
      if (head == ".subckt" && w.size() >= 2 && w[1] == cell) {
        inside = true;
        start = ln.no;
        s.ports_.assign(w.begin() + 2, w.end());
      }
      continue;
    }
    if (head == ".ends") {
      done = true;
      break;
    }
    if (head == "*.pininfo") {
      for (std::size_t i = 1; i < w.size(); ++i) {
        auto c = w[i].rfind(':');
        if (c == std::string::npos || c + 2 != w[i].size())
          throw std::runtime_error(at(ln.no) + "malformed *.PININFO entry '" + w[i] + "'");
        const std::string port = w[i].substr(0, c);
        if (std::find(s.ports_.begin(), s.ports_.end(), port) == s.ports_.end())
          throw std::runtime_error(at(ln.no) + "*.PININFO names '" + port + "', which is not a port of the .SUBCKT");
        s.kinds_[port] = w[i][c + 1];
      }
      continue;
    }
    if (head[0] == '*') continue;
    if (head[0] != 'x' && head[0] != 'm')
      throw std::runtime_error(at(ln.no) + "unexpected line '" + ln.text + "' (only MOSFETs are read)");
    // X<name> d g s b model w=.. l=..
    std::vector<std::string> nets;
    std::size_t i = 1;
    for (; i < w.size() && w[i].find('=') == std::string::npos; ++i) nets.push_back(w[i]);
    Device d;
    d.name = w[0];
    d.line = ln.no;
    if (nets.size() != 5)
      throw std::runtime_error(at(ln.no) + "device " + d.name + ": want 4 nets and a model, got '" + ln.text + "'");
    d.model = nets[4];
    if (d.model == "sky130_fd_pr__nfet_01v8") {
      d.pmos = false;
    } else if (d.model == "sky130_fd_pr__pfet_01v8") {
      d.pmos = true;
    } else {
      throw std::runtime_error(at(ln.no) + "device " + d.name + ": unknown model '" + d.model +
                               "' (sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8)");
    }
    d.d = nets[0];
    d.g = nets[1];
    d.s = nets[2];
    d.b = nets[3];
    if (!names.insert(d.name).second) throw std::runtime_error(at(ln.no) + "device " + d.name + " appears twice");
    bool has_w = false, has_l = false;
    for (; i < w.size(); ++i) {
      auto eq = w[i].find('=');
      if (eq == std::string::npos) throw std::runtime_error(at(ln.no) + "device " + d.name + ": bad parameter '" + w[i] + "'");
      const std::string key = lower(w[i].substr(0, eq)), val = w[i].substr(eq + 1);
      if (key == "nf") {
        char* end = nullptr;
        const long n = std::strtol(val.c_str(), &end, 10);
        if (end == val.c_str() || *end != '\0' || n < 1 || n > 64)
          throw std::runtime_error(at(ln.no) + "device " + d.name + ": nf=" + val + " is not a finger count (1 .. 64)");
        d.nf = static_cast<int>(n);
        continue;
      }
      if (key != "w" && key != "l")
        throw std::runtime_error(at(ln.no) + "device " + d.name + ": parameter " + key + "= is not supported (w=, l=, nf=; " +
                                 "write fingers as nf=)");
      char* end = nullptr;
      const double um = std::strtod(val.c_str(), &end);
      if (end == val.c_str() || *end != '\0' || !(um > 0))
        throw std::runtime_error(at(ln.no) + "device " + d.name + ": " + key + "=" + val + " is not a length in um");
      const double nm = um * 1000.0;
      const Coord v = static_cast<Coord>(std::llround(nm));
      if (std::fabs(nm - v) > 1e-6 || v % rules.grid() != 0)
        throw std::runtime_error(at(ln.no) + "device " + d.name + ": " + key + "=" + val + " is off the " +
                                 std::to_string(rules.grid()) + " nm grid");
      (key == "w" ? d.w : d.l) = v;
      (key == "w" ? has_w : has_l) = true;
    }
    if (!has_w || !has_l) throw std::runtime_error(at(ln.no) + "device " + d.name + ": w= and l= are both required");
    if (d.w % d.nf || (d.w / d.nf) % rules.grid())
      throw std::runtime_error(at(ln.no) + "device " + d.name + ": W " + std::to_string(d.w) + " nm in nf=" +
                               std::to_string(d.nf) + " fingers is off the " + std::to_string(rules.grid()) + " nm grid");
    if (d.w / d.nf < rules.nm("difftap.2"))
      throw std::runtime_error(at(ln.no) + "device " + d.name + ": W " + std::to_string(d.w / d.nf) + " nm" +
                               (d.nf > 1 ? " per finger" : "") + " below difftap.2 " + std::to_string(rules.nm("difftap.2")) +
                               " nm (the gate width inside areaid.standardc)");
    if (d.l < rules.nm("poly.1a"))
      throw std::runtime_error(at(ln.no) + "device " + d.name + ": L " + std::to_string(d.l) + " nm below poly.1a " +
                               std::to_string(rules.nm("poly.1a")) + " nm");
    s.devices_.push_back(d);
  }
  if (!inside) throw std::runtime_error(path + ": no .SUBCKT " + cell);
  if (!done) throw std::runtime_error(path + ":" + std::to_string(start) + ": .SUBCKT " + cell + " has no .ENDS");
  if (!s.devices_.empty()) {
    for (const std::string& p : s.ports_)
      if (s.uses(p) == 0 && std::none_of(s.devices_.begin(), s.devices_.end(), [&](const Device& d) { return d.b == p; }))
        throw std::runtime_error(path + ":" + std::to_string(start) + ": " + cell + ": port " + p + ": no device uses it");
    for (const Device& d : s.devices_)
      for (const std::string* n : {&d.d, &d.g, &d.s})
        if (!s.is_port(*n) && s.uses(*n) < 2)
          throw std::runtime_error(at(d.line) + "device " + d.name + ": net " + *n +
                                   " is used by this terminal only (no other device or port uses it)");
  }
  return s;
}

char Schematic::kind(const std::string& port) const {
  auto it = kinds_.find(port);
  return it == kinds_.end() ? 0 : it->second;
}

bool Schematic::is_port(const std::string& net) const {
  return std::find(ports_.begin(), ports_.end(), net) != ports_.end();
}

const Device& Schematic::device(const std::string& name) const {
  for (const Device& d : devices_)
    if (d.name == name) return d;
  throw std::runtime_error(name_ + ": no device '" + name + "' in the schematic (" + file_ + ")");
}

bool Schematic::has_device(const std::string& name) const {
  return std::any_of(devices_.begin(), devices_.end(), [&](const Device& d) { return d.name == name; });
}

bool Schematic::has_net(const std::string& net) const { return is_port(net) || uses(net) > 0; }

int Schematic::uses(const std::string& net) const {
  int n = 0;
  for (const Device& d : devices_) n += (d.d == net) + (d.g == net) + (d.s == net);
  return n;
}

}  // namespace upd
