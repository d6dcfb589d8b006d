"""Tests of benches/lib/bands.py on self-made cases whose answers are known in closed form
(tests/cases/bands_*) or worked by hand. The pump-code oracles take the logic's constants from
rtl/rotrak_seq.sv and Q from the count curve's root, not from the module under test."""
import json
import math
import re
import sys
from decimal import ROUND_FLOOR, Decimal, getcontext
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
    # slowest band with f >= 6.375 GHz (a count of 85): 1.05^c <= 8/6.375 -> c <= 4.66
    assert c == 4
    # the keep threshold as an argument: 81 (6.075 GHz) -> c <= 5.64
    assert bands.choose_band(f, 24, keep=81) == 5
    assert bands.choose_band({0: 5.9e9, 1: 5.5e9}, 24) is None


# The logic's constants, from rtl/rotrak_seq.sv (parameters PUMP_KX, PUMP_M0 and KD_CYC): a test
# checks that the RTL, the Python module and these agree. The rule's arithmetic is tested below at
# a count of lock of 80 with KX 43800 (the hand-worked cases, TGT and KX), passed explicitly: the
# same arithmetic serves any count of lock; the logic's own scale (160) is tested after them.
KX_LOGIC, M0, KD = 87600, 60, 160
KX, TGT = 43800, 80


def test_constants_match_the_logic():
    rtl = (ROOT / "rtl" / "rotrak_seq.sv").read_text()
    kx = re.search(r"parameter\s+int\s+PUMP_KX\s*=\s*(\d+)", rtl)
    m0 = re.search(r"parameter\s+int\s+PUMP_M0\s*=\s*(\d+)", rtl)
    assert kx and m0, "PUMP_KX / PUMP_M0 not found in rtl/rotrak_seq.sv"
    assert (int(kx.group(1)), int(m0.group(1))) == (KX_LOGIC, M0)
    assert (bands.PUMP_KX, bands.TRIM_M0) == (KX_LOGIC, M0)
    kd = re.search(r"parameter\s+int\s+KD_CYC\s*=\s*(\d+)", rtl)
    assert kd and int(kd.group(1)) == KD == bands.N_KD
    keep = re.search(r"parameter\s+int\s+KEEP_CNT\s*=\s*(\d+)", rtl)
    assert keep, "KEEP_CNT not found in rtl/rotrak_seq.sv"
    from benches.lib import coredeck
    assert int(keep.group(1)) == bands.KEEP == coredeck.KEEP_COUNT


def q_oracle(c_lo, c_mid, c_hi):
    """Q = (2 c')^2 from the slope c' of the parabola c(v) = c_mid + b v + a v^2 through (-1, c_lo),
    (0, c_mid), (1, c_hi) at its root c(v) = 80 nearest the middle, clamped to floor(d^2 / 4) ..
    4 d^2 (d = c_hi - c_lo; the logic's d^2 >>> 2); a curve that never reaches 80 takes the
    floor. Worked from the curve's root, not from the logic's closed form."""
    d = c_hi - c_lo
    a, b = (c_hi + c_lo - 2 * c_mid) / 2, d / 2
    lo, hi = (d * d) // 4, 4 * d * d
    if a == 0:
        v = (80 - c_mid) / b
    else:
        disc = b * b - 4 * a * (c_mid - 80)
        if disc < 0:
            return lo
        v = min(((-b + r * math.sqrt(disc)) / (2 * a) for r in (1, -1)), key=abs)
    slope = b + 2 * a * v
    return min(max(round(4 * slope * slope), lo), hi)


def code_oracle(c_lo, c_mid, c_hi, rtrim):
    """round(KX / ((M0 + rtrim) sqrt(Q))) half up, clamped to 1..63, in 50-digit decimals."""
    getcontext().prec = 50
    x = Decimal(KX) / (Decimal(M0 + rtrim) * Decimal(q_oracle(c_lo, c_mid, c_hi)).sqrt())
    return min(max(int((x + Decimal("0.5")).to_integral_value(rounding=ROUND_FLOOR)), 1), 63)


