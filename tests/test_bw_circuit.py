"""Tests of benches/bw_circuit.py's own measurements on cases with answers known in closed form:
the count readings and the logic's codes over them, the lock and |Kd| from a control sweep, and
the closed loop's -3 dB frequency from a sampled open loop."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bw_circuit as bc  # noqa: E402
from lib import bands  # noqa: E402


def test_readings_are_floor_and_the_next():
    assert bc.readings(84.009) == (84, 85)
    assert bc.readings(85.0) == (85, 86)


def test_logic_codes_cover_every_reading_and_the_kd_check():
    # eight readings of (c_lo, c_mid) over 160 cycles and c_hi over 80; each code is the logic's
    # rule on the pump's scale (c_hi doubled)
    codes = bc.logic_codes(145.3, 172.6, 92.4, 12)
    assert sorted(codes) == sorted((a, b, c) for a in (145, 146) for b in (172, 173)
                                   for c in (92, 93))
    for (cl, cm, ch), code in codes.items():
        assert code == bands.pump_code(cl, 2 * ch, cm, 12)
    # c_lo that may read 161 (above the count of lock): that reading fails the calibration
    codes = bc.logic_codes(160.5, 175.0, 92.0, 12)
    assert [k for k, c in codes.items() if c is None] == [k for k in codes if k[0] == 161]
    # c_hi that may read 79: that reading fails it too
    codes = bc.logic_codes(150.0, 170.0, 79.5, 12)
    assert [k for k, c in codes.items() if c is None] == [k for k in codes if k[2] == 79]


def test_predicted_lock_on_a_parabola():
    # f = 6e9 + 8e9 x - 2e10 x^2 (x = v - 0.4) reaches 5.4e9 where 2e10 x^2 - 8e9 x - 0.6e9 = 0:
    # x = (8e9 - sqrt(64e18 + 48e18)) / 4e10 = -0.0646, the root nearest the middle level
    lv = [0.3, 0.4, 0.5]
    f = [6e9 + 8e9 * (v - 0.4) - 2e10 * (v - 0.4) ** 2 for v in lv]
    x = (8e9 - math.sqrt(64e18 + 4 * 2e10 * 0.6e9)) / (2 * 2e10)
    assert bc.predicted_lock(lv, f, 5.4e9) == pytest.approx(0.4 + x, abs=1e-9)
    with pytest.raises(bc.BenchError):
        bc.predicted_lock(lv, f, 9e9)


def test_kd_at_lock_on_a_quadratic_period():
    # T(v) = 170 ps - 300 ps/V (v - 0.35) + 400 ps/V^2 (v - 0.35)^2: the lock at T = 1 / 6 GHz
    vs = 0.35 + 0.01 * (np.arange(11) - 5)
    per = 170e-12 - 300e-12 * (vs - 0.35) + 400e-12 * (vs - 0.35) ** 2
    t0 = 1 / 6e9
    a, b, c = 400e-12, -300e-12, 170e-12 - t0
    x = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    v, kd, resid = bc.kd_at_lock(vs, 1 / per, 6e9)
    assert v == pytest.approx(0.35 + x, abs=1e-9)
    assert kd == pytest.approx(abs(b + 2 * a * x), rel=1e-6)
    assert resid < 1e-18
    with pytest.raises(bc.BenchError):
        bc.kd_at_lock(vs, 1 / per, 4e9)           # the lock outside the sweep


def test_closed_bw_of_an_integrator():
    # L = w0 / s: T = 1 / (1 + s / w0), -3 dB at w0 / (2 pi) exactly, no peaking
    f = np.logspace(5, 9, 161)
    w0 = 2 * math.pi * 10e6
    h = 1 / (1j * 2 * math.pi * f)
    bw, peak, l0 = bc.closed_bw(w0, f, h)
    assert bw == pytest.approx(10e6, rel=2e-3)
    assert peak == pytest.approx(0.0, abs=1e-6)
    assert l0 == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(bc.BenchError):
        bc.closed_bw(2 * math.pi * 5e9, f, h)    # does not fall 3 dB inside the sweep
