"""Tests of benches/lib/handback.py's period_pattern and pattern_pp on synthetic edge sequences
with known periods by position (no simulation).

Construction: N output periods a reference cycle, period j of each cycle = P + a[j] (position 0 the
first period after the previous injected edge, N - 1 the injected period); each reference edge
5 ps before its injected edge, so that lockmeas.cycle_errors puts the injected edge where the
sequence has it. The pattern is then a - mean(a), exactly.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import handback, lockmeas  # noqa: E402

P = 250e-12


def edges(devs, n_cycles, t0=1e-9, before=None):
    """Output rising edges and reference edges: every cycle's periods P + devs (a list of N
    deviations); `before` (a list of (count, devs)) puts cycles of another pattern first."""
    plan = list(before or []) + [(n_cycles, devs)]
    t = [t0]
    inj = []
    for count, d in plan:
        for _ in range(count):
            for dj in d:
                t.append(t[-1] + P + dj)
            inj.append(t[-1])
    t_out = np.array(t)
    t_ref = np.array(inj) - 5e-12
    return t_out, t_ref


def test_one_long_first_period():
    # N = 4: the first period after the injected edge 3 ps long, the injected one 1 ps short
    a = np.array([3e-12, 0.0, 0.0, -1e-12])
    t_out, t_ref = edges(a, 10)
    cyc = lockmeas.cycle_errors(t_out, t_ref, 4)
    pat, m = handback.period_pattern(t_out, cyc, (t_out[0], t_out[-1]))
    # the first cycle has no injected edge before it (count NaN) and is left out: 9 of 10
    assert len(cyc) == 10 and m == 9
    assert pat == pytest.approx(a - a.mean(), abs=1e-16)   # [2.5, -0.5, -0.5, -1.5] ps
    pp, pat2, m2 = handback.pattern_pp(t_out, cyc, (t_out[0], t_out[-1]))
    assert pp == pytest.approx(4e-12, abs=1e-16) and m2 == 9
    assert np.array_equal(pat, pat2)


@pytest.mark.parametrize("pos", [0, 1, 7, 15])
def test_long_period_at_each_position(pos):
    # N = 16, one period 2 ps long at position pos: the pattern peaks there at 2 (15/16) ps and
    # is -2/16 ps elsewhere
    a = np.zeros(16)
    a[pos] = 2e-12
    t_out, t_ref = edges(a, 6)
    cyc = lockmeas.cycle_errors(t_out, t_ref, 16)
    pat, _ = handback.period_pattern(t_out, cyc, (t_out[0], t_out[-1]))
    assert int(np.argmax(pat)) == pos
    expect = np.full(16, -2e-12 / 16)
    expect[pos] = 2e-12 * 15 / 16
    assert pat == pytest.approx(expect, abs=1e-16)


def test_window_keeps_only_its_cycles():
    # 5 cycles of another pattern (acquisition) first, then 8 of the measured one: a window from
    # the first edge of the 6th cycle takes only the 8
    a = np.array([0.0, 2e-12, 0.0, 0.0])
    b = np.array([-6e-12, 0.0, 0.0, 6e-12])
    t_out, t_ref = edges(a, 8, before=[(5, b)])
    cyc = lockmeas.cycle_errors(t_out, t_ref, 4)
    start = t_out[5 * 4]                    # begin of the first measured cycle
    pat, m = handback.period_pattern(t_out, cyc, (start, t_out[-1]))
    assert m == 8
    assert pat == pytest.approx(a - a.mean(), abs=1e-16)
    # the whole record mixes both: 4 x b (the first cycle has no count) + 8 x a
    pat_all, m_all = handback.period_pattern(t_out, cyc, (t_out[0], t_out[-1]))
    mix = (4 * b + 8 * a) / 12
    assert m_all == 12 and pat_all == pytest.approx(mix - mix.mean(), abs=1e-16)
    # a window ending before the last injected edge drops the last cycle
    _, m_cut = handback.period_pattern(t_out, cyc, (start, t_out[-1] - 1e-12))
    assert m_cut == 7


def test_too_few_cycles_raises():
    t_out, t_ref = edges(np.zeros(4), 6)
    cyc = lockmeas.cycle_errors(t_out, t_ref, 4)
    with pytest.raises(lockmeas.LockMeasError):
        handback.period_pattern(t_out, cyc, (t_out[-6], t_out[-1]))      # one whole cycle
    with pytest.raises(lockmeas.LockMeasError):
        handback.period_pattern(t_out, None, (t_out[0], t_out[-1]))


def test_edges_not_matching_the_cycles_raise():
    t_out, t_ref = edges(np.array([1e-12, 0.0, 0.0, 0.0]), 6)
    cyc = lockmeas.cycle_errors(t_out, t_ref, 4)
    moved = t_out.copy()
    moved[8] += 1e-12                       # the first edge of cycle 2 is no longer an edge here
    with pytest.raises(lockmeas.LockMeasError, match="not found"):
        handback.period_pattern(moved, cyc, (t_out[0], t_out[-1]))


@pytest.mark.parametrize("long_pos,short_pos", [(0, 5), (5, 0), (11, 2)])
def test_peak_to_peak_of_a_long_and_a_short_period_either_order(long_pos, short_pos):
    # N = 12, one period 3 ps long and one 5 ps short, in either order: peak to peak 8 ps (the
    # largest magnitude alone, 5 ps less their mean, or the long one's excess would be other
    # figures)
    a = np.zeros(12)
    a[long_pos], a[short_pos] = 3e-12, -5e-12
    t_out, t_ref = edges(a, 8)
    cyc = lockmeas.cycle_errors(t_out, t_ref, 12)
    pp, pat, m = handback.pattern_pp(t_out, cyc, (t_out[0], t_out[-1]))
    assert pp == pytest.approx(8e-12, abs=1e-16) and m == 7
    assert int(np.argmax(pat)) == long_pos and int(np.argmin(pat)) == short_pos