# (c_lo, c_mid, c_hi, rtrim) -> (Q, code), worked by hand: x = 43800 / ((60 + rtrim) sqrt(Q))
HAND = [
    ((70, 80, 90, 12), 400, 30),     # a line through 80 at mid: Q = d^2; x = 43800 / (72 x 20) = 30.42
    ((69, 82, 87, 12), 452, 29),     # c = 82 + 9 v - 4 v^2: lock at v = (9 - sqrt 113) / 8, slope
                                     # sqrt 113 a half span: Q = 4 x 113; x = 28.61
    ((69, 82, 87, 2), 452, 33),      # the same at rtrim 2: x = 43800 / (62 x 21.26) = 33.23
    ((70, 83, 96, 27), 676, 19),     # a line (a = 0): Q = 26^2; x = 43800 / (87 x 26) = 19.36
    ((33, 82, 131, 15), 9604, 6),    # a line, d = 98: x = 43800 / (75 x 98) = 5.96
    ((75, 86, 90, 2), 561, 30),      # Q = 225 + 8 x 7 x 6 = 561; x = 43800 / (62 x 23.69) = 29.83
    ((79, 82, 84, 15), 41, 63),      # Q = 25 + 8 x 1 x 2 = 41; x = 91.2: clamped to 63
    ((10, 500, 1000, 31), 946500, 1),  # Q = 990^2 - 8 x 10 x 420; x = 0.495 rounds to 0: 1
    ((60, 98, 100, 12), 6400, 8),    # Q = 1600 + 8 x 36 x 18 = 6784 > 4 d^2 = 6400: clamped;
                                     # x = 43800 / (72 x 80) = 7.60
    ((70, 70, 90, 12), 1600, 15),    # Q = 400 + 8 x 20 x 10 = 2000 > 4 d^2 = 1600: clamped;
                                     # x = 43800 / (72 x 40) = 15.21
    ((60, 75, 81, 12), 110, 58),     # Q = 441 - 8 x 9 x 5 = 81 < floor(441 / 4) = 110: clamped;
                                     # x = 43800 / (72 x 10.49) = 58.00
]


@pytest.mark.parametrize("case,q,code", HAND, ids=[str(h[0]) for h in HAND])
def test_pump_code_hand_answers(case, q, code):
    c_lo, c_mid, c_hi, rt = case
    assert q_oracle(c_lo, c_mid, c_hi) == q
    assert bands.pump_q(c_lo, c_mid, c_hi, TGT) == q
    assert bands.pump_code(c_lo, c_hi, c_mid, rt, kx=KX, target=TGT) == code
    assert bands.pump_code_real(c_lo, c_hi, c_mid, rt, kx=KX, target=TGT) == code


def test_pump_q_secant_and_none():
    assert bands.pump_q(69, None, 87) == 18 ** 2           # without c_mid: the secant's d^2
    assert bands.pump_code(80, 80, 80, 12) is None          # no tuning: the logic fails
    assert bands.pump_code_real(80.0, 79.5, 80.0, 12) is None
    # exact code from Kd: alpha Tref / (I_lsb |Kd| N) = 2e-5 * 4e-9 / (0.5e-6 * 1e-10 * 16) = 100
    assert bands.pump_code_exact(-1e-10, 16) == pytest.approx(100.0)


def test_pump_code_integer_rounding_is_exact():
    # the logic's SAR on (2k - 1)^2 (M0 + rtrim)^2 Q <= 4 KX^2 is round-half-up of the real value,
    # against the curve-root oracle in 50-digit decimals, over a grid of counts and trim codes
    for cl in range(40, 81, 7):
        for cm in range(cl + 1, 100, 5):
            for ch in range(max(cm, 81), 120, 6):
                for rt in (0, 2, 12, 27, 31):
                    assert bands.pump_code(cl, ch, cm, rt, kx=KX, target=TGT) == \
                        code_oracle(cl, cm, ch, rt), (cl, cm, ch, rt)


