"""The divider block bench's checks (benches/blocks/divider_ring.py, analyse) on signals with
known answers: a ring-like out and `last` pulses placed by hand."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "blocks"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import divider_ring as dr  # noqa: E402
from lib import spice  # noqa: E402

VDD = 0.7
DT = 1e-12


def signals(periods, n, skip=(), extra=(), width=1.0, lo=0.04, hi=0.42, delay=15e-12,
            t_first=None, t_rel=0.4e-9):
    """out: a sawtooth-like wave (slow rise, fast fall) of the given periods (list of seconds,
    one per cycle), swinging lo..hi; last: a pulse `width` periods wide, rising `delay` after
    every n-th falling edge of out (from the first mark on), except the marks whose index is in
    skip, plus pulses after the edges of index `extra`; rstb: a 10 ps rise at t_rel (at the
    default 0.4 ns out is high, 80 % into its period)."""
    t_edges = np.cumsum([0.2e-9] + list(periods))      # falling edges of out
    tstop = t_edges[-1] + 0.2e-9
    t = np.arange(0, tstop, DT)
    vout = np.full_like(t, hi)
    for a, b in zip(t_edges[:-1], t_edges[1:]):
        m = (t >= a) & (t < b)
        x = (t[m] - a) / (b - a)
        # fast fall in the first 10 %, slow rise after
        vout[m] = np.where(x < 0.1, hi - (hi - lo) * x / 0.1, lo + (hi - lo) * (x - 0.1) / 0.9)
    vlast = np.zeros_like(t)
    # the first mark after the (n - 1)-th edge after the release (out high there: the divider's
    # first count from its reset; edges at 0.2 ns + k periods, the release at 0.4 ns)
    first = n - 1 if t_first is None else t_first
    idx = list(range(first, len(t_edges) - 1, n))
    idx = [k for j, k in enumerate(idx) if j not in skip] + list(extra)
    for k in idx:
        a = t_edges[k] + delay
        w = width * (t_edges[k + 1] - t_edges[k])
        vlast[(t >= a) & (t < a + w)] = VDD
    vrstb = VDD * np.clip((t - t_rel) / 10e-12 + 0.5, 0.0, 1.0)
    return t, vout, vlast, vrstb


def segs_for(periods, split):
    """Three levels covering the run, split at the given times."""
    t_end = 0.2e-9 + sum(periods) + 0.2e-9
    b = [0.0] + list(split) + [t_end]
    return [(p, 0.0, b[k], b[k + 1], b[k] + (0.4e-9 if k == 0 else 0.12e-9))
            for k, p in enumerate(dr.LEVELS)]


def run(periods, n, split, **kw):
    t, vout, vlast, vrstb = signals(periods, n, **kw)
    return dr.analyse(t, vout, vlast, vrstb, VDD, segs_for(periods, split), n)


def even(n_periods, per=250e-12):
    return [per] * n_periods


def split3(n, per=250e-12):
    """Level boundaries as dr.plan lays them out for a guess that is right: flo to edge 2n + 3,
    fmid to edge 3n + 5 (the run has 5n + 8 periods)."""
    return (0.2e-9 + (2 * n + 3) * per, 0.2e-9 + (3 * n + 5) * per)


def test_right_count_passes_all_levels():
    n = 16
    per = even(5 * n + 8)
    split = split3(n)
    res, enough = run(per, n, split, delay=40e-12)
    assert enough
    for p in dr.LEVELS:
        assert res[p]["ok"] == 1, (p, res[p])
        assert res[p]["bad"] == []
        # out crosses the threshold (0.23 V, half-way down its fall of 25 ps) 12.5 ps after
        # its fall starts; the marks rise 40 ps after it starts
        assert res[p]["delay"] == pytest.approx(27.5e-12, abs=1.2e-12)
        assert res[p]["f"] == pytest.approx(4e9, rel=1e-3)


def test_count_of_twelve_fails_at_n16():
    """A divider that divides by 12 where it must divide by 16 (the failure at ss, band 31)."""
    per = even(5 * 16 + 8)
    split = split3(16)
    res, _ = run(per, 12, split)
    t, vout, vlast, vrstb = signals(per, 12)
    res16, _ = dr.analyse(t, vout, vlast, vrstb, VDD, segs_for(per, split), 16)
    assert all(res[p]["ok"] == 1 for p in dr.LEVELS)          # right for N = 12 ...
    assert all(res16[p]["ok"] == 0 for p in dr.LEVELS)        # ... wrong for N = 16
    assert 12 in res16["flo"]["bad"]


def test_one_missing_mark_fails_only_where_it_is():
    n = 16
    per = even(6 * n + 8)
    # marks after edges 16, 32, 48, 64, 80, 96; the fourth (64) missing: an interval of 32
    # from edge 48 (fmid, to edge 53) to 80 (fhi); flo keeps every count
    split = split3(n)
    res, _ = run(per, n, split, skip=(3,))
    assert res["fhi"]["ok"] == 0 and 32 in res["fhi"]["bad"]
    assert res["fmid"]["ok"] == 0 and 32 in res["fmid"]["bad"]
    assert res["flo"]["ok"] == 1
    # the second mark (31) missing: an interval of 32 from edge 15 to 47, over flo and fmid
    res, _ = run(per, n, split, skip=(1,))
    assert res["flo"]["ok"] == 0 and res["fmid"]["ok"] == 0 and 32 in res["flo"]["bad"]
    assert res["fhi"]["ok"] == 1


def test_extra_mark_fails():
    n = 24
    per = even(5 * n + 8)
    split = split3(n)
    res, _ = run(per, n, split, extra=(n + 5,))
    assert res["flo"]["ok"] == 0
    # marks at edges n - 1 and 2n - 1 with the extra one at n + 5 between them: 6 and n - 6
    assert sorted(res["flo"]["bad"]) == [6, n - 6]
    assert res["fhi"]["ok"] == 1


def test_wide_mark_fails():
    n = 16
    per = even(5 * n + 8)
    split = split3(n)
    res, _ = run(per, n, split, width=1.5)
    assert all(res[p]["ok"] == 0 for p in dr.LEVELS)
    res2, _ = run(per, n, split, width=0.9)
    assert all(res2[p]["ok"] == 1 for p in dr.LEVELS)


def test_short_level_asks_for_a_longer_run():
    """A last level that ends before a mark follows its settled part: coverage short, every
    interval right -> not enough (rerun), and the level not ok."""
    n = 16
    per = even(3 * n + 8)
    split = (0.2e-9 + (2 * n + 3) * 250e-12, 0.2e-9 + (2 * n + 6) * 250e-12)
    res, enough = run(per, n, split)
    assert not enough
    assert res["fhi"]["ok"] == 0 and res["fhi"]["bad"] == []


def test_no_marks_fails():
    n = 16
    per = even(5 * n + 8)
    split = split3(n)
    res, _ = run(per, n, split, skip=tuple(range(10)))
    assert all(res[p]["ok"] == 0 for p in dr.LEVELS)
    assert res["flo"]["marks"] == 0


def test_swings_that_do_not_overlap_fail():
    n = 16
    per = even(5 * n + 8)
    t, vout, vlast, vrstb = signals(per, n)
    split = split3(n)
    segs = segs_for(per, split)
    vout = vout.copy()
    vout[t > split[1]] += 0.5          # the last level's swing lies above the others'
    with pytest.raises(spice.SimError):
        dr.analyse(t, vout, vlast, vrstb, VDD, segs, n)


def test_plan_lengths():
    """Each level holds its settling time and N + 1 guessed periods; the first and the last N + 1
    more."""
    vpts = {"flo": 0.3, "fmid": 0.4, "fhi": 0.5}
    g = {"flo": 1e9, "fmid": 2e9, "fhi": 4e9}
    s = dr.plan(vpts, g, 16)
    d = [b - a for _, _, a, b, _ in s]
    assert d[0] == pytest.approx(dr.T_START + 34 / 1e9, rel=1e-5)
    assert d[1] == pytest.approx(dr.T_SET + 17 / 2e9, rel=1e-5)
    assert d[2] == pytest.approx(dr.T_SET + 34 / 4e9, rel=1e-5)
    assert [x[1] for x in s] == [0.3, 0.4, 0.5]


def test_deck_is_the_osc_deck_with_the_divider_driven(tmp_path, monkeypatch):
    # the bits' source resistance is measured by a kit deck (bitdrive.py): a known stand-in here
    monkeypatch.setattr(dr.bitdrive, "resistance", lambda work, header=None, log=None, cell=None: 987.0)
    vpts = {"flo": 0.29, "fmid": 0.38, "fhi": 0.47}
    segs = dr.plan(vpts, {"flo": 1.4e9, "fmid": 1.6e9, "fhi": 1.8e9}, 24)
    path, data = dr.deck(tmp_path, "h.sp", "n.sp", 31, 1, segs, 4e-12, "x")
    text = path.read_text()
    assert "Xdiv vdd vss out nsel rstb div last divider" in text
    assert "Vnsel nsel_drv 0 {vdd}\nRnsel_drv nsel_drv nsel 987.0" in text
    assert "Rrstb_drv rstb_drv rstb 987.0" in text
    assert f"wrdata {data} v(out) v(last)" in text
    assert "Cw_last last 0 {cwire}" in text
    # the band bits of 31, the control's levels in order, the osc deck's loads kept
    assert all(f"Rb{i}_drv b{i}_drv b{i} 987.0" in text for i in range(5))
    assert all(f"Vb{i} b{i}_drv 0 PWL(" in text for i in range(5))
    pwl = text.split("Vc vctrl 0 PWL(")[1].split(")")[0].split()
    assert [float(v) for v in pwl[1::2]] == [0.29, 0.29, 0.38, 0.38, 0.47, 0.47]
    assert "Xbuf vdd vss out clk_out outbuf" in text and "Cload clk_out 0 20f" in text
    path0, _ = dr.deck(tmp_path, "h.sp", "n.sp", 0, 0, segs, 4e-12, "y")
    t0 = path0.read_text()
    assert "Vnsel nsel_drv 0 0\n" in t0 and all(f"Vb{i} b{i}_drv 0 0\n" in t0 for i in range(5))


def test_first_mark_after_the_release():
    """A mark before the release (the unreset flop rising with the supply) is not counted; with
    out high at the release the first mark must come N - 1 edges after it (N - 2 or N fail);
    with out low there after a high phase (T0 toggles at once), N - 2 (N - 1 fails); low since
    the supply came up, N - 1; near an edge of out, either."""
    n = 16
    per = even(5 * n + 8)
    res, _ = run(per, n, split3(n), extra=(0,))
    assert all(res[p]["ok"] == 1 for p in dr.LEVELS) and res["flo"]["first"] == n - 1
    assert res["flo"]["first_ok"] == (n - 1,)
    for bad in (n, n - 2):
        res, _ = run(per, n, split3(n), t_first=bad)
        assert res["flo"]["first"] == bad and res["flo"]["ok"] == 0
    # release at 0.5 ns: 20 % into out's period, out low (below its mid-swing)
    res, _ = run(per, n, split3(n), t_first=n - 1, t_rel=0.5e-9)
    assert res["flo"]["first_ok"] == (n - 2,) and res["flo"]["first"] == n - 2
    assert res["flo"]["ok"] == 1
    res, _ = run(per, n, split3(n), t_first=n, t_rel=0.5e-9)
    assert res["flo"]["first"] == n - 1 and res["flo"]["ok"] == 0
    # out low from the supply's start to the release at 0.5 ns: T0's first stage never
    # precharged, so no early toggle: N - 1
    t, vout, vlast, vrstb = signals(per, n, t_first=n, t_rel=0.5e-9)
    vout = np.where(t < 0.5e-9, 0.04, vout)
    res, _ = dr.analyse(t, vout, vlast, vrstb, VDD, segs_for(per, split3(n)), n)
    assert res["flo"]["first_ok"] == (n - 1,) and res["flo"]["first"] == n - 1
    assert res["flo"]["ok"] == 1
    # release 5 ps after out's fall at 0.45 ns: either count
    res, _ = run(per, n, split3(n), t_first=n - 1, t_rel=0.455e-9)
    assert res["flo"]["first_ok"] == (n - 2, n - 1) and res["flo"]["ok"] == 1


def test_rstb_must_cross_once():
    n = 16
    per = even(5 * n + 8)
    t, vout, vlast, vrstb = signals(per, n)
    with pytest.raises(spice.SimError, match="rstb"):
        dr.analyse(t, vout, vlast, np.zeros_like(t), VDD, segs_for(per, split3(n)), n)
