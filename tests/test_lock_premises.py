"""Tests of the loop bench's premise checks in benches/lib/lockmeas.py (hold_lock, grid_offset,
check_injected_edges) and of its section 8 definitions (cycle_errors, find_lock, static_phase,
static_phase_before) on synthetic edge trains whose answers are known by construction: an
injection-locked ring of N periods a reference cycle, its out edges a fixed delay after the
reference edges, clk_out a fixed buffer delay after out; and a ring that nothing injects.
"""
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import lockmeas as lm  # noqa: E402

TREF = 4e-9
N = 24
T_OUT = TREF / N


def train(n_cycles=40, r2o=30e-12, buf=60e-12, t0=2e-9, e_ps=None, step_at=None, step=20e-12):
    """Reference edges at t0 + k Tref (delayed by `step` from cycle step_at on); the ring's out
    edges: N a cycle, the last (injected) one r2o after the reference edge, the others evenly
    spaced so that cycle k's injected period is shorter than the others by e_ps[k]; clk_out
    edges buf after out. Returns (t_ref, t_ring, t_clk)."""
    t_ref = t0 + TREF * np.arange(n_cycles)
    if step_at is not None:
        t_ref[step_at:] += step
    e = np.zeros(n_cycles) if e_ps is None else np.asarray(e_ps) * 1e-12
    ring = []
    for k in range(1, n_cycles):
        a, b = t_ref[k - 1] + r2o, t_ref[k] + r2o      # injected edges of cycles k-1 and k
        span = b - a
        # N periods: N-1 of length p, one injected of length p - e: (N-1) p + p - e = span
        p = (span + e[k]) / N
        edges = a + p * np.arange(1, N)               # natural edges
        ring += list(edges) + [b]
    t_ring = np.concatenate(([t_ref[0] + r2o], ring))
    return t_ref, t_ring, t_ring + buf


def cycles_of(t_ref, t_clk):
    return lm.cycle_errors(t_clk, t_ref, N)


def test_check_injected_edges_known_delays():
    t_ref, t_ring, t_clk = train()
    cyc = cycles_of(t_ref, t_clk)
    r = lm.check_injected_edges(t_ring, t_clk, cyc)
    assert r["buffer_delay"] == pytest.approx(60e-12, abs=1e-15)
    assert r["ref_to_out"] == pytest.approx(30e-12, abs=1e-15)
    assert r["ref_to_clk"] == pytest.approx(90e-12, abs=1e-15)


@pytest.mark.parametrize("r2o,buf", [
    # reference to clk_out longer than one output period (167 ps): the first clk_out edge after
    # the reference edge is the copy of the natural edge before the injected one
    (30e-12, 150e-12),
    # out comes more than half an output period after the reference edge
    (100e-12, 20e-12)])
def test_check_injected_edges_long_paths_fail(r2o, buf):
    t_ref, t_ring, t_clk = train(r2o=r2o, buf=buf)
    cyc = cycles_of(t_ref, t_clk)
    with pytest.raises(lm.LockMeasError):
        lm.check_injected_edges(t_ring, t_clk, cyc)


def test_check_injected_edges_unpaired_trains_fail():
    t_ref, t_ring, t_clk = train()
    cyc = cycles_of(t_ref, t_clk)
    # one extra out edge at the start (a start-up edge that the buffer did not pass)
    with pytest.raises(lm.LockMeasError):
        lm.check_injected_edges(np.concatenate(([t_ring[0] - 50e-12], t_ring)), t_clk, cyc)
    # one out edge missing at the start
    with pytest.raises(lm.LockMeasError):
        lm.check_injected_edges(t_ring[1:], t_clk, cyc)


def test_hold_lock_in_and_out():
    t_ref, t_ring, t_clk = train(e_ps=np.full(40, 3.0))
    cyc = cycles_of(t_ref, t_clk)
    assert np.allclose(cyc.e[1:], 3e-12, atol=1e-16)
    h = lm.hold_lock(cyc, t_ref[10], t_ref[-1])
    assert h["held"] and h["reason"] == "" and h["max_abs_e"] == pytest.approx(3e-12, abs=1e-16)
    # one cycle 12 ps off late in the window: not held, and the figure says how far
    e = np.full(40, 3.0)
    e[30] = -12.0
    t_ref, t_ring, t_clk = train(e_ps=e)
    cyc = cycles_of(t_ref, t_clk)
    h = lm.hold_lock(cyc, t_ref[10], t_ref[-1])
    assert not h["held"] and h["max_abs_e"] == pytest.approx(12e-12, abs=1e-16)
    # the same cycle before the window's start does not count
    assert lm.hold_lock(cyc, t_ref[31], t_ref[-1])["held"]


