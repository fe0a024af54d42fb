"""Tolerance gates shared by every check that compares a figure with a reference.

within(measured, reference, rel, abs_) passes when |measured - reference| is at most the larger
of rel*|reference| and abs_ (the issue's "within X % or Y, whichever is larger").  Each gate
has cases just past its limit on each side and of each kind: within() in tests/char/test_gates.py
(the Liberty gates) and tests/signoff/test_function_gates.py (the tap ties), settled() in
tests/signoff/test_function_gates.py, ratio_within() (the pin-capacitance gate, spec/pincap.spec)
in tests/signoff/test_pincap.py.  Every caller's absolute floor abs_ lies below half the smallest
non-zero figure it is applied to (else the gate passes anything from zero to twice a figure; a
figure of exactly zero is held within the floor): tests/floors.py proves it for each comparison
on the figures it compares.
"""


def limit(reference, rel, abs_):
    return max(abs(reference) * rel, abs_)


def within(measured, reference, rel, abs_):
    # A tiny epsilon absorbs float noise from decimal text; it is 1e-9 of the limit, far below
    # any "just past" case (which the tests place at 1e-3 of the limit).
    return abs(measured - reference) <= limit(reference, rel, abs_) * (1 + 1e-9)


def settled(v, rail_lo, rail_hi, want_high, frac=0.10):
    """Output within frac of the rail it should sit on (frac of the full swing)."""
    swing = rail_hi - rail_lo
    if want_high:
        return v >= rail_hi - frac * swing
    return v <= rail_lo + frac * swing


def ratio_within(measured, reference, lo, hi):
    """lo <= measured / reference <= hi (the pin-capacitance gate: C_extracted / C_schematic
    between ratio_min and ratio_max of spec/pincap.spec).  The same 1e-9 epsilon as within()
    absorbs float noise at a limit; a reference that is not positive never passes (nothing was
    measured)."""
    if not reference > 0:
        return False
    r = measured / reference
    return lo * (1 - 1e-9) <= r <= hi * (1 + 1e-9)
