"""Tests of the pure functions of benches/lib/noise_budget.py (the noise budget).

Closed forms where there are any; the closed-loop lifted analysis against a seeded Monte-Carlo
run of the same per-cycle model (case tests/cases/noise_mdll_gauss.json).
"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.lib import noise_budget as nb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def gauss_zss(alpha, wc=2 * np.pi * 10e6):
    """State space (A, B, C) of the specification's filter target F(s)."""
    k = 4.2144 * wc ** 3 / alpha
    a = np.array([[0.0, 1.0, 0.0], [0.0, 0.0, 1.0], [0.0, -6.9529 * wc ** 2, -4.2677 * wc]])
    b = np.array([[0.0], [0.0], [1.0]])
    c = np.array([[k, 0.0, 0.0]])
    return a, b, c


def test_lifted_identity_returns_input_psd():
    n, fo = 8, 2e9
    sys_l = (np.zeros((1, 1)), np.zeros((1, n)), np.zeros((n, 1)), np.eye(n))
    s_in = lambda f: 1e-30 * (1.5 + np.cos(2 * np.pi * f / fo))          # noqa: E731
    f = np.linspace(1e6, fo / 2 - 1e6, 37)
    assert np.allclose(nb.lifted_psd(sys_l, f, s_in, fo, n), s_in(f), rtol=1e-9)


def test_lifted_reset_accumulator_mean_variance():
    # no loop: x at edge n of a cycle is the sum of n white period errors; mean variance over
    # the N edges is sigma^2 (N - 1) / 2, the integral of the averaged PSD over one band
    n, fo, sig2 = 6, 1e9, 4e-26
    sys_l = (np.zeros((1, 1)), np.zeros((1, n)), np.zeros((n, 1)), np.tril(np.ones((n, n)), -1))
    f = np.linspace(-fo / 2, fo / 2, 4001)[:-1] + fo / 8000
    s = nb.lifted_psd(sys_l, f, lambda x: np.full_like(x, sig2 / fo), fo, n)
    var = np.sum(s) * (f[1] - f[0])
    assert var == pytest.approx(sig2 * (n - 1) / 2, rel=1e-3)


def test_closed_loop_against_monte_carlo():
    c = json.loads((CASES / "noise_mdll_gauss.json").read_text())
    n, kd, tref = c["ndiv"], c["kd_s_per_v"], c["tref"]
    icp = c["alpha"] * tref / (abs(kd) * n)
    fo = n / tref
    sys_l = nb.mdll_lifted(gauss_zss(c["alpha"]), kd, icp, n, tref)
    acl, bcl, ccl, dcl = sys_l
    assert np.max(np.abs(np.linalg.eigvals(acl))) < 1
    sig = c["sigma_fs"] * 1e-15
    rng = np.random.default_rng(c["seed"])
    m = c["cycles"]
    d = rng.normal(0, sig, size=(m, n))
    xi = np.zeros(acl.shape[0])
    x = np.empty((m, n))
    for k in range(m):
        x[k] = ccl @ xi + dcl @ d[k]
        xi = acl @ xi + bcl @ d[k]
    seq = x[256:].ravel()
    # averaged periodogram over segments of 4096 edges, Hann window
    seg = 4096
    nseg = seq.size // seg
    w = np.hanning(seg)
    p = np.zeros(seg // 2 + 1)
    for i in range(nseg):
        s = seq[i * seg:(i + 1) * seg]
        p += np.abs(np.fft.rfft((s - s.mean()) * w)) ** 2
    p /= nseg * fo * np.sum(w ** 2)                  # two-sided s^2/Hz
    fr = np.fft.rfftfreq(seg, 1 / fo)
    band = (fr >= 1e6) & (fr <= 100e6)
    mc = np.sqrt(np.sum(2 * p[band]) * (fr[1] - fr[0]))
    f = np.logspace(6, 8, 200)
    an = nb.integrate_jitter(f, nb.lifted_psd(sys_l, f, lambda q: np.full_like(q, sig ** 2 / fo),
                                              fo, n))
    assert mc == pytest.approx(an, rel=c["tolerance"])


def test_gated_psd_white_scales_by_duty():
    fs = np.logspace(3, 11, 33)
    s_on = np.full_like(fs, 4e-24)
    got = nb.gated_psd([1e6, 3e7], fs, s_on, 0.01, 250e6)
    assert np.allclose(got, 0.01 * 4e-24, rtol=1e-3)


def test_gated_psd_flicker_scales_by_duty_squared():
    fs = np.logspace(3, 11, 81)
    s_on = 1e-12 / fs                                 # pure 1/f
    duty = 0.02
    got = nb.gated_psd([1e5], fs, s_on, duty, 250e6)[0]
    low = duty ** 2 * 1e-12 / 1e5
    assert low <= got < 1.05 * low


def test_isf_from_edges_recovers_steps():
    T = 100e-12
    e = np.arange(200) * T + 3e-12
    tk = np.array([20.3, 50.7, 90.1, 140.5]) * T + 3e-12
    q = np.array([1e-17, 1e-17, -1e-17, 1e-17])
    steps = np.array([0.5e-12, -0.2e-12, 0.1e-12, 0.3e-12])
    ek = e.copy()
    for t, s in zip(tk, steps):
        ek[e > t] += s
    ph, h, st, floor = nb.isf_from_edges(e, ek, tk, q)
    assert np.allclose(st, steps, atol=1e-18)
    assert np.allclose(h, steps / q)
    assert np.allclose(ph, [0.3, 0.7, 0.1, 0.5], atol=1e-9)
    assert np.all(np.abs(floor) < 1e-18)


def test_ring_rates_closed_form():
    ph = np.arange(8) / 8
    h = {"a": np.where(ph < 0.5, 2.0, -1.0)}
    white = {"a": {"d1": np.full(8, 3.0), "d2": np.where(ph < 0.5, 1.0, 0.0)}}
    flick = {"a": {"d1": np.where(ph < 0.5, 4.0, 0.0), "d2": np.where(ph < 0.5, 0.0, 9.0)}}
    D, C, per = nb.ring_rates(ph, h, white, flick)
    assert D == pytest.approx(np.mean([4 * 3] * 4 + [3] * 4) + np.mean([4] * 4 + [0] * 4))
    assert C == pytest.approx((2 * 2 / 2) ** 2 + (-3 / 2) ** 2)


def test_period_average_white_and_integrate():
    fo, kd = 6e9, -4e-10
    s = nb.period_average_psd(np.array([1e6]), lambda f: np.full_like(f, 1e-16), kd, fo,
                              images=200)
    assert s[0] == pytest.approx(kd ** 2 * 1e-16, rel=2e-3)
    f = np.logspace(6, 8, 300)
    assert nb.integrate_jitter(f, np.full_like(f, 1e-30)) == pytest.approx(
        np.sqrt(2e-30 * 99e6), rel=1e-6)