def test_hold_lock_output_stops():
    t_ref, t_ring, t_clk = train()
    cyc = cycles_of(t_ref, t_clk)
    h = lm.hold_lock(cyc, t_ref[10], t_ref[-1] + 10 * TREF)
    assert not h["held"] and "stop" in h["reason"]


def test_hold_lock_no_cycle():
    t_ref, t_ring, t_clk = train()
    cyc = cycles_of(t_ref, t_clk)
    h = lm.hold_lock(cyc, t_ref[-1] + TREF, t_ref[-1])
    assert not h["held"] and h["n_cycles"] == 0


def test_grid_offset_finds_the_step():
    t_ref, _, _ = train(step_at=20)
    assert lm.grid_offset(t_ref, 2e-9, TREF, t_ref[19] + 1e-9) == pytest.approx(20e-12, abs=1e-16)
    # no step: offset 0
    t_ref, _, _ = train()
    assert lm.grid_offset(t_ref, 2e-9, TREF, t_ref[19]) == pytest.approx(0.0, abs=1e-16)


def test_grid_offset_mixed_or_short_raises():
    t_ref, _, _ = train(step_at=20, step=100e-12)
    # a window that holds edges before and after a 100 ps step: not one offset
    with pytest.raises(lm.LockMeasError):
        lm.grid_offset(t_ref, 2e-9, TREF, t_ref[0])
    with pytest.raises(lm.LockMeasError):
        lm.grid_offset(t_ref, 2e-9, TREF, t_ref[-3])


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_hold_lock_uninjected_ring_is_not_held(ratio):
    # a ring that nothing injects, its period 1 % long (23.76 periods a reference cycle) or 1 %
    # short (24.24): every period equal, so e_k = 0 in every cycle, within any tolerance; only the
    # edge count (23 or 25 in some cycles, not N) tells that it is not locked
    t_ref = 2e-9 + TREF * np.arange(40)
    t_clk = 1.9e-9 + T_OUT * ratio * np.arange(int(40 * N / ratio) + 2)
    cyc = cycles_of(t_ref, t_clk)
    assert np.max(np.abs(cyc.e)) < 1e-15
    assert set(cyc.count[1:].astype(int)) == ({23, 24} if ratio > 1 else {24, 25})
    h = lm.hold_lock(cyc, t_ref[10], cyc.t_inj[-1])
    assert not h["held"] and "without N output edges" in h["reason"]
    assert h["max_abs_e"] < 1e-15 and h["n_cycles"] > 20


def test_hold_lock_worst_error_either_order():
    # two cycles off by 12 ps and 7 ps of either sign, in both orders: the figure is the larger
    # magnitude (a max of e_k, not of |e_k|, or the last cycle's, gives another answer)
    for a, b in ((12.0, -7.0), (-7.0, 12.0), (-12.0, 7.0), (7.0, -12.0)):
        e = np.full(40, 1.0)
        e[20], e[30] = a, b
        t_ref, _, t_clk = train(e_ps=e)
        h = lm.hold_lock(cycles_of(t_ref, t_clk), t_ref[10], t_ref[-1])
        assert not h["held"] and h["max_abs_e"] == pytest.approx(12e-12, abs=1e-16)


# ---- the definitions of section 8 on signals where a near variant gives another answer

def test_cycle_errors_takes_the_periods_that_end_at_the_injected_edge():
    # e_k differs from cycle to cycle, so do the natural periods ((Tref + e_k) / N): the mean of
    # the N - 1 other periods of the same cycle minus its injected period is e_k; the periods of
    # the next cycle, or the mean of all N, give other values
    e = np.array([(k % 5) * 2.0 - 3.0 for k in range(40)])
    t_ref, _, t_clk = train(e_ps=e)
    cyc = cycles_of(t_ref, t_clk)
    assert len(cyc) == 39
    assert np.allclose(cyc.e, e[1:] * 1e-12, atol=1e-16, rtol=0)
    assert np.allclose(cyc.inj_period, (TREF + e[1:] * 1e-12) / N - e[1:] * 1e-12, atol=1e-16)


