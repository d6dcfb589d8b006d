"""Lock measurements of the rotrak loop from sampled waveforms.

Used by the transistor loop bench (benches/loop.py), the acquisition bench and the loop model.
Definitions follow the specification, section 8 ("Rows and figures"):

* Edges are the rising mid-supply crossings of a waveform, by linear interpolation between samples.
* Reference cycle k: take the k-th rising crossing r_k of the reference; the injected edge of cycle k
  is the first rising crossing of clk_out later than r_k + ref_offset (ref_offset defaults to 0:
  the injected edge is the first output edge after the reference edge, which holds while the delay
  from the reference edge to clk_out is shorter than one output period). Cycle k is made of the N
  output periods that end at its injected edge, the last of them being the injected period:
      e_k = mean(the N - 1 other periods) - (the injected period).
  A ring that is slow between injections gives e_k > 0; a fast one e_k < 0.
  count_k is the number of output edges from the injected edge of cycle k - 1 to that of cycle k
  (N in lock; NaN for the first cycle).
* In lock from cycle k0: every cycle k >= k0 has |e_k| <= tol (10 ps) and count_k = N, up to the
  last complete cycle of the run. lock = 1 when such a k0 begins no later than 600 ns after release
  and the span from the start of cycle k0 to the end of the last cycle is at least 200 ns. The count
  condition rejects a ring that is not injected at all (its periods are all equal, e_k = 0) but runs
  at another frequency.
* Static phase error: |mean e_k| over the cycles of a window; the specification's figure is over
  the last 100 ns before the reference step, inside the lock window (static_phase_before).
* Spur: clk_out resampled uniformly (linear interpolation) over M >= 16 whole reference cycles,
  from one reference rising crossing to the one M cycles later, with a periodic Hann window. The
  record holds a whole number of reference cycles, so in lock the carrier and the 250 MHz sidebands
  fall on bins (carrier at bin M N, sidebands at M N +- M); the Hann window keeps what is not
  periodic in the record (residual settling of the loop, the ends) from leaking onto those bins
  with the rectangular window's slow sidelobe decay (-6 dB/octave against -18 dB/octave). The
  resampling rate is 256 points per output period by default, so that the harmonics of a
  square-ish clock that alias back near the carrier are negligible (at 64 points a period, a
  square wave with 10 ps edges moved a J1/J0 sideband by 0.3 dB). Each
  line's power is the sum over its bin and the two next to it (the Hann main lobe), the same factor
  for every line, so ratios are exact for lines on bins. spur = the larger of the two sidebands,
  in dBc.
* Power: mean of vdd x supply current over the lock window (trapezoidal integration over the
  samples, divided by the window's length). The supply current is positive when the supply
  delivers it (ngspice's i(Vdd) is negative then: pass -i(Vdd)).

Every function raises LockMeasError on missing or unusable data; none returns a silent zero.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


class LockMeasError(ValueError):
    """Missing or unusable data for a lock measurement."""


def _as_series(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise LockMeasError(f"{name}: time and values must be 1-D")
    if t.size < 2 or t.size != v.size:
        raise LockMeasError(f"{name}: need at least two samples and as many values as times "
                            f"(got {t.size} times, {v.size} values)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise LockMeasError(f"{name}: non-finite samples")
    if np.any(np.diff(t) < 0):
        raise LockMeasError(f"{name}: time is not non-decreasing")
    return t, v


def rising_crossings(t, v, level):
    """Times at which v rises through level, by linear interpolation between samples.

    A crossing is counted where one sample is below level and the next at or above it.
    Raises LockMeasError when there is none.
    """
    t, v = _as_series(t, v)
    if not np.isfinite(level):
        raise LockMeasError("level must be finite")
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if i.size == 0:
        raise LockMeasError(f"no rising crossing of {level:g}")
    dt = t[i + 1] - t[i]
    dv = v[i + 1] - v[i]
    return t[i] + (level - v[i]) * dt / dv


@dataclass
class Cycles:
    """Per reference cycle k: see the module's docstring."""
    n_div: int
    t_ref: np.ndarray      # reference rising crossing r_k
    t_begin: np.ndarray    # first edge of the cycle's N periods
    t_inj: np.ndarray      # injected edge (end of the cycle)
    e: np.ndarray          # e_k, s
    inj_period: np.ndarray  # the injected period, s
    mean_other: np.ndarray  # mean of the N - 1 others, s
    count: np.ndarray      # output edges since the previous cycle's injected edge (NaN for k = 0)

    def __len__(self):
        return int(self.e.size)


