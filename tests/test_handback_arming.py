"""Tests of benches/lib/handback.py's matched_edges, dn_arming and xb_hold on synthetic piecewise-
linear waveforms with known edge times (no simulation)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import handback, lockmeas  # noqa: E402

PS = 1e-12
VDD = 0.7
VT = 0.35
T = np.arange(0.0, 1000.0, 0.25) * PS


def pwl(points):
    """A waveform through (t_ps, v) points, held flat outside them."""
    ts, vs = zip(*points)
    return np.interp(T, np.array(ts) * PS, vs)


def ramp_up(t0, w=10.0):
    return [(t0 - w / 2, 0.0), (t0 + w / 2, VDD)]


def ramp_dn(t0, w=10.0):
    return [(t0 - w / 2, VDD), (t0 + w / 2, 0.0)]


def test_matched_edges_one_each():
    pin = np.array([1e-9, 5e-9])
    inner = np.array([0.5e-9, 1.02e-9, 3e-9, 5.025e-9])
    assert handback.matched_edges(pin, inner, 100 * PS) == pytest.approx([1.02e-9, 5.025e-9])


@pytest.mark.parametrize("inner", [[1.2e-9, 5.02e-9], [1.01e-9, 1.03e-9, 5.02e-9], [0.99e-9, 5.02e-9]])
def test_matched_edges_missing_doubled_or_early_fails(inner):
    with pytest.raises(lockmeas.LockMeasError):
        handback.matched_edges(np.array([1e-9, 5e-9]), np.array(inner), 100 * PS)


def waves(fi_fall, droop=0.0, fi_rise=600.0):
    """sel rises at 200 ps (mid-supply = VT here) and falls at 800; fi high until fi_fall, rises
    again at fi_rise; dbi high, drooping by `droop` volts between 210 and 220 ps; da high."""
    sel = pwl([(0, 0.0)] + ramp_up(200) + ramp_dn(800) + [(1000, 0.0)])
    fi = pwl([(0, VDD)] + ramp_dn(fi_fall) + ramp_up(fi_rise) + [(1000, VDD)])
    dbi = pwl([(0, VDD), (210, VDD), (220, VDD - droop), (1000, VDD - droop)])
    da = np.full_like(T, VDD)
    return sel, fi, dbi, da


@pytest.mark.parametrize("fi_fall", [150.0, 205.0, 230.0])
def test_dn_arming_race_is_fi_fall_less_sel_rise(fi_fall):
    sel, fi, dbi, da = waves(fi_fall, droop=0.02)
    a = handback.dn_arming(T, sel, fi, dbi, da, VT, VDD, 0.0, 500 * PS)
    assert a["t_sel"] == pytest.approx(200 * PS, abs=0.01 * PS)
    assert a["race"] == pytest.approx((fi_fall - 200.0) * PS, abs=0.01 * PS)
    assert a["t_ev"] == pytest.approx(600 * PS, abs=0.01 * PS) and a["evaluated"]
    assert a["droop"] == pytest.approx(0.02, abs=1e-9)
    assert a["da"] == pytest.approx(VDD) and a["da_ev"] == pytest.approx(VDD)


def test_dn_arming_droop_after_the_compared_edge_is_not_counted():
    sel, fi, dbi, _ = waves(150.0)
    dbi = pwl([(0, VDD), (650, VDD), (660, 0.0), (1000, 0.0)])     # the evaluation itself
    a = handback.dn_arming(T, sel, fi, dbi, np.zeros_like(T), VT, VDD, 0.0, 500 * PS)
    assert a["droop"] == pytest.approx(0.0, abs=1e-9) and a["da"] == 0.0


def test_dn_arming_no_fi_rise_in_the_window():
    sel, fi, dbi, da = waves(150.0, fi_rise=900.0)
    a = handback.dn_arming(T, sel, fi, dbi, da, VT, VDD, 0.0, 500 * PS)
    assert not a["evaluated"] and a["t_ev"] == pytest.approx(800 * PS, abs=0.01 * PS)


def test_dn_arming_without_sel_or_fi_fall_fails():
    sel, fi, dbi, da = waves(150.0)
    with pytest.raises(lockmeas.LockMeasError):
        handback.dn_arming(T, sel, fi, dbi, da, VT, VDD, 300 * PS, 500 * PS)   # no sel rise
    with pytest.raises(lockmeas.LockMeasError):
        handback.dn_arming(T, sel, np.full_like(T, VDD), dbi, da, VT, VDD, 0.0, 500 * PS)


@pytest.mark.parametrize("xb_rise, an_fall", [(330.0, 300.0), (280.0, 260.0)])
def test_xb_hold(xb_rise, an_fall):
    # y rises at 100 ps and falls at 250; sel rises at 130; xb falls at 110
    y = pwl([(0, 0.0)] + ramp_up(100) + ramp_dn(250) + [(1000, 0.0)])
    xb = pwl([(0, VDD)] + ramp_dn(110) + ramp_up(xb_rise) + [(1000, VDD)])
    an = pwl([(0, VDD)] + ramp_dn(an_fall) + [(1000, 0.0)])
    x = handback.xb_hold(T, y, xb, an, VDD, 130 * PS, 900 * PS)
    assert x["t_y_rise"] == pytest.approx(100 * PS, abs=0.01 * PS)
    assert x["y_high"] == pytest.approx(150 * PS, abs=0.01 * PS)
    assert x["low_after_y"] == pytest.approx((xb_rise - 250.0) * PS, abs=0.01 * PS)
    assert x["an_fall"] == pytest.approx((an_fall - 250.0) * PS, abs=0.01 * PS)


def test_xb_hold_missing_edge_fails():
    y = pwl([(0, 0.0)] + ramp_up(100) + ramp_dn(250) + [(1000, 0.0)])
    xb = pwl([(0, VDD)] + ramp_dn(110) + [(1000, 0.0)])               # never comes back
    an = pwl([(0, VDD)] + ramp_dn(300) + [(1000, 0.0)])
    with pytest.raises(lockmeas.LockMeasError):
        handback.xb_hold(T, y, xb, an, VDD, 130 * PS, 900 * PS)
