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
    with pytest.raises(mf.FigError):
        mf.settle_time(t, np.ones(10), 0.4)


def test_settle_time_fails_without_a_step():
    """No sample outside the band: the step was not seen, no figure (it was 0, a pass)."""
    t = np.arange(10) * 4e-9
    with pytest.raises(mf.FigError, match="not seen"):
        mf.settle_time(t, np.zeros(10), 0.4)
    with pytest.raises(mf.FigError, match="not seen"):
        mf.settle_time(t, np.full(10, 0.39), 0.4)


def _ref_edges(step, t_step=50.5e-9, tref=4e-9, n=40, t0=2e-9):
    k = np.arange(n)
    t = t0 + k * tref
    return np.where(t > t_step, t + step, t), t_step


def test_ref_delays_known_step():
    """Edges of a 4 ns grid, those after the step 20 ps late: each delay is 20 ps."""
    tr, ts = _ref_edges(20e-12)
    d = mf.ref_delays(tr, ts, 4e-9)
    assert d.size == 10
    assert np.allclose(d, 20e-12, atol=1e-16)
    tr0, _ = _ref_edges(0.0)
    assert np.allclose(mf.ref_delays(tr0, ts, 4e-9), 0.0, atol=1e-16)


def test_ref_delays_fails_on_short_data_or_wrong_period():
    tr, ts = _ref_edges(20e-12, t_step=20.5e-9)          # only 5 edges before the step
    with pytest.raises(mf.FigError):
        mf.ref_delays(tr, ts, 4e-9)
    tr, ts = _ref_edges(20e-12, tref=4.02e-9)            # period 0.5 % off
    with pytest.raises(mf.FigError):
        mf.ref_delays(tr, ts, 4e-9)


def _good_step():
    """A first-order settling e_k (tau 12 ns) of a 20 ps step, sampled every 4 ns from the step;
    the output's phase settles to the step."""
    step, tol = 20e-12, 0.4e-12
    t = np.arange(75) * 4e-9
    dev = -step * np.exp(-t / 12e-9)
    delays = np.full(10, step)
    tail = np.full(10, step * (1 - 1e-3))
    pre = np.array([0.1, -0.1, 0.05, 0.0, -0.05, 0.08, -0.08, 0.02, 0.0, 0.0]) * 1e-12
    return delays, tail, dev, pre, step, tol, t


def test_check_step_passes_a_measured_step_and_settle_follows():
    delays, tail, dev, pre, step, tol, t = _good_step()
    mf.check_step(delays, tail, dev, pre, step, tol)
    # -20 ps exp(-t / 12 ns) stays within 0.4 ps from t > 12 ln(50) = 46.9 ns: the last sample
    # outside is at 44 ns
    assert mf.settle_time(t, dev, tol) == pytest.approx(44e-9)


@pytest.mark.parametrize("what", ["no_ref_step", "ref_step_doubled", "ref_step_sign",
                                  "phase_not_followed", "phase_doubled", "ek_never_left",
                                  "ek_sign", "ek_late", "pre_not_settled"])
def test_check_step_fails_on_each_wrong_premise(what):
    delays, tail, dev, pre, step, tol, t = _good_step()
    if what == "no_ref_step":
        delays = np.zeros(10)
    elif what == "ref_step_doubled":
        delays = 2 * delays
    elif what == "ref_step_sign":
        delays = -delays
    elif what == "phase_not_followed":
        tail = np.zeros(10)
    elif what == "phase_doubled":
        tail = 2 * tail
    elif what == "ek_never_left":
        dev = np.zeros_like(dev)
    elif what == "ek_sign":
        dev = -dev
    elif what == "ek_late":                       # the first cycle did not see the step
        dev = np.concatenate(([0.0], dev[:-1]))
    elif what == "pre_not_settled":
        pre = pre.copy()
        pre[3] = 0.6e-12
    with pytest.raises(mf.FigError):
        mf.check_step(delays, tail, dev, pre, step, tol)


def test_step_check_pct_gates_at_its_limit():
    """A difference of 0.9 ps on a 20 ps step is 4.5 %; 3 ps is 15 %: over the 10 % limit."""
    lin = -20e-12 * np.exp(-np.arange(50) / 3.0)
    dev = lin.copy()
    dev[7] += 0.9e-12
    assert mf.step_check_pct(dev, lin, 20e-12, 10.0) == pytest.approx(4.5)
    dev[9] -= 3e-12
    with pytest.raises(mf.FigError, match="more than 10"):
        mf.step_check_pct(dev, lin, 20e-12, 10.0)
    with pytest.raises(mf.FigError):
        mf.step_check_pct(dev[:-1], lin, 20e-12, 10.0)
    # no step in the model at all: e_k flat against the linear loop's -20 ps first cycle
    with pytest.raises(mf.FigError):
        mf.step_check_pct(np.zeros_like(lin), lin, 20e-12, 10.0)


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


# ---- the definitions: -3 dB and peaking relative to T(0); settling "stays within"

def test_bandwidth_is_relative_to_the_dc_gain_not_the_peak():
    # T = g w^2 / (s^2 + 2 z w s + w^2), z = 0.2, g = 0.5: -3 dB below T(0) at
    # w sqrt(1 - 2 z^2 + sqrt((1 - 2 z^2)^2 + 1)); 3 dB below the peak, or below 1, is elsewhere
    w, z = 2 * np.pi * 10e6, 0.2
    for g in (0.5, 1.0, 2.0):
        fbw, peak = mf.bw_peaking([g * w * w], [1, 2 * z * w, w * w], npts=200000)
        a = 1 - 2 * z * z
        assert fbw == pytest.approx(10e6 * np.sqrt(a + np.sqrt(a * a + 1)), rel=1e-4)
        assert peak == pytest.approx(20 * np.log10(1 / (2 * z * np.sqrt(1 - z * z))), abs=5e-3)


def test_first_order_dc_gain_below_one():
    # T = 0.5 a / (s + a): -3 dB at a / (2 pi) and no peaking, relative to T(0) = 0.5
    a = 2 * np.pi * 5e6
    fbw, peak = mf.bw_peaking([0.5 * a], [1, a])
    assert fbw == pytest.approx(5e6, rel=1e-3) and peak == 0.0


def test_settle_time_is_when_it_stays_within():
    # within the band at 4 ns, out again at 8 and 16 ns (either sign): the figure is the last
    # sample outside, 16 ns, not the first inside (4 ns)
    t = np.arange(9) * 4e-9
    dev = np.array([5.0, 0.1, -0.5, 0.2, 0.45, 0.1, 0.0, -0.1, 0.0])
    assert mf.settle_time(t, dev, 0.4) == pytest.approx(16e-9)
    assert mf.settle_time(t, -dev, 0.4) == pytest.approx(16e-9)


def test_with_injection_convolves_the_response():
    """A one-cycle error of -1 through the response [1.05, -0.1, 0.01] gives that response
    negated; h = [1] leaves the sequence; a response that does not decay fails."""
    import numpy as np
    e = mf.with_injection([-1.0, 0.0, 0.0, 0.0], [1.05, -0.1, 0.01])
    assert np.allclose(e, [-1.05, 0.1, -0.01, 0.0])
    assert np.allclose(mf.with_injection([0.3, -0.2, 0.5], [1.0]), [0.3, -0.2, 0.5])
    for bad in ([1.0, -1.2], [float("nan")], []):
        with pytest.raises(mf.FigError):
            mf.with_injection([1.0, 0.0], bad)
