"""Tests of benches/lib/lockmeas.py on self-made cases with answers known in closed form.

The cases are tests/cases/lock_*.csv and lock_*.json, written by tests/cases/lock_make_cases.py
(see its docstring for each construction).
"""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import lockmeas as lm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def load(name):
    d = np.loadtxt(os.path.join(CASES, name + ".csv"), delimiter=",", skiprows=2)
    meta = json.load(open(os.path.join(CASES, name + ".json")))
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3], meta


def test_rising_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.4, 1.2])
    c = lm.rising_crossings(t, v, 0.5)
    assert np.allclose(c, [0.5, 3.125])


@pytest.mark.parametrize("t,v", [([], []), ([0.0], [0.0]), ([0.0, 1.0], [0.0]),
                                 ([0.0, 1.0], [0.0, np.nan]), ([1.0, 0.0], [0.0, 1.0])])
def test_rising_crossings_bad_input_raises(t, v):
    with pytest.raises(lm.LockMeasError):
        lm.rising_crossings(t, v, 0.5)


def test_rising_crossings_none_raises():
    with pytest.raises(lm.LockMeasError):
        lm.rising_crossings([0.0, 1.0, 2.0], [0.0, 0.2, 0.1], 0.5)


def test_cycle_errors_too_few_edges_raises():
    with pytest.raises(lm.LockMeasError):
        lm.cycle_errors(np.arange(10) * 1e-10, [5e-10], 16)
    with pytest.raises(lm.LockMeasError):
        # a reference edge before all output edges: no complete cycle
        lm.cycle_errors(np.arange(40) * 1e-10, [-1e-9], 16)


def test_ek_const():
    t, vo, vr, i, m = load("lock_ek_const")
    to = lm.rising_crossings(t, vo, m["vdd"] / 2)
    tr = lm.rising_crossings(t, vr, m["vdd"] / 2)
    cyc = lm.cycle_errors(to, tr, m["n_div"])
    assert len(cyc) == m["n_cycles"]
    assert np.allclose(cyc.e, m["e_k_s"], atol=1e-16, rtol=0)
    assert np.all(cyc.count[1:] == m["n_div"]) and np.isnan(cyc.count[0])
    res = lm.analyse(t, vo, vr, i, m["vdd"], m["n_div"], m["t_release"], t_stop=t[-1])
    assert res["locked"] == 1
    assert res["lock"].t_lock == pytest.approx(m["t_lock_s"], abs=1e-15)
    assert res["lock"].window == pytest.approx(m["window_s"], abs=1e-15)
    assert res["static_phase"] == pytest.approx(m["static_phase_s"], abs=1e-16)
    assert res["power"] == pytest.approx(m["power_w"], rel=1e-9)


def test_ek_step_lock_starts_at_known_cycle():
    t, vo, vr, i, m = load("lock_ek_step")
    res = lm.analyse(t, vo, vr, i, m["vdd"], m["n_div"], m["t_release"], t_stop=t[-1])
    assert np.allclose(res["cycles"].e, m["e_k_s"], atol=1e-16, rtol=0)
    lk = res["lock"]
    assert lk.locked == 1
    assert lk.k0 == m["lock_cycle"]
    assert lk.lock_time == pytest.approx(m["lock_time_s"], abs=1e-15)
    assert lk.window == pytest.approx(m["window_s"], abs=1e-15)
    assert res["static_phase"] == pytest.approx(m["static_phase_s"], abs=1e-16)


def test_ek_step_late_or_short_lock_is_not_lock():
    t, vo, vr, i, m = load("lock_ek_step")
    tr = lm.rising_crossings(t, vr, m["vdd"] / 2)
    cyc = lm.cycle_errors(lm.rising_crossings(t, vo, m["vdd"] / 2), tr, m["n_div"])
    # released 500 ns earlier: the same lock begins more than 600 ns after release
    late = lm.find_lock(cyc, m["t_release"] - 500e-9)
    assert late.locked == 0 and late.lock_time == pytest.approx(m["lock_time_s"] + 500e-9)
    # a window shorter than asked for
    short = lm.find_lock(cyc, m["t_release"], min_span=m["window_s"][1] - m["window_s"][0] + 1e-9)
    assert short.locked == 0
    # a tolerance below the final error: never in lock
    assert lm.find_lock(cyc, m["t_release"], tol=2e-12).locked == 0
    # the run goes on after the last edge: the output stopped
    assert lm.find_lock(cyc, m["t_release"], t_stop=t[-1] + 20e-9).locked == 0


