"""Tests of benches/lib/model_meas.py's forcing and lock-point helpers: settle_time on a known
exponential, and lock_point / lock_control on a synthetic ring fit (no simulation)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import model_meas as mm  # noqa: E402


def test_settle_time_of_an_exponential():
    """v steps from 0.3 to 0.5 V at t0 with tau = 2 ns: within 1 % after tau ln 100."""
    t = np.linspace(0, 40e-9, 40001)
    t0, tau = 4e-9, 2e-9
    v = 0.3 + 0.2 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    assert mm.settle_time(t, v, t0) == pytest.approx(tau * np.log(100), rel=2e-3)


def test_settle_time_refuses_a_flat_or_late_record():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(mm.MeasError):
        mm.settle_time(t, np.full_like(t, 0.4), 4e-9)           # nothing moved
    v = 0.3 + 0.2 * (t > 38e-9)                                  # settles in the last 10 %
    with pytest.raises(mm.MeasError):
        mm.settle_time(t, v, 4e-9)


def _fit():
    """A ring fit whose band b at control v runs at f(b, v) = (5 GHz - b x 100 MHz) (1 + 2 (v - 0.4))."""
    levels = (0.3, 0.4, 0.5)
    seg = [(v, b) for v in levels for b in mm.FIT_BANDS]
    freqs = [(5e9 - b * 100e6) * (1 + 2 * (v - 0.4)) for v, b in seg]
    return mm.osc_fit(levels, seg, freqs), levels


def test_lock_point_takes_the_band_search_rule():
    osc, levels = _fit()
    band, v = mm.lock_point(osc, levels, 16)
    from benches.lib.coredeck import band_target
    # the slowest band at least band_target(16) at mid control, and the next slower one not
    assert 1 / mm.osc_period(osc, band, 0.4) >= band_target(16)
    assert band == 31 or 1 / mm.osc_period(osc, band + 1, 0.4) < band_target(16)
    assert 1 / mm.osc_period(osc, band, v) == pytest.approx(4e9, rel=1e-6)
    with pytest.raises(mm.MeasError):
        mm.lock_point(osc, levels, 24)                           # no band reaches 6.0 GHz
    with pytest.raises(mm.MeasError):
        mm.lock_control(osc, 0, levels, 8)                       # 2 GHz: outside band 0's reach
