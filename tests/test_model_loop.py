"""Tests of benches/lib/model_loop.py's blocks for the preset runs (preset_blocks): the ring at
the preset band only, from the caller's free runs or measured at the band, with the filter and
pump measured (stand-ins here, so that no simulation runs)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import model_deck as md  # noqa: E402
from benches.lib import model_loop as ml  # noqa: E402
from benches.lib import model_meas as mm  # noqa: E402

LEVELS = {"flo": 0.302, "fmid": 0.399, "fhi": 0.496}
FREE = {"flo": (5.1888e9, 0.3015), "fmid": (6.0150e9, None), "fhi": (6.5226e9, 0.4962)}


@pytest.fixture
def stand_ins(monkeypatch):
    lpf = {"c0": 4.7e-13, "c1": 8.2e-14, "c2": 5e-14, "r1": 1e5, "r2": 1e5, "g0": 0.0,
           "code0": 12, "rstep": 0.0209, "vmid": LEVELS["fmid"], "vlo": LEVELS["flo"],
           "vhi": LEVELS["fhi"]}
    monkeypatch.setattr(mm, "filter_meas", lambda *a, **k: {"levels": dict(LEVELS), "lpf": lpf})
    monkeypatch.setattr(mm, "pump_meas", lambda *a, **k: {
        "up": [1e-8] + [5e-7 * 2 ** i for i in range(6)],
        "dn": [1e-8] + [5e-7 * 2 ** i for i in range(6)], "i_up": [5e-7], "i_dn": [5e-7]})
    monkeypatch.setattr(mm, "forcing_meas", lambda *a, **k: {"g_iin": 2e-4, "t_settle": 1e-8})
    monkeypatch.setattr(mm, "forcing_params", lambda *a, **k: {"gfi": 2e-4, "gfmp": 1.2e-5})
    monkeypatch.setattr(mm, "timing_meas", lambda *a, **k: (
        {"pfd": {"trst": 1e-11}, "sel": {"tset": 1e-11}, "ring": {a[7][0]: {"tinj": 1e-12}}},
        {}, {}))
    calls = []

    def ring(work, header, netlist, vdd, levels, band, log=print):
        calls.append((tuple(levels), band))
        return [(v, band) for v in levels], np.array([5.0e9, 5.9e9, 6.4e9])
    monkeypatch.setattr(mm, "ring_band_meas", ring)
    return calls


def test_ring_from_the_callers_free_runs(stand_ins, tmp_path):
    params, info = ml.preset_blocks(str(tmp_path), "h", "n", 0.7, 12, 6, {}, 24, ring_free=FREE,
                                    log=lambda m: None)
    assert stand_ins == []                      # no ring measured here
    osc = params["osc"]
    # each frequency at the control voltage of its free run (fmid's: the filter's level here)
    assert params["ring"] == {24: {"tinj": 1e-12}} and params["lpf"]["gfmp"] == 1.2e-5
    assert osc["band"] == 6 and osc["v"] == [FREE["flo"][1], LEVELS["fmid"], FREE["fhi"][1]]
    for name, v in zip(("flo", "fmid", "fhi"), osc["v"]):
        # the model ring's period at the band and level is the free run's, at any band's bits
        for band in (0, 6, 31):
            assert mm.osc_period(osc, band, v) == pytest.approx(1 / FREE[name][0], rel=1e-12)
    # the fit is a smooth curve between the levels, faster at the higher control
    assert mm.osc_kd(osc, 6, 0.40) < 0
    line = md.osc_model_line(osc)
    assert "d4a=0.000000e+00" in line and "t0b=%.6e" % (1 / FREE["fmid"][0]) in line


def test_ring_measured_at_the_band_without_free_runs(stand_ins, tmp_path):
    params, info = ml.preset_blocks(str(tmp_path), "h", "n", 0.7, 12, 9, {}, 24, log=lambda m: None)
    assert stand_ins == [((LEVELS["flo"], LEVELS["fmid"], LEVELS["fhi"]), 9)]
    assert params["osc"]["base"] == pytest.approx([1 / 5.0e9, 1 / 5.9e9, 1 / 6.4e9])


@pytest.mark.parametrize("bad", [
    {"flo": (5.1888e9, 0.3015), "fhi": (6.5226e9, 0.4962)},                   # fmid missing
    {"flo": (5.1888e9, 0.3250), "fmid": (6.0150e9, None), "fhi": (6.5226e9, 0.4962)},  # 23 mV
    {"flo": (5.1888e9, 0.3015), "fmid": (6.0150e9, None), "fhi": (6.5226e9, 0.4700)},
    {"flo": (0.0, 0.3015), "fmid": (6.0150e9, None), "fhi": (6.5226e9, 0.4962)},
])
def test_free_runs_that_are_not_the_filters_levels_fail(stand_ins, tmp_path, bad):
    with pytest.raises(mm.MeasError):
        ml.preset_blocks(str(tmp_path), "h", "n", 0.7, 12, 6, {}, 24, ring_free=bad,
                         log=lambda m: None)


def test_band_osc_refuses_a_bad_measure():
    with pytest.raises(mm.MeasError):
        mm.band_osc((0.3, 0.4, 0.5), 6, [5e9, float("nan"), 6e9])
    with pytest.raises(mm.MeasError):
        mm.band_osc((0.4, 0.3, 0.5), 6, [5e9, 5.5e9, 6e9])
