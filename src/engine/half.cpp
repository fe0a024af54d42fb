#include "engine/half.hpp"

#include "engine/layout.hpp"

namespace upd {

Half::Half(CellLayout* L, bool mirrored, bool dual, std::map<std::string, std::string> nets,
           std::map<std::string, std::string> devs)
    : L_(L), mirrored_(mirrored), dual_(dual), nets_(std::move(nets)), devs_(std::move(devs)) {}

std::string Half::net(const std::string& n) const {
  auto it = nets_.find(n);
  return it == nets_.end() ? n : it->second;
}

std::string Half::dev(const std::string& d) const {
  auto it = devs_.find(d);
  return it == devs_.end() ? d : it->second;
}

int Half::gate(const std::string& d, int f) const { return L_->rows().gate(dev(d), f); }
int Half::term(const std::string& d, const std::string& n) const { return L_->rows().term(dev(d), net(n)); }
int Half::row(int j) const { return dual_ ? L_->ctx().tpl.tracks - 1 - j : j; }

const std::string& Half::d_of(const std::string& d) const { return L_->schematic().device(d).d; }
const std::string& Half::g_of(const std::string& d) const { return L_->schematic().device(d).g; }
const std::string& Half::s_of(const std::string& d) const { return L_->schematic().device(d).s; }

GridPt Half::at(const std::string& d, const std::string& n, int j) {
  L_->rows().reach(dev(d), net(n), row(j));
  return {term(d, n), j};
}

GridPt Half::pad(const std::string& d, int f) const { return {gate(d, f), row(L_->rows().pad_row(dev(d), f))}; }

void Half::li(const std::string& n, std::vector<GridPt> pts) {
  for (GridPt& p : pts) p = g(p);
  L_->router().li(net(n), pts);
}

void Half::m1(const std::string& n, std::vector<GridPt> pts) {
  for (GridPt& p : pts) p = g(p);
  L_->router().m1(net(n), pts);
}

void Half::mcon(const std::string& n, GridPt at, bool horizontal) { L_->router().mcon(net(n), g(at), horizontal); }

void Half::pin(const std::string& n, int p, int j0, int j1, int lj) {
  L_->router().pin(net(n), p, row(j0), row(j1), row(lj));
}

void Half::pin_gate(const std::string& d) {
  const std::string real = dev(d);
  const auto [lo, hi] = L_->rows().pin_rows(real);
  // the pin takes the net of the device's own gate in the schematic (a schematic change moves it)
  L_->router().pin(L_->schematic().device(real).g, gate(d), lo, hi, (lo + hi) / 2);
}

}  // namespace upd
