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

from .lockmeas import Cycles, LockMeasError, rising_crossings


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


def falling_crossings(t, v, level):
    """Times at which v falls through level (lockmeas.rising_crossings of -v); raises
    LockMeasError when there is none."""
    return rising_crossings(t, -np.asarray(v, dtype=float), -level)


def _crossings(fn, t, v, level, t0, t1):
    """fn's crossings that lie in (t0, t1); an empty array where there is none."""
    try:
        x = fn(t, v, level)
    except LockMeasError as e:
        if "no rising crossing" not in str(e):
            raise
        return np.array([])
    return x[(x > t0) & (x < t1)]


def matched_edges(t_pin, t_inner, max_delay):
    """The inner node's rising edge that each pin edge makes (e.g. refbuf's refc after the pin
    ref): for every pin edge t_pin[k], the one inner edge in (t_pin[k], t_pin[k] + max_delay).
    Raises LockMeasError unless there is exactly one (a missing, doubled or inverted edge)."""
    t_inner = np.asarray(t_inner, dtype=float)
    out = []
    for r in np.asarray(t_pin, dtype=float):
        near = t_inner[(t_inner > r) & (t_inner < r + max_delay)]
        if near.size != 1:
            raise LockMeasError(f"pin edge at {r * 1e9:.3f} ns: {near.size} inner edges within "
                                f"{max_delay * 1e12:.0f} ps after it (need 1)")
        out.append(near[0])
    return np.array(out)


def dn_arming(t, sel, fi, dbi, da, vt, vdd, t0, t1):
    """The PFD's DN cell as sel opens the window (circuits/pfd.sp): the race between sel's rise
    and the fall of fi (the fb front end's output) that precedes the compared fb edge.

    In the window (t0, t1), which must hold exactly one rising crossing of sel through vt (t_sel;
    vt: the threshold of the cell's NMOS), and sel's next fall through vt (t_end, required): t_ev
    is fi's first rise through vt after t_sel (the compared edge; t_end when fi does not rise
    while sel is high), t_fi the last fall of fi through vt before t_ev (required: the fall that
    ends fi's previous high phase). Returns dict(race = t_fi - t_sel (> 0: the evaluation stack
    N(fi)-N(da)-N(sel) is on for that long before the compared edge), droop = vdd - min(dbi)
    from t_sel to t_ev (what dbi lost before its evaluation), dbi_min, da (v(da) at t_sel),
    da_ev (v(da) at t_ev: the arming's precharge when the compared edge comes), t_sel, t_fi,
    t_ev, evaluated (whether fi rose while sel was high)). Raises LockMeasError when
    a required edge is missing."""
    t = np.asarray(t, dtype=float)
    s_up = _crossings(rising_crossings, t, sel, vt, t0, t1)
    if s_up.size != 1:
        raise LockMeasError(f"dn_arming: {s_up.size} rises of sel in the window (need 1)")
    t_sel = float(s_up[0])
    s_dn = _crossings(falling_crossings, t, sel, vt, t_sel, t[-1] + 1.0)
    if s_dn.size == 0:
        raise LockMeasError("dn_arming: sel does not fall after its rise")
    t_end = float(s_dn[0])
    f_up = _crossings(rising_crossings, t, fi, vt, t_sel, t_end)
    evaluated = f_up.size > 0
    t_ev = float(f_up[0]) if evaluated else t_end
    f_dn = _crossings(falling_crossings, t, fi, vt, t[0] - 1.0, t_ev)
    if f_dn.size == 0:
        raise LockMeasError("dn_arming: no fall of fi before the compared edge")
    t_fi = float(f_dn[-1])
    seg = (t > t_sel) & (t < t_ev)
    dbi = np.asarray(dbi, dtype=float)
    ends = np.interp([t_sel, t_ev], t, dbi)
    dbi_min = float(min(np.min(dbi[seg]) if np.any(seg) else np.inf, ends.min()))
    da = np.asarray(da, dtype=float)
    return dict(race=t_fi - t_sel, droop=vdd - dbi_min, dbi_min=dbi_min,
                da=float(np.interp(t_sel, t, da)), da_ev=float(np.interp(t_ev, t, da)), t_sel=t_sel,
                t_fi=t_fi, t_ev=t_ev, evaluated=evaluated)


def xb_hold(t, y, xb, an, vdd, t_set, t_hi):
    """The select gate's fast-set node xb after the set (circuits/sel_gate.sp): y's rising edge
    (mid-supply) last before t_set (sel's rise) pulls xb low while armed (an high); xb must come
    back high once y falls or an falls. Returns dict(t_y_rise, y_high (how long y stayed high
    after that rise), low_after_y (xb's rise less y's fall: > 0, xb still low that long after y
    fell, held or floating low until an falls; <= 0, xb rose first), an_fall (an's fall less y's
    fall), xb_max_low (the largest v(xb) from y's fall to xb's rise: a floating node's drift))
    within (t_y_rise, t_hi). Raises LockMeasError when an edge is missing."""
    t = np.asarray(t, dtype=float)
    h = vdd / 2
    y_up = _crossings(rising_crossings, t, y, h, t_set - 0.5e-9, t_set)
    if y_up.size == 0:
        raise LockMeasError("xb_hold: no rise of y before sel's")
    t_yr = float(y_up[-1])
    y_dn = _crossings(falling_crossings, t, y, h, t_yr, t_hi)
    xb_up = _crossings(rising_crossings, t, xb, h, t_yr, t_hi)
    an_dn = _crossings(falling_crossings, t, an, h, t_yr, t_hi)
    if y_dn.size == 0 or xb_up.size == 0 or an_dn.size == 0:
        raise LockMeasError(f"xb_hold: edges after y's rise: y falls {y_dn.size}, xb rises "
                            f"{xb_up.size}, an falls {an_dn.size}")
    t_yf, t_xr, t_af = float(y_dn[0]), float(xb_up[0]), float(an_dn[0])
    seg = (t > t_yf) & (t < t_xr)
    xb = np.asarray(xb, dtype=float)
    return dict(t_y_rise=t_yr, y_high=t_yf - t_yr, low_after_y=t_xr - t_yf, an_fall=t_af - t_yf,
                xb_max_low=float(np.max(xb[seg])) if np.any(seg) else float("nan"))