def test_freerun_is_not_lock():
    t, vo, vr, i, m = load("lock_freerun")
    res = lm.analyse(t, vo, vr, i, m["vdd"], m["n_div"], m["t_release"])
    cyc = res["cycles"]
    assert np.max(np.abs(cyc.e)) < m["e_k_abs_max_s"]
    assert set(cyc.count[1:].astype(int)) == set(m["counts_allowed"])
    assert res["locked"] == 0 and res["spur"] is None and res["power"] is None


def test_spur_pm_square():
    t, vo, vr, i, m = load("lock_pm_square")
    tr = lm.rising_crossings(t, vr, m["vdd"] / 2)
    s = lm.spur_dbc(t, vo, tr, m["n_div"], m["t_start_s"], n_cycles=m["n_cycles"])
    assert s["n_cycles"] == m["n_cycles"]
    assert s["f_out"] == pytest.approx(m["f0"], rel=1e-9)
    assert s["lower_dbc"] == pytest.approx(m["spur_dbc"], abs=0.05)
    assert s["upper_dbc"] == pytest.approx(m["spur_dbc"], abs=0.05)
    assert s["spur_dbc"] == pytest.approx(m["spur_dbc"], abs=0.05)


def test_spur_pm_sine_nonuniform_samples():
    m = json.load(open(os.path.join(CASES, "lock_pm_sine.json")))
    rng = np.random.default_rng(m["seed"])
    tend = m["t_start_s"] + (m["n_cycles"] + 2) / m["fm"]
    t = np.arange(0.0, tend, m["dt_s"])
    t[1:-1] += m["jitter_frac"] * m["dt_s"] * rng.uniform(-1, 1, t.size - 2)
    v = m["vdd"] / 2 * (1 + np.sin(2 * np.pi * m["f0"] * t
                                   + m["beta"] * np.sin(2 * np.pi * m["fm"] * t + m["phase_m"])))
    tr = np.arange(0, tend, 1 / m["fm"]) + 0.37e-9
    s = lm.spur_dbc(t, v, tr, m["n_div"], m["t_start_s"], n_cycles=m["n_cycles"])
    assert s["spur_dbc"] == pytest.approx(m["spur_dbc"], abs=0.02)
    assert s["lower_dbc"] == pytest.approx(s["upper_dbc"], abs=0.02)


def test_spur_raises_on_short_record():
    t, vo, vr, i, m = load("lock_pm_square")
    tr = lm.rising_crossings(t, vr, m["vdd"] / 2)
    with pytest.raises(lm.LockMeasError):
        lm.spur_dbc(t, vo, tr, m["n_div"], m["t_start_s"], n_cycles=15)
    with pytest.raises(lm.LockMeasError):  # beyond the data
        lm.spur_dbc(t, vo, tr, m["n_div"], m["t_start_s"], n_cycles=m["n_cycles"] + 5)


def test_power_raises_outside_data():
    t, vo, vr, i, m = load("lock_ek_const")
    with pytest.raises(lm.LockMeasError):
        lm.mean_power(t, m["vdd"], i, (t[0] - 1e-9, t[-1]))
    with pytest.raises(lm.LockMeasError):
        lm.mean_power(t, m["vdd"], i, None)
    with pytest.raises(lm.LockMeasError):
        lm.static_phase(lm.cycle_errors(lm.rising_crossings(t, vo, 0.35),
                                        lm.rising_crossings(t, vr, 0.35), 16), None)


