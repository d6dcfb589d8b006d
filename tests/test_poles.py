"""Tests of benches/lib/poles.py (the filter bench's three-pole fit and the row's pole error).

Cases in tests/cases/poles_*.json (with their poles_*.csv): frequency responses sampled from closed
forms k / prod(s - p_i), whose poles and errors are known exactly; each JSON says how it was made.
"""
import csv
import json
from pathlib import Path

import numpy as np
import pytest

import sys
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.lib import poles  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = sorted(p.stem for p in CASES.glob("poles_*.json"))


def load(name):
    spec = json.loads((CASES / f"{name}.json").read_text())
    with open(CASES / spec["data"]) as fh:
        rows = list(csv.DictReader(fh))
    f = np.array([float(r["f_hz"]) for r in rows])
    h = np.array([float(r["re_ohm"]) + 1j * float(r["im_ohm"]) for r in rows])
    return spec, f, h


def test_cases_exist():
    assert len(NAMES) >= 4


def test_target_poles_match_specification():
    _, ta, tb = poles.target_poles()
    assert ta.real / poles.WC == pytest.approx(-2.1339, abs=1e-4)
    assert ta.imag / poles.WC == pytest.approx(1.5491, abs=1e-4)
    assert tb == pytest.approx(np.conj(ta))
    # f0 = 26.37 MHz, Q = 0.618
    assert abs(ta) / 2 / np.pi / 1e6 == pytest.approx(26.37, abs=0.01)
    assert abs(ta) / (-2 * ta.real) == pytest.approx(0.618, abs=1e-3)


@pytest.mark.parametrize("name", NAMES)
def test_fit_recovers_poles(name):
    spec, f, h = load(name)
    p, k, resid = poles.fit_three_poles(f, h)
    want = np.array(spec["poles_re"]) + 1j * np.array(spec["poles_im"])
    got = sorted(p, key=lambda z: (abs(z), z.imag))
    want = sorted(want, key=lambda z: (abs(z), z.imag))
    for g, w in zip(got, want):
        assert abs(g - w) <= 1e-6 * spec["wc_rad_s"], (g, w)
    assert k == pytest.approx(spec["k"], rel=1e-6)
    assert resid < 1e-6


@pytest.mark.parametrize("name", NAMES)
def test_error_matches_closed_form(name):
    spec, f, h = load(name)
    p, _, _ = poles.fit_three_poles(f, h)
    err, e0, ep = poles.pole_error_pct(p)
    tol = spec["tolerance_pct"]
    assert err == pytest.approx(spec["error_pct"], abs=tol)
    assert e0 == pytest.approx(spec["integrator_error_pct"], abs=tol)
    assert ep == pytest.approx(spec["pair_error_pct"], abs=tol)


def test_error_of_exact_poles_is_zero():
    t = poles.target_poles()
    assert poles.pole_error_pct(np.array(t))[0] == pytest.approx(0.0, abs=1e-9)


def test_fit_band_limits_points():
    spec, f, h = load("poles_exact")
    with pytest.raises(poles.FitError):
        poles.fit_three_poles(f, h, fmin=1e6, fmax=1.1e6)


def test_fit_rejects_bad_input():
    spec, f, h = load("poles_exact")
    h = h.copy()
    h[10] = np.nan
    with pytest.raises(poles.FitError):
        poles.fit_three_poles(f, h)