def test_find_lock_starts_after_the_last_bad_cycle():
    # in tolerance from cycle 1 on but for cycle 20 (15 ps): the lock begins with cycle 21, not
    # with the first cycle in tolerance
    e = np.full(100, 1.0)
    e[20] = 15.0
    t_ref, _, t_clk = train(n_cycles=100, e_ps=e)
    cyc = cycles_of(t_ref, t_clk)             # index i is cycle i + 1
    lk = lm.find_lock(cyc, t_ref[0], t_stop=cyc.t_inj[-1])
    assert lk.locked == 1 and lk.k0 == 20
    assert lk.t_lock == pytest.approx(cyc.t_begin[20], abs=1e-18)
    assert lk.window == pytest.approx((cyc.t_begin[20], cyc.t_inj[-1]), abs=1e-18)


@pytest.mark.parametrize("pattern,want", [((3.0, -1.0), 1.0), ((-1.0, 3.0), 1.0),
                                          ((-2.0, -2.0), 2.0), ((-3.0, 1.0), 1.0)])
def test_static_phase_is_the_mean_s_absolute_value(pattern, want):
    # alternating e_k: |mean| (1 ps), not the mean of |e_k| (2 ps), and positive for a negative
    # mean
    e = np.array([pattern[k % 2] for k in range(41)])
    t_ref, _, t_clk = train(n_cycles=41, e_ps=e)
    cyc = cycles_of(t_ref, t_clk)
    assert lm.static_phase(cyc, (cyc.t_begin[0], cyc.t_inj[-1])) == pytest.approx(
        want * 1e-12, abs=1e-16)


def settling_train(n_cycles=100, n_last=25, early=8.0, late=1.5):
    """e_k `early` ps over the cycles before the last n_last, `late` ps over those; the step comes
    in the low phase after the last reference edge."""
    e = np.full(n_cycles, early)
    e[-n_last:] = late
    t_ref, _, t_clk = train(n_cycles=n_cycles, e_ps=e)
    cyc = cycles_of(t_ref, t_clk)
    return cyc, t_ref[-1] + 0.75 * TREF


def test_static_phase_over_the_last_100_ns_before_the_step():
    # 100 ns = 25 reference cycles: the last 25 cycles (1.5 ps) less the one that straddles the
    # span's start; over the whole lock window (from cycle 1: cycle 0 has no edge count) the mean
    # is above 6 ps
    cyc, t_step = settling_train()
    lk = lm.find_lock(cyc, cyc.t_begin[0], t_stop=cyc.t_inj[-1])
    assert lk.locked == 1 and lk.k0 == 1
    assert lm.static_phase(cyc, lk.window) > 6e-12
    assert lm.static_phase_before(cyc, t_step, lk.window) == pytest.approx(1.5e-12, abs=1e-16)
    # the same with the span's earlier cycles at another error: they do not count
    cyc2, t_step2 = settling_train(early=-9.0)
    lk2 = lm.find_lock(cyc2, cyc2.t_begin[0], t_stop=cyc2.t_inj[-1])
    assert lm.static_phase_before(cyc2, t_step2, lk2.window) == pytest.approx(1.5e-12, abs=1e-16)


def test_static_phase_before_needs_100_ns_of_lock():
    cyc, t_step = settling_train()
    # a lock window that begins 80 ns before the step: still acquiring at the span's start
    with pytest.raises(lm.LockMeasError, match="not inside the lock window"):
        lm.static_phase_before(cyc, t_step, (t_step - 80e-9, cyc.t_inj[-1]))
    with pytest.raises(lm.LockMeasError):
        lm.static_phase_before(cyc, t_step, None)
    # a step placed beyond the cycles: too few whole cycles in its last 100 ns
    with pytest.raises(lm.LockMeasError):
        lm.static_phase_before(cyc, t_step + 60e-9, (cyc.t_begin[0], cyc.t_inj[-1]))


def test_loop_bench_static_phase_is_over_the_last_100_ns():
    # a reading of the bench's one line that makes the figure (the bench runs only under signoff)
    src = (Path(__file__).resolve().parent.parent / "benches" / "loop.py").read_text()
    i = [k for k, ln in enumerate(src.splitlines()) if 'figures["static_phase_ps"]' in ln]
    assert len(i) == 1 and "static_phase_before(" in "".join(src.splitlines()[i[0]:i[0] + 2])


