"""Tests of benches/lib/handback.py's fit_memory (the injection's memory after a phase kick) and of
benches/handback.py's kicked reference (ref_pwl), on synthetic data with known answers (no
simulation).

Construction: e_k = e0 + x_k with x_{k+1} = -m x_k from the kicked cycle on (x_0 = -s, a reference
step of s); the fit must give m back in sign and size, also with the offset e0, and a noisy or
non-geometric sequence must show a residual."""
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from benches.lib import handback, lockmeas  # noqa: E402


def geometric(m, s=20e-12, e0=0.0, n=8):
    return e0 + (-s) * (-m) ** np.arange(n)


@pytest.mark.parametrize("m", [0.65, 0.2, 1.1, -0.3, 0.0])
def test_known_memory_back(m):
    fit, res = handback.fit_memory(geometric(m, e0=1.5e-12), 1.5e-12)
    assert fit == pytest.approx(m, abs=1e-9)
    assert res == pytest.approx(0.0, abs=1e-9)


def test_sign_matters():
    # an alternating sequence is positive memory, a same-sign decay negative: a swapped sign fails
    alt, _ = handback.fit_memory([-10e-12, 6.5e-12, -4.2e-12, 2.7e-12], 0.0)
    same, _ = handback.fit_memory([-10e-12, -6.5e-12, -4.2e-12, -2.7e-12], 0.0)
    assert alt == pytest.approx(0.65, abs=0.01) and same == pytest.approx(-0.65, abs=0.01)


def test_offset_is_removed():
    # a wrong e0 must change the answer (the test can see an e0 left out)
    e = geometric(0.5, s=2e-12, e0=3e-12)
    good, _ = handback.fit_memory(e, 3e-12)
    bad, _ = handback.fit_memory(e, 0.0)
    assert good == pytest.approx(0.5, abs=1e-9)
    assert abs(bad - 0.5) > 0.25


def test_the_held_out_run_is_about_one():
    # the held-out run's e_k after the step: -22.2, +24.0, -23.0, +25.1 ps: m near 1.05
    m, res = handback.fit_memory(np.array([-22.2, 24.0, -23.0, 25.1]) * 1e-12, 0.0)
    assert 1.0 < m < 1.1 and res < 0.1


def test_n_first_skips_the_forced_cycle():
    # a single-edge kick forces two cycles: x0 = -s, x1 = s (1 + m) then -m a cycle
    s, m = 2e-12, 0.4
    x = [-s, s * (1 + m)]
    for _ in range(5):
        x.append(-m * x[-1])
    fit, res = handback.fit_memory(x, 0.0, n_first=1)
    assert fit == pytest.approx(m, abs=1e-9) and res < 1e-9
    fit0, res0 = handback.fit_memory(x, 0.0)
    assert abs(fit0 - m) > 0.1 or res0 > 0.1


def test_residual_sees_noise():
    rng = np.random.default_rng(7)
    e = geometric(0.6, s=2e-12) + rng.normal(0, 0.5e-12, 8)
    _, res = handback.fit_memory(e, 0.0)
    assert res > 0.05


@pytest.mark.parametrize("bad", [[1e-12, -1e-12], [1e-12, np.nan, 1e-12, 0.0], [0.0, 0.0, 0.0]])
def test_bad_input_fails(bad):
    with pytest.raises(lockmeas.LockMeasError):
        handback.fit_memory(bad, 0.0)


def test_nonfinite_e0_fails():
    with pytest.raises(lockmeas.LockMeasError):
        handback.fit_memory(geometric(0.5), np.nan)


def test_ref_pwl_step():
    # the kicked reference: rising edges (mid-ramp) on T_REF0 + k TREF, later by the step from
    # edge k_step on; falling edges half a period after each
    os.environ.setdefault("SIGNOFF_HEADER", "h")
    os.environ.setdefault("SIGNOFF_NETLIST", "n")
    import handback as hb  # benches/handback.py
    txt = hb.ref_pwl(30e-9, k_step=3, step=20e-12)
    vals = re.findall(r"([-+0-9.e]+) (0|\{vdd\})", txt[4:-1])
    t = np.array([float(a) for a, _ in vals])
    hi = np.array([b == "{vdd}" for _, b in vals])
    assert np.all(np.diff(t) > 0)
    rise = [(t[i] + t[i + 1]) / 2 for i in range(len(t) - 1) if not hi[i] and hi[i + 1]]
    fall = [(t[i] + t[i + 1]) / 2 for i in range(len(t) - 1) if hi[i] and not hi[i + 1]]
    want = hb.T_REF0 + np.arange(len(rise)) * hb.TREF + np.where(np.arange(len(rise)) >= 3, 20e-12, 0)
    assert len(rise) >= 6
    assert np.allclose(rise, want, atol=1e-15)
    assert np.allclose(np.array(fall[:len(rise)]) - rise[:len(fall)], hb.TREF / 2, atol=1e-15)
    # no step: the plain pulse
    txt0 = hb.ref_pwl(30e-9)
    assert "2.000000e-11" not in txt0 and txt0.count("{vdd}") == txt.count("{vdd}")


