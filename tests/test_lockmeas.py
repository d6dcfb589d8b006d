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
