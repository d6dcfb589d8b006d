"""Tests of benches/lib/model_ring.py (the injection mux's path difference and the injected ring's
memory, and osc.va's gref and mem), on signals with known answers.

The kick run's analysis is checked on the edges of a synthetic injected ring whose path difference
and memory are set: a ring of period T whose injected y fall comes t_ref_y after refc, whose own
y fall comes t_fb_y after fb's rise, and whose phase after each injection is later by m times its
wait's departure from the settled wait; d_mux and m must come back exactly, and a dropped
injection, a low select or an unsettled ring must fail. One test runs osc.va alone (OpenVAF and
ngspice, about 2 s): the free period does not move with gref and mem, and mem sets the model's
memory."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from benches.lib import model_deck, model_meas, model_ring as mr  # noqa: E402

PS = 1e-12


def test_crossings_of_a_sine():
    t = np.linspace(0, 3e-9, 30001)
    v = 0.35 * (1 + np.sin(2 * np.pi * 1e9 * t))
    up = mr.rising(t, v, 0.35)
    dn = mr.falling(t, v, 0.35)
    assert np.allclose(up, [1e-9, 2e-9], atol=1e-15)
    assert np.allclose(dn, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)


def test_first_after_window():
    assert mr.first_after([1.0, 2.0, 3.0], 1.5, 1.0, "x") == 2.0
    with pytest.raises(model_meas.MeasError):
        mr.first_after([1.0, 2.0, 3.0], 1.5, 0.4, "x")
    with pytest.raises(model_meas.MeasError):
        mr.first_after([1.0], 1.5, 10.0, "x")


def free_edges(T=250 * PS, fb_phase=30 * PS, t_fb_y=21 * PS, n=8):
    fb = fb_phase + T * np.arange(n)
    y_fall = fb + t_fb_y
    out = y_fall + 40 * PS
    out_fall = fb - 25 * PS + T
    return out, fb, out_fall, y_fall


def test_free_figures():
    out, fb, out_fall, y_fall = free_edges()
    fr = mr.free_figures(out, fb, out_fall, y_fall, 0.1e-9)
    assert fr["period"] == pytest.approx(250 * PS, rel=1e-12)
    assert fr["t_fb_y"] == pytest.approx(21 * PS, rel=1e-9)
    assert fr["fb0"] == pytest.approx(fb[-1])
    assert fr["out_fall0"] == pytest.approx(out_fall[-1])
    with pytest.raises(model_meas.MeasError):       # too few periods after t0
        mr.free_figures(out, fb, out_fall, y_fall, 1.5e-9)


def test_schedule_and_sources():
    T, k = 250 * PS, 4
    s = mr.schedule(fb0=1.0e-9, out_fall0=1.22e-9, period=T, t_first=1.6e-9, k_cycle=k,
                    n_pre=3, n_post=2, kick=20 * PS, lead=5 * PS)
    assert len(s) == 5
    f = [x["f"] for x in s]
    assert f[0] >= 1.6e-9 and f[0] - 1.6e-9 < T
    assert np.allclose(np.diff(f), k * T)
    assert np.allclose([x["r"] - x["f"] for x in s], [5 * PS] * 3 + [25 * PS] * 2)
    assert np.allclose([x["r_fall"] - x["r"] for x in s], k * T / 2)
    dof = (1.22e-9 - 1.0e-9) % T
    # last: from out's fall in cycle N-2 to the one in cycle N-1 (+ T_CQ), moved by the kick of
    # the injection before (the ring moves at the kicked injection, not before it)
    on = [x["last_on"] - (x["f"] - 2 * T + dof + mr.T_CQ) for x in s]
    assert np.allclose(on, [0, 0, 0, 0, 20 * PS], atol=1e-18)
    assert np.allclose([x["last_off"] - x["last_on"] for x in s], T)
    ref = mr.pwl(mr.ref_points(s))
    assert ref.startswith("PWL(0.000000e+00 0") and ref.count("{vdd}") == 2 * 5
    pts = mr.ref_points(s)
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:]))    # PWL times increase


def synthetic_kick(T=250 * PS, k=4, m=0.15, t_ref_y=10 * PS, t_fb_y=21.5 * PS, d_yo=30 * PS,
                   drb=12.8 * PS, n_pre=mr.N_PRE, n_post=4, kick=20 * PS, drop=None, sel_low_at=None):
    """Edges of an injected ring (module docstring) under mr.schedule's reference."""
    w_star = t_fb_y - t_ref_y                # the settled wait (T_ref = k T): the ring starts there
    sched = mr.schedule(fb0=0.3e-9, out_fall0=0.5e-9, period=T, t_first=0.6e-9, k_cycle=k,
                        n_pre=n_pre, n_post=n_post, kick=kick, lead=w_star - drb)
    pins = np.array([x["r"] for x in sched])
    refc = pins + drb
    f_nat = sched[0]["f"]                     # the first natural fb rise (the ring's phase)
    out, fb, yf, inj_t = [], [], [], []
    for n in range(1, k + 1):                 # the free ring before the first injection
        fb.append(f_nat - n * T)
        yf.append(f_nat - n * T + t_fb_y)
        out.append(f_nat - n * T + t_fb_y + d_yo)
    for j, c in enumerate(refc):
        wait = c - f_nat
        y = c + t_ref_y
        inj = y + d_yo
        fb.append(f_nat)
        yf.append(y)
        out.append(inj)
        inj_t.append(inj)
        delta = m * (wait - w_star)
        for n in range(1, k):
            o = inj + delta + n * T
            if drop is not None and j == drop and n == 2:
                continue
            out.append(o)
            fb.append(o - d_yo - t_fb_y)
            yf.append(o - d_yo)
        f_nat = inj + delta + k * T - t_fb_y - d_yo
    out, fb, yf = (np.sort(np.array(a)) for a in (out, fb, yf))

    def sel_at(t):
        if sel_low_at is not None and abs(t - refc[sel_low_at]) < 1 * PS:
            return 0.0
        return 0.7 if np.any(np.abs(t - refc - 10 * PS) < 40 * PS) else 0.0

    return pins, refc, yf, out, fb, sel_at, T, k


