"""The reference spur of a hand-back pattern: what a static phase error e and a first-period
excess F give, by the loop bench's own spur measure (lockmeas.spur_dbc).

Used by the mismatch bench (benches/mismatch.py: each seed's spur from its e and F) and the
design aid benches/blocks/spur_pattern.py (its table over F and e).

* pattern(n, f, e): the output periods of one reference cycle of a locked loop (deviations from
  the mean period Tref / N, position 0 the first period after the injected edge) with
    F  the first period after the injected edge longer than the mean period by F,
    e  the static phase error (the injected edge e early against the ring's own edge),
  and every other period equal: the N - 2 middle periods deviate by m = (e - F) / (N - 1), the
  injected one by m - e (the deviations add up to zero).
* over_mean(f_nat, e, n): F against the mean period from the excess f_nat over the ring's natural
  period (the middle periods): the middle periods are m = (e - f_nat) / N from the mean, so
  F = f_nat + m (the mismatch bench measures f_nat: its slice's ring is not at the locked
  control, so only the difference from its own natural period is the hand-back's).
* clock(pattern, n): an ideal clock (rail to rail, 5 ps linear edges, falling edge in the middle
  of each period) whose periods repeat the pattern, and its reference edges (a fixed time before
  each injected edge).
* spur(pattern): lockmeas.spur_dbc of that clock over 16 whole reference cycles (the loop bench's
  record length), dBc: the larger of the two 250 MHz sidebands.
* worst(values): the index and value of the largest spur (the worst seed).

Every function raises lockmeas.LockMeasError on a missing, non-finite or ill-sized input; none
returns a silent default. No simulation: numbers only.
"""
from __future__ import annotations

import math

import numpy as np

from .lockmeas import LockMeasError, spur_dbc

TREF = 4e-9               # reference period, s
EDGE = 5e-12              # the ideal clock's edges, s
CYCLES = 16               # reference cycles of the spur's record (lockmeas.spur_dbc: >= 16)
REF_LEAD = 0.3            # the reference edge this share of a mean period before each injected edge


def _finite(*vals):
    try:
        out = [float(v) for v in vals]
    except (TypeError, ValueError) as err:
        raise LockMeasError(f"not a number: {vals!r}") from err
    if not all(math.isfinite(v) for v in out):
        raise LockMeasError(f"non-finite input: {vals!r}")
    return out


def _n(n):
    if isinstance(n, bool) or int(n) != n or int(n) < 3:
        raise LockMeasError(f"N must be an integer >= 3 (got {n!r})")
    return int(n)


def pattern(n, f, e):
    """Period deviations of one reference cycle (module docstring), in the unit of f and e."""
    n = _n(n)
    f, e = _finite(f, e)
    m = (e - f) / (n - 1)
    return [f] + [m] * (n - 2) + [m - e]


def over_mean(f_nat, e, n):
    """F against the mean period from f_nat, the first period's excess over the natural one."""
    n = _n(n)
    f_nat, e = _finite(f_nat, e)
    return f_nat + (e - f_nat) / n


def clock(pattern_s, n, cycles=CYCLES + 2):
    """Edge times of `cycles` reference cycles of the pattern (period deviations in s, position 0
    first after the injected edge; their mean is removed). Returns (t, v, t_ref)."""
    n = _n(n)
    dev = np.asarray(pattern_s, dtype=float)
    if dev.ndim != 1 or dev.size != n:
        raise LockMeasError(f"a pattern of {n} periods is needed (got {dev.size})")
    if not np.all(np.isfinite(dev)):
        raise LockMeasError("non-finite period in the pattern")
    t_out = TREF / n
    dev = dev - dev.mean()
    if np.any(t_out + dev <= 2 * EDGE):
        raise LockMeasError("a period of the pattern is shorter than its edges")
    periods = np.tile(t_out + dev, cycles)
    rise = np.concatenate([[0.0], np.cumsum(periods)])
    t, v = [], []
    for k in range(rise.size - 1):
        r, p = rise[k], rise[k + 1] - rise[k]
        fall = r + p / 2
        t += [r - EDGE / 2, r + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        v += [0.0, 1.0, 1.0, 0.0]
    t_ref = rise[::n] + REF_LEAD * t_out   # position 0 follows the injected edge at rise[k n]
    return np.array(t), np.array(v), t_ref


def spur(pattern_s):
    """The spur (dBc) of the clock whose periods repeat pattern_s (s): lockmeas.spur_dbc over
    CYCLES whole reference cycles, N the pattern's length."""
    n = len(pattern_s)
    t, v, t_ref = clock(pattern_s, n)
    return spur_dbc(t, v, t_ref, n, t_ref[1], n_cycles=CYCLES)["spur_dbc"]


def spur_of(n, f, e):
    """spur(pattern(n, f, e)) with f and e in s (f against the mean period, as pattern takes it)."""
    return spur(pattern(n, f, e))


def worst(values):
    """(index, value) of the largest of the values (the worst spur); raises on none or a
    non-finite one."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size == 0:
        raise LockMeasError("no spur to pick the worst of")
    if not np.all(np.isfinite(v)):
        raise LockMeasError("non-finite spur")
    i = int(np.argmax(v))
    return i, float(v[i])


def missing(values, limit):
    """How many of the values lie above limit (the spurs that miss it); raises on none or a
    non-finite one."""
    worst(values)
    (lim,) = _finite(limit)
    return int(np.sum(np.asarray(values, dtype=float) > lim))
