"""Tests of benches/lib/spurpattern.py: the spur that a static phase error e and a first-period
excess F give (the mismatch bench's per-seed spur), on patterns with answers known in closed
form."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import spurpattern as sp  # noqa: E402
from benches.lib.lockmeas import LockMeasError  # noqa: E402


def test_sinusoidal_edges_give_the_phase_modulation_sideband():
    # edges displaced by A cos(2 pi j / N): narrow-band phase modulation of the carrier by
    # beta = w0 A, sidebands beta / 2 below it; the falling edge in the middle of each period
    # moves by the mean of its two rising edges' displacements (A cos(pi / N))
    for n, a in ((24, 1e-12), (16, 2e-12)):
        tau = a * np.cos(2 * np.pi * np.arange(n + 1) / n)
        w0 = 2 * np.pi * n / sp.TREF
        want = 20 * math.log10(w0 * a / 2 * (1 + math.cos(math.pi / n)) / 2)
        assert sp.spur(np.diff(tau)) == pytest.approx(want, abs=0.05)
    # twice the displacement: 6 dB more
    tau = 2e-12 * np.cos(2 * np.pi * np.arange(25) / 24)
    assert sp.spur(np.diff(tau)) - sp.spur(np.diff(tau) / 2) == pytest.approx(6.02, abs=0.05)


def test_pattern_known_answer():
    p = sp.pattern(24, 3e-12, -2e-12)
    m = (-2e-12 - 3e-12) / 23
    assert len(p) == 24 and sum(p) == pytest.approx(0.0, abs=1e-25)
    assert p[0] == 3e-12 and p[1:-1] == [pytest.approx(m)] * 22
    assert p[-1] == pytest.approx(m + 2e-12)            # the injected period: e early, so short
    # no hand-back, no static phase: no spur at all
    assert sp.spur(sp.pattern(24, 0.0, 0.0)) < -200
    # the spur_pattern table's point (N 24, F 4 ps, e 0): -31.8 dBc
    assert sp.spur(sp.pattern(24, 4e-12, 0.0)) == pytest.approx(-31.8, abs=0.05)


def test_swapped_sign_of_e():
    # the injected edge as early as the first period is long (e = F) nearly cancels; late by as
    # much (e = -F) adds: more than 15 dB apart
    good = sp.spur_of(24, 3e-12, 3e-12)
    bad = sp.spur_of(24, 3e-12, -3e-12)
    assert good < -45 and bad > -30 and bad - good > 15
    # and F's sign: a first period short by F against an early injected edge
    assert sp.spur_of(24, -3e-12, 3e-12) == pytest.approx(bad, abs=0.3)


def test_over_mean():
    # F against the mean period from the excess over the natural (middle) periods
    f_nat, e, n = 2e-12, -4e-12, 24
    f = sp.over_mean(f_nat, e, n)
    p = sp.pattern(n, f, e)
    assert p[0] - p[1] == pytest.approx(f_nat)          # the first period over a natural one
    assert p[1] - p[-1] == pytest.approx(e)             # the injected period e short of one
    assert f == pytest.approx(f_nat + (e - f_nat) / n)
    assert sp.over_mean(e, e, n) == e                    # e = F_nat: the middle periods are the mean


def test_missing_or_garbled_input_fails():
    for args in ((24, None, 1e-12), (24, 1e-12, float("nan")), (2, 0.0, 0.0), (24.5, 0.0, 0.0),
                 (True, 0.0, 0.0)):
        with pytest.raises(LockMeasError):
            sp.pattern(*args)
    for bad in ((None, 1e-12, 24), (1e-12, float("inf"), 24), (1e-12, 0.0, 1)):
        with pytest.raises(LockMeasError):
            sp.over_mean(*bad)
    with pytest.raises(LockMeasError):
        sp.spur([])
    with pytest.raises(LockMeasError):
        sp.spur([0.0] * 23 + [float("nan")])
    with pytest.raises(LockMeasError):                  # a period shorter than its edges
        sp.spur([-160e-12] + [160e-12 / 23] * 23)
    with pytest.raises(LockMeasError):
        sp.clock([0.0] * 23, 24)


def test_worst_and_missing_in_both_orders():
    spurs = [-35.0, -28.5, -31.0, -29.9]
    assert sp.worst(spurs) == (1, -28.5)
    assert sp.worst(spurs[::-1]) == (2, -28.5)
    assert sp.missing(spurs, -30.0) == 2 and sp.missing(spurs[::-1], -30.0) == 2
    assert sp.missing(spurs, -25.0) == 0
    assert sp.missing([-30.0], -30.0) == 0              # at the limit: met
    for bad in ([], [float("nan"), -30.0], None):
        with pytest.raises(LockMeasError):
            sp.worst(bad)
    with pytest.raises(LockMeasError):
        sp.missing(spurs, None)
