"""Tests of lockmeas.phase_per_cycle (row step_match) on the self-made cases tests/cases/phase_*.json
(written by tests/cases/phase_make_cases.py; the edges are rebuilt here in closed form)."""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import lockmeas as lm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def shift(kind, k, i, k0, n, step):
    if k <= k0:
        return 0.0
    if kind == "jump":
        return step
    if kind == "ramp":
        return step * (1 - 0.5 ** (k - k0))
    if kind == "inner":
        return step * i / n
    raise ValueError(kind)


def build(c):
    n, tref, t0, k0, step, d0 = (c["n_div"], c["tref"], c["t0"], c["k_step"], c["step"], c["d0"])
    kmax = c["n_cycles"]
    t_ref = np.array([t0 + k * tref + (step if k > k0 else 0.0) for k in range(kmax + 1)])
    t_out = [t0 + d0]                                    # the injected edge of cycle 0
    for k in range(1, kmax + 1):
        for i in range(1, n + 1):
            t_out.append(t0 + (n * (k - 1) + i) * tref / n + d0 + shift(c["kind"], k, i, k0, n, step))
    t_step = t0 + (k0 + 0.5) * tref
    return np.array(t_out), t_ref, t_step


@pytest.mark.parametrize("name", ["phase_jump", "phase_ramp", "phase_inner"])
def test_cases(name):
    c = json.load(open(os.path.join(CASES, name + ".json")))
    t_out, t_ref, t_step = build(c)
    n, k0, step = c["n_div"], c["k_step"], c["step"]
    tc, ph = lm.phase_per_cycle(t_out, t_ref, n, t_step, c["tref"])
    assert len(tc) == c["n_cycles"]                      # cycles 1..n_cycles
    for t, p in zip(tc, ph):
        k = int(round((t - c["t0"]) / c["tref"]))
        if k <= k0:
            want = 0.0
        elif c["kind"] == "jump":
            want = step
        elif c["kind"] == "ramp":
            want = step * (1 - 0.5 ** (k - k0))
        else:
            want = step * (n + 1) / (2 * n)
        assert p == pytest.approx(want, abs=1e-16), (name, k)
    if c["kind"] == "inner":
        assert ph[-1] == pytest.approx(c["expect"]["after"], abs=1e-16)
    if c["kind"] == "jump":
        assert ph[-1] == pytest.approx(c["expect"]["after"], abs=1e-16)


def test_offset_removed():
    """A constant delay of the output (d0) does not show: the pre-step mean is taken out."""
    c = json.load(open(os.path.join(CASES, "phase_jump.json")))
    c2 = dict(c, d0=55e-12)
    a = lm.phase_per_cycle(*build(c)[:2], c["n_div"], build(c)[2], c["tref"])[1]
    b = lm.phase_per_cycle(*build(c2)[:2], c["n_div"], build(c2)[2], c["tref"])[1]
    assert np.allclose(a, b, atol=1e-16)


def test_too_few_cycles_before_step_raises():
    c = json.load(open(os.path.join(CASES, "phase_jump.json")))
    c = dict(c, k_step=5)
    t_out, t_ref, t_step = build(c)
    with pytest.raises(lm.LockMeasError):
        lm.phase_per_cycle(t_out, t_ref, c["n_div"], t_step, c["tref"])


def test_missing_edge_after_step_raises():
    c = json.load(open(os.path.join(CASES, "phase_jump.json")))
    t_out, t_ref, t_step = build(c)
    t_out = np.delete(t_out, 24 * 35 + 3)
    with pytest.raises(lm.LockMeasError):
        lm.phase_per_cycle(t_out, t_ref, c["n_div"], t_step, c["tref"])


def test_bad_input_raises():
    with pytest.raises(lm.LockMeasError):
        lm.phase_per_cycle([1.0, 0.5], [0.0], 16, 1.0, 4e-9)
    with pytest.raises(lm.LockMeasError):
        lm.phase_per_cycle([0.0, 1.0], [0.0], 1, 1.0, 4e-9)
