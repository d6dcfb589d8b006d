"""Tests of benches/lib/model_pfd.py's stimulus, analysis and search (plain numpy signals of known
answer; no simulation)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import model_pfd as mp  # noqa: E402
from benches.lib.model_deck import ModelError  # noqa: E402
from benches.lib.model_meas import MeasError  # noqa: E402

PS = 1e-12
VDD = 0.7


def test_run_targets_alternate_up_first():
    plan = mp.run_targets([(1.0, "up"), (2.0, "dn")], [3.0, 4.0, -5.0, -6.0, -7.0])
    assert [x for x, _ in plan] == [mp.WARMUP, 1, 2, 3, -5, 4, -6, -7]
    assert [r for _, r in plan] == ["warm", "up", "dn"] + ["test"] * 5


def test_zero_pair_brackets_the_offset():
    (a, ra), (b, rb) = mp.zero_pair(0.4 * PS)
    assert ra == rb == "zero"
    assert a + 0.4 * PS == pytest.approx(-mp.ZERO_HALF)
    assert b + 0.4 * PS == pytest.approx(mp.ZERO_HALF)


def test_pulses_edges_are_centred_and_ordered():
    spec = mp.pulses(0.7, [(1e-9, 1.2e-9)], 10e-12)
    vals = [float(x) for x in spec[4:-1].split()]
    pts = list(zip(vals[0::2], vals[1::2]))
    assert pts[1] == pytest.approx((0.995e-9, 0.0)) and pts[2] == pytest.approx((1.005e-9, 0.7))
    with pytest.raises(MeasError):
        mp.pwl([(1.0, 0.0), (1.0, 1.0)])


def test_interior_points():
    assert mp.interior(2.0, 5.0, 3) == pytest.approx([3.0, 4.0])


def _edge(t, t_mid, rising=True, width=4 * PS):
    """A linear edge of `width` centred on t_mid, 0..VDD."""
    x = np.clip((t - t_mid) / width + 0.5, 0, 1)
    return VDD * (x if rising else 1 - x)


def _pulse(t, a, b):
    return np.minimum(_edge(t, a), _edge(t, b, rising=False))


def _waves(cyc, offset, on_up, on_dn, skew, flags):
    """Signals of known answer for analyse: refc at T + 20 ps, fb at refc + dt + offset; up rises
    3 ps after the earlier input and stays on_up; dn rises skew later ... ; flags (ld_up, ld_dn)
    per cycle switch 100 ps after the cycle's refc edge; sel high over each window."""
    t = np.arange(0, mp.tstop_of(cyc) + 1 * PS, 0.25 * PS)
    d = {k: np.zeros_like(t) for k in ("v(refc)", "v(fb)", "v(up)", "v(dn)", "v(sel)",
                                         "v(xls.cku)", "v(xls.ckd)")}
    fu, fd = np.zeros_like(t), np.zeros_like(t)
    for (T, dt), (a, b) in zip(cyc, flags):
        tr = T + 20 * PS
        tf = tr + dt + offset
        d["v(refc)"] += _pulse(t, tr, tr + mp.WP)
        d["v(fb)"] += _pulse(t, tf, tf + mp.WP)
        t0 = min(tr, tf) + 3 * PS
        d["v(up)"] += _pulse(t, t0, t0 + on_up)
        d["v(dn)"] += _pulse(t, t0 + skew, t0 + skew + on_dn)
        d["v(sel)"] += _pulse(t, T - mp.SEL_BEFORE, T + mp.SEL_AFTER)
        for n in ("v(xls.cku)", "v(xls.ckd)"):
            d[n] += _pulse(t, t0 + 30 * PS, t0 + 150 * PS)
        fu[t >= tr + 100 * PS] = a * VDD
        fd[t >= tr + 100 * PS] = b * VDD
    d["v(ld_up)"], d["v(ld_dn)"] = fu, fd
    return t, d


def test_analyse_reads_known_signals():
    dts = [0.0, 10 * PS, -12 * PS]
    cyc = list(zip(mp.cycle_times(3), dts))
    flags = [(0, 0), (1, 0), (0, 1)]
    t, d = _waves(cyc, 0.4 * PS, 20 * PS, 19 * PS, 4 * PS, flags)
    # each cycle's flag levels hold from its own change to the next one's
    for k in range(3):
        for n, i in (("v(ld_up)", 0), ("v(ld_dn)", 1)):
            w = t >= cyc[k][0] + 120 * PS
            d[n][w] = flags[k][i] * VDD
    rows = mp.analyse(t, d, cyc, VDD, "test")
    for r, dt, (a, b) in zip(rows, dts, flags):
        assert r["dt_meas"] == pytest.approx(dt + 0.4 * PS, abs=1e-15)
        assert r["up"][1] - r["up"][0] == pytest.approx(20 * PS, abs=1e-15)
        assert r["dn"][0] - r["up"][0] == pytest.approx(4 * PS, abs=1e-15)
        assert (r["ld_up"], r["ld_dn"]) == (a, b)


