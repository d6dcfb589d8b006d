"""Tests of benches/lib/model_figs.py on closed-form cases."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import model_figs as mf  # noqa: E402

WC = 2 * np.pi * 10e6


def test_gaussian_target_bandwidth_and_no_peaking():
    """The specification's target: alpha F(s) = 4.2144 wc^3 / (s (s^2 + 4.2677 wc s + 6.9529 wc^2))
    gives a closed loop with -3 dB at wc (10 MHz) and no peaking. With icp / tref |kd| ndiv = alpha
    = 2e-5 A/V and F = (4.2144 wc^3 / alpha) / (...), loop_tf must give that closed loop."""
    alpha = 2e-5
    icp, tref, ndiv = 10e-6, 4e-9, 24
    kd = alpha * tref / (icp * ndiv)
    fnum = [4.2144 * WC ** 3 / alpha]
    fden = [1, 4.2677 * WC, 6.9529 * WC ** 2, 0]
    num, den = mf.loop_tf(icp, -kd, ndiv, fnum, fden, tref)
    assert np.allclose(den / den[0], [1, 4.2677 * WC, 6.9529 * WC ** 2, 4.2144 * WC ** 3])
    fbw, peak = mf.bw_peaking(num, den)
    assert fbw == pytest.approx(10e6, rel=2e-3)
    assert peak < 1e-3


def test_first_order_bandwidth():
    """T = a / (s + a): -3 dB at a / (2 pi), no peaking."""
    a = 2 * np.pi * 5e6
    fbw, peak = mf.bw_peaking([a], [1, a])
    assert fbw == pytest.approx(5e6, rel=1e-3)
    assert peak == 0.0


def test_second_order_peaking():
    """T = w^2 / (s^2 + 2 z w s + w^2), z = 0.2: peak 1 / (2 z sqrt(1 - z^2)) at w sqrt(1 - 2 z^2)."""
    w, z = 2 * np.pi * 10e6, 0.2
    fbw, peak = mf.bw_peaking([w * w], [1, 2 * z * w, w * w], npts=200000)
    want = 20 * np.log10(1 / (2 * z * np.sqrt(1 - z * z)))
    assert peak == pytest.approx(want, abs=5e-3)


def test_step_samples_first_order():
    a = 1e8
    t = np.array([0.0, 1e-8, 3e-8])
    y = mf.step_samples([a], [1, a], t)
    assert np.allclose(y, 1 - np.exp(-a * t), atol=1e-6)


def test_settle_time():
    t = np.arange(10) * 4e-9
    dev = np.array([5, 3, -2, 0.5, 0.3, 0.1, 0.1, 0.05, 0.0, 0.0])
    assert mf.settle_time(t, dev, 0.4) == pytest.approx(12e-9)   # last outside: index 3 (0.5)
    assert mf.settle_time(t, np.zeros(10), 0.4) == 0.0
    with pytest.raises(mf.FigError):
        mf.settle_time(t, np.ones(10), 0.4)


def test_error_response_first_order():
    """L = a / s: S = s / (s + a), h_S(t) = exp(-a t); e(t) = -(exp(-a t) - exp(-a (t - T)))."""
    a, tref = 2 * np.pi * 5e6, 4e-9
    num, den = mf.loop_tf(1.0, 1.0, 1, [a * tref], [1, 0], tref)    # L = a / s
    t = np.array([0.0, 4e-9, 8e-9, 40e-9])
    e = mf.error_response(num, den, t, tref)
    want = -(np.exp(-a * t) - np.where(t >= tref, np.exp(-a * (t - tref)), 0.0))
    assert np.allclose(e, want, atol=2e-4)
    assert e[0] == pytest.approx(-1.0, abs=1e-6)


def test_error_response_edge_time_jitter():
    """A sample a femtosecond short of tref is taken as tref (measured edge times)."""
    a, tref = 2 * np.pi * 5e6, 4e-9
    num, den = mf.loop_tf(1.0, 1.0, 1, [a * tref], [1, 0], tref)
    e = mf.error_response(num, den, np.array([tref - 1e-15]), tref)
    assert e[0] == pytest.approx(-(np.exp(-a * tref) - 1.0), abs=2e-4)
