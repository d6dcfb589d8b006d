"""Pole fits of a filter's frequency response and the specification's pole error.

dominant_poles (the filter bench's fit): the three dominant poles of a response whose band also
holds the next pole or zero. Rational models N(s)/D(s) of rising order are fitted in turn (LADDER:
three poles; and the next pole; three poles and a zero pair; and the next pole; and the next two),
and the first whose rms relative residual over the band is at most MAX_RESIDUAL is kept: its model
holds to that residual. The kept model is fitted under two weightings, the relative error (each
point of the log-spaced sweep alike: the reported figure) and the absolute error (the relative error
weighted by |H|, which across 100 kHz to 100 MHz spans about four decades (1.7e4 in the lpf at tt),
as in the plain fit below); the dominant three are the poles of least magnitude, every other pole
and every zero must lie at least SEPARATION times further out, and the pole error under the two
weightings must agree within AGREE_PCT (percentage points). Any of these failing raises FitError.

fit_rational: one such model by the Sanathanan-Koerner iteration (the linear least-squares problem
N - H D = 0 divided by |D_previous| and, for the relative error, by |H|), then a Levenberg-Marquardt
refinement of the same weighted error, so that the fit is the weighted least-squares optimum.
Frequencies are normalised by a scale (wc by default) to keep the equations well conditioned.

fit_three_poles: the plain fit k / (s^3 + b2 s^2 + b1 s + b0) by the Sanathanan-Koerner iteration
alone, weighted by 1/|D_previous|: its fixed point is near the least absolute error of H (not the
relative one). The filter bench used it until 2026-12-20 and prints its figure beside the new one;
where the band holds a fourth pole or a zero pair its poles depend on the weighting (see the
failure note "filter: the three-pole fit's bias"). model/filter_design.py still uses it; the model
bench and the noise budget use dominant_poles, as the filter bench does.

pole_error_pct: the specification's figure (section "Rows and figures", row filter_poles): for the
complex pair 100 |p - p_target| / |p_target|, for the integrator's pole 100 |p0| / wc; the largest.
"""
from dataclasses import dataclass

import numpy as np
import scipy.optimize

B0, B1, B2 = 4.2144, 6.9529, 4.2677
WC = 2 * np.pi * 10e6
# The band of the filter bench's fit: from well below the pair (the integrator) to about four times
# the pair's 26 MHz; the follower's far poles and the complex zero pair from its output resistance
# lie above it but bend the response inside it (hence dominant_poles).
FIT_FMIN = 1e5
FIT_FMAX = 1e8
# The models dominant_poles tries, in this order: (zeros, poles, what is added to the three).
LADDER = ((0, 3, "three poles"),
          (0, 4, "three poles and the next pole"),
          (2, 3, "three poles and a zero pair"),
          (2, 4, "three poles, a zero pair and the next pole"),
          (2, 5, "three poles, a zero pair and the next two poles"))
# A model holds where its rms relative residual over the band is at most this. At 1e-5 the lpf's
# models at the four corners (filter bench, 2026-12-20) split cleanly: three poles and a zero pair
# leave 1.2e-4 to 2.2e-4, and their pair moves by up to 0.07 points between the weightings; with the
# next pole as well 1.1e-7 to 5.4e-7, and the figure moves by at most 0.0011 points.
MAX_RESIDUAL = 1e-5
# The pole error under the relative and the absolute weighting must agree within this (points of
# the percentage).
AGREE_PCT = 0.01
# Every pole beyond the dominant three and every zero at least this times the largest magnitude
# of the three: otherwise "the three dominant poles" is not defined.
SEPARATION = 1.5
WEIGHTINGS = ("relative", "absolute")


class FitError(RuntimeError):
    """A fit that can't be made or gives no usable poles."""


def target_poles(wc=WC):
    """Integrator pole (0) and the pair (upper half first) of the specification's target, rad/s."""
    pair = np.roots([1.0, B2 * wc, B1 * wc ** 2])
    pair = pair[np.argsort(-pair.imag)]
    return 0.0 + 0.0j, pair[0], pair[1]


def _band(f, h, fmin, fmax):
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.shape != h.shape or f.ndim != 1:
        raise FitError("f and h must be 1-D and of one length")
    sel = np.ones(f.shape, bool)
    if fmin is not None:
        sel &= f >= fmin
    if fmax is not None:
        sel &= f <= fmax
    if not np.all(np.isfinite(h[sel])) or not np.all(np.isfinite(f[sel])):
        raise FitError("non-finite response in the band")
    if np.any(h[sel] == 0):
        raise FitError("zero response in the band")
    return f[sel], h[sel]


