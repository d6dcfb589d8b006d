"""Figures of the rotrak loop model from its parameters and its waveforms (pure functions).

Tested by tests/test_model_figs.py on cases with answers known in closed form.

* loop_tf: the linear loop of the specification, section 1: L(s) = Kp Kd N F(s) with Kp = Icp / Tref
  (A per second of phase error), Kd the period's change per volt (s/V, its magnitude), N the ratio
  and F(s) the filter's transfer from the current into iin to vctrl (V/A); the closed loop from the
  reference's phase to the ring's natural edge is T(s) = L / (1 + L).
* bw_peaking: -3 dB frequency of T (relative to T(0)) and its peak above T(0), in dB.
* settle_time: from a step until a per-cycle deviation stays within a tolerance (a step must be
  seen: some sample outside the tolerance).
* ref_delays, check_step: that a reference phase step happened and reached the loop.
* step_check_pct: the linear loop's step response against the model's, gated.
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


def with_injection(e, h):
    """The injection's own response on a per-cycle error sequence: e0 (error_response's, a ring
    whose injected edge follows the reference at once) convolved with h, the injected ring's
    response to a reference phase step of one (h_0 the kicked cycle's share, about 1 plus the
    first cycle's excess; h_1, h_2, ... the memory's alternating tail: benches/lib/model_ring.py's
    kick run, x / KICK), so e_k = sum_j h_j e0_{k-j}. e: consecutive cycles from the step's
    first on. Raises FigError for an empty or non-finite h or one whose tail does not decay
    (|h_last| >= |h_0| when h has a tail)."""
    h = np.asarray(h, float)
    if h.ndim != 1 or h.size == 0 or not np.all(np.isfinite(h)):
        raise FigError(f"with_injection: not a response: {h!r}")
    if h.size > 1 and not abs(h[-1]) < abs(h[0]):
        raise FigError(f"with_injection: the response does not decay ({h!r})")
    e0 = np.asarray(e, float)
    return np.convolve(e0, h)[:e0.size]


def settle_time(t, dev, tol):
    """The time of the last sample outside +-tol (the deviation stays within tol after it).
    t: sample times after the step (sorted), dev: the deviation. Raises FigError when no sample
    is outside (no step was seen: a figure of 0 would pass a step that never reached the loop)
    and when the last sample is outside (not settled within the data)."""
    t = np.asarray(t, float)
    dev = np.asarray(dev, float)
    if t.size == 0 or t.size != dev.size or not np.all(np.isfinite(dev)):
        raise FigError("no usable samples")
    out = np.nonzero(np.abs(dev) > tol)[0]
    if out.size == 0:
        raise FigError(f"no sample outside +-{tol:.3g}: the step was not seen")
    if out[-1] == t.size - 1:
        raise FigError("not settled within the data")
    return float(t[out[-1]])


def ref_delays(t_ref, t_step, tref, n_before=10, n_after=10):
    """Delays (s) of the first n_after reference edges after t_step against the grid continued
    from the n_before edges before it (a least-squares line through them: their mean phase and
    period). Raises FigError when there are fewer edges on either side, or when the edges before
    the step are not a grid of period tref within 0.1 %."""
    t_ref = np.asarray(t_ref, float)
    bi = np.nonzero(t_ref < t_step)[0]
    ai = np.nonzero(t_ref > t_step)[0]
    if bi.size < n_before or ai.size < n_after:
        raise FigError(f"{bi.size} reference edges before and {ai.size} after the step; "
                       f"{n_before} and {n_after} needed")
    k_b = bi[-n_before:]
    slope, icpt = np.polyfit(k_b.astype(float), t_ref[k_b], 1)
    if abs(slope / tref - 1) > 1e-3:
        raise FigError(f"reference period {slope * 1e9:.4f} ns before the step, not "
                       f"{tref * 1e9:.4f} ns")
    k_a = ai[:n_after]
    return t_ref[k_a] - (icpt + slope * k_a)


def check_step(delays, phase_tail, dev, dev_pre, step, tol, delay_tol=1e-12, phase_tol=0.1):
    """The premises of a measured step response; raises FigError naming the first that fails.

    delays: the reference edges' delays after the step (ref_delays): each within delay_tol of
    step; phase_tail: the output's phase per cycle (against the grid before the step) over the
    last cycles of the run: its mean within phase_tol of the step (relative); dev: e_k less its
    mean before the step, cycles after the step in order: the first one leaves the +-tol band on
    the side of a reference delay (the injected edge follows the reference at once, so the first
    e_k moves by -step); dev_pre: the same over the cycles before the step: all within +-tol (the
    loop was settled when the step came)."""
    delays = np.asarray(delays, float)
    dev, dev_pre = np.asarray(dev, float), np.asarray(dev_pre, float)
    phase_tail = np.asarray(phase_tail, float)
    if delays.size == 0 or dev.size == 0 or dev_pre.size == 0 or phase_tail.size == 0:
        raise FigError("no samples for the step's checks")
    if np.max(np.abs(delays - step)) > delay_tol:
        raise FigError(f"the reference edges after the step are {delays.min() * 1e12:.3f} to "
                       f"{delays.max() * 1e12:.3f} ps late, not {step * 1e12:.3f} ps")
    if np.max(np.abs(dev_pre)) > tol:
        raise FigError(f"e_k before the step spreads {np.max(np.abs(dev_pre)) * 1e12:.3f} ps "
                       f"from its mean, more than {tol * 1e12:.3f} ps: not settled")
    if not -dev[0] > tol:
        raise FigError(f"the first e_k after the step moved by {dev[0] * 1e12:+.3f} ps: not "
                       f"below -{tol * 1e12:.3f} ps (the step did not reach the loop)")
    ph = float(np.mean(phase_tail))
    if abs(ph / step - 1) > phase_tol:
        raise FigError(f"the output's phase at the end is {ph * 1e12:.3f} ps, not within "
                       f"{100 * phase_tol:.0f} % of the step's {step * 1e12:.3f} ps")


def step_check_pct(dev, lin, step, limit):
    """Largest difference between the model's step response dev and the linear loop's lin, in %
    of the step; raises FigError when it is over limit (%) or the two differ in length."""
    dev, lin = np.asarray(dev, float), np.asarray(lin, float)
    if dev.size == 0 or dev.size != lin.size or not np.all(np.isfinite(dev - lin)):
        raise FigError("the model's and the linear loop's step responses are not comparable")
    pct = float(100 * np.max(np.abs(dev - lin)) / step)
    if pct > limit:
        raise FigError(f"the linear loop's step response differs from the model's by {pct:.2f} % "
                       f"of the step, more than {limit:g} %")
    return pct