def cycle_errors(t_out, t_ref, n_div, ref_offset=0.0):
    """Per-cycle phase errors e_k from output and reference rising-crossing times.

    t_out, t_ref: sorted rising-crossing times (e.g. from rising_crossings) of clk_out and ref.
    n_div: N. Reference edges whose cycle is incomplete (fewer than N output periods before the
    injected edge, or no output edge after them) are skipped. Raises when no cycle is complete.
    """
    t_out = np.asarray(t_out, dtype=float)
    t_ref = np.asarray(t_ref, dtype=float)
    n = int(n_div)
    if n < 2 or n != n_div:
        raise LockMeasError(f"n_div must be an integer >= 2 (got {n_div!r})")
    if t_out.size < n + 1 or t_ref.size < 1:
        raise LockMeasError(f"need at least {n + 1} output edges and one reference edge "
                            f"(got {t_out.size} and {t_ref.size})")
    if np.any(np.diff(t_out) <= 0) or np.any(np.diff(t_ref) <= 0):
        raise LockMeasError("crossing times must be strictly increasing")
    j = np.searchsorted(t_out, t_ref + ref_offset, side="right")
    keep = (j < t_out.size) & (j >= n)
    if not np.any(keep):
        raise LockMeasError("no complete reference cycle in the data")
    rk, jk = t_ref[keep], j[keep]
    per = np.diff(t_out)  # per[i] = t_out[i+1] - t_out[i]
    inj = per[jk - 1]
    others = np.array([per[a - n:a - 1].mean() for a in jk])
    count = np.full(jk.size, np.nan)
    count[1:] = np.diff(jk)
    return Cycles(n_div=n, t_ref=rk, t_begin=t_out[jk - n], t_inj=t_out[jk], e=others - inj,
                  inj_period=inj, mean_other=others, count=count)


@dataclass
class Lock:
    locked: int
    k0: int | None = None          # first cycle of the lock window (index into Cycles)
    t_lock: float | None = None    # start of cycle k0, s
    lock_time: float | None = None  # t_lock - t_release, s
    window: tuple | None = None    # (t_begin of k0, t_inj of the last cycle), s
    span: float | None = None      # window length, s
    reason: str = ""
    extra: dict = field(default_factory=dict)


def find_lock(cycles, t_release, tol=10e-12, max_after=600e-9, min_span=200e-9, t_stop=None):
    """Lock decision (module docstring). Only cycles that begin at or after t_release count.

    t_stop: the run's stop time; when given, the last complete cycle must end within two
    reference periods of it (else the output stopped: not locked).
    """
    if not isinstance(cycles, Cycles) or len(cycles) == 0:
        raise LockMeasError("find_lock needs a non-empty Cycles")
    n = cycles.n_div
    ok = (np.abs(cycles.e) <= tol) & (cycles.count == n)
    after = cycles.t_begin >= t_release
    if not np.any(after):
        raise LockMeasError("no cycle begins after release")
    last = len(cycles) - 1
    if t_stop is not None:
        tref = np.median(np.diff(cycles.t_ref)) if len(cycles) > 1 else None
        if tref is None or cycles.t_inj[last] < t_stop - 2 * tref:
            return Lock(0, reason="the output edges stop before the end of the run")
    if not ok[last]:
        return Lock(0, reason="the last cycle is not within tolerance")
    # earliest k0 with all of k0..last ok: walk back from the end
    k0 = last
    while k0 - 1 >= 0 and ok[k0 - 1] and after[k0 - 1]:
        k0 -= 1
    if not after[k0]:
        raise LockMeasError("internal: lock start before release")
    t_lock = float(cycles.t_begin[k0])
    window = (t_lock, float(cycles.t_inj[last]))
    span = window[1] - window[0]
    lock_time = t_lock - t_release
    res = Lock(0, k0=k0, t_lock=t_lock, lock_time=lock_time, window=window, span=span)
    if lock_time > max_after:
        res.reason = f"in lock only from {lock_time * 1e9:.1f} ns after release"
    elif span < min_span:
        res.reason = f"lock window of {span * 1e9:.1f} ns is shorter than {min_span * 1e9:.0f} ns"
    else:
        res.locked = 1
    return res


