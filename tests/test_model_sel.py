"""Tests of benches/lib/model_sel.py's pure functions (signals of known answer, no simulation)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import model_sel as ms  # noqa: E402
from benches.lib.model_deck import ModelError  # noqa: E402
from benches.lib.model_meas import MeasError  # noqa: E402

VDD = 0.7
DT = 0.05e-12


def _ring():
    """A ring's edges of round numbers (delays in RING_SEQ's order, levels, 10-90 % times)."""
    return {"delay": [10e-12, 44e-12, 20e-12, 70e-12, 42e-12, 18e-12], "period": 204e-12,
            "levels": {"y": (0.0, 0.7), "out": (0.005, 0.55), "fb": (0.15, 0.66)},
            "width": {(n, r): (8e-12 if n == "y" else 40e-12 if r else 12e-12)
                      for n in ("y", "out", "fb") for r in (True, False)}}


def _pwl_wave(spec, t):
    body = spec[spec.index("(") + 1:spec.rindex(")")].split()
    pts = np.array([float(x) for x in body]).reshape(-1, 2)
    return np.interp(t, pts[:, 0], pts[:, 1])


def test_crossings_and_edge_width_of_a_ramp():
    t = np.arange(0, 100e-12, DT)
    v = np.clip((t - 40e-12) / 20e-12, 0, 1) * VDD      # 40 .. 60 ps, 0 to vdd
    assert ms.crossings(t, v, VDD / 2, True) == pytest.approx([50e-12], abs=1e-16)
    assert ms.crossings(t, v, VDD / 2, False).size == 0
    assert ms.edge_width(t, v, 50e-12, 0, VDD, True) == pytest.approx(16e-12, abs=1e-15)


def test_pwl_crosses_mid_supply_at_the_edge_time():
    """A ramp between levels that are not symmetric about vdd/2 still crosses vdd/2 at t50, and
    its 10-90 % time is 0.8 of its length."""
    spec = ms.pwl(0.55, [(100e-12, False, 50e-12, 0.005, 0.55), (200e-12, True, 50e-12, 0.005,
                                                                  0.55)], 300e-12, VDD)
    t = np.arange(ms.T_UP, 300e-12, DT)      # after the start-up ramp from 0
    v = _pwl_wave(spec, t)
    assert ms.crossings(t, v, VDD / 2, False) == pytest.approx([100e-12], abs=1e-15)
    assert ms.crossings(t, v, VDD / 2, True) == pytest.approx([200e-12], abs=1e-15)
    assert ms.edge_width(t, v, 200e-12, 0.005, 0.55, True) == pytest.approx(40e-12, abs=1e-15)
    with pytest.raises(MeasError):       # overlapping edges
        ms.pwl(0.0, [(100e-12, True, 50e-12, 0, VDD), (110e-12, False, 50e-12, 0, VDD)],
               300e-12, VDD)


def test_ring_edge_figures_of_a_synthetic_ring():
    """Three nodes built from the ring's delays: the delays, period and widths come back."""
    r = _ring()
    t = np.arange(0, 1.2e-9, DT)
    seq = ms.RING_SEQ
    wav = {}
    edges = {n: [] for n in ("y", "out", "fb")}
    tk = 60e-12
    for _ in range(5):
        for (n, rising), d in zip(seq[:-1], [0.0] + r["delay"][:-1]):
            tk += d
            edges[n].append((tk, rising, r["width"][(n, rising)] / 0.8) + r["levels"][n])
        tk += r["delay"][-1]
    init = {"y": 0.0, "out": 0.55, "fb": 0.15}
    for n in edges:
        spec = ms.pwl(init[n], edges[n], 1.2e-9, VDD)
        wav[n] = _pwl_wave(spec, t)
    f = ms.ring_edge_figures(t, wav["y"], wav["out"], wav["fb"], VDD)
    assert f["delay"] == pytest.approx(r["delay"], abs=1e-15)
    assert f["period"] == pytest.approx(sum(r["delay"]), abs=1e-15)
    for k, w in r["width"].items():
        assert f["width"][k] == pytest.approx(w, abs=1e-15)


def _ideal_gate(t, w, pl, t_set, t_rel, lead=0.0):
    """An ideal gate's outputs: each set t_set after y's rise, each released t_rel[(out, cmp)]
    after the plan's later input. lead: the output falls that long before the later input
    (a release that did not wait)."""
    out = {}
    for o in ("sel", "selm"):
        v = np.zeros_like(t)
        for c in pl["cmp"]:
            later = c["t_in"][c["later_" + o]]
            a = c["t_set"] + t_set[o]
            b = later + t_rel[(o, c["name"])] - lead
            v += VDD * np.clip((t - a) / 4e-12 + 0.5, 0, 1) * np.clip((b - t) / 4e-12 + 0.5, 0, 1)
        out[o] = v
    return out


