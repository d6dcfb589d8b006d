"""Tests of the steered presets' pieces that need no simulator (benches/lib/free_driver.py,
coredeck.steered_source / core_deck(steer=...)): a window's frequency, control voltage and
drift, and the steered pins' deck lines."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from lib import coredeck, free_driver, spice  # noqa: E402


def square(t, f, t0=0.0, vdd=0.7):
    return np.where(((t - t0) * f) % 1.0 < 0.5, vdd, 0.0)


def test_window_frequency_and_control_voltage():
    t = np.arange(0, 20e-9, 1e-12)
    clk = square(t, 4.0e9, t0=0.1e-12)
    vc = np.where(t < 12e-9, 0.0, 0.4)
    f, v, n, drift = free_driver.window_measure(t, clk, vc, 0.7, 12e-9, 15e-9)
    assert f == pytest.approx(4.0e9, rel=1e-3)
    assert v == pytest.approx(0.4)
    assert n == 12
    assert abs(drift) < 1e-3


def test_window_takes_only_its_own_edges():
    """4 GHz before 12 ns and 3 GHz after: the window from 12.5 ns reads 3 GHz."""
    t = np.arange(0, 20e-9, 0.5e-12)
    clk = np.where(t < 12e-9, square(t, 4.0e9), square(t, 3.0e9, t0=12e-9))
    f, _, _, _ = free_driver.window_measure(t, clk, np.zeros_like(t), 0.7, 12.5e-9, 18e-9)
    assert f == pytest.approx(3.0e9, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_drift_sign_follows_the_period(sign):
    """A period that grows (slows) across the window gives a positive drift, one that shrinks a
    negative one."""
    t = np.arange(0, 20e-9, 0.2e-12)
    f_t = 4e9 * (1 - sign * 0.02 * (t - 12e-9) / 6e-9)
    phase = np.cumsum(f_t) * 0.2e-12
    clk = np.where(phase % 1.0 < 0.5, 0.7, 0.0)
    _, _, _, drift = free_driver.window_measure(t, clk, np.zeros_like(t), 0.7, 12e-9, 18e-9)
    assert np.sign(drift) == sign and abs(drift) > free_driver.SETTLED


def test_window_with_too_few_edges_has_no_drift():
    t = np.arange(0, 20e-9, 1e-12)
    f, _, n, drift = free_driver.window_measure(t, square(t, 0.5e9), np.zeros_like(t), 0.7,
                                                12e-9, 15e-9)
    assert n < free_driver.MIN_EDGES and np.isnan(drift)


def test_steered_source_is_the_supply_times_its_flag():
    text = coredeck.steered_source("b3", 1, 1386.0)
    assert "Vb3_set b3_set 0 1" in text
    assert "Bb3 b3_drv 0 V = v(vdd) * v(b3_set)" in text
    assert "Rb3_drv b3_drv b3 1386.0" in text
    with pytest.raises(spice.SimError):
        coredeck.steered_source("b3", 2, 1386.0)


def test_core_deck_steers_only_the_named_pins(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    d = coredeck.core_deck("t", band=9, code=3, ndiv=16, controls={"fmid": coredeck.RAMP},
                           tstop=1e-9, tmax=5e-12, save="v(x)", ref="0", rdrv=1000.0, rtrim=12, rref=567.8,
                           analysis=False, steer=("b0", "b1", "b2", "b3", "b4", "fmid", "flo"))
    lines = d.splitlines()
    for i, bit in enumerate([1, 0, 0, 1, 0]):                 # band 9
        assert f"Vb{i}_set b{i}_set 0 {bit}" in lines
    assert "Vfmid_set fmid_set 0 1" in lines and "Vflo_set flo_set 0 0" in lines
    assert "Vfhi fhi_drv 0 0" in lines                        # not steered
    assert any(ln.startswith("Vc0 c0_drv 0 PWL(") for ln in lines)


def test_a_steered_control_starts_at_0_or_the_ramp_only(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    with pytest.raises(spice.SimError):
        coredeck.core_deck("t", band=9, code=3, ndiv=16, controls={"fmid": "PWL(0 0 1n 0.7)"},
                           tstop=1e-9, tmax=5e-12, save="v(x)", ref="0", rdrv=1000.0, rtrim=12, rref=567.8,
                           analysis=False, steer=("fmid",))


def test_steered_presets_reads_the_drivers_record(monkeypatch, tmp_path):
    """steered_presets returns the band, every band's frequency and the band's three runs from
    the driver's record, and fails when the chosen band was not measured at mid."""
    import json
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setattr(coredeck.bitdrive, "resistance", lambda work, log=None, cell=None: 1000.0)
    rec = {"band": 12, "freq": {"8": 5.27e9, "24": 2.64e9, "12": 4.21e9, "13": 4.01e9},
           "vc": {"8": 0.397, "24": 0.399, "12": 0.399, "13": 0.399},
           "flo": [3.56e9, 0.302], "fhi": [4.46e9, 0.495]}
    steps = []

    def fake_retry(write, tmax, retry, log=None, runner=None):
        deck = write(tmax)
        steps.append((tmax, list(retry)))
        with open(os.path.join(os.path.dirname(deck), "presets.json"), "w") as f:
            json.dump(rec, f)
        return "ok", tmax
    monkeypatch.setattr(coredeck.spice, "run_trap_retry", fake_retry)
    out = coredeck.steered_presets(str(tmp_path), 16, 0.7, 12, lambda m: None)
    assert out["band"] == 12 and out["fmid"] == (4.21e9, 0.399)
    assert out["flo"] == (3.56e9, 0.302) and out["fhi"] == (4.46e9, 0.495)
    assert out["freq"][24] == 2.64e9
    assert steps[0][0] == pytest.approx(5e-12)
    assert steps[0][1] == pytest.approx([4.0e-12, 2e-12])
    rec["band"] = 14
    with pytest.raises(spice.SimError, match="not measured"):
        coredeck.steered_presets(str(tmp_path), 16, 0.7, 12, lambda m: None)