def test_kick_figures_give_the_set_memory_and_path_difference():
    for m in (0.0, 0.15, 0.4, -0.1):
        pins, refc, yf, out, fb, sel_at, T, k = synthetic_kick(m=m)
        inj = mr.injections(pins, refc, yf, out, fb, sel_at, T, k, 0.7)
        assert np.allclose(inj["inner_delay"], 12.8 * PS)
        assert np.allclose(inj["t_ref_y"], 10 * PS)
        figs = mr.kick_figures(inj, 21.5 * PS)
        assert figs["d_mux"] == pytest.approx(-11.5 * PS, abs=1e-16)
        assert figs["m"] == pytest.approx(m, abs=1e-9)
        assert figs["m_residual"] == pytest.approx(0.0, abs=1e-6)
        assert figs["x"][0] == pytest.approx(20 * PS, abs=1e-16)
        assert figs["wait"] == pytest.approx(11.5 * PS, abs=1e-16)


def test_dropped_edge_low_select_and_unsettled_fail():
    pins, refc, yf, out, fb, sel_at, T, k = synthetic_kick(drop=4)
    with pytest.raises(model_meas.MeasError, match="out periods"):
        mr.injections(pins, refc, yf, out, fb, sel_at, T, k, 0.7)
    pins, refc, yf, out, fb, sel_at, T, k = synthetic_kick(sel_low_at=2)
    with pytest.raises(model_meas.MeasError, match="select low"):
        mr.injections(pins, refc, yf, out, fb, sel_at, T, k, 0.7)
    pins, refc, yf, out, fb, sel_at, T, k = synthetic_kick(m=0.2)
    inj = mr.injections(pins, refc, yf, out, fb, sel_at, T, k, 0.7)
    inj["W"][mr.N_PRE - 2] += 1 * PS        # the first of the two before the kick off by 1 ps
    with pytest.raises(model_meas.MeasError, match="not settled"):
        mr.kick_figures(inj, 21.5 * PS)