def static_phase(cycles, window):
    """|mean e_k| over the cycles that lie in window = (t0, t1) (begin >= t0, end <= t1)."""
    if window is None:
        raise LockMeasError("no lock window")
    t0, t1 = window
    sel = (cycles.t_begin >= t0 - 1e-15) & (cycles.t_inj <= t1 + 1e-15)
    if not np.any(sel):
        raise LockMeasError("no cycle in the window")
    return float(abs(np.mean(cycles.e[sel])))


def static_phase_before(cycles, t_step, lock_window, span=100e-9):
    """Static phase error as the specification defines it (section 8): |mean e_k| over the last
    `span` (100 ns) before the reference step t_step, when the loop has settled: the cycles that
    lie in (t_step - span, t_step) (begin at or after its start, end at or before t_step). The
    span must lie inside lock_window (find_lock's window: in lock, not acquiring) and hold at least
    span / (reference period) - 1 whole cycles; else LockMeasError."""
    if lock_window is None:
        raise LockMeasError("no lock window")
    t0 = t_step - span
    if lock_window[0] > t0 + 1e-15 or lock_window[1] > t_step + 1e-15:
        raise LockMeasError(f"the last {span * 1e9:.0f} ns before the step "
                            f"({t0 * 1e9:.2f} to {t_step * 1e9:.2f} ns) are not inside the lock "
                            f"window ({lock_window[0] * 1e9:.2f} to {lock_window[1] * 1e9:.2f} ns)")
    sel = (cycles.t_begin >= t0 - 1e-15) & (cycles.t_inj <= t_step + 1e-15)
    tref = float(np.median(np.diff(cycles.t_ref))) if len(cycles) > 1 else np.inf
    if sel.sum() < int(np.floor(span / tref + 1e-6)) - 1:
        raise LockMeasError(f"{int(sel.sum())} whole cycles in the last {span * 1e9:.0f} ns "
                            "before the step")
    return static_phase(cycles, (t0, t_step))


def spur_dbc(t, v, t_ref, n_div, t_start, n_cycles=None, samples_per_period=256, max_cycles=None):
    """Larger sideband at f_out +- f_ref relative to the carrier, in dBc.

    t, v: the sampled output; t_ref: reference rising crossings; the record starts at the first
    reference crossing at or after t_start and spans n_cycles whole reference cycles (default: as
    many as the data holds, at most max_cycles). Returns a dict with spur_dbc, lower_dbc, upper_dbc,
    n_cycles, f_out, f_ref. Raises when fewer than 16 cycles are available or the data does not
    cover the record.
    """
    t, v = _as_series(t, v, "output")
    t_ref = np.asarray(t_ref, dtype=float)
    n = int(n_div)
    k = int(np.searchsorted(t_ref, t_start - 1e-15, side="left"))
    avail = t_ref.size - 1 - k
    if n_cycles is None:
        m = avail if max_cycles is None else min(avail, int(max_cycles))
    else:
        m = int(n_cycles)
    if m < 16:
        raise LockMeasError(f"spur needs >= 16 whole reference cycles (have {m})")
    if k + m >= t_ref.size:
        raise LockMeasError("not enough reference edges for the record")
    t0, t1 = t_ref[k], t_ref[k + m]
    if t0 < t[0] or t1 > t[-1]:
        raise LockMeasError("the output samples do not cover the record")
    ns = m * n * int(samples_per_period)
    tu = t0 + (t1 - t0) * np.arange(ns) / ns
    x = np.interp(tu, t, v)
    x = x - x.mean()
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(ns) / ns)  # periodic Hann
    p = np.abs(np.fft.rfft(x * w)) ** 2
    bc, bl, bu = m * n, m * n - m, m * n + m

    def line(b):
        return p[b - 1:b + 2].sum()

    pc = line(bc)
    if not pc > 0:
        raise LockMeasError("no carrier")
    lo = 10 * np.log10(line(bl) / pc)
    hi = 10 * np.log10(line(bu) / pc)
    tref = (t1 - t0) / m
    return {"spur_dbc": float(max(lo, hi)), "lower_dbc": float(lo), "upper_dbc": float(hi),
            "n_cycles": m, "f_ref": 1 / tref, "f_out": n / tref}


def mean_power(t, vdd, i_supply, window):
    """Mean of vdd x i_supply over window = (t0, t1); vdd may be a number or a series on t."""
    t = np.asarray(t, dtype=float)
    i_supply = np.asarray(i_supply, dtype=float)
    _as_series(t, i_supply, "supply current")
    vd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vd)):
        raise LockMeasError("vdd: non-finite samples")
    if window is None:
        raise LockMeasError("no window")
    t0, t1 = window
    if not (t1 > t0) or t0 < t[0] or t1 > t[-1]:
        raise LockMeasError("the samples do not cover the window")
    p = vd * i_supply
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    pp = np.interp(tt, t, p)
    return float(np.trapezoid(pp, tt) / (t1 - t0))


