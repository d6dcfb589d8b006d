"""Tests of the loop bench's own checks (benches/loop.py): the static phase's span, the power's
sign and the step-end premise of step_match, and the pacer's windows."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
from lib import lockmeas, spice  # noqa: E402


def test_lock_power_positive_from_a_delivering_source():
    t = np.linspace(0, 10e-9, 101)
    i = np.full_like(t, -1e-3)           # ngspice: the source delivers 1 mA
    assert loop.lock_power(t, 0.7, i, (2e-9, 8e-9)) == pytest.approx(0.7e-3)


@pytest.mark.parametrize("i_val", [0.0, 1e-3])
def test_lock_power_not_positive_fails(i_val):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(spice.SimError):
        loop.lock_power(t, 0.7, np.full_like(t, i_val), (2e-9, 8e-9))


def test_lock_power_is_the_windows_mean():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, -1e-3, -3e-3)
    assert loop.lock_power(t, 0.7, i, (6e-9, 9e-9)) == pytest.approx(2.1e-3, rel=1e-3)
    assert loop.lock_power(t, 0.7, i, (1e-9, 4e-9)) == pytest.approx(0.7e-3, rel=1e-3)


def test_step_end_at_the_step_passes():
    ph = np.concatenate((np.linspace(0, 30e-12, 40), np.full(20, 19e-12)))
    assert loop.step_end(ph, "x", spice.SimError) == pytest.approx(19e-12)


@pytest.mark.parametrize("end", [17.9e-12, 22.1e-12, 0.0, -20e-12, 40e-12])
def test_step_end_away_from_the_step_fails(end):
    ph = np.concatenate((np.full(40, 20e-12), np.full(10, end)))
    with pytest.raises(spice.SimError):
        loop.step_end(ph, "x", spice.SimError)


def test_step_end_takes_the_last_ten_cycles():
    """A response at 20 ps that drifts to 25 ps over its last ten cycles fails, though its mean
    over all cycles is within the tolerance; one that comes in to 20 ps in its last ten passes."""
    drift = np.concatenate((np.full(50, 20e-12), np.full(10, 25e-12)))
    with pytest.raises(lockmeas.LockMeasError):
        loop.step_end(drift, "x", lockmeas.LockMeasError)
    settle = np.concatenate((np.full(50, 25e-12), np.full(10, 20e-12)))
    assert loop.step_end(settle, "x", lockmeas.LockMeasError) == pytest.approx(20e-12)


def test_step_end_with_too_few_cycles_fails():
    with pytest.raises(spice.SimError):
        loop.step_end(np.full(9, 20e-12), "x", spice.SimError)


def test_step_end_nan_fails():
    with pytest.raises(spice.SimError):
        loop.step_end(np.full(12, np.nan), "x", spice.SimError)


def test_pacer_has_one_term_a_window_and_a_gate():
    text = loop.edge_pacer([(1.5e-12, -150e-12, 15e-12), (1.5e-12, 25e-12, 15e-12)])
    b = text.splitlines()[0]
    assert b.startswith("Bepace epace 0 V = v(pg) * (")
    assert b.count("exp(-pow(") == 2 and b.count("sin(") == 2


def test_the_gate_lies_between_windows():
    """The windows' gate (STATIC_NS + FINE_LEAD_NS before a step 0.75 Tref after a reference
    edge) opens in the middle of a reference cycle, away from every window."""
    t_step = loop.T_REF_NS * 1e-9 + 70 * loop.TREF + 0.75 * loop.TREF
    t_on = t_step - (loop.STATIC_NS + loop.FINE_LEAD_NS) * 1e-9
    phase = (t_on - loop.T_REF_NS * 1e-9) % loop.TREF
    for ndiv, wins in loop.EDGE_WINDOWS.items():
        for step, centre, sigma in wins:
            d = (phase - centre * 1e-12 + loop.TREF / 2) % loop.TREF - loop.TREF / 2
            assert abs(d) > 10 * sigma * 1e-12
    assert t_on < t_step - loop.STATIC_NS * 1e-9


# ---- the steered run's premises (check_steered, window_step)

WINDOWS = [(1.5, 25.0, 15.0)]


def steered_case(step_ps=20.0, gate_at=200e-9, fine_dt=1.5e-12, coarse_dt=5e-12, t_step=302.75e-9,
                 tstop=608e-9, early_ps=0.0):
    """Time points at coarse_dt, and (unless fine_dt is None) fine_dt within +-60 ps of 25 ps after each reference edge
    from gate_at on; reference edges on the grid (early_ps off before the step), step_ps late
    after t_step."""
    t_ref = loop.T_REF_NS * 1e-9 + loop.TREF * np.arange(int(tstop / loop.TREF))
    t_ref = np.where(t_ref > t_step, t_ref + step_ps * 1e-12, t_ref + early_ps * 1e-12)
    pts = [np.arange(0, tstop, coarse_dt)]
    for r in t_ref[t_ref >= gate_at] if fine_dt else []:
        pts.append(np.arange(r - 35e-12, r + 85e-12, fine_dt))
    t = np.unique(np.concatenate(pts))
    tm = {"t_rel": 20e-9, "t_step": t_step, "tstop": tstop,
          "rec": {"gate_at": gate_at}}
    return t, t_ref, tm


def test_steered_premises_hold_on_a_good_run():
    t, t_ref, tm = steered_case()
    out = loop.check_steered(t, t_ref, tm, WINDOWS)
    assert out["ref_offset_after_ps"] == pytest.approx(20.0, abs=1e-6)
    assert out["window_step_ps"] == pytest.approx(1.5, rel=0.05)
    assert out["window_step_before_ps"] == pytest.approx(5.0, rel=0.05)


@pytest.mark.parametrize("kw", [dict(step_ps=0.0), dict(step_ps=-20.0), dict(step_ps=40.0),
                                dict(early_ps=5.0), dict(fine_dt=None), dict(gate_at=0.0)])
def test_steered_premises_fail(kw):
    t, t_ref, tm = steered_case(**kw)
    with pytest.raises(spice.SimError):
        loop.check_steered(t, t_ref, tm, WINDOWS)


def test_ref_pin_delay_is_read_behind_its_source():
    t, t_src, tm = steered_case()
    out = loop.check_steered(t, t_src, tm, WINDOWS, t_pin=t_src + 3.2e-12)
    assert out["ref_pin_delay_ps"] == pytest.approx(3.2, abs=1e-6)
    assert loop.pin_delay(t_src, t_src + 0.8e-12, tm["t_step"]) == pytest.approx([0.8e-12] * 2)


@pytest.mark.parametrize("how", ["late_after_step", "scatter", "ahead", "missing"])
def test_ref_pin_delay_fails(how):
    t, t_src, tm = steered_case()
    pin = t_src + 3.0e-12
    if how == "late_after_step":       # the pin did not take the step (or took it twice)
        pin = np.where(t_src > tm["t_step"], pin + 2e-12, pin)
    elif how == "scatter":
        pin = pin + np.where(np.arange(pin.size) % 2 == 0, 0.0, 0.9e-12)
    elif how == "ahead":               # a pin edge before its source: not this source's pin
        pin = t_src - 2e-12
    else:
        pin = pin[:-3]
    with pytest.raises(spice.SimError):
        loop.check_steered(t, t_src, tm, WINDOWS, t_pin=pin)


def test_steered_premises_fail_without_a_gate():
    t, t_ref, tm = steered_case()
    tm["rec"]["gate_at"] = None
    with pytest.raises(spice.SimError, match="never switched on"):
        loop.check_steered(t, t_ref, tm, WINDOWS)


def test_window_step_reads_only_the_window_cores():
    t, t_ref, _ = steered_case(gate_at=0.0)
    assert loop.window_step(t, t_ref, WINDOWS, 0.0, 600e-9) == pytest.approx(1.5e-12, rel=0.05)
    # a window placed where no fine steps are reads the coarse step
    assert loop.window_step(t, t_ref, [(1.5, 1000.0, 15.0)], 0.0, 600e-9) == pytest.approx(5e-12, rel=0.05)


def drift_cycles(e_early, e_late, t_step=343e-9):
    t_ref = np.arange(200e-9, t_step, 4e-9)
    e = np.where(t_ref >= t_step - 50e-9, e_late, e_early)
    n = len(t_ref)
    return lockmeas.Cycles(n_div=16, t_ref=t_ref, t_begin=t_ref - 3.97e-9, t_inj=t_ref + 30e-12,
                           e=e, inj_period=np.full(n, 250e-12), mean_other=np.full(n, 250e-12),
                           count=np.full(n, 16.0))


@pytest.mark.parametrize("early,late", [(-3e-12, -2e-12), (-2e-12, -3e-12), (1e-12, 1e-12)])
def test_static_drift_is_the_late_half_minus_the_early_half(early, late):
    assert loop.static_drift(drift_cycles(early, late), 343e-9) == pytest.approx(late - early,
                                                                               abs=1e-16)


def test_static_drift_without_cycles_fails():
    with pytest.raises(lockmeas.LockMeasError):
        loop.static_drift(drift_cycles(0.0, 0.0), 150e-9)


@pytest.mark.parametrize("ndiv", [16, 24])
def test_coarse_step_is_no_whole_part_of_the_output_period(ndiv):
    # a whole number of max steps a period locks trap's grid to the ring's edges (the scatter
    # of e_k at N = 16, docs/failures/loop-n16-scatter.md): a third of a step over, at most 5 ps
    step = loop.coarse_step(ndiv)
    n = loop.TREF / ndiv / step
    assert step <= 5.0e-12 * (1 + 1e-9)
    assert n - np.floor(n) == pytest.approx(1 / 3, abs=1e-9)
    assert step > 4.9e-12
