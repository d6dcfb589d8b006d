"""Band-table computations for the rotrak oscillator bench.

Pure functions (numpy only), tested by tests/test_bands.py on cases with answers known in closed
form.  Definitions follow the specification, section "Rows and figures", rows band_low, band_high
and band_overlap.
"""
from __future__ import annotations

import numpy as np

BAND_LO_GHZ = 3.8
BAND_HI_GHZ = 6.3


def crossings(t, v, level, rising=True):
    """Times at which v crosses `level` (rising or falling), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of one length")
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    dv = v[idx + 1] - v[idx]
    frac = -v[idx] / dv
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level, t_start, n_min=4, rising=True):
    """Mean frequency from the rising crossings of `level` after t_start.

    The mean of the periods between the first and the last crossing after t_start is
    (last - first) / (count - 1).  Raises ValueError when fewer than n_min periods are found.
    """
    tc = crossings(t, v, level, rising)
    tc = tc[tc >= t_start]
    if len(tc) < n_min + 1:
        raise ValueError(f"only {max(len(tc) - 1, 0)} periods after t = {t_start:g} s "
                         f"(need {n_min})")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def band_edges(table):
    """Lower and upper edge of each band: the smaller and larger of its frequencies at the two ends
    of the control range.  `table` maps code -> (f_at_low_end, f_at_high_end)."""
    return {c: (min(fl, fh), max(fl, fh)) for c, (fl, fh) in table.items()}


def band_low(table):
    """Least lower edge over all bands (row band_low)."""
    return min(lo for lo, _ in band_edges(table).values())


def band_high(table):
    """Greatest upper edge over all bands (row band_high)."""
    return max(hi for _, hi in band_edges(table).values())


def band_overlap_pct(table, lo=BAND_LO_GHZ, hi=BAND_HI_GHZ):
    """Row band_overlap: bands that reach into [lo, hi], sorted by centre; for each band and the
    next above it, 100 (upper edge of the lower - lower edge of the upper) / lower edge of the
    upper; the least.  Returns (least, list of (code_lower, code_upper, pct)).

    Raises ValueError when fewer than two bands reach into the window (no pair to judge).
    """
    edges = band_edges(table)
    inside = [(c, e) for c, e in edges.items() if e[1] >= lo and e[0] <= hi]
    if len(inside) < 2:
        raise ValueError("fewer than two bands reach into the window")
    inside.sort(key=lambda ce: (0.5 * (ce[1][0] + ce[1][1]), ce[0]))
    pairs = []
    for (c1, (l1, h1)), (c2, (l2, h2)) in zip(inside[:-1], inside[1:]):
        pairs.append((c1, c2, 100.0 * (h1 - l2) / l2))
    return min(p[2] for p in pairs), pairs


def kd_and_s(v, f):
    """Kd = d(period)/d(vctrl) and S = Kd / T at the middle point of three (v, f) samples.

    The derivative at the middle point is that of the parabola through the three points (exact for
    a quadratic period curve).  Returns (Kd in s/V, S in 1/V, T in s)."""
    v = np.asarray(v, dtype=float)
    T = 1.0 / np.asarray(f, dtype=float)
    if v.shape != (3,) or not (v[0] < v[1] < v[2]):
        raise ValueError("need three increasing control voltages")
    coef = np.polyfit(v, T, 2)
    kd = 2 * coef[0] * v[1] + coef[1]
    return kd, kd / T[1], T[1]


def nearest_band(f_mid, target):
    """Code whose frequency at mid control is nearest the target, and its relative error."""
    code = min(f_mid, key=lambda c: abs(f_mid[c] - target))
    return code, (f_mid[code] - target) / target


def band_steps(f_mid):
    """Relative step between neighbouring bands at mid control, sorted by frequency:
    list of (f_lower, f_upper, step) with step = f_upper / f_lower - 1."""
    fs = sorted(f_mid.values())
    return [(a, b, b / a - 1.0) for a, b in zip(fs[:-1], fs[1:])]


# --- the sequencer's view (docs: interfaces fixed for the session, "Logic top"): counts of the
# divided ring over 80 reference cycles, the band it keeps and the pump code it derives.

TREF = 4e-9          # reference period, s
N_COUNT = 80         # reference cycles a count
ALPHA = 2.0e-5       # design value of alpha = Kp Kd N, A/V
I_LSB = 0.5e-6       # pump DAC step, A


def count(f, ndiv, n_ref=N_COUNT, tref=TREF):
    """Whole divided cycles of a ring at f (Hz) divided by ndiv, over n_ref reference cycles:
    floor(f n_ref tref / ndiv) (the count that a phase-aligned start gives)."""
    return int(np.floor(f * n_ref * tref / ndiv + 1e-9))


KEEP = 85            # the logic's band rule (rtl/rotrak_seq.sv, KEEP_CNT)


def choose_band(f_mid, ndiv, n_ref=N_COUNT, keep=KEEP):
    """The band the sequencer keeps: the SLOWEST (highest code) whose count at mid control is at
    least `keep` (85: 6.25 % fast of the target at mid).  `f_mid` maps code -> Hz.  Returns None
    when no band is fast enough."""
    ok = [c for c, f in f_mid.items() if count(f, ndiv, n_ref) >= keep]
    return max(ok) if ok else None


PUMP_KX = 87600      # the logic's pump-code constant (rtl/rotrak_seq.sv, PUMP_KX)
N_KD = 160           # the logic's window of c_lo and c_mid, and its count of lock on the pump's
                     # scale (rtl/rotrak_seq.sv, KD_CYC); c_hi is counted over N_COUNT and doubled
TRIM_M0 = 60         # the logic's trim fold: the code divides by TRIM_M0 + rtrim (PUMP_M0)


TRIM_NOM = 12        # the filter's nominal trim code (factor 1.00)


def logic_scale(f_lo, f_mid, f_hi, ndiv, tref=TREF):
    """Real-valued counts on the pump's scale from the chosen band's frequencies (Hz) at flo,
    fmid and fhi: c_lo and c_mid over N_KD reference cycles, c_hi over N_COUNT doubled (the
    logic's chi2), so that the count of lock is N_KD."""
    return (f_lo * N_KD * tref / ndiv, f_mid * N_KD * tref / ndiv,
            2 * f_hi * N_COUNT * tref / ndiv)


def logic_counts(f_lo, f_mid, f_hi, ndiv, tref=TREF):
    """The whole counts that a phase-aligned start reads on the pump's scale (logic_scale): c_lo
    and c_mid floored over N_KD cycles, c_hi floored over N_COUNT and doubled."""
    return (count(f_lo, ndiv, N_KD, tref), count(f_mid, ndiv, N_KD, tref),
            2 * count(f_hi, ndiv, N_COUNT, tref))


def pump_q(c_lo, c_mid, c_hi, target=N_KD):
    """The logic's Q = (2 c')^2, c' the count's slope a half span at the count of lock (`target`:
    N_KD on the pump's scale, logic_scale), from the parabola through the counts at flo, fmid and
    fhi, clamped to d^2/4 .. 4 d^2 (d = c_hi - c_lo). Integer counts give the logic's integer;
    real counts its real-valued form. c_mid None: Q = d^2 (the secant alone: not the logic's
    rule)."""
    d = c_hi - c_lo
    d2 = d * d
    if c_mid is None:
        return d2
    q = d2 - 8 * (c_hi + c_lo - 2 * c_mid) * (c_mid - target)
    if isinstance(d2, (int, np.integer)):
        lo, hi = d2 >> 2, d2 << 2
    else:
        lo, hi = d2 / 4, 4 * d2
    return min(max(q, lo), hi)


def pump_code(c_lo, c_hi, c_mid=None, rtrim=None, kx=PUMP_KX, m0=None, target=N_KD):
    """The sequencer's pump code from its three counts at the chosen band on the pump's scale
    (logic_counts: c_lo at flo, c_mid at fmid, c_hi at fhi; the count of lock `target`) and the
    trim code, in its integer arithmetic (rtl/rotrak_seq.sv, CALC): the
    largest k in 1..63 with (2k - 1)^2 (m0 + rtrim)^2 Q <= 4 kx^2, i.e. round(kx / ((m0 + rtrim)
    sqrt(Q))) (half up), 0 giving 1. None when c_hi <= c_lo (the logic fails the calibration).
    Without c_mid (Q = d^2) or rtrim (the nominal 12) it is not the logic's code: callers that
    mirror the logic pass both."""
    c_lo, c_hi = int(c_lo), int(c_hi)
    if c_hi <= c_lo:
        return None
    c_mid = None if c_mid is None else int(c_mid)
    rtrim = TRIM_NOM if rtrim is None else int(rtrim)
    m0 = TRIM_M0 if m0 is None else m0
    p = (m0 + rtrim) ** 2 * pump_q(c_lo, c_mid, c_hi, target)
    lim = 4 * kx * kx
    k = 0
    for bit in (32, 16, 8, 4, 2, 1):
        t = k | bit
        if (2 * t - 1) ** 2 * p <= lim:
            k = t
    return max(k, 1)


def pump_code_real(c_lo, c_hi, c_mid=None, rtrim=None, kx=PUMP_KX, target=N_KD):
    """The same rule on real-valued counts (the transistor benches' free runs, logic_scale):
    round(kx / ((TRIM_M0 + rtrim) sqrt(Q))), half up, clamped to 1..63. None when c_hi <= c_lo."""
    if not c_hi > c_lo:
        return None
    rtrim = TRIM_NOM if rtrim is None else rtrim
    q = pump_q(float(c_lo), None if c_mid is None else float(c_mid), float(c_hi), target)
    x = kx / ((TRIM_M0 + rtrim) * np.sqrt(q))
    return int(min(max(np.floor(x + 0.5), 1), 63))


def pump_code_exact(kd, ndiv, alpha=ALPHA, tref=TREF, i_lsb=I_LSB):
    """Pump code (not rounded) that makes alpha = (Icp / Tref) |Kd| N: alpha Tref / (I_lsb |Kd| N)."""
    return alpha * tref / (i_lsb * abs(kd) * ndiv)


def monotonic(f_mid):
    """True when the frequency falls strictly from each code to the next."""
    codes = sorted(f_mid)
    return all(f_mid[a] > f_mid[b] for a, b in zip(codes[:-1], codes[1:]))


def code_steps(f_mid):
    """Relative step from each code to the next slower code: dict code -> f(code)/f(code+1) - 1."""
    codes = sorted(f_mid)
    return {a: f_mid[a] / f_mid[b] - 1.0 for a, b in zip(codes[:-1], codes[1:]) if b == a + 1}


def compliance_range(v, i_up, i_dn, v_nom, tol=0.10):
    """The output range of a charge pump where both |UP| and |DN| stay within tol of their values
    at v_nom: the contiguous interval of the sweep v (increasing) around v_nom where
    | |I| / |I(v_nom)| - 1 | <= tol for both currents, its ends interpolated linearly.
    Returns (v_lo, v_hi)."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < 3 or np.any(np.diff(v) <= 0):
        raise ValueError("need an increasing sweep")
    if not (v[0] < v_nom < v[-1]):
        raise ValueError("v_nom outside the sweep")
    dev = []
    for cur in (i_up, i_dn):
        a = np.abs(np.asarray(cur, dtype=float))
        a0 = np.interp(v_nom, v, a)
        if a0 <= 0:
            raise ValueError("zero current at v_nom")
        dev.append(np.abs(a / a0 - 1.0))
    d = np.maximum(dev[0], dev[1]) - tol          # <= 0 inside
    k = int(np.searchsorted(v, v_nom))
    if d[min(k, len(v) - 1)] > 0 and d[max(k - 1, 0)] > 0:
        raise ValueError("the currents are off by more than tol at v_nom itself")
    # walk down from the point at or below v_nom that is inside
    i = k if d[min(k, len(v) - 1)] <= 0 else k - 1
    lo = i
    while lo > 0 and d[lo - 1] <= 0:
        lo -= 1
    hi = i
    while hi < len(v) - 1 and d[hi + 1] <= 0:
        hi += 1
    v_lo = v[lo] if lo == 0 else v[lo - 1] + (v[lo] - v[lo - 1]) * (0 - d[lo - 1]) / (d[lo] - d[lo - 1])
    v_hi = v[hi] if hi == len(v) - 1 else v[hi] + (v[hi + 1] - v[hi]) * (0 - d[hi]) / (d[hi + 1] - d[hi])
    return float(v_lo), float(v_hi)
