# Dual-rail conventions

Fixed for every Upduo cell from `upd_wddl_and2_1` on; the benches, views and checks rely on them
by name. (How to work on the repository: `docs/working.md`.)

## Pins and port order

| pin | meaning |
|---|---|
| `A_T`, `A_F` | true and false rail of input A |
| `B_T`, `B_F` | true and false rail of input B (and `C_T`/`C_F`, ... for wider cells) |
| `CLK` | precharge clock of clocked cells (SABL, dual-rail domino, the precharge flops) |
| `X_T`, `X_F` | true and false rail of the output |
| `VPWR VGND VPB VNB` | supplies, then bodies, as in every cell |

CDL port order (`views/cdl/upduo.cdl`, `.SUBCKT` line and `*.PININFO` in the same order):

    A_T A_F B_T B_F [CLK] X_T X_F VPWR VGND VPB VNB

Internal nets of a rail end in `_t` or `_f` (`nd_t`, `s_f`); a rail's devices end in `_T` or
`_F` (`XN1_T`). Swapping every `_T`/`_t` with `_F`/`_f` maps one rail onto the other: the layout
engine draws a false half as the mirror of its true half through that map
(`src/engine/half.hpp`).

## Codes

- A pair (`A_T`, `A_F`) carries a **valid code** when exactly one rail is 1: A = 1 is
  `A_T = 1, A_F = 0`, A = 0 is `A_T = 0, A_F = 1`.
- The **spacer** (precharge value) is both rails 0. `A_T = A_F = 1` is never legal.
- An evaluation goes from the spacer to a valid code on every input pair, each rail rising at
  most once (monotonic); a return to the spacer lowers the one rail that rose. A cell's outputs
  then go from the spacer to one valid code and back: exactly one output rail rises per cycle,
  whatever the data, which is what makes the energy per cycle data-independent to first order.
- Static cells (WDDL) precharge by their inputs: spacer in, spacer out.
- **Clocked cells**: `CLK = 0` precharges (outputs `X_T = X_F = 0`), `CLK = 1` evaluates.

## Cell names

`upd_<topology>_<function>_<drive>`, topology one of

| topology | meaning |
|---|---|
| `wddl` | wave dynamic differential logic: a static positive gate per rail (true rail the function, false rail its dual) |
| `sabl` | sense-amplifier-based logic: one differential pull-down network under a clocked sense amplifier |
| `ddom` | dual-rail domino: a footed dynamic gate per rail with a keeper and an output inverter |

e.g. `upd_wddl_and2_1`, `upd_ddom_and2_1`, `upd_sabl_and2_1`. Single-rail helper cells keep
their plain names (`upd_inv_1`, `upd_tap_1`).
