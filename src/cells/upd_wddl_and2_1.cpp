// upd_wddl_and2_1 -- WDDL AND2 (schematic: views/cdl/upduo.cdl, .SUBCKT upd_wddl_and2_1).
//
// True rail X_T = A_T & B_T: NAND2 (nd_t) then an inverter; false rail X_F = A_F | B_F: NOR2
// (nd_f) then an inverter -- the true rail's dual.  The generator writes the true half only: its
// columns (output inverter, then B, then A, so the NAND's series stack ends at its output) and its
// wiring; the engine places the false half as the mirror (n and p swapped, nets and devices
// through the rail map) and the same wiring code draws it, so the two rails are alike by
// construction.  Between the halves the diffusions break (no common net but the supplies).
//
// Wiring of a half: X on the free track outside the output contacts, li1, joining the n and p
// drains (its pin); nd from the NAND's n output and p output to the inverter's gate pad on met1:
// along a row inside the n diffusions, up the inverter's gate track, along a row inside the p
// diffusions.  The inputs are the gates' own three-row pins.
#include "cells/registry.hpp"
#include "engine/layout.hpp"

namespace upd {
namespace {

constexpr int kRowN = 3, kRowP = 8;  // the rows where wires leave the n and p diffusions: their inner ends

void wire(Half& h) {
  const std::string x = h.d_of("XN3_T"), nd = h.g_of("XN3_T");
  // X: the free track outside the output contacts, joining both drains.
  const int out = h.step(h.term("XN3_T", x), -1);
  h.li(x, {h.at("XN3_T", x, kRowN), {out, kRowN}, {out, kRowP}, h.at("XP3_T", x, kRowP)});
  h.pin(x, out, kRowN, kRowP, (kRowN + kRowP) / 2);
  // nd: NAND n output and p output to the inverter's gate pad, on met1 up the inverter's track.
  const GridPt n_out = h.at("XN1_T", nd, kRowN), p_out = h.at("XP2_T", nd, kRowP), pad = h.pad("XN3_T");
  h.mcon(nd, n_out, true);
  h.mcon(nd, p_out, true);
  h.mcon(nd, pad, true);
  h.m1(nd, {n_out, {pad.p, kRowN}, {pad.p, kRowP}, p_out});
  // Inputs: each gate's own pin.
  h.pin_gate("XN1_T");
  h.pin_gate("XN2_T");
}

Cell build(const Ctx& x) {
  CellLayout L(x, "upd_wddl_and2_1");
  auto [t, f] = L.place_dual({{{"XN3_T", "X_T"}, {"XP3_T", "X_T"}},  // output inverter
                              {{"XN2_T"}, {"XP2_T"}},                 // B_T
                              {{"XN1_T"}, {"XP1_T"}}},                // A_T
                             {{"A_T", "A_F"}, {"B_T", "B_F"}, {"X_T", "X_F"}, {"nd_t", "nd_f"}, {"s_t", "s_f"}},
                             /*dual=*/true);
  wire(t);
  wire(f);
  return L.finish();
}

}  // namespace

UPD_REGISTER_CELL(upd_wddl_and2_1, CellKind::Logic, build);

}  // namespace upd
