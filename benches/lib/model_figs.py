"""Figures of the rotrak loop model from its parameters and its waveforms (pure functions).

Tested by tests/test_model_figs.py on cases with answers known in closed form.

* loop_tf: the linear loop of the specification, section 1: L(s) = Kp Kd N F(s) with Kp = Icp / Tref
  (A per second of phase error), Kd the period's change per volt (s/V, its magnitude), N the ratio
  and F(s) the filter's transfer from the current into iin to vctrl (V/A); the closed loop from the
  reference's phase to the ring's natural edge is T(s) = L / (1 + L).
* bw_peaking: -3 dB frequency of T (relative to T(0)) and its peak above T(0), in dB.
* settle_time: from a step until a per-cycle deviation stays within a tolerance.
"""
from __future__ import annotations

import numpy as np


class FigError(ValueError):
    """A figure that can't be taken from the data."""


def loop_tf(icp, kd, ndiv, fnum, fden, tref=4e-9):
    """(num, den) of the closed loop T(s) = L / (1 + L), L = (icp / tref) |kd| ndiv F(s), with
    F = fnum / fden (polynomials in s, highest power first)."""
    g = icp / tref * abs(kd) * ndiv
    ln = np.polymul([g], fnum)
    ld = np.asarray(fden, float)
    den = np.polyadd(ld, ln)
    return np.atleast_1d(ln), den


def bw_peaking(num, den, fmax=1e10, npts=20000):
    """(-3 dB frequency in Hz, peaking in dB) of num/den relative to its value at s -> 0
    (T(0) = num[-1]/den[-1]). Raises FigError when |T| stays above -3 dB up to fmax or T(0) is 0."""
    num, den = np.atleast_1d(num), np.atleast_1d(den)
    if den[-1] == 0 or num[-1] == 0:
        raise FigError("the closed loop has no finite nonzero DC gain")
    h0 = num[-1] / den[-1]
    f = np.logspace(3, np.log10(fmax), npts)
    h = np.polyval(num, 2j * np.pi * f) / np.polyval(den, 2j * np.pi * f) / h0
    mag = np.abs(h)
    below = np.nonzero(mag < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise FigError("the closed loop does not fall 3 dB below fmax")
    i = below[0]
    if i == 0:
        raise FigError("the closed loop is below -3 dB at the lowest frequency")
    # log-linear interpolation between the two points around -3 dB
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = 20 * np.log10(mag[i - 1]), 20 * np.log10(mag[i])
    y = -10 * np.log10(2)
    fbw = float(np.exp(x0 + (y - y0) * (x1 - x0) / (y1 - y0)))
    peak = float(max(0.0, 20 * np.log10(mag.max())))
    return fbw, peak


def step_samples(num, den, t):
    """Unit-step response of num/den at times t >= 0 (scipy's step on a uniform grid of 20001
    points up to max(t), linearly interpolated)."""
    import scipy.signal
    t = np.asarray(t, float)
    grid = np.linspace(0.0, float(t.max()), 20001)
    _, y = scipy.signal.step((num, den), T=grid)
    return np.interp(t, grid, y)


def error_response(num, den, t, tref=4e-9):
    """Per-cycle phase error e(t) of the loop after a unit reference phase step, as the injected
    ring sees it: the injected edge follows the reference at once, so the reference's phase
    reaches the loop as its increment over one cycle, a pulse of one reference period, and the
    error is that pulse through S = 1 - T = 1 / (1 + L):
        e(t) = -(h_S(t) - h_S(t - tref)),  h_S the unit-step response of S (0 before 0).
    t: times from the step (>= 0); returns e at t (the first cycle, t = 0, gives -1)."""
    num, den = np.atleast_1d(num), np.atleast_1d(den)
    n = max(len(num), len(den))
    sn = np.polysub(np.pad(den, (n - len(den), 0)), np.pad(num, (n - len(num), 0)))
    t = np.asarray(t, float)
    # a time within 1 % of a period of tref counts as tref (measured edge times carry a
    # small offset)
    before = t - tref < -0.01 * tref
    hs = step_samples(sn, den, np.concatenate((t, np.maximum(t - tref, 0.0))))
    h1, h0 = hs[:t.size], hs[t.size:]
    h0 = np.where(before, 0.0, h0)
    return -(h1 - h0)


def settle_time(t, dev, tol):
    """The time of the last sample outside +-tol (the deviation stays within tol after it); 0 when
    none is outside. t: sample times after the step (sorted), dev: the deviation. Raises FigError
    when the last sample is outside (not settled within the data)."""
    t = np.asarray(t, float)
    dev = np.asarray(dev, float)
    if t.size == 0 or t.size != dev.size or not np.all(np.isfinite(dev)):
        raise FigError("no usable samples")
    out = np.nonzero(np.abs(dev) > tol)[0]
    if out.size == 0:
        return 0.0
    if out[-1] == t.size - 1:
        raise FigError("not settled within the data")
    return float(t[out[-1]])
