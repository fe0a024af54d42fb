"""The tolerance gates of the Liberty checks, in one place (tests/char/test_gates.py proves each).

FRESH: committed Liberty vs a fresh characterization of the same netlists (same deck, so any
       drift means the committed file is stale or edited): 1 % or an absolute floor per unit.
INDEP: committed Liberty vs the independent bench (another deck, other time steps): 5 % or a
       floor; pin capacitance is held to 0.5 % so that a swapped rise/fall capacitance cannot
       pass (upd_inv_1: they differ by 3-4 %; upd_wddl_and2_1's A_T by 2.0 %, which the swap
       check needs beyond twice the limit; the two benches agree on it to about 0.05 %).
Units as in the Liberty files: time ns, capacitance pF, internal energy pJ, leakage nW, area um2.
The floors are the figure's resolution in that unit: 0.5 ps (given), and for the others about
1 % of the smallest figure of that kind in an inverter's library (pin capacitance ~2.5 fF ->
0.01 fF; internal energy ~1.3 fJ at the smallest point -> 0.01 fJ; leakage ~3 pW -> 0.01 pW).
"""
import os
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..")))
from scripts.upduo.gate import limit, within  # noqa: E402

UNITS = ("time", "cap", "energy", "leakage", "area")

FRESH = {"time": (0.01, 0.0005), "cap": (0.01, 1e-5), "energy": (0.01, 1e-5),
         "leakage": (0.01, 1e-5), "area": (0.01, 1e-6)}

INDEP = {"time": (0.05, 0.002), "cap": (0.005, 1e-5), "energy": (0.05, 0.0005),
         "leakage": (0.05, 1e-5), "area": (0.001, 1e-6)}

GATES = {"fresh": FRESH, "indep": INDEP}


def ok(gate, unit, measured, reference):
    rel, abs_ = GATES[gate][unit]
    return within(measured, reference, rel, abs_)


def bound(gate, unit, reference):
    rel, abs_ = GATES[gate][unit]
    return limit(reference, rel, abs_)