def test_analyse_fails_a_flag_between_the_rails_and_sel_low():
    cyc = list(zip(mp.cycle_times(2), [0.0, 10 * PS]))
    t, d = _waves(cyc, 0.0, 20 * PS, 19 * PS, 4 * PS, [(0, 0), (1, 0)])
    bad = dict(d)
    bad["v(ld_up)"] = np.where(t > cyc[1][0] + 100 * PS, 0.5 * VDD, d["v(ld_up)"])
    with pytest.raises(MeasError, match="off the rails"):
        mp.analyse(t, bad, cyc, VDD, "test")
    # the model's flags (not strict) are read at vdd/2
    rows = mp.analyse(t, bad, cyc, VDD, "test", strict=False)
    assert rows[1]["ld_up"] == 0
    nosel = dict(d)
    nosel["v(sel)"] = np.where(t > cyc[0][0] + 10 * PS, 0.0, d["v(sel)"])
    with pytest.raises(MeasError, match="sel not high"):
        mp.analyse(t, nosel, cyc, VDD, "test")


def test_analyse_fails_a_dt_off_target():
    cyc = list(zip(mp.cycle_times(1), [0.0]))
    t, d = _waves(cyc, 2 * PS, 20 * PS, 19 * PS, 4 * PS, [(0, 0)])
    with pytest.raises(MeasError, match="off its target"):
        mp.analyse(t, d, cyc, VDD, "test")


def _row(dt, dm, on_up, on_dn, rise, lu=0, ld=0, role="test"):
    ur = 1e-9
    return {"dt": dt, "dt_meas": dm, "up": (ur, ur + on_up), "dn": (ur + rise, ur + rise + on_dn),
            "ld_up": lu, "ld_dn": ld, "slow": False, "role": role}


def test_timing_at_zero_interpolates_linearly():
    # on_up = 20 + 0.7 dt, on_dn = 19 - 0.5 dt, rise = 4 + 1.0 dt (ps), measured at +0.4, -0.6
    rows = [_row(z, z + 0.4 * PS, (20 + 0.7 * (z / PS + 0.4)) * PS,
                 (19 - 0.5 * (z / PS + 0.4)) * PS, (4 + (z / PS + 0.4)) * PS, role="zero")
            for z in (0.0, -1 * PS)]
    f = mp.timing_at_zero(rows, "test")
    assert f["on_up"] == pytest.approx(20 * PS, abs=1e-17)
    assert f["on_dn"] == pytest.approx(19 * PS, abs=1e-17)
    assert f["rise_skew"] == pytest.approx(4 * PS, abs=1e-17)
    assert f["fall_skew"] == pytest.approx(3 * PS, abs=1e-17)
    shifted = [dict(r, dt_meas=r["dt_meas"] + 1 * PS) for r in rows]
    with pytest.raises(MeasError, match="bracket 0"):
        mp.timing_at_zero(shifted, "test")


def test_bracket_and_its_failures():
    rows = [_row(x * PS, (x + 0.4) * PS, 0, 0, 0, lu=int(x > 5)) for x in (2, 5, 8)]
    rows += [_row(-x * PS, (-x + 0.4) * PS, 0, 0, 0, ld=int(x > 10)) for x in (8, 11)]
    lo, hi, tlo, thi = mp.bracket(rows, "ld_up")
    assert (lo, hi, tlo, thi) == pytest.approx((5.4 * PS, 8.4 * PS, 5 * PS, 8 * PS))
    lo, hi, tlo, thi = mp.bracket(rows, "ld_dn")
    assert (lo, hi) == pytest.approx((7.6 * PS, 10.6 * PS))
    with pytest.raises(MeasError, match="monotonic"):
        mp.bracket(rows + [_row(3 * PS, 3.4 * PS, 0, 0, 0, lu=1)], "ld_up")
    # a premise cycle is not a test
    assert mp.bracket(rows + [_row(mp.FAR, mp.FAR, 0, 0, 0, lu=0, role="up")], "ld_up")[1] \
        == pytest.approx(8.4 * PS)
    with pytest.raises(MeasError, match="no bracket"):
        mp.bracket([r for r in rows if r["dt"] < 0 or r["ld_up"] == 0], "ld_up")


