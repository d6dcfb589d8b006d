"""Tests of benches/lib/bands.py on self-made cases whose answers are known in closed form
(tests/cases/bands_*)."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lib import bands  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load(name):
    d = json.loads((CASES / name).read_text())
    d["table"] = {int(k): tuple(v) for k, v in d["bands"].items()}
    return d


def test_sine_frequency():
    arr = np.loadtxt(CASES / "bands_sine_5ghz.csv", delimiter=",")
    f = bands.frequency(arr[:, 0], arr[:, 1], 0.35, 0.5e-9, n_min=8)
    assert f == pytest.approx(5e9, rel=1e-6)


def test_sine_crossings_known_times():
    # rising crossings of 0.35 + 0.35 sin(2 pi f t + 0.3) at t = (k - 0.3 / (2 pi)) / f
    arr = np.loadtxt(CASES / "bands_sine_5ghz.csv", delimiter=",")
    tc = bands.crossings(arr[:, 0], arr[:, 1], 0.35)
    k = np.arange(1, len(tc) + 1)
    expect = (k - 0.3 / (2 * math.pi)) / 5e9
    assert np.max(np.abs(tc - expect)) < 1e-15
    tf = bands.crossings(arr[:, 0], arr[:, 1], 0.35, rising=False)
    assert tf[0] == pytest.approx((0.5 - 0.3 / (2 * math.pi)) / 5e9, abs=1e-15)


def test_too_few_periods():
    arr = np.loadtxt(CASES / "bands_sine_5ghz.csv", delimiter=",")
    with pytest.raises(ValueError):
        bands.frequency(arr[:, 0], arr[:, 1], 0.35, 3.5e-9, n_min=8)
    with pytest.raises(ValueError):  # a flat line has no crossing
        bands.frequency(arr[:, 0], np.full(len(arr), 0.7), 0.35, 0.0)


@pytest.mark.parametrize("name", ["bands_geometric.json", "bands_gap.json", "bands_reversed.json"])
def test_band_rows(name):
    d = load(name)
    assert bands.band_low(d["table"]) == pytest.approx(d["band_low"], rel=1e-12)
    assert bands.band_high(d["table"]) == pytest.approx(d["band_high"], rel=1e-12)
    least, pairs = bands.band_overlap_pct(d["table"])
    assert least == pytest.approx(d["overlap_pct"], rel=1e-9)
    if "pairs" in d:
        assert [(p[0], p[1]) for p in pairs] == [(p[0], p[1]) for p in d["pairs"]]
        assert [p[2] for p in pairs] == pytest.approx([p[2] for p in d["pairs"]], rel=1e-9)


def test_geometric_every_pair_and_exclusion():
    d = load("bands_geometric.json")
    least, pairs = bands.band_overlap_pct(d["table"])
    # upper edge 3.0*1.05**k*1.10 >= 3.8 GHz from k = 3 on (1.05**k >= 1.1515), and the lower
    # edge 3.0*1.05**k <= 6.3 GHz up to k = 15: bands 3..15 are in, bands 0..2 and 99 are out
    assert [p[0] for p in pairs] == list(range(3, 15))
    assert all(p[2] == pytest.approx(100 * 0.05 / 1.05, rel=1e-9) for p in pairs)


def test_window_needs_two_bands():
    with pytest.raises(ValueError):
        bands.band_overlap_pct({0: (1.0, 2.0), 1: (7.0, 8.0), 2: (4.0, 5.0)})


def test_kd_quadratic_exact():
    # T(v) = 200 ps - 150 ps/V (v - 0.4) + 80 ps/V^2 (v - 0.4)^2: Kd at 0.4 V is -150 ps/V exactly
    v = np.array([0.2, 0.4, 0.6])
    T = 200e-12 - 150e-12 * (v - 0.4) + 80e-12 * (v - 0.4) ** 2
    kd, s, t_mid = bands.kd_and_s(v, 1 / T)
    assert kd == pytest.approx(-150e-12, rel=1e-9)
    assert t_mid == pytest.approx(200e-12, rel=1e-12)
    assert s == pytest.approx(-0.75, rel=1e-9)


def test_kd_unequal_spacing():
    # parabola through three unequally spaced points is still exact for a quadratic
    v = np.array([0.25, 0.40, 0.55 + 0.02])
    T = 150e-12 - 100e-12 * v + 50e-12 * v ** 2
    kd, _, _ = bands.kd_and_s(v, 1 / T)
    assert kd == pytest.approx(-100e-12 + 2 * 50e-12 * 0.40, rel=1e-9)


def test_nearest_band_and_steps():
    fmid = {0: 6.30, 1: 6.10, 2: 5.90, 3: 5.70}
    code, err = bands.nearest_band(fmid, 6.0)
    assert code in (1, 2) and abs(err) == pytest.approx(0.1 / 6.0, rel=1e-9)
    steps = bands.band_steps(fmid)
    assert [s[2] for s in steps] == pytest.approx([5.9 / 5.7 - 1, 6.1 / 5.9 - 1, 6.3 / 6.1 - 1])


# --- the sequencer's view: counts, kept band, pump code, compliance range (closed-form cases)

def test_count_and_choose_band():
    # target 6.0 GHz at N = 24: count = floor(f * 80 * 4 ns / 24); 6.0 GHz gives exactly 80
    assert bands.count(6.0e9, 24) == 80
    assert bands.count(6.0e9 * 81 / 80, 24) == 81
    assert bands.count(6.0e9 * 81 / 80 * (1 - 1e-6), 24) == 80
    # geometric bands, code 0 fastest: f = 8 GHz / 1.05^code
    f = {c: 8e9 / 1.05 ** c for c in range(32)}
    c = bands.choose_band(f, 24)
    # slowest band with f >= 6.075 GHz: 1.05^c <= 8/6.075 -> c <= 5.64
    assert c == 5
    assert bands.choose_band({0: 5.9e9, 1: 5.5e9}, 24) is None


def test_pump_code_formula():
    # rtl/rotrak_seq.sv, CALC: Q = d^2 - 8 (c_hi + c_lo - 2 c_mid)(c_mid - 80), clamped to
    # d^2/4 .. 4 d^2; code = round(KX / ((38 + rtrim) sqrt(Q))) half up, clamped to 1..63
    kx, m0 = bands.PUMP_KX, bands.TRIM_M0
    # straight line through 80 at mid: Q = d^2 (no curvature, or the lock at mid)
    assert bands.pump_q(70, 80, 90) == 400
    assert bands.pump_q(69, 80, 87) == 18 ** 2
    # c = 82 + 9 v - 4 v^2 (v in half spans): counts 69/82/87, lock at v = (9 - sqrt(113)) / 8,
    # slope there sqrt(81 + 32) = sqrt(113) a half span: Q = 4 x 113
    assert bands.pump_q(69, 82, 87) == 452
    # the clamps: slope at most twice and at least half the secant's
    assert bands.pump_q(60, 98, 100) == 4 * 40 ** 2
    assert bands.pump_q(70, 70, 90) == 4 * 20 ** 2
    assert bands.pump_q(60, 75, 81) == 21 ** 2 // 4
    for cl, cm, ch, rt in ((70, 80, 90, 12), (69, 82, 87, 12), (69, 82, 87, 2), (70, 83, 96, 27),
                           (33, 82, 131, 15), (75, 86, 90, 2)):
        x = kx / ((m0 + rt) * np.sqrt(bands.pump_q(cl, cm, ch)))
        assert bands.pump_code(cl, ch, cm, rt) == min(max(int(np.floor(x + 0.5)), 1), 63)
        assert bands.pump_code_real(cl, ch, cm, rt) == bands.pump_code(cl, ch, cm, rt)
    assert bands.pump_code(79, 84, 82, 15) == 63                       # small slope: clamped
    assert bands.pump_code(80, 80, 80, 12) is None
    assert bands.pump_code(10, 1000, 500, 31) == 1
    # exact code from Kd: alpha Tref / (I_lsb |Kd| N) = 2e-5 * 4e-9 / (0.5e-6 * 1e-10 * 16) = 100
    assert bands.pump_code_exact(-1e-10, 16) == pytest.approx(100.0)


def test_pump_code_integer_rounding_is_exact():
    # the SAR on (2k - 1)^2 (38 + rtrim)^2 Q <= 4 KX^2 is round-half-up of the real value
    kx, m0 = bands.PUMP_KX, bands.TRIM_M0
    for cl in range(40, 81, 7):
        for cm in range(cl + 1, 100, 5):
            for ch in range(max(cm, 81), 120, 6):
                for rt in (0, 2, 12, 27, 31):
                    x = kx / ((m0 + rt) * np.sqrt(float(bands.pump_q(cl, cm, ch))))
                    k = bands.pump_code(cl, ch, cm, rt)
                    assert k == min(max(int(np.floor(x + 0.5)), 1), 63)


def test_pump_code_local_slope_for_bent_curve():
    # a count curve c(v) = 82 + 9 v - 4 v^2 (v in half spans of 0.1 V): the code follows the
    # slope at c = 80, not the secant from flo to fhi
    cl, cm, ch = 69, 82, 87
    v = (9 - np.sqrt(113)) / 8
    slope = 9 - 8 * v                       # counts a half span at the lock
    x = bands.PUMP_KX / ((bands.TRIM_M0 + 12) * 2 * slope)
    assert bands.pump_code(cl, ch, cm, 12) == int(np.floor(x + 0.5))
    assert bands.pump_code(cl, ch, cm, 12) < bands.pump_code(cl, ch, None, 12)


def test_monotonic_and_steps():
    f = {c: 8e9 / 1.05 ** c for c in range(32)}
    assert bands.monotonic(f)
    st = bands.code_steps(f)
    assert all(v == pytest.approx(0.05) for v in st.values())
    f[16] = f[15] * 1.001
    assert not bands.monotonic(f)


def test_compliance_range():
    v = np.linspace(0, 0.7, 141)
    # UP flat at 16 uA, falls linearly above 0.5 V by 100 % per 0.1 V; DN flat, falls below 0.2 V
    up = np.where(v > 0.5, 16e-6 * (1 - (v - 0.5) / 0.1), 16e-6)
    dn = -np.where(v < 0.2, 16e-6 * (1 - (0.2 - v) / 0.1), 16e-6)
    lo, hi = bands.compliance_range(v, up, dn, 0.4, 0.10)
    assert lo == pytest.approx(0.19, abs=1e-9)
    assert hi == pytest.approx(0.51, abs=1e-9)
    with pytest.raises(ValueError):
        bands.compliance_range(v, up, dn, 0.8)


def test_coredeck_pump_code_mirrors_the_logic():
    # benches/lib/coredeck.py's pump_code (real-valued counts from the free runs' frequencies)
    # gives the logic's code when the counts are whole numbers
    from lib import coredeck
    tref, n = 4e-9, 24
    for cl, cm, ch, rt in ((69, 82, 87, 12), (75, 86, 90, 2), (70, 83, 96, 27), (66, 81, 87, 2)):
        f = [c * n / (80 * tref) for c in (cl, cm, ch)]
        code, c_lo, c_hi = coredeck.pump_code(f[0], f[2], n, f_mid=f[1], rtrim=rt)
        assert c_lo == pytest.approx(cl) and c_hi == pytest.approx(ch)
        assert code == bands.pump_code(cl, ch, cm, rt)
