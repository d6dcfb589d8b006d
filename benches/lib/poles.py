"""Three-pole fit of a filter's frequency response and the specification's pole error.

fit_three_poles: H(s) = k / (s^3 + b2 s^2 + b1 s + b0) over a band where three poles dominate (an
all-pole rational fit, the integrator's pole near zero included), by the Sanathanan-Koerner
iteration: the linear least-squares problem H D = k (D the cubic) weighted by 1/|D_previous|, so
that the converged fit minimises the relative error of H. Frequencies are normalised by a scale
(wc by default) to keep the equations well conditioned.

pole_error_pct: the specification's figure (section "Rows and figures", row filter_poles): for the
complex pair 100 |p - p_target| / |p_target|, for the integrator's pole 100 |p0| / wc; the largest.
"""
import numpy as np

B0, B1, B2 = 4.2144, 6.9529, 4.2677
WC = 2 * np.pi * 10e6
# The band of the filter bench's fit: from well below the pair (the integrator) to about four times
# the pair's 26 MHz; the follower's far poles and the complex zero pair from its output resistance
# lie above it.
FIT_FMIN = 1e5
FIT_FMAX = 1e8


class FitError(RuntimeError):
    """A fit that can't be made or gives no usable poles."""


def target_poles(wc=WC):
    """Integrator pole (0) and the pair (upper half first) of the specification's target, rad/s."""
    pair = np.roots([1.0, B2 * wc, B1 * wc ** 2])
    pair = pair[np.argsort(-pair.imag)]
    return 0.0 + 0.0j, pair[0], pair[1]


def fit_three_poles(f, h, fmin=FIT_FMIN, fmax=FIT_FMAX, scale=WC, iterations=30):
    """Fit k / (s^3 + b2 s^2 + b1 s + b0) to h(f) (complex) over fmin..fmax.

    Returns (poles sorted by magnitude, k, rms relative residual over the band)."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.shape != h.shape or f.ndim != 1:
        raise FitError("f and h must be 1-D and of one length")
    sel = np.ones(f.shape, bool)
    if fmin is not None:
        sel &= f >= fmin
    if fmax is not None:
        sel &= f <= fmax
    if sel.sum() < 8:
        raise FitError(f"{sel.sum()} points in the band; need at least 8")
    if not np.all(np.isfinite(h[sel])):
        raise FitError("non-finite response in the band")
    s = 2j * np.pi * f[sel] / scale
    hs = h[sel]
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
