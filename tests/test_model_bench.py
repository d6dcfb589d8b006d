"""Tests of benches/model.py's own paths: which failures of the noise budget leave jitter_ps
unprinted (its own, raised on purpose) and which fail the bench (any other exception)."""
import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _bench():
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


EXTRA = {"band": 6, "icp": 27, "rtrim": 12, "kd": -2e-10, "fnum": [1.0], "fden": [1, 2, 3, 0],
         "vlock": 0.4}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    mod = _bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    # model.py put benches/ on the path: its modules are lib.*, as the bench imports them
    return mod, importlib.import_module("lib.noise_budget"), tmp_path


def _raiser(exc):
    def run(*a, **k):
        raise exc
    return run


def test_budget_failures_on_purpose_leave_jitter_unprinted(bench, monkeypatch):
    mod, nb, tmp = bench
    spice = sys.modules["lib.spice"]
    logs = []
    for exc in (nb.NoiseError("ring runs: 40 and 41 out edges"),
                spice.SimError("the step trap again at the retry's 0.68 ps max step")):
        monkeypatch.setattr(nb, "run", _raiser(exc))
        assert mod.jitter(str(tmp), "h", "n", 0.7, EXTRA, logs.append) is None
    assert len(logs) == 2 and all("jitter_ps not measured" in m for m in logs)


@pytest.mark.parametrize("exc", [KeyError("share_pct"), TypeError("bad operand"),
                                 ZeroDivisionError("float division by zero"),
                                 ValueError("could not convert string to float")])
def test_other_budget_exceptions_fail_the_bench(bench, monkeypatch, exc):
    mod, nb, tmp = bench
    monkeypatch.setattr(nb, "run", _raiser(exc))
    with pytest.raises(type(exc)):
        mod.jitter(str(tmp), "h", "n", 0.7, EXTRA, print)


def test_budget_result_is_the_figure(bench, monkeypatch):
    mod, nb, tmp = bench
    monkeypatch.setattr(nb, "run", lambda *a, **k: {"jitter_ps": 1.9585, "share_pct": {}})
    assert mod.jitter(str(tmp), "h", "n", 0.7, EXTRA, print) == pytest.approx(1.9585)


def _steps_data(drop=None, late_trim=False):
    """Logic outputs of a made-up cold start (ns): bias_en up at 50, cal_en 120..270, flo up at
    2600, fhi down at 3420, inj_en up at 3550, locked up at 3720."""
    import numpy as np
    t = np.arange(0, 4000e-9, 1e-9)

    def level(t_on, t_off=None):
        v = np.where(t >= t_on * 1e-9, 0.7, 0.0)
        if t_off is not None:
            v = np.where(t >= t_off * 1e-9, 0.0, v)
        return v
    d = {"time": t, "v(bias_en)": level(50.5), "v(cal_en)": level(120.5, 270.5),
         "v(flo)": level(2600.5, 3000.5), "v(fhi)": level(3010.5, 3420.5),
         "v(inj_en)": level(3550.5), "v(locked)": level(3720.5)}
    if late_trim:
        d["v(cal_en)"] = level(20.5, 30.5)
    if drop:
        del d[drop]
    return t, d


def test_startup_steps_known():
    mod = _bench()
    t, d = _steps_data()
    s = mod.startup_steps(t, d, 0.7, 10e-9)
    want = {"startup_write_ns": 40.5, "startup_bias_ns": 70, "startup_trim_ns": 150,
            "startup_band_ns": 2330, "startup_kd_ns": 820, "startup_calc_ns": 130,
            "startup_lock_ns": 170}
    assert set(s) == set(want)
    for k, v in want.items():
        assert s[k] * 1e9 == pytest.approx(v, abs=0.01), k


def test_startup_steps_missing_or_out_of_order():
    mod = _bench()
    t, d = _steps_data(drop="v(flo)")
    with pytest.raises(mod.BenchError, match="flo"):
        mod.startup_steps(t, d, 0.7, 10e-9)
    t, d = _steps_data(late_trim=True)
    # cal_en's only pulse lies before bias_en rises: no rising cal_en after BIAS began
    with pytest.raises(mod.BenchError):
        mod.startup_steps(t, d, 0.7, 10e-9)