def analyse(t, v_out, v_ref, i_supply, vdd, n_div, t_release, t_stop=None, tol=10e-12,
            ref_offset=0.0):
    """All loop figures from one run. Returns a dict (lock, lock_time, static_phase, spur, power,
    and the Cycles); spur, static phase and power only when locked (else None)."""
    vmid = 0.5 * float(np.mean(vdd))
    to = rising_crossings(t, v_out, vmid)
    tr = rising_crossings(t, v_ref, vmid)
    cyc = cycle_errors(to, tr, n_div, ref_offset=ref_offset)
    lk = find_lock(cyc, t_release, tol=tol, t_stop=t_stop)
    out = {"cycles": cyc, "lock": lk, "locked": lk.locked, "lock_time": lk.lock_time,
           "static_phase": None, "spur": None, "power": None}
    if lk.window is not None:
        out["static_phase_window"] = static_phase(cyc, lk.window)
    if lk.locked:
        out["static_phase"] = static_phase(cyc, lk.window)
        out["spur"] = spur_dbc(t, v_out, tr, n_div, lk.window[0])
        k = int(np.searchsorted(tr, lk.window[0] - 1e-15))
        # power over the whole reference cycles of the lock window
        kl = int(np.searchsorted(tr, lk.window[1], side="right")) - 1
        out["power"] = mean_power(t, vdd, i_supply, (tr[k], tr[kl]))
    return out


def phase_per_cycle(t_out, t_ref, n_div, t_step, tref, n_pre=10):
    """The output's phase per reference cycle around a reference phase step (row step_match).

    t_out, t_ref: sorted rising mid-supply crossings of the output and of the (stepped)
    reference; n_div: N; t_step: the time of the step (the reference edges after it are
    delayed); tref: the reference period. Reference cycle k holds the N output edges after the
    injected edge of cycle k - 1 up to and including the injected edge of cycle k (the injected
    edge as in cycle_errors: the first output edge later than reference edge k). Edge i of cycle
    k (i = 1..N) has the grid time t_ref0 + (N (k - k0 - 1) + i) tref / N, where k0 is the last
    reference edge before t_step and t_ref0 its time: the ideal grid continued from the
    reference edges before the step (the undelayed reference). The phase of cycle k is the mean
    of (t_edge - t_grid) over its N edges, minus the mean of that quantity over the n_pre (10)
    cycles whose reference edge comes before the step.

    Returns (t_cycle, phase): the reference edge time of each complete cycle and its phase (s).
    Raises LockMeasError when fewer than n_pre whole cycles precede the step, when a cycle does
    not hold exactly N edges, or on unusable input.
    """
    t_out = np.asarray(t_out, dtype=float)
    t_ref = np.asarray(t_ref, dtype=float)
    n = int(n_div)
    if n < 2 or n != n_div:
        raise LockMeasError(f"n_div must be an integer >= 2 (got {n_div!r})")
    if not (np.isfinite(t_step) and np.isfinite(tref) and tref > 0):
        raise LockMeasError("t_step and tref must be finite, tref > 0")
    if t_out.ndim != 1 or t_ref.ndim != 1 or not np.all(np.isfinite(t_out)) \
            or not np.all(np.isfinite(t_ref)):
        raise LockMeasError("crossing times must be finite 1-D arrays")
    if np.any(np.diff(t_out) <= 0) or np.any(np.diff(t_ref) <= 0):
        raise LockMeasError("crossing times must be strictly increasing")
    before = np.nonzero(t_ref < t_step)[0]
    if before.size == 0:
        raise LockMeasError("no reference edge before the step")
    k0 = int(before[-1])
    t_ref0 = t_ref[k0]
    j = np.searchsorted(t_out, t_ref, side="right")     # injected edge of each cycle: t_out[j]
    ok = j < t_out.size
    ks = np.nonzero(ok)[0]
    ks = ks[ks >= 1]
    ks = ks[ok[ks - 1]]                                   # the previous cycle's injected edge exists
    t_cyc, ph = [], []
    for k in ks:
        a, b = j[k - 1], j[k]                             # edges a+1 .. b
        if b - a != n:
            if k <= k0 and k > k0 - n_pre:
                raise LockMeasError(f"cycle {k} before the step holds {b - a} edges, not {n}")
            if k > k0:
                raise LockMeasError(f"cycle {k} after the step holds {b - a} edges, not {n}")
            continue
        i = np.arange(1, n + 1)
        grid = t_ref0 + (n * (k - k0 - 1) + i) * tref / n
        t_cyc.append(t_ref[k])
        ph.append(float(np.mean(t_out[a + 1:b + 1] - grid)))
    t_cyc = np.array(t_cyc)
    ph = np.array(ph)
    pre = (t_cyc < t_step)
    if pre.sum() < n_pre:
        raise LockMeasError(f"only {int(pre.sum())} whole cycles before the step (need {n_pre})")
    ref_level = float(np.mean(ph[pre][-n_pre:]))
    return t_cyc, ph - ref_level