@pytest.mark.parametrize("where", [5, -5])
def test_check_injected_edges_buffer_delays_must_agree_either_end(where):
    # one buffer delay 50 ps longer than the others (spread above a quarter of the 167 ps
    # period), near the start or near the end: fails; 30 ps longer passes, and the mean is given
    t_ref, t_ring, t_clk = train()
    cyc = cycles_of(t_ref, t_clk)
    for extra, ok in ((50e-12, False), (30e-12, True)):
        tc = t_clk.copy()
        tc[where] += extra
        cyc2 = cycles_of(t_ref, tc)
        if ok:
            r = lm.check_injected_edges(t_ring, tc, cyc2)
            j0 = int(np.searchsorted(tc, cyc2.t_inj[0] - 1e-15)) - N
            j1 = int(np.searchsorted(tc, cyc2.t_inj[-1] - 1e-15))
            assert r["buffer_delay"] == pytest.approx(np.mean(tc[j0:j1 + 1] - t_ring[j0:j1 + 1]),
                                                      abs=1e-18)
        else:
            with pytest.raises(lm.LockMeasError, match="buffer delays"):
                lm.check_injected_edges(t_ring, tc, cyc2)
    assert len(cyc) == len(cyc2)


def rest_train(n_rest=16, runt=True, buf_rest=60e-12, **kw):
    """train(), with n_rest free-running out edges (period T_OUT) before it, copied to clk_out
    buf_rest later, and with runt one more out edge between them and the first injected cycle
    that clk_out does not copy (a runt at an injection before the release)."""
    t_ref, t_ring, t_clk = train(**kw)
    rest = t_ring[0] - 2 * T_OUT - T_OUT * np.arange(n_rest)[::-1]
    extra = [t_ring[0] - 0.5 * T_OUT] if runt else []
    ring = np.concatenate((rest, extra, t_ring))
    clk = np.concatenate((rest + buf_rest, t_clk))
    return t_ref, ring, clk


def test_check_injected_edges_rest_pairing_passes_a_runt():
    t_ref, t_ring, t_clk = rest_train()
    cyc = cycles_of(t_ref, t_clk)
    # paired from the start, the runt puts every clk_out edge a period and 60 ps after its out edge
    with pytest.raises(lm.LockMeasError, match="do not pair"):
        lm.check_injected_edges(t_ring, t_clk, cyc)
    r = lm.check_injected_edges(t_ring, t_clk, cyc, rest_pairs=16)
    assert r["pair_offset"] == -1
    assert r["buffer_delay"] == pytest.approx(60e-12, abs=1e-15)
    assert r["ref_to_out"] == pytest.approx(30e-12, abs=1e-15)
    # without the runt the offset is 0 and the answer the same
    t_ref, t_ring, t_clk = rest_train(runt=False)
    r0 = lm.check_injected_edges(t_ring, t_clk, cycles_of(t_ref, t_clk), rest_pairs=16)
    assert r0["pair_offset"] == 0 and r0["buffer_delay"] == pytest.approx(60e-12, abs=1e-15)


def test_check_injected_edges_rest_pairing_still_fails_long_paths():
    # a buffer of 150 ps at rest and after: reference to clk_out beyond a period (the first clk_out
    # edge after the reference edge is the natural edge's copy)
    # (the first cycle then begins an edge earlier, so 12 edges at rest)
    t_ref, t_ring, t_clk = rest_train(buf=150e-12, buf_rest=150e-12, runt=False)
    with pytest.raises(lm.LockMeasError, match="not the copy"):
        lm.check_injected_edges(t_ring, t_clk, cycles_of(t_ref, t_clk), rest_pairs=12)
    # delays at rest beyond a period
    t_ref, t_ring, t_clk = rest_train(buf_rest=180e-12)
    with pytest.raises(lm.LockMeasError, match="at rest"):
        lm.check_injected_edges(t_ring, t_clk, cycles_of(t_ref, t_clk), rest_pairs=16)


def test_check_injected_edges_rest_pairing_delay_must_match():
    # the cycles' delay (60 + 80 ps) half a period off the delay at rest (60 ps): no offset fits
    t_ref, t_ring, t_clk = rest_train(buf=140e-12)
    with pytest.raises(lm.LockMeasError, match="0 pairings"):
        lm.check_injected_edges(t_ring, t_clk, cycles_of(t_ref, t_clk), rest_pairs=12)
    # too few edges at rest, or more than lie before the cycles
    t_ref, t_ring, t_clk = rest_train()
    cyc = cycles_of(t_ref, t_clk)
    for n in (1, 10 ** 6):
        with pytest.raises(lm.LockMeasError, match="at rest"):
            lm.check_injected_edges(t_ring, t_clk, cyc, rest_pairs=n)