def two_tone_record(upper, lower, n_div=16, f_ref=250e6, n_ref=20, dt=0.5e-12):
    """A sine carrier at N f_ref (amplitude 1) with one tone `upper` at f_out + f_ref and one
    `lower` at f_out - f_ref (amplitudes): sidebands 20 log10(upper), 20 log10(lower) dBc."""
    f0 = n_div * f_ref
    t = np.arange(0.0, (n_ref + 2) / f_ref, dt)
    v = (np.sin(2 * np.pi * f0 * t) + upper * np.sin(2 * np.pi * (f0 + f_ref) * t + 0.4)
         + lower * np.sin(2 * np.pi * (f0 - f_ref) * t + 1.1))
    t_ref = 0.3e-9 + np.arange(n_ref + 2) / f_ref
    return t, v, t_ref


@pytest.mark.parametrize("upper,lower", [(0.1, 0.03), (0.03, 0.1)])
def test_spur_is_the_larger_sideband_either_side(upper, lower):
    t, v, t_ref = two_tone_record(upper, lower)
    s = lm.spur_dbc(t, v, t_ref, 16, 0.0, n_cycles=16)
    assert s["upper_dbc"] == pytest.approx(20 * np.log10(upper), abs=0.01)
    assert s["lower_dbc"] == pytest.approx(20 * np.log10(lower), abs=0.01)
    assert s["spur_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert s["n_cycles"] == 16 and s["f_ref"] == pytest.approx(250e6, rel=1e-9)


def test_spur_record_is_whole_reference_cycles_from_a_reference_edge():
    # the record starts at the first reference edge at or after t_start and spans n_cycles
    # periods of the reference edges given: with edges 1 % apart from 4 ns, f_ref follows them
    t, v, t_ref = two_tone_record(0.1, 0.03)
    tr = 0.3e-9 + np.arange(22) * 4.04e-9
    s = lm.spur_dbc(t, v, tr, 16, 1.0e-9, n_cycles=16)
    assert s["f_ref"] == pytest.approx(1 / 4.04e-9, rel=1e-9)
    assert s["f_out"] == pytest.approx(16 / 4.04e-9, rel=1e-9)


def test_mean_power_is_a_time_mean_over_unevenly_spaced_samples():
    # current 1 mA to 1 ns, a 1 ps ramp to 3 mA, then 3 mA to 10 ns, sampled at its corners: the
    # time mean over (0.5, 9.5) ns is (0.5 + 0.002 + 3 x 8.499) / 9 mA, not the samples' mean
    t = np.array([0.0, 1.0, 1.001, 10.0]) * 1e-9
    i = np.array([1.0, 1.0, 3.0, 3.0]) * 1e-3
    p = lm.mean_power(t, 0.7, i, (0.5e-9, 9.5e-9))
    assert p == pytest.approx(0.7 * (0.5 + 0.002 + 3 * 8.499) / 9 * 1e-3, rel=1e-12)
    # vdd as a series: 0.7 V, then 0.8 V from 1.001 ns
    p = lm.mean_power(t, np.array([0.7, 0.7, 0.8, 0.8]), i, (0.0, 10e-9))
    want = (0.7 * 1.0 + (0.7 + 2.4) / 2 * 0.001 + 2.4 * 8.999) / 10 * 1e-3
    assert p == pytest.approx(want, rel=1e-12)


def test_spur_record_is_windowed():
    # no sideband at all, but a tone at -10 dBc 5.5 bins above the upper sideband's bin (a bin is
    # f_ref / 16 here): a rectangular window leaks it onto that bin's line at -29.7 dBc, the Hann
    # window at -59.0
    f_ref, n = 250e6, 16
    t = np.arange(0.0, 18 / f_ref, 0.5e-12)
    f_far = n * f_ref + f_ref + 5.5 * f_ref / 16
    v = np.sin(2 * np.pi * n * f_ref * t) + 0.316 * np.sin(2 * np.pi * f_far * t)
    t_ref = 0.3e-9 + np.arange(18) / f_ref
    s = lm.spur_dbc(t, v, t_ref, n, 0.0, n_cycles=16)
    assert s["upper_dbc"] < -50 and s["lower_dbc"] < -50