def hold_lock(cycles, t_from, t_stop, tol=10e-12):
    """Whether the loop is in lock from t_from to the end of the run (the specification's lock
    row after the reference step): every cycle that begins at or after t_from has |e_k| <= tol and
    count_k = N, at least one such cycle exists, and the last complete cycle ends within two
    reference periods of t_stop (else the output stopped). Returns a dict: held (bool),
    max_abs_e (s, NaN when no cycle), n_cycles, reason ('' when held)."""
    if not isinstance(cycles, Cycles) or len(cycles) == 0:
        raise LockMeasError("hold_lock needs a non-empty Cycles")
    sel = cycles.t_begin >= t_from
    n = int(sel.sum())
    if n == 0:
        return {"held": False, "max_abs_e": float("nan"), "n_cycles": 0,
                "reason": "no whole cycle after the start of the window"}
    e, cnt = cycles.e[sel], cycles.count[sel]
    out = {"held": False, "max_abs_e": float(np.max(np.abs(e))), "n_cycles": n, "reason": ""}
    tref = np.median(np.diff(cycles.t_ref)) if len(cycles) > 1 else np.inf
    if cycles.t_inj[-1] < t_stop - 2 * tref:
        out["reason"] = "the output edges stop before the end of the run"
    elif np.any(cnt != cycles.n_div):
        out["reason"] = f"{int(np.sum(cnt != cycles.n_div))} cycles without N output edges"
    elif np.any(np.abs(e) > tol):
        out["reason"] = f"|e_k| up to {out['max_abs_e'] * 1e12:.2f} ps"
    else:
        out["held"] = True
    return out


def grid_offset(t_edges, t0, period, t_from):
    """Mean offset of the edges at or after t_from from the grid t0 + k period (each edge against
    its nearest grid point), s: a reference delayed by d after t_from gives d. Raises when fewer
    than five edges lie after t_from or the offsets scatter by more than a hundredth of the
    period (not one delay)."""
    t = np.asarray(t_edges, dtype=float)
    t = t[t >= t_from]
    if t.size < 5:
        raise LockMeasError(f"grid_offset: {t.size} edges after {t_from:.4e} s (need 5)")
    off = t - (t0 + np.round((t - t0) / period) * period)
    if off.max() - off.min() > 0.01 * period:
        raise LockMeasError("grid_offset: the edges do not lie at one offset from the grid")
    return float(off.mean())


REPAIR_MAX = 3      # check_injected_edges: the pairing's offset from rest sought up to this


