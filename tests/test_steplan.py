"""Tests of the steered closed run's plan (benches/lib/steplan.py): where the reference step goes
from the cycles so far, on synthetic cycles whose lock is known, and that find_lock over the
finished lock part then sees a window of at least 200 ns."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from lib import lockmeas, steplan  # noqa: E402

TREF = 4e-9
T0 = 2e-9
T_REL = 20e-9
N = 16


def cycles(e_ps, t_first=T0 + TREF, count=None):
    """Cycles with reference edges every TREF from t_first and the given e_k (ps)."""
    e = np.asarray(e_ps, dtype=float) * 1e-12
    n = e.size
    t_ref = t_first + TREF * np.arange(n)
    cnt = np.full(n, float(N)) if count is None else np.asarray(count, dtype=float)
    return lockmeas.Cycles(n_div=N, t_ref=t_ref, t_begin=t_ref - TREF + 30e-12,
                           t_inj=t_ref + 30e-12, e=e, inj_period=np.full(n, 250e-12),
                           mean_other=np.full(n, 250e-12), count=cnt)


def decide(cyc, t_now=None, **kw):
    t_now = t_now if t_now is not None else float(cyc.t_inj[-1]) + 1e-9
    return steplan.decide(cyc, t_now, T_REL, TREF, T0, **kw)


def test_no_cycle_yet_is_none_then_give_up_after_max_lock():
    assert decide(None, t_now=30e-9).state == "none"
    assert decide(None, t_now=T_REL + 600e-9 + 3 * TREF).state == "give_up"


def test_lock_begins_at_the_first_cycle_of_the_trailing_good_run():
    e = [40] * 10 + [-12] + [3] * 6          # cycle 10 bad, 11.. good
    cyc = cycles(e)
    p = decide(cyc)
    assert p.state == "lock" and p.k0 == 11
    assert p.t_lock == pytest.approx(cyc.t_begin[11])
    # the step: 0.75 Tref after the first reference edge at least 204 ns after the lock's begin
    r = steplan.ref_edge_after(cyc.t_begin[11] + 204e-9, T0, TREF)
    assert r >= cyc.t_begin[11] + 204e-9 and r - TREF < cyc.t_begin[11] + 204e-9
    assert p.t_step == pytest.approx(r + 0.75 * TREF)


def test_a_cycle_just_out_of_tolerance_is_not_in_lock_either_sign():
    for bad in (10.5, -10.5):
        p = decide(cycles([2] * 5 + [bad]))
        assert p.state == "none"
    assert decide(cycles([2] * 5 + [10.0])).state == "lock"
    assert decide(cycles([2] * 5 + [-10.0])).state == "lock"


def test_a_cycle_without_n_edges_is_not_in_lock():
    p = decide(cycles([1] * 8, count=[N] * 4 + [N - 1] + [N] * 3))
    assert p.state == "lock" and p.k0 == 5


def test_cycles_before_release_do_not_count():
    cyc = cycles([1] * 12, t_first=T0)          # cycles begin from -2 ns on
    p = decide(cyc)
    assert p.state == "lock"
    assert cyc.t_begin[p.k0] >= T_REL and cyc.t_begin[p.k0 - 1] < T_REL


def test_a_later_bad_cycle_moves_the_step_later():
    good = cycles([1] * 30)
    p1 = decide(good)
    worse = cycles([1] * 20 + [15] + [1] * 9)
    p2 = decide(worse)
    assert p2.t_step > p1.t_step
    assert p2.t_step - p1.t_step == pytest.approx(cycles([0] * 30).t_begin[21] - good.t_begin[p1.k0],
                                                   abs=TREF)


def test_give_up_when_no_lock_can_begin_within_600_ns():
    n = int((600e-9 + T_REL) / TREF) + 2
    e = [30] * n
    cyc = cycles(e)
    assert cyc.t_begin[-1] + 0.5 * TREF > T_REL + 600e-9
    assert decide(cyc).state == "give_up"
    # one cycle earlier a lock could still begin at the next cycle
    short = cycles([30] * (n - 3))
    assert short.t_begin[-1] + 0.5 * TREF <= T_REL + 600e-9
    assert decide(short).state == "none"


def test_give_up_when_the_lock_begins_after_600_ns():
    n = int((600e-9 + T_REL) / TREF)
    cyc = cycles([30] * (n + 1) + [1] * 3)
    assert cyc.t_begin[n + 1] - T_REL > 600e-9
    assert decide(cyc).state == "give_up"


def test_give_up_when_the_output_edges_stop():
    cyc = cycles([1] * 10)
    t_now = float(cyc.t_inj[-1]) + (steplan.STALL_CYCLES + 0.5) * TREF
    assert decide(cyc, t_now=t_now).state == "give_up"
    assert decide(cyc, t_now=float(cyc.t_inj[-1]) + 2 * TREF).state == "lock"


@pytest.mark.parametrize("k_lock", [0, 7, 33])
def test_find_lock_over_the_finished_lock_part_sees_200_ns(k_lock):
    """The loop stays in lock from cycle k_lock: the lock part that ends at the planned step holds
    a window of at least 200 ns (and under 200 ns + 3 reference periods) for find_lock."""
    n = k_lock + 80
    e = [25] * k_lock + [2] * (n - k_lock)
    cyc = cycles(e, t_first=T_REL + TREF)
    p = decide(cycles(e[:k_lock + 5], t_first=T_REL + TREF))
    assert p.state == "lock"
    part = cyc.t_inj <= p.t_step
    sub = lockmeas.Cycles(n_div=N, **{k: getattr(cyc, k)[part] for k in
                                      ("t_ref", "t_begin", "t_inj", "e", "inj_period",
                                       "mean_other", "count")})
    lk = lockmeas.find_lock(sub, T_REL, t_stop=p.t_step)
    assert lk.locked == 1
    assert 200e-9 <= lk.span < 200e-9 + 3 * TREF
