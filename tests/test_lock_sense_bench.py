"""Tests of the lock_sense block bench's own measurements (benches/blocks/lock_sense.py): the
zero-charge point from the cycles' charges, the reading of a bisection run's flags, the crossing
picked near an edge, the PWL pulses, and the comparison sign's checks on made-up waveforms."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("ls_bench", ROOT / "benches" / "blocks" / "lock_sense.py")
ls = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ls)


def test_zero_charge_known_line():
    # q = 0.01 fC/ps x (dt + 18 ps): zero at -18 ps, in either order of the points
    pts = [(x * 1e-12, 0.01e-15 * (x + 18)) for x in (-40, -30, -20, -10, 0, 20, 40)]
    assert ls.zero_charge(pts) == pytest.approx(-18e-12, abs=1e-15)
    assert ls.zero_charge(list(reversed(pts))) == pytest.approx(-18e-12, abs=1e-15)


def test_zero_charge_interpolates_between_the_two_about_the_change():
    pts = [(-30e-12, -3e-16), (-20e-12, -1e-16), (-10e-12, 3e-16), (10e-12, 9e-16)]
    assert ls.zero_charge(pts) == pytest.approx(-17.5e-12, abs=1e-15)


def test_zero_charge_takes_cycles_at_one_dt_as_one_point():
    # two cycles 0.02 ps apart straddle zero (the charge carries the cycle before): one point,
    # their mean, and the one sign change lies between it and the next point up
    pts = [(-16.6e-12, -6.2e-17), (-13.5e-12, -3.4e-17), (-10.39e-12, 1.7e-18),
           (-10.37e-12, -2.3e-18), (-6.62e-12, 4.4e-17), (-4.1e-12, 7.5e-17)]
    z = ls.zero_charge(pts)
    x0, y0, x1, y1 = -10.38e-12, -0.3e-18, -6.62e-12, 4.4e-17
    assert z == pytest.approx(x0 - y0 * (x1 - x0) / (y1 - y0), abs=1e-16)
    with pytest.raises(ls.LsError):                                     # not within the tie
        ls.zero_charge([(p[0] + 0.5e-12 * (i == 3), p[1]) for i, p in enumerate(pts)])


@pytest.mark.parametrize("pts", [
    [(-40e-12, 1e-16), (-20e-12, 2e-16), (0.0, 3e-16), (20e-12, 4e-16)],        # never negative
    [(-40e-12, 1e-16), (-20e-12, -1e-16), (0.0, -2e-16), (20e-12, -3e-16)],     # sign swapped
    [(-40e-12, -1e-16), (-20e-12, 1e-16), (0.0, -1e-16), (20e-12, 1e-16)],      # three changes
    [(-40e-12, -1e-16), (20e-12, 1e-16)],                                       # too few
])
def test_zero_charge_refuses_bad_input(pts):
    with pytest.raises(ls.LsError):
        ls.zero_charge(pts)


def rows(flags):
    return [{"up": u, "dn": d, "dt": 0.0} for u, d in flags]


def test_read_bisection_takes_the_measured_cycles():
    r = rows([(0, 1), (1, 0), (0, 1), (0, 1), (1, 0), (0, 0), (1, 0), (1, 1)])
    assert ls.read_bisection(r, "x") == (1, 1, 0, 1)


@pytest.mark.parametrize("k", [0, 2, 4, 6])
def test_read_bisection_checks_each_set_up_cycle(k):
    f = [(0, 1), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (1, 0), (0, 0)]
    f[k] = (1, 1)
    with pytest.raises(ls.LsError):
        ls.read_bisection(rows(f), "x")


def test_bisection_cycles_order():
    c = ls.bisection_cycles(1e-12, -2e-12, 3e-12, -4e-12)
    s = ls.SETUP_DT
    assert [dt for _, dt in c] == [-s, 1e-12, -s, -2e-12, s, 3e-12, s, -4e-12]
    assert all(b - a == pytest.approx(ls.GAP) for (a, _), (b, _) in zip(c, c[1:]))


def test_near_picks_the_one_crossing():
    assert ls.near([1.0e-9, 1.05e-9, 2.0e-9], 1.04e-9, -20e-12, 20e-12, "x") == 1.05e-9
    with pytest.raises(ls.LsError):
        ls.near([1.0e-9, 1.01e-9], 1.0e-9, -20e-12, 20e-12, "x")        # two
    with pytest.raises(ls.LsError):
        ls.near([2.0e-9], 1.0e-9, -20e-12, 20e-12, "x")                  # none


def test_pulses_and_order():
    p = ls.pulses(0, "{vdd}", [(2e-9, 3e-9), (1e-9, 1.4e-9)], 10e-12)
    assert p.startswith("PWL(0.000000e+00 0 9.950000e-10 0 1.005000e-09 {vdd}")
    with pytest.raises(ls.LsError):
        ls.pulses(0, 1, [(1e-9, 1.5e-9), (1.4e-9, 2e-9)], 10e-12)       # overlapping spans


class _B(ls.Bench):
    def __init__(self, vdd):                   # no simulation: only the checks on waveforms
        self.vdd = vdd
        self.cmp_windows = 0
        self.cmp_change = 0.0


def cmp_wave(t, edges, vdd, glitch=None):
    """ld_cmp toggling at the given times (10 ps ramps), optionally with a glitch."""
    v = np.zeros_like(t)
    lev = 0
    for k, e in enumerate(edges):
        lev ^= 1
        v = np.where(t >= e, lev * vdd, v)
    if glitch is not None:
        v = np.where((t >= glitch) & (t < glitch + 20e-12), vdd - v, v)
    return v


def cmp_rows(t_refc, wave, t, vdd):
    out = []
    for tr in t_refc:
        out.append({"t_refc": tr,
                    "cmp_before": int(np.interp(tr - ls.BEFORE, t, wave) > vdd / 2),
                    "cmp_after": int(np.interp(tr + ls.CMP_AT, t, wave) > vdd / 2)})
    return out


def test_check_cmp_counts_and_times_the_changes():
    vdd = 0.7
    t = np.arange(0, 4e-9, 1e-12)
    refc = [1.0e-9, 2.0e-9, 3.0e-9]
    w = cmp_wave(t, [r + 100e-12 for r in refc], vdd)
    b = _B(vdd)
    b.check_cmp(t, w, cmp_rows(refc, w, t, vdd), "x")
    assert b.cmp_windows == 3
    assert b.cmp_change == pytest.approx(100e-12, abs=2e-12)


def test_check_cmp_fails_on_a_missed_window_and_on_a_glitch():
    vdd = 0.7
    t = np.arange(0, 4e-9, 1e-12)
    refc = [1.0e-9, 2.0e-9, 3.0e-9]
    w = cmp_wave(t, [refc[0] + 100e-12, refc[2] + 100e-12], vdd)        # none in window 2
    with pytest.raises(ls.LsError):
        _B(vdd).check_cmp(t, w, cmp_rows(refc, w, t, vdd), "x")
    w = cmp_wave(t, [r + 100e-12 for r in refc], vdd, glitch=1.6e-9)      # between windows
    with pytest.raises(ls.LsError):
        _B(vdd).check_cmp(t, w, cmp_rows(refc, w, t, vdd), "x")


def test_level_reads_rails_and_refuses_the_middle():
    b = _B(0.7)
    t = np.array([0.0, 1.0])
    assert b.level(t, np.array([0.69, 0.69]), 0.5, "x") == 1
    assert b.level(t, np.array([0.01, 0.01]), 0.5, "x") == 0
    assert b.level(t, np.array([0.35, 0.35]), 0.5, "x", strict=False) is None
    with pytest.raises(ls.LsError):
        b.level(t, np.array([0.35, 0.35]), 0.5, "x")


def test_window_edges_once_each():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.where((t > 200e-12) & (t < 600e-12), 0.7, 0.0)
    r, f = ls.window_edges(t, v, 0.35, 0.0, 1e-9, "x", "sel")
    assert r == pytest.approx(200e-12, abs=2e-12) and f == pytest.approx(600e-12, abs=2e-12)
    v2 = np.where(((t > 200e-12) & (t < 300e-12)) | ((t > 400e-12) & (t < 600e-12)), 0.7, 0.0)
    with pytest.raises(ls.LsError):
        ls.window_edges(t, v2, 0.35, 0.0, 1e-9, "x", "sel")       # two pulses


class _W(ls.Bench):
    def __init__(self, vdd):                   # no simulation: check_window on made-up waveforms
        self.vdd = vdd
        self.sel_fall, self.late_open, self.premise, self.sel_after, self.skew = [], [], [], [], []


def step(t, at, lo, hi):
    return np.where(t >= at, hi, lo).astype(float)


def window_waves(t, vdd, t_gd_pre):
    """sel high 100..400 ps, up at 150, dn at 160 ps, gu and gd fall 5 ps after them, cku and
    ckd rise 20 ps after that; gd (sampled by cku) precharged at t_gd_pre, gu at 450 ps."""
    d = {"v(sel)": step(t, 100e-12, 0, vdd) - step(t, 400e-12, 0, vdd),
         "v(up)": step(t, 150e-12, 0, vdd) - step(t, 180e-12, 0, vdd),
         "v(dn)": step(t, 160e-12, 0, vdd) - step(t, 180e-12, 0, vdd),
         "v(xls.gu)": vdd - step(t, 155e-12, 0, vdd) + step(t, 450e-12, 0, vdd),
         "v(xls.gd)": vdd - step(t, 165e-12, 0, vdd) + step(t, t_gd_pre, 0, vdd),
         "v(xls.cku)": step(t, 175e-12, 0, vdd) - step(t, 500e-12, 0, vdd),
         "v(xls.ckd)": step(t, 185e-12, 0, vdd) - step(t, 500e-12, 0, vdd)}
    return d


def margins(t_gd_pre, d=None):
    """check_window on window_waves (or d): the bench and {channel: premise margin}."""
    vdd = 0.7
    t = np.arange(0, 1e-9, 0.5e-12)
    w = _W(vdd)
    w.check_window(t, d if d is not None else window_waves(t, vdd, t_gd_pre), 150e-12, 160e-12,
                   "x", 1)
    return w, {ch: x for _, _, ch, x in w.premise}


def test_check_window_measures_the_premise_margin():
    w, m = margins(420e-12)
    assert m["up"] == pytest.approx(420e-12 - 175e-12, abs=2e-12)   # gd precharged after cku
    assert m["dn"] == pytest.approx(450e-12 - 185e-12, abs=2e-12)
    assert w.sel_after[0][2] == pytest.approx(400e-12 - 160e-12, abs=2e-12)
    assert w.sel_fall[0] == pytest.approx(400e-12 - 150e-12, abs=2e-12)
    # the skew of the inputs (dn 10 ps after up) and of the latch nodes (gd 10 ps after gu)
    assert w.skew[0][1] == pytest.approx(10e-12, abs=1e-12)
    assert w.skew[0][4] == pytest.approx(165e-12 - 155e-12, abs=1e-12)


def test_check_window_sees_a_precharge_before_the_clock():
    # gd fell at 165 ps and was precharged at 170 ps, before cku's edge at 175 ps: a negative
    # margin; a node that never fell in the window gives none
    _, m = margins(170e-12)
    assert m["up"] == pytest.approx(170e-12 - 175e-12, abs=2e-12)
    t = np.arange(0, 1e-9, 0.5e-12)
    d = window_waves(t, 0.7, 420e-12)
    d["v(xls.gd)"] = np.full_like(t, 0.7)                              # dn never seen
    w, m = margins(None, d)
    assert list(m) == ["dn"]
    assert np.isnan(w.skew[0][4])                                      # no latch skew then


def test_check_window_wants_sel_open_at_both_edges():
    vdd = 0.7
    t = np.arange(0, 1e-9, 0.5e-12)
    d = window_waves(t, vdd, 420e-12)
    d["v(sel)"] = step(t, 155e-12, 0, vdd) - step(t, 400e-12, 0, vdd)   # after refc (150 ps)
    with pytest.raises(ls.LsError):
        _W(vdd).check_window(t, d, 150e-12, 160e-12, "x", 1)
    w = _W(vdd)
    w.check_window(t, d, 150e-12, 160e-12, "x", 1, open_first=False)      # a set-up cycle
    assert len(w.late_open) == 1