def check_injected_edges(t_ring, t_clk, cycles, rest_pairs=None):
    """Premise of cycle_errors in a run: the clk_out edge that it takes as cycle k's injected edge
    (the first clk_out edge after reference edge k) is the buffered copy of the ring's injected
    edge (the ring's first out edge after reference edge k), i.e. the delay from the reference
    edge through the mux, the stage and the buffer is shorter than one output period.

    t_ring, t_clk: the rising crossings of the ring's out and of clk_out over the whole run, from
    its start (clk_out edge j is the buffered copy of out edge j: the ring and the buffer start
    from rest, so their first edges pair); cycles: the Cycles (from cycle_errors on t_clk) to
    check. Every pair's delay must lie between 0 and one output period (the mean of the cycle's
    other periods) and the delays must agree within a quarter period; the ring's first out edge
    after each reference edge must come within half an output period of it, and its copy must be
    the injected edge taken. Returns a dict: buffer_delay (mean, s), ref_to_out (mean, s),
    ref_to_clk (largest, s), pair_offset (o below, 0 without rest_pairs). Raises LockMeasError
    when a premise fails.

    rest_pairs: pair by index from rest only over the run's first rest_pairs edges (a free-running
    ring before any injection), whose delays must lie between 0 and one period; in the cycles
    checked, clk_out edge j is then the copy of out edge j - o for the one offset o (at most
    REPAIR_MAX edges either way) whose delays all lie within a quarter period of those at rest:
    an out edge that the buffer did not pass (a runt at an injection before the release) or one
    that it made up shifts the pairing by o, but not the buffer's delay."""
    t_ring = np.asarray(t_ring, dtype=float)
    t_clk = np.asarray(t_clk, dtype=float)
    if not isinstance(cycles, Cycles) or len(cycles) == 0:
        raise LockMeasError("check_injected_edges needs a non-empty Cycles")
    period = float(np.mean(cycles.mean_other))
    j = np.searchsorted(t_clk, cycles.t_inj - 1e-15)
    if np.any(j >= t_clk.size) or np.any(np.abs(t_clk[np.minimum(j, t_clk.size - 1)]
                                                 - cycles.t_inj) > 1e-15):
        raise LockMeasError("check_injected_edges: the injected edges are not among the clk_out edges")
    if j.max() >= t_ring.size:
        raise LockMeasError(f"check_injected_edges: {t_ring.size} out edges against "
                            f"{t_clk.size} clk_out edges: they do not pair")
    j0, j1 = int(j.min()) - cycles.n_div, int(j.max())
    if j0 < 0:
        raise LockMeasError("check_injected_edges: the cycles begin before the first edges")
    o = 0
    if rest_pairs is not None:
        n0 = int(rest_pairs)
        if n0 < 2 or n0 > min(t_ring.size, t_clk.size) or n0 > j0:
            raise LockMeasError(f"check_injected_edges: {n0} edges at rest, against the cycles "
                                f"from edge {j0}")
        d0 = t_clk[:n0] - t_ring[:n0]
        if d0.min() <= 0 or d0.max() >= period or d0.max() - d0.min() > 0.25 * period:
            raise LockMeasError(f"check_injected_edges: buffer delays at rest {d0.min() * 1e12:.1f}"
                                f" to {d0.max() * 1e12:.1f} ps against an output period of "
                                f"{period * 1e12:.1f} ps")
        fits = []
        for oo in range(-REPAIR_MAX, REPAIR_MAX + 1):
            if j0 - oo < 0 or j1 - oo >= t_ring.size:
                continue
            dd = t_clk[j0:j1 + 1] - t_ring[j0 - oo:j1 + 1 - oo]
            if np.all(np.abs(dd - d0.mean()) <= 0.25 * period):
                fits.append(oo)
        if len(fits) != 1:
            raise LockMeasError(f"check_injected_edges: {len(fits)} pairings of the cycles' edges "
                                f"agree with the buffer's delay at rest ({d0.mean() * 1e12:.1f} ps)")
        o = fits[0]
    if j0 - o < 0 or j1 - o >= t_ring.size:
        raise LockMeasError("check_injected_edges: out and clk_out edges do not pair")
    d = t_clk[j0:j1 + 1] - t_ring[j0 - o:j1 + 1 - o]
    if d.min() <= 0 or d.max() >= period or d.max() - d.min() > 0.25 * period:
        raise LockMeasError(f"check_injected_edges: buffer delays {d.min() * 1e12:.1f} to "
                            f"{d.max() * 1e12:.1f} ps against an output period of "
                            f"{period * 1e12:.1f} ps: out and clk_out edges do not pair")
    i = np.searchsorted(t_ring, cycles.t_ref, side="right")
    if np.any(i >= t_ring.size):
        raise LockMeasError("check_injected_edges: no out edge after a reference edge")
    r2o = t_ring[i] - cycles.t_ref
    if r2o.max() >= 0.5 * period:
        raise LockMeasError(f"check_injected_edges: the ring's out edge comes up to "
                            f"{r2o.max() * 1e12:.1f} ps after the reference edge (half a period "
                            f"is {0.5 * period * 1e12:.1f} ps)")
    if np.any(i != j - o):
        raise LockMeasError(f"check_injected_edges: in {int(np.sum(i != j - o))} cycles the clk_out "
                            "edge taken as injected is not the copy of the ring's injected out edge")
    r2c = cycles.t_inj - cycles.t_ref
    return {"buffer_delay": float(d.mean()), "ref_to_out": float(r2o.mean()),
            "ref_to_clk": float(r2c.max()), "pair_offset": o}