def test_solver_reaches_a_coupled_target():
    # d falls as 1 / gref and rises with mem (the wait term); m follows mem with a small offset
    def f(x):
        g, mem = x
        return (-0.7 * PS + 41 * PS * (1 / g - 1) + 30 * PS * mem + 0.2 * PS * mem ** 2,
                0.002 + 1.05 * mem - 0.02 * (g - 1))
    target = (-11.7 * PS, 0.106)
    y0 = f((1.0, 0.0))
    x1 = (1.3, 0.104)
    x, y, runs = mr._solve(f, (1.0, 0.0), y0, x1, target, (mr.D_AIM, mr.M_AIM), 10)
    assert abs(y[0] - target[0]) <= mr.D_AIM and abs(y[1] - target[1]) <= mr.M_AIM
    assert runs <= 8


def test_osc_line_part():
    assert (mr.osc_line_part({"gref": 1.5, "mem": 0.1})
            == "gref=1.5 mem=0.1 gref24=1.5 mem24=0.1")
    assert (mr.osc_line_part({"gref": 1.5, "mem": 0.1}, {"gref": 1.6, "mem": 0.06})
            == "gref=1.5 mem=0.1 gref24=1.6 mem24=0.06")
    for bad in ({"gref": 1.5}, {"mem": 0.1}, {}):
        with pytest.raises(model_deck.ModelError):
            mr.osc_line_part(bad)
    with pytest.raises(model_deck.ModelError):
        mr.osc_line_part({"gref": 0.0, "mem": 0.1})
    with pytest.raises(model_deck.ModelError):
        mr.osc_line_part({"gref": 1.2, "mem": float("nan")})


def test_model_reference_matches_the_bench_edge():
    tau = mr.edge_time_constant()
    # model_deck.ref_source's edge: vdd/2 (1 + tanh(A sin(2 pi f t))): its slope at the crossing
    a, f = model_deck.REF_A, mr.F_REF
    assert 1 / tau == pytest.approx(a * 2 * math.pi * f, rel=1e-12)
    sched = [{"r": 1e-9, "r_fall": 1.5e-9}, {"r": 2e-9, "r_fall": 2.5e-9}]
    expr = mr.model_ref_expr(sched, tau).replace("{vdd}", "0.7")
    for t, want in ((0.5e-9, 0.0), (1.25e-9, 0.7), (1.75e-9, 0.0), (2.2e-9, 0.7), (1e-9, 0.35)):
        val = eval(expr, {"tanh": math.tanh, "time": t})
        assert val == pytest.approx(want, abs=1e-6)


@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="needs openvaf and ngspice")
def test_model_ring_neutral_free_period_and_memory(tmp_path):
    T = 250 * PS
    osc = model_meas.band_osc((0.35, 0.4, 0.45), 13, [1 / T] * 3)
    osdi = model_deck.compile_va(str(tmp_path))
    sel = {"tset": 16.7 * PS, "tsetm": 15.2 * PS, "trel": 27.4 * PS, "trelm": 26.2 * PS}
    ring = mr.ModelRing(str(tmp_path), osdi, osc, sel, 0.7, 13, 0.4, 12 * PS,
                        log=lambda s: None)
    fr0 = ring.free()
    fr1 = ring.free(1.5, 0.1)
    assert fr1["period"] == pytest.approx(fr0["period"], rel=mr.FREE_TOL)
    assert fr0["period"] == pytest.approx(T, rel=2e-3)
    k0 = ring.kick(1.0, 0.0, fr0)
    k1 = ring.kick(1.0, 0.1, fr0)
    assert abs(k0["m"]) < 0.02                  # the block's own memory is near 0
    assert k1["m"] - k0["m"] == pytest.approx(0.1, abs=0.02)
    k2 = ring.kick(1.5, 0.0, fr0)
    assert k2["d_mux"] < k0["d_mux"] - 5 * PS   # a faster injected stage leads the ring's own