def _inputs(pl, t):
    w = {}
    for n in ("y", "out", "fb", "last"):
        w[n] = _pwl_wave(ms.pwl(pl["init"][n], pl["edges"][n], pl["tstop"], VDD), t)
    # refs: the pin's edges REFBUF_LEAD later
    ed = [(e[0] + ms.REFBUF_LEAD,) + e[1:] for e in pl["edges"]["refp"]]
    w["refs"] = _pwl_wave(ms.pwl(VDD, ed, pl["tstop"], VDD), t)
    return w


def test_gate_figures_of_an_ideal_gate():
    """The plan's three comparisons with an ideal gate of known delays: every figure comes back,
    from the later input, and the gaps are the plan's."""
    pl = ms.plan(_ring(), VDD)
    t = np.arange(0, pl["tstop"], DT)
    w = _inputs(pl, t)
    t_set = {"sel": 15e-12, "selm": 14e-12}
    t_rel = {("sel", "A"): 12e-12, ("selm", "A"): 18e-12, ("sel", "B"): 19e-12,
             ("selm", "B"): 15e-12, ("sel", "C"): 12.5e-12, ("selm", "C"): 21e-12}
    w.update(_ideal_gate(t, w, pl, t_set, t_rel))
    f = ms.gate_figures(t, w, pl, VDD)
    tol = 0.02e-12
    assert f["t_set_sel"] == pytest.approx(15e-12, abs=tol)
    assert f["t_set_selm_c"] == pytest.approx(14e-12, abs=tol)
    assert f["t_rel_sel"] == pytest.approx(12e-12, abs=tol)
    assert f["t_rel_selm"] == pytest.approx(18e-12, abs=tol)
    assert f["t_rel_sel_ref"] == pytest.approx(19e-12, abs=tol)
    assert f["t_rel_selm_ref_b"] == pytest.approx(15e-12, abs=tol)
    assert f["t_rel_selm_fb"] == pytest.approx(21e-12, abs=tol)
    assert f["t_rel_sel_c"] == pytest.approx(12.5e-12, abs=tol)
    a = pl["cmp"][0]["t_in"]
    assert f["gap_a_sel"] == pytest.approx(a["out"] - a["refs"], abs=tol)
    assert f["gap_a_selm"] == pytest.approx(a["refs"] - a["fb"], abs=tol)


def test_gate_figures_premises():
    """A release that does not wait for the later input, and a set on y's fall, both fail."""
    pl = ms.plan(_ring(), VDD)
    t = np.arange(0, pl["tstop"], DT)
    w = _inputs(pl, t)
    t_set = {"sel": 15e-12, "selm": 14e-12}
    t_rel = {(o, c): 15e-12 for o in ("sel", "selm") for c in "ABC"}
    early = dict(w, **_ideal_gate(t, w, pl, t_set, t_rel, lead=40e-12))
    with pytest.raises(MeasError, match="fell before"):
        ms.gate_figures(t, early, pl, VDD)
    # sel rising on the arming fall of y (a set on the falling clock)
    c = pl["cmp"][0]
    bad = dict(w, **_ideal_gate(t, w, pl, t_set, t_rel))
    tf = c["win_set"][0] + 10e-12
    bad["sel"] = np.where((t > tf) & (t < c["t_set"]), VDD, bad["sel"])
    with pytest.raises(MeasError):
        ms.gate_figures(t, bad, pl, VDD)


def test_plan_orders_the_inputs_as_meant():
    pl = ms.plan(_ring(), VDD)
    a, b, c = (x["t_in"] for x in pl["cmp"])
    assert a["fb"] < a["refs"] < a["out"]
    assert b["fb"] < b["out"] < b["refs"]
    assert c["refs"] < c["fb"] < c["out"]
    for x in pl["cmp"]:
        assert x["t_set"] < min(x["t_in"].values())


def test_model_line_requires_every_key():
    p = {"tset": 1e-11, "tsetm": 2e-11, "trel": 3e-11, "trelm": 4e-11}
    line = ms.model_line(p)
    assert line.startswith(".model sel_m rotrak_selgate ")
    for k in p:
        assert f" {k}=" in line
    with pytest.raises(ModelError):
        ms.model_line({"tset": 1e-11, "tsetm": 2e-11, "trel": 3e-11})
