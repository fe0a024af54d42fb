"""The tolerance gates of flow/signoff/function.py, just inside and just past each limit.

Run one case: test_function_gates.py Class.test_name (unittest id); all: no argument.
Settle gate: output within 10 % of the swing of its rail (relative to the swing).
Tie gate (DC test of taps): each probe within TIE_V of its rail, either side (absolute).
Leak gate: VPWR current within LEAK_A of the pull currents, either side (absolute).
"Just" is 1e-3 of the limit, far above float noise and far below any real margin.
"""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(REPO, "flow", "signoff"))
sys.path.insert(0, REPO)

import function as fn  # noqa: E402
from scripts.upduo import gate  # noqa: E402

J = 1e-3  # "just": a thousandth of the limit


class Settle(unittest.TestCase):
    def check(self, vdd, want_high, offset_frac, expect):
        lim = fn.SETTLE_FRAC * vdd
        rail = vdd if want_high else 0.0
        v = rail - lim * offset_frac if want_high else rail + lim * offset_frac
        self.assertEqual(gate.settled(v, 0.0, vdd, want_high, fn.SETTLE_FRAC), expect, (vdd, want_high, v))

    def test_high_just_inside_passes(self):
        for vdd in (1.8, 1.6):
            self.check(vdd, True, 1 - J, True)

    def test_high_just_past_fails(self):
        for vdd in (1.8, 1.6):
            self.check(vdd, True, 1 + J, False)

    def test_low_just_inside_passes(self):
        for vdd in (1.8, 1.6):
            self.check(vdd, False, 1 - J, True)

    def test_low_just_past_fails(self):
        for vdd in (1.8, 1.6):
            self.check(vdd, False, 1 + J, False)


PROBES = [("VPB", "n-well", 0.23, 3.0), ("VNB", "substrate", 0.23, 0.9)]


class Ties(unittest.TestCase):
    vdd = 1.8

    def verdicts(self, vpb, vnb, i=None):
        if i is None:
            i = -len(PROBES) * self.vdd / fn.PULL_OHM
        return {t.split(" ")[0]: ok for t, ok in fn.tie_verdicts({"VPB": vpb, "VNB": vnb}, self.vdd, PROBES, i)}

    def test_well_just_inside_below_passes(self):
        self.assertTrue(self.verdicts(self.vdd - fn.TIE_V * (1 - J), 0.0)["VPB"])

    def test_well_just_past_below_fails(self):
        self.assertFalse(self.verdicts(self.vdd - fn.TIE_V * (1 + J), 0.0)["VPB"])

    def test_well_just_inside_above_passes(self):
        self.assertTrue(self.verdicts(self.vdd + fn.TIE_V * (1 - J), 0.0)["VPB"])

    def test_well_just_past_above_fails(self):
        self.assertFalse(self.verdicts(self.vdd + fn.TIE_V * (1 + J), 0.0)["VPB"])

    def test_substrate_just_inside_above_passes(self):
        self.assertTrue(self.verdicts(self.vdd, fn.TIE_V * (1 - J))["VNB"])

    def test_substrate_just_past_above_fails(self):
        self.assertFalse(self.verdicts(self.vdd, fn.TIE_V * (1 + J))["VNB"])

    def test_substrate_just_inside_below_passes(self):
        self.assertTrue(self.verdicts(self.vdd, -fn.TIE_V * (1 - J))["VNB"])

    def test_substrate_just_past_below_fails(self):
        self.assertFalse(self.verdicts(self.vdd, -fn.TIE_V * (1 + J))["VNB"])

    def pull(self):
        return len(PROBES) * self.vdd / fn.PULL_OHM

    def test_leak_just_inside_above_passes(self):
        self.assertTrue(self.verdicts(self.vdd, 0.0, -(self.pull() + fn.LEAK_A * (1 - J)))["I(VPWR):"])

    def test_leak_just_past_above_fails(self):
        self.assertFalse(self.verdicts(self.vdd, 0.0, -(self.pull() + fn.LEAK_A * (1 + J)))["I(VPWR):"])

    def test_leak_just_inside_below_passes(self):
        self.assertTrue(self.verdicts(self.vdd, 0.0, -(self.pull() - fn.LEAK_A * (1 - J)))["I(VPWR):"])

    def test_leak_just_past_below_fails(self):
        self.assertFalse(self.verdicts(self.vdd, 0.0, -(self.pull() - fn.LEAK_A * (1 + J)))["I(VPWR):"])


if __name__ == "__main__":
    if len(sys.argv) > 1:
        suite = unittest.defaultTestLoader.loadTestsFromNames(sys.argv[1:], sys.modules[__name__])
        res = unittest.TextTestRunner(verbosity=2).run(suite)
        sys.exit(0 if res.wasSuccessful() and res.testsRun else 1)
    unittest.main(verbosity=2)
