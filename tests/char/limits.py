"""The tolerance gates of the Liberty checks, in one place (tests/char/test_gates.py proves each).

FRESH: committed Liberty vs a fresh characterization of the same netlists (same deck, so any
       drift means the committed file is stale or edited): 1 % or an absolute floor per unit.
INDEP: committed Liberty vs the independent bench (another deck, other time steps): 5 % or a
       floor; pin capacitance is held to 0.5 % so that a swapped rise/fall capacitance cannot
       pass (upd_inv_1: they differ by 3-4 %; upd_wddl_and2_1's A_T by 2.0 %, which the swap
       check needs beyond twice the limit; the two benches agree on it to about 0.05 %).
Units as in the Liberty files: time ns, capacitance pF, internal energy pJ, leakage nW, area um2.
Each floor lies below half the smallest non-zero figure it is applied to, so that figure at twice
or at half its value fails (tests/floors.py proves it on the figures each check compares: the
tests char.floors.*).  A floor serves a figure at or near zero only; each is the figure's
resolution in its unit (0.5 ps given; the others about 1 % of the smallest figure of their kind
when they were set).  Smallest figures (the committed and the fresh libraries, both corners;
INDEP: the entries the bench checks):
  time     0.5 ps (FRESH, given) against the 10 ps of index_1 and STA arrivals from 150 ps;
           2 ps (INDEP) against delays from 17.4 ps and transitions from 11.1 ps at the
           bench's grid points (upd_inv_1 at the table corner (0,0), tt);
  cap      0.01 fF against the 0.5 fF of index_2 (FRESH) and pin capacitances from 2.35 fF;
  energy   0.01 fJ (FRESH): internal energy is signed and crosses zero inside a table (the
           supply energy less the load's share): its smallest magnitude is 0.070 fJ (upd_inv_1
           fall_power at tt, 0.65 ns / 0.5 fF; 0.22 fJ at ss).  0.5 fJ (INDEP) against 1.03 fJ,
           the smallest at the bench's grid points (upd_inv_1 fall_power at ss, (6,0);
           upd_wddl_and2_1 A_F fall_power at tt, (3,3): 1.16 fJ);
  leakage  0.01 pW against 3.4 pW (upd_inv_1, A = 0, tt);
  area     1e-6 um2 against 1.88 um2 (upd_tap_1).
A figure that is exactly zero (upd_tap_1's leakage: no device, no current path) cannot be
damaged to twice or half; it is held near zero by the floor, which lies below the smallest
non-zero figure of its unit, so a zero figure damaged to any figure the library states fails.
equal(): figures written from the same numbers (capacitance = max(rise, fall), max_transition =
the largest index_1, a table point = the point the bench measured): relative only, 1e-9 of the
figure for float noise of decimal text, no floor (a zero equals only zero).
level(): a simulated output level (fraction of VDD) against the function's 0 / 1: within LEVEL.
reaches(): maxcap.py's window, the slowest output transition an output pin's own tables give at
its max_capacitance (below the largest index_2) against its max_transition: from MAXCAP_TIME
below it up to it (EQUAL_REL for float noise either side).  0.5 ps against the figures it is
applied to: max_transition (1.5 ns, the largest index_1) and the transition within 0.5 ps below
it, so the figure at twice or at half fails (tests/floors.py maxcap, on the files maxcap.py checks).
RECORD, when a list, gets (gate, unit, measured, reference, where) of every comparison made here
(tests/floors.py reads the figures each gate is applied to); None otherwise.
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
EQUAL_REL = 1e-9     # equal(): float noise of decimal text, relative
LEVEL = 0.05         # level(): output level within 5 % of VDD of the function's value
# maxcap.py: an output pin's max_capacitance below the largest index_2 must put the slowest
# output transition its own tables give there within MAXCAP_TIME below max_transition (never
# above): the time figures' resolution (FRESH's floor, 0.5 ps); the characterizer writes the
# crossing rounded down in the 7th digit, a few fs at most
MAXCAP_TIME = 0.0005  # ns
RECORD = None


def _record(gate, unit, measured, reference, where):
    if RECORD is not None:
        RECORD.append((gate, unit, measured, reference, where))


def ok(gate, unit, measured, reference, where=""):
    """where: what the figure is (only for RECORD)."""
    _record(gate, unit, measured, reference, where)
    rel, abs_ = GATES[gate][unit]
    return within(measured, reference, rel, abs_)


def equal(measured, reference, where=""):
    _record("equal", "any", measured, reference, where)
    return abs(measured - reference) <= EQUAL_REL * abs(reference)


def level(measured, reference, where=""):
    _record("level", "VDD", measured, reference, where)
    return abs(measured - reference) < LEVEL


def reaches(measured, reference, where=""):
    """maxcap.py: measured (the slowest tabled output transition at max_capacitance) lies from
    MAXCAP_TIME below reference (max_transition) up to it."""
    _record("maxcap", "time", measured, reference, where)
    noise = EQUAL_REL * abs(reference)
    return reference - MAXCAP_TIME - noise <= measured <= reference + noise


def bound(gate, unit, reference):
    rel, abs_ = GATES[gate][unit]
    return limit(reference, rel, abs_)