def test_pump_code_local_slope_for_bent_curve():
    # c(v) = 82 + 9 v - 4 v^2 (v in half spans of 0.1 V): the code follows the slope at c = 80
    # (sqrt 113 = 10.63 counts a half span: 29), not the secant from flo to fhi (9 counts a half
    # span: x = 43800 / (72 x 18) = 33.8, 34)
    assert bands.pump_code(69, 87, 82, 12, kx=KX, target=TGT) == 29
    assert bands.pump_code(69, 87, None, 12, kx=KX, target=TGT) == 34


def test_pump_code_on_the_logic_scale():
    # the logic counts c_lo and c_mid over 160 cycles and doubles c_hi: the same ring as a
    # hand case above (counts 69 / 82 / 87 over 80: Q = 452, code 29 with KX 43800) gives twice
    # the counts, four times Q, and with KX = 2 x 43800 the same code
    assert bands.pump_q(138, 164, 174) == 4 * 452
    assert bands.pump_code(138, 174, 164, 12, kx=2 * KX) == 29
    # logic_scale / logic_counts: 160 cycles for flo and fmid, 80 doubled for fhi
    tref, n = 4e-9, 24
    f = [c * n / (80 * tref) for c in (69.5, 82.25, 87.75)]
    assert bands.logic_scale(*f, n) == pytest.approx((139.0, 164.5, 175.5))
    assert bands.logic_counts(*f, n) == (139, 164, 174)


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
    # gives the logic's code when the counts are whole numbers: on the logic's scale (c_lo and
    # c_mid over 160 cycles, c_hi doubled) these rings give twice the 80-cycle counts of the hand
    # cases, so with the logic's KX (2 x 43800) the hand answers
    from lib import coredeck
    assert bands.PUMP_KX == 2 * KX
    tref, n = 4e-9, 24
    for (cl, cm, ch, rt), code in (((69, 82, 87, 12), 29), ((75, 86, 90, 2), 30),
                                   ((70, 83, 96, 27), 19), ((66, 81, 87, 2), 31)):
        f = [c * n / (80 * tref) for c in (cl, cm, ch)]
        got, c_lo, c_hi = coredeck.pump_code(f[0], f[2], n, f_mid=f[1], rtrim=rt)
        assert c_lo == pytest.approx(cl) and c_hi == pytest.approx(ch)
        assert got == code == code_oracle(cl, cm, ch, rt)


# ---- the worst of a table, in both orders (section 8: band_low, band_high, band_overlap)

@pytest.mark.parametrize("swap", [False, True])
def test_band_edges_either_way_round(swap):
    # a band whose frequency falls as the control rises gives its edges the other way round;
    # the least lower edge (3.6, band 1's high-control frequency) and the greatest upper edge
    # (6.5, band 2's low-control one) must be found whichever end holds them
    table = {0: (4.0, 5.0), 1: (4.6, 3.6), 2: (6.5, 5.5)}
    if swap:
        table = {c: (b, a) for c, (a, b) in table.items()}
    assert bands.band_low(table) == 3.6
    assert bands.band_high(table) == 6.5
    assert bands.band_edges(table) == {0: (4.0, 5.0), 1: (3.6, 4.6), 2: (5.5, 6.5)}


@pytest.mark.parametrize("first_small", [True, False])
def test_band_overlap_least_pair_in_either_place(first_small):
    # three bands sorted by centre, overlaps 1 % and 5 % (or 5 % and 1 %): the least is 1 %
    # wherever it lies; codes given in an order other than the centres'
    if first_small:
        table = {7: (3.70, 4.04), 3: (4.00, 4.725), 5: (4.50, 5.0)}
        want = [(7, 3, 1.0), (3, 5, 5.0)]
    else:
        table = {7: (3.70, 4.20), 3: (4.00, 4.545), 5: (4.50, 5.0)}
        want = [(7, 3, 5.0), (3, 5, 1.0)]
    least, pairs = bands.band_overlap_pct(table)
    assert least == pytest.approx(1.0, rel=1e-9)
    assert [(a, b) for a, b, _ in pairs] == [(a, b) for a, b, _ in want]
    assert [p for _, _, p in pairs] == pytest.approx([p for _, _, p in want], rel=1e-9)