def fit_three_poles(f, h, fmin=FIT_FMIN, fmax=FIT_FMAX, scale=WC, iterations=30):
    """Fit k / (s^3 + b2 s^2 + b1 s + b0) to h(f) (complex) over fmin..fmax.

    Returns (poles sorted by magnitude, k, rms relative residual over the band)."""
    fb, hs = _band(f, h, fmin, fmax)
    if len(fb) < 8:
        raise FitError(f"{len(fb)} points in the band; need at least 8")
    s = 2j * np.pi * fb / scale
    w = np.ones(len(s))
    x = None
    for _ in range(iterations):
        # unknowns b2, b1, b0, k (normalised):  k - h (b2 s^2 + b1 s + b0) = h s^3
        a = np.column_stack([-hs * s ** 2, -hs * s, -hs, np.ones(len(s))]) * w[:, None]
        rhs = hs * s ** 3 * w
        A = np.vstack([a.real, a.imag])
        B = np.concatenate([rhs.real, rhs.imag])
        cols = np.linalg.norm(A, axis=0)
        xn, *_ = np.linalg.lstsq(A / cols, B, rcond=None)
        xn = xn / cols
        d = s ** 3 + xn[0] * s ** 2 + xn[1] * s + xn[2]
        if np.any(d == 0):
            raise FitError("denominator vanished in the band")
        w = 1.0 / np.abs(d)
        if x is not None and np.allclose(xn, x, rtol=1e-12, atol=0):
            x = xn
            break
        x = xn
    b2, b1, b0, k = x
    poles = np.roots([1.0, b2, b1, b0]) * scale
    poles = poles[np.argsort(np.abs(poles))]
    model = k / (s ** 3 + b2 * s ** 2 + b1 * s + b0)
    resid = float(np.sqrt(np.mean(np.abs(model / hs - 1) ** 2)))
    return poles, k * scale ** 3, resid


def split_poles(poles):
    """(p0, pa, pb): the pole of least magnitude, then the other two with the upper one first."""
    poles = np.asarray(poles, complex)
    if len(poles) != 3:
        raise FitError("three poles expected")
    order = np.argsort(np.abs(poles))
    p0 = poles[order[0]]
    rest = sorted(poles[order[1:]], key=lambda p: (-p.imag, p.real))
    return p0, rest[0], rest[1]


def pole_error_pct(poles, wc=WC):
    """The row's figure and its parts: (largest, integrator %, pair %).

    Integrator (the pole of least magnitude): 100 |p0| / wc. Pair: 100 |p - p_target| / |p_target|
    for each of the two other poles against the target pair, upper with upper; where the two came
    out real, the pairing with the smaller largest distance is used (for real poles both pairings
    give the same distances, the target pair being symmetric about the real axis)."""
    p0, pa, pb = split_poles(poles)
    _, ta, tb = target_poles(wc)
    e0 = 100 * abs(p0) / wc
    if abs(pa.imag) > 0 or abs(pb.imag) > 0:
        ep = max(abs(pa - ta), abs(pb - tb)) / abs(ta) * 100
    else:
        # two real poles: the best pairing with the complex targets
        ep = min(max(abs(pa - ta), abs(pb - tb)), max(abs(pa - tb), abs(pb - ta))) / abs(ta) * 100
    return max(e0, ep), e0, ep


@dataclass
class RationalFit:
    """One fitted model N(s)/D(s): poles sorted by magnitude, zeros, the gain that makes the three
    dominant poles alone match the model at low frequency (k of k / prod(s - p_dominant)), the rms
    relative residual over the band, the weighting and the order."""
    nzeros: int
    npoles: int
    weighting: str
    poles: np.ndarray
    zeros: np.ndarray
    k_dominant: complex
    resid: float


def _ratio(x, s, nz, npo):
    d = np.polyval(np.concatenate([[1.0], x[npo - 1::-1]]), s)
    n = np.polyval(x[:npo - 1:-1], s)
    return n / d, d