class FakeBench:
    """Stands in for benches/handback.py's Bench in kick_memory: kick() returns synthetic edges
    whose e_k are base[k] + response (-s (-m)^j from the kicked cycle on), cycles() the same
    analysis as Bench.cycles."""

    def __init__(self, hb, ndiv, base, m, pre_offset=0.0):
        self.hb, self.ndiv, self.base, self.m, self.pre_offset = hb, ndiv, base, m, pre_offset

    def kick(self, name, band, v_fast, v_meas, step):
        hb = self.hb
        k_step = hb.PULL_CYCLES + hb.SETTLE_CYCLES + hb.KICK_PRE
        n_cyc = k_step + hb.KICK_CYCLES
        e = np.array(self.base[:n_cyc], dtype=float)
        if step:
            j = np.arange(hb.KICK_CYCLES)
            e[k_step:] += -step * (-self.m) ** j
            e[k_step - hb.KICK_PRE:k_step] += self.pre_offset
        r = hb.T_REF0 + np.arange(n_cyc) * hb.TREF + np.where(np.arange(n_cyc) >= k_step, step, 0)
        t_out = [r[0] + 100e-12]
        for k in range(1, n_cyc):
            span = r[k] - r[k - 1]
            p = (span + e[k]) / self.ndiv           # N - 1 periods p, the injected one p - e
            for _ in range(self.ndiv - 1):
                t_out.append(t_out[-1] + p)
            t_out.append(r[k] + 100e-12)
        t_p0 = hb.T_REF0 + (hb.PULL_CYCLES + hb.SETTLE_CYCLES - 1) * hb.TREF
        tm = dict(t_p0=t_p0, t_k=r[k_step], tstop=r[-1] + 0.35 * hb.TREF, k_step=k_step)
        return dict(t_out=np.array(t_out), t_ref=r), tm

    def cycles(self, d):
        return d["t_out"], d["t_ref"], lockmeas.cycle_errors(d["t_out"], d["t_ref"], self.ndiv)


def _hb():
    os.environ.setdefault("SIGNOFF_HEADER", "h")
    os.environ.setdefault("SIGNOFF_NETLIST", "n")
    import handback as hb  # benches/handback.py
    return hb


@pytest.mark.parametrize("m", [0.78, 0.15, 1.05])
def test_kick_memory_against_an_alternating_base(m):
    # the base run alternates and grows on its own (+-3 ps, x -1.1 a cycle): the response is
    # taken against it, so the fit still gives m
    hb = _hb()
    base = 3e-12 * (-1.1) ** np.arange(40)
    fb = FakeBench(hb, 16, base, m)
    out = hb.kick_memory(fb, 14, 0.4, 0.38, lambda s: None)
    assert out["small"]["m"] == pytest.approx(m, abs=1e-3)
    assert out["20ps"]["m"] == pytest.approx(m, abs=1e-3)
    assert out["20ps"]["n"] == hb.KICK_CYCLES
    # the first response is the step itself, with its sign
    assert out["20ps"]["x"][0] == pytest.approx(-20e-12, abs=1e-14)


def test_kick_memory_fails_when_the_runs_differ_before_the_step():
    hb = _hb()
    fb = FakeBench(hb, 16, np.zeros(40), 0.5, pre_offset=1e-12)
    with pytest.raises(Exception, match="before the step"):
        hb.kick_memory(fb, 14, 0.4, 0.38, lambda s: None)


def test_kick_memory_reports_the_base_swing():
    hb = _hb()
    base = 3e-12 * (-1.0) ** np.arange(40)     # +-3 ps: 6 ps peak-to-peak
    out = hb.kick_memory(FakeBench(hb, 16, base, 0.5), 14, 0.4, 0.38, lambda s: None)
    assert out["base_pp"] == pytest.approx(6e-12, abs=1e-14)
    out0 = hb.kick_memory(FakeBench(hb, 16, np.zeros(40), 0.5), 14, 0.4, 0.38, lambda s: None)
    assert out0["base_pp"] == pytest.approx(0.0, abs=1e-15)