def test_check_flags():
    ok = [_row(mp.FAR, mp.FAR, 0, 0, 0, lu=1, role="up"),
          _row(-mp.FAR, -mp.FAR, 0, 0, 0, ld=1, role="dn"),
          _row(0.0, 0.0, 0, 0, 0, role="inside"), _row(5 * PS, 5 * PS, 0, 0, 0, lu=1)]
    mp.check_flags(ok, "test")
    with pytest.raises(MeasError):
        mp.check_flags(ok + [_row(-0.5 * PS, -0.1 * PS, 0, 0, 0, ld=1, role="zero")], "test")
    with pytest.raises(MeasError):
        mp.check_flags([_row(mp.FAR, mp.FAR, 0, 0, 0, lu=0, role="up")], "test")


def test_sweep_finds_known_thresholds():
    """A fake block: offset 0.4 ps on the inputs, thresholds 5.13 ps (up) and 13.91 ps (dn) in
    measured dt, on-times linear in dt: the search's thresholds lie within half its last bracket
    (0.125 ps) of the true ones, the timing is the one at dt = 0, and the later runs' coincident
    pair lies about measured dt = 0."""
    off, tu, td = 0.4 * PS, 5.13 * PS, 13.91 * PS
    calls = []

    def run(dts, tag):
        calls.append(list(dts))
        out = []
        for dt in dts:
            m = dt + off
            out.append(_row(dt, m, (20 + 0.7 * m / PS) * PS, (19 - 0.5 * m / PS) * PS,
                            (4 + m / PS) * PS, lu=int(m > tu), ld=int(-m > td)))
        return out

    f = mp.sweep(run, lambda s: None, "fake")
    assert len(calls) == 3 and all(c[0] == mp.WARMUP for c in calls)
    for c in calls[1:]:
        assert [x + off for x in c[1:3]] == pytest.approx([-mp.ZERO_HALF, mp.ZERO_HALF])
    assert f["dt0"] == pytest.approx(off)
    assert abs(f["thr_up"] - tu) <= 0.125 * PS + 1e-18
    assert abs(f["thr_dn"] - td) <= 0.125 * PS + 1e-18
    for b in (f["thr_up_bracket"], f["thr_dn_bracket"]):
        assert b[1] - b[0] == pytest.approx(0.25 * PS, abs=1e-16)
    assert f["on_up"] == pytest.approx(20 * PS, abs=1e-17)
    assert f["rise_skew"] == pytest.approx(4 * PS, abs=1e-17)


def test_model_line_requires_every_key():
    p = {"trst": 30e-12, "dck": 1e-12, "tdo": -4e-12, "dlsu": 37e-12, "dlsd": 46e-12}
    line = mp.model_line(p)
    assert line.startswith(".model pfd_m rotrak_pfd ")
    for k in mp.MODEL_KEYS:
        assert f" {k}=" in line
    with pytest.raises(ModelError):
        mp.model_line({k: v for k, v in p.items() if k != "tdo"})
    with pytest.raises(ModelError):
        mp.model_line(dict(p, trst=0.0))


def _spread_run(calls, tu, td, gain):
    """A fake block whose measured dt is the target's times `gain` (the cycles' offsets spread a
    bracket's target width in measured dt), thresholds tu (up) and td (dn) in measured dt."""
    def run(dts, tag):
        calls.append(list(dts))
        out = []
        for dt in dts:
            m = dt * gain
            out.append(_row(dt, m, (20 + 0.7 * m / PS) * PS, (19 - 0.5 * m / PS) * PS,
                            (4 + m / PS) * PS, lu=int(m > tu), ld=int(-m > td)))
        return out
    return run


def test_sweep_halves_a_bracket_that_stays_wide_in_measured_dt():
    """A 0.25 ps target bracket that measures 0.35 ps wide (gain 1.4, as ld_dn's 8.703 .. 9.056
    ps in the loop bench at ff, N = 16): one run more halves it, and only that run is added."""
    calls = []
    f = mp.sweep(_spread_run(calls, 5.13 * PS * 1.4, 8.9 * PS * 1.4, 1.4), lambda s: None, "fake")
    assert len(calls) == 4
    for b in (f["thr_up_bracket"], f["thr_dn_bracket"]):
        assert b[1] - b[0] <= mp.RES + mp.DT_SLACK


def test_sweep_fails_when_the_halvings_do_not_narrow_the_bracket():
    """A measured dt that moves 6 times as fast as the target: after EXTRA_HALVINGS runs more the
    bracket is still too wide, and the sweep raises (no figure from a wide bracket)."""
    calls = []
    with pytest.raises(mp.MeasError, match="wider than"):
        mp.sweep(_spread_run(calls, 5.13 * PS * 6, 8.9 * PS * 6, 6.0), lambda s: None, "fake")
    assert len(calls) == 3 + mp.EXTRA_HALVINGS