def fit_rational(f, h, nzeros, npoles, weighting="relative", fmin=FIT_FMIN, fmax=FIT_FMAX,
                 scale=WC, iterations=60):
    """Fit N(s)/D(s), N of degree nzeros, D monic of degree npoles, to h(f) over fmin..fmax.

    weighting "relative" minimises sum |model/h - 1|^2 over the band's points; "absolute"
    minimises sum |model - h|^2 (the same error weighted by |h|). Returns a RationalFit."""
    if weighting not in WEIGHTINGS:
        raise FitError(f"unknown weighting {weighting!r}")
    if not (0 <= nzeros < npoles):
        raise FitError(f"order {nzeros} zeros / {npoles} poles: need 0 <= zeros < poles")
    fb, hb = _band(f, h, fmin, fmax)
    nunk = npoles + nzeros + 1
    if len(fb) < max(8, 2 * nunk):
        raise FitError(f"{len(fb)} points in the band; need at least {max(8, 2 * nunk)}")
    s = 2j * np.pi * fb / scale
    wpt = 1.0 / np.abs(hb) if weighting == "relative" else np.full(len(hb), 1.0 / np.sqrt(
        np.mean(np.abs(hb) ** 2)))
    # Sanathanan-Koerner: unknowns b0..b_{n-1}, a0..a_m of D = s^n + ..., N = a_m s^m + ...
    #   sum_j a_j s^j - h sum_j b_j s^j = h s^n, each row divided by |D_previous| (and |h|)
    basis = np.column_stack([-hb * s ** j for j in range(npoles)]
                            + [s ** j for j in range(nzeros + 1)])
    rhs0 = hb * s ** npoles
    w = wpt.copy()
    x = None
    for _ in range(iterations):
        a = basis * w[:, None]
        rhs = rhs0 * w
        A = np.vstack([a.real, a.imag])
        B = np.concatenate([rhs.real, rhs.imag])
        cols = np.linalg.norm(A, axis=0)
        if np.any(cols == 0):
            raise FitError("a column of the fit vanished")
        xn = np.linalg.lstsq(A / cols, B, rcond=None)[0] / cols
        _, d = _ratio(xn, s, nzeros, npoles)
        if np.any(d == 0):
            raise FitError("denominator vanished in the band")
        w = wpt / np.abs(d)
        if x is not None and np.allclose(xn, x, rtol=1e-13, atol=0):
            x = xn
            break
        x = xn

    def err(xv):
        m, _ = _ratio(xv, s, nzeros, npoles)
        e = (m - hb) * wpt
        return np.concatenate([e.real, e.imag])

    # refinement: the weighted least-squares optimum itself (the iteration's fixed point is near it)
    sol = scipy.optimize.least_squares(err, x, method="lm", x_scale="jac", xtol=1e-15, ftol=1e-15,
                                       gtol=1e-15, max_nfev=400 * nunk)
    if sol.status <= 0 or not np.all(np.isfinite(sol.x)):
        raise FitError(f"refinement of the {nzeros}/{npoles} fit failed: {sol.message}")
    x = sol.x if np.sum(sol.fun ** 2) <= np.sum(err(x) ** 2) else x
    model, _ = _ratio(x, s, nzeros, npoles)
    resid = float(np.sqrt(np.mean(np.abs(model / hb - 1) ** 2)))
    pz = np.roots(np.concatenate([[1.0], x[npoles - 1::-1]])) * scale
    pz = pz[np.argsort(np.abs(pz))]
    num = x[:npoles - 1:-1]
    zz = np.roots(num) * scale if nzeros > 0 else np.zeros(0, complex)
    zz = zz[np.argsort(np.abs(zz))]
    # k / prod_dominant (s - p) matches the model at low frequency:
    # model = a_m scale^(n-m) prod(s - z) / prod(s - p)
    k = num[0] * scale ** (npoles - nzeros) * np.prod(-zz) / np.prod(-pz[3:])
    return RationalFit(nzeros, npoles, weighting, pz.astype(complex), zz.astype(complex),
                       complex(k), resid)


@dataclass
class DominantFit:
    """The result of dominant_poles: the kept model under each weighting (fits[weighting]), the
    residual of every model tried (tried: (zeros, poles, residual) in ladder order, up to the
    kept one), and the pole error (largest, integrator, pair) under each weighting."""
    fits: dict
    tried: list
    errors: dict

    @property
    def chosen(self):
        return self.fits["relative"]

    @property
    def poles(self):
        """The three dominant poles of the relative fit (the reported ones)."""
        return self.chosen.poles[:3]

    @property
    def spread_pct(self):
        """|pole error (relative) - pole error (absolute)|, points of the percentage."""
        return abs(self.errors["relative"][0] - self.errors["absolute"][0])


def dominant_poles(f, h, fmin=FIT_FMIN, fmax=FIT_FMAX, scale=WC, ladder=LADDER,
                   max_residual=MAX_RESIDUAL, agree_pct=AGREE_PCT, separation=SEPARATION,
                   wc=WC):
    """The three dominant poles of h(f) by the first model of `ladder` that holds over the band
    (module docstring). Raises FitError when no model holds, when the three are not separated
    from the other poles and the zeros, or when the two weightings disagree."""
    tried = []
    kept = None
    for nz, npo, _ in ladder:
        fit = fit_rational(f, h, nz, npo, "relative", fmin, fmax, scale)
        tried.append((nz, npo, fit.resid))
        if fit.resid <= max_residual:
            kept = fit
            break
    if kept is None:
        raise FitError("no model holds over the band (rms relative residual "
                       + ", ".join(f"{nz}/{npo}: {r:.2e}" for nz, npo, r in tried)
                       + f"; at most {max_residual:.1e})")
    fits = {"relative": kept,
            "absolute": fit_rational(f, h, kept.nzeros, kept.npoles, "absolute", fmin, fmax, scale)}
    errors = {}
    for wname, fit in fits.items():
        dom = np.abs(fit.poles[:3]).max()
        far = np.concatenate([fit.poles[3:], fit.zeros])
        if len(far) and np.abs(far).min() < separation * dom:
            raise FitError(f"{wname} {fit.nzeros}/{fit.npoles} fit: a pole or zero at "
                           f"{np.abs(far).min():.3e} rad/s, within {separation} times the dominant "
                           f"poles' {dom:.3e}")
        errors[wname] = pole_error_pct(fit.poles[:3], wc)
    out = DominantFit(fits, tried, errors)
    if out.spread_pct > agree_pct:
        raise FitError(f"the pole error depends on the weighting: {errors['relative'][0]:.4f} % "
                       f"(relative) against {errors['absolute'][0]:.4f} % (absolute), more than "
                       f"{agree_pct} points apart")
    return out
