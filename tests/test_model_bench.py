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
