"""The injection hand-back pattern of the rotrak loop: the mean output period by its position in
the reference cycle.

In lock every reference cycle holds N output periods; the last of them ends at the injected edge
(benches/lib/lockmeas.py, cycle_errors). A ring whose periods do not depend on where they lie in
the cycle has a flat pattern; the hand-back from the reference to the ring (the mux handing the
node back, the select gate releasing) can lengthen or shorten the periods just after the injected
edge, and this pattern, not the static phase alone, sets the reference spur (issue "Self-calibrating
loop at every corner", "What sets the spur"). Figure: the peak-to-peak of the pattern.
"""
from __future__ import annotations

import numpy as np

from .lockmeas import Cycles, LockMeasError


def period_pattern(t_out, cycles, window):
    """Mean output period by position in the reference cycle, over the cycles in window.

    t_out: the output's rising crossings (sorted); cycles: Cycles from cycle_errors on them;
    window: (t0, t1), cycles whose first period begins at or after t0 and whose injected edge lies
    at or before t1. Position 0 is the first period after the previous injected edge, position
    N - 1 the injected period. Returns (pattern, n_cycles): pattern[j] is the mean period at
    position j minus the mean of all N positions, in seconds."""
    if not isinstance(cycles, Cycles) or len(cycles) == 0:
        raise LockMeasError("period_pattern needs a non-empty Cycles")
    t_out = np.asarray(t_out, dtype=float)
    n = cycles.n_div
    t0, t1 = window
    sel = np.nonzero((cycles.t_begin >= t0 - 1e-15) & (cycles.t_inj <= t1 + 1e-15)
                     & (cycles.count == n))[0]
    if sel.size < 2:
        raise LockMeasError(f"period_pattern: {sel.size} whole cycles in the window (need 2)")
    per = np.diff(t_out)
    rows = []
    for k in sel:
        j0 = int(np.searchsorted(t_out, cycles.t_begin[k] - 1e-15))
        if abs(t_out[j0] - cycles.t_begin[k]) > 1e-15 or j0 + n > per.size:
            raise LockMeasError("period_pattern: cycle edges not found among the output edges")
        rows.append(per[j0:j0 + n])
    pattern = np.mean(rows, axis=0)
    return pattern - pattern.mean(), sel.size


def pattern_pp(t_out, cycles, window):
    """Peak-to-peak of period_pattern, in seconds, and the pattern itself."""
    pattern, m = period_pattern(t_out, cycles, window)
    return float(pattern.max() - pattern.min()), pattern, m


def fit_memory(e, e0, n_first=0):
    """The injection's memory from the e_k after a phase kick: the least-squares m of
    x_{k+1} = -m x_k, x_k = e_k - e0, over the sequence e (the e_k of consecutive whole cycles,
    from the cycle that took the kick on; e0 the settled e_k before it).

    A reference phase step of s at cycle k0 gives e_k0 = e0 - s (+ what the ring adds) and, with a
    ring that forgets the injected cycle's phase (m = 0), e_k = e0 after it; a ring that carries a
    part m of each cycle's error into the next with the opposite sign gives x_{k0+j} = (-m)^j x_k0.
    The forcing is in the first cycle only, so every pair (x_k, x_{k+1}) of the sequence counts;
    n_first drops that many leading cycles (a single-edge kick forces two cycles: give 1).
    Returns (m, residual): residual is the rms of x_{k+1} + m x_k over the pairs divided by the
    rms of x_k over them (0: a clean geometric sequence). Raises on fewer than two pairs, a
    non-finite value, or a sequence that does not move (all x_k 0)."""
    e = np.asarray(e, dtype=float)[int(n_first):]
    if e.ndim != 1 or e.size < 3:
        raise LockMeasError(f"fit_memory: {e.size} cycles after the kick (need 3)")
    if not (np.all(np.isfinite(e)) and np.isfinite(e0)):
        raise LockMeasError("fit_memory: non-finite e_k")
    x = e - float(e0)
    a, b = x[:-1], x[1:]
    den = float(np.dot(a, a))
    if den <= 0.0:
        raise LockMeasError("fit_memory: the kick left no error to follow")
    m = -float(np.dot(a, b)) / den
    res = float(np.sqrt(np.mean((b + m * a) ** 2)) / np.sqrt(den / a.size))
    return m, res
