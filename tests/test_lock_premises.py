"""Tests of the loop bench's premise checks in benches/lib/lockmeas.py (hold_lock, grid_offset,
check_injected_edges), on synthetic edge trains whose answers are known by construction: an
injection-locked ring of N periods a reference cycle, its out edges a fixed delay after the
reference edges, clk_out a fixed buffer delay after out.
"""
import os
import sys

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
