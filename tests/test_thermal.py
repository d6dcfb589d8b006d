"""Tests of the thermal bench's own measurements (benches/thermal.py): the header copy at the other
temperature, and the output periods counted against N a reference cycle, on edge trains whose
answers are known by construction."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import thermal  # noqa: E402
from lib import lockmeas, spice  # noqa: E402

TREF = 4e-9


def edges(n_cycles, per_cycle, t0=2e-9, skew=30e-12):
    """Reference edges t0 + k Tref; output edges per_cycle[k] evenly a cycle, the last skew after
    each reference edge."""
    t_ref = t0 + TREF * np.arange(n_cycles + 1)
    out = []
    for k in range(n_cycles):
        n = per_cycle[k]
        out += list(t_ref[k] + skew + (TREF / n) * np.arange(n))
    out.append(t_ref[-1] + skew)
    return t_ref, np.array(out)


def test_period_count_error_in_lock_and_short():
    # 60 cycles of 24 periods: 0 ppm over the whole cycles of the last 200 ns (the reference
    # edge exactly 200 ns before the end falls either side of it by rounding: 49 or 50 cycles)
    t_ref, t_out = edges(60, [24] * 60)
    ppm, n = thermal.period_count_error(t_out, t_ref, 24, t_ref[-1], 200e-9)
    assert n in (49, 50) and ppm == 0
    # one cycle of 23 in the window: one period short in n x 24
    t_ref, t_out = edges(60, [24] * 30 + [23] + [24] * 29)
    ppm, n = thermal.period_count_error(t_out, t_ref, 24, t_ref[-1], 200e-9)
    assert ppm == pytest.approx(1e6 * (-1 / (24 * n)))
    # the same cycle before the window does not count
    t_ref, t_out = edges(60, [24] * 5 + [23] + [24] * 54)
    assert thermal.period_count_error(t_out, t_ref, 24, t_ref[-1], 200e-9)[0] == 0
    # a ring at half the rate (12 a cycle): -50 %
    t_ref, t_out = edges(60, [12] * 60)
    ppm, _ = thermal.period_count_error(t_out, t_ref, 24, t_ref[-1], 200e-9)
    assert ppm == pytest.approx(-5e5)


def test_period_count_error_needs_cycles_and_an_edge_after():
    t_ref, t_out = edges(8, [24] * 8)
    with pytest.raises(lockmeas.LockMeasError):
        thermal.period_count_error(t_out, t_ref, 24, t_ref[-1], 200e-9)   # 8 cycles only
    t_ref, t_out = edges(60, [24] * 60)
    with pytest.raises(lockmeas.LockMeasError, match="no output edge"):
        thermal.period_count_error(t_out[:-1], t_ref, 24, t_ref[-1], 200e-9)


def test_cal_header_changes_only_the_temperature(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text("* ff temp=105.0\n.include m.pm\n.temp 105.0\n.param vdd=0.735\n")
    out = thermal.cal_header(str(h), str(tmp_path / "cal"), 0.0)
    text = open(out).read()
    assert ".temp 0.0\n" in text and ".temp 105" not in text
    assert text.replace(".temp 0.0", ".temp 105.0") == h.read_text()
    h.write_text(".include m.pm\n.param vdd=0.735\n")                     # no .temp
    with pytest.raises(spice.SimError, match="one .temp"):
        thermal.cal_header(str(h), str(tmp_path / "cal"), 0.0)
    h.write_text(".temp 25\n.temp 105\n")                                # two
    with pytest.raises(spice.SimError, match="one .temp"):
        thermal.cal_header(str(h), str(tmp_path / "cal"), 0.0)
