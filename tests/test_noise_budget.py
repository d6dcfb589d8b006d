"""Tests of the pure functions of benches/lib/noise_budget.py (the noise budget).

Closed forms where there are any; the closed-loop lifted analysis against a seeded Monte-Carlo
run of the same per-cycle model (case tests/cases/noise_mdll_gauss.json).
"""
import json
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.lib import noise_budget as nb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def gauss_zss(alpha, wc=2 * np.pi * 10e6):
    """State space (A, B, C) of the specification's filter target F(s)."""
    k = 4.2144 * wc ** 3 / alpha
    a = np.array([[0.0, 1.0, 0.0], [0.0, 0.0, 1.0], [0.0, -6.9529 * wc ** 2, -4.2677 * wc]])
    b = np.array([[0.0], [0.0], [1.0]])
    c = np.array([[k, 0.0, 0.0]])
    return a, b, c


def test_lifted_identity_returns_input_psd():
    n, fo = 8, 2e9
    sys_l = (np.zeros((1, 1)), np.zeros((1, n)), np.zeros((n, 1)), np.eye(n))
    s_in = lambda f: 1e-30 * (1.5 + np.cos(2 * np.pi * f / fo))          # noqa: E731
    f = np.linspace(1e6, fo / 2 - 1e6, 37)
    assert np.allclose(nb.lifted_psd(sys_l, f, s_in, fo, n), s_in(f), rtol=1e-9)


def test_lifted_reset_accumulator_mean_variance():
    # no loop: x at edge n of a cycle is the sum of n white period errors; mean variance over
    # the N edges is sigma^2 (N - 1) / 2, the integral of the averaged PSD over one band
    n, fo, sig2 = 6, 1e9, 4e-26
    sys_l = (np.zeros((1, 1)), np.zeros((1, n)), np.zeros((n, 1)), np.tril(np.ones((n, n)), -1))
    f = np.linspace(-fo / 2, fo / 2, 4001)[:-1] + fo / 8000
    s = nb.lifted_psd(sys_l, f, lambda x: np.full_like(x, sig2 / fo), fo, n)
    var = np.sum(s) * (f[1] - f[0])
    assert var == pytest.approx(sig2 * (n - 1) / 2, rel=1e-3)


def test_closed_loop_against_monte_carlo():
    c = json.loads((CASES / "noise_mdll_gauss.json").read_text())
    n, kd, tref = c["ndiv"], c["kd_s_per_v"], c["tref"]
    icp = c["alpha"] * tref / (abs(kd) * n)
    fo = n / tref
    sys_l = nb.mdll_lifted(gauss_zss(c["alpha"]), kd, icp, n, tref)
    acl, bcl, ccl, dcl = sys_l
    assert np.max(np.abs(np.linalg.eigvals(acl))) < 1
    sig = c["sigma_fs"] * 1e-15
    rng = np.random.default_rng(c["seed"])
    m = c["cycles"]
    d = rng.normal(0, sig, size=(m, n))
    xi = np.zeros(acl.shape[0])
    x = np.empty((m, n))
    for k in range(m):
        x[k] = ccl @ xi + dcl @ d[k]
        xi = acl @ xi + bcl @ d[k]
    seq = x[256:].ravel()
    # averaged periodogram over segments of 4096 edges, Hann window
    seg = 4096
    nseg = seq.size // seg
    w = np.hanning(seg)
    p = np.zeros(seg // 2 + 1)
    for i in range(nseg):
        s = seq[i * seg:(i + 1) * seg]
        p += np.abs(np.fft.rfft((s - s.mean()) * w)) ** 2
    p /= nseg * fo * np.sum(w ** 2)                  # two-sided s^2/Hz
    fr = np.fft.rfftfreq(seg, 1 / fo)
    band = (fr >= 1e6) & (fr <= 100e6)
    mc = np.sqrt(np.sum(2 * p[band]) * (fr[1] - fr[0]))
    f = np.logspace(6, 8, 200)
    an = nb.integrate_jitter(f, nb.lifted_psd(sys_l, f, lambda q: np.full_like(q, sig ** 2 / fo),
                                              fo, n))
    assert mc == pytest.approx(an, rel=c["tolerance"])


def test_gated_psd_white_scales_by_duty():
    fs = np.logspace(3, 11, 33)
    s_on = np.full_like(fs, 4e-24)
    got = nb.gated_psd([1e6, 3e7], fs, s_on, 0.01, 250e6)
    assert np.allclose(got, 0.01 * 4e-24, rtol=1e-3)


def test_gated_psd_flicker_scales_by_duty_squared():
    fs = np.logspace(3, 11, 81)
    s_on = 1e-12 / fs                                 # pure 1/f
    duty = 0.02
    got = nb.gated_psd([1e5], fs, s_on, duty, 250e6)[0]
    low = duty ** 2 * 1e-12 / 1e5
    assert low <= got < 1.05 * low


def test_isf_from_edges_recovers_steps():
    T = 100e-12
    e = np.arange(200) * T + 3e-12
    tk = np.array([20.3, 50.7, 90.1, 140.5]) * T + 3e-12
    q = np.array([1e-17, 1e-17, -1e-17, 1e-17])
    steps = np.array([0.5e-12, -0.2e-12, 0.1e-12, 0.3e-12])
    ek = e.copy()
    for t, s in zip(tk, steps):
        ek[e > t] += s
    ph, h, st, floor = nb.isf_from_edges(e, ek, tk, q)
    assert np.allclose(st, steps, atol=1e-18)
    assert np.allclose(h, steps / q)
    # phases in the kicked run: its edges carry the earlier kicks' shifts
    shift = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    # (the period in which a kick lands also carries that kick's own step)
    assert np.allclose(ph, (np.array([0.3, 0.7, 0.1, 0.5]) * T - shift) / (T + steps), atol=1e-9)
    assert np.all(np.abs(floor) < 1e-18)


def test_ring_rates_closed_form():
    ph = np.arange(8) / 8
    h = {"a": np.where(ph < 0.5, 2.0, -1.0)}
    white = {"a": {"d1": np.full(8, 3.0), "d2": np.where(ph < 0.5, 1.0, 0.0)}}
    flick = {"a": {"d1": np.where(ph < 0.5, 4.0, 0.0), "d2": np.where(ph < 0.5, 0.0, 9.0)}}
    D, C, per = nb.ring_rates(ph, h, white, flick)
    assert D == pytest.approx(np.mean([4 * 3] * 4 + [3] * 4) + np.mean([4] * 4 + [0] * 4))
    assert C == pytest.approx((2 * 2 / 2) ** 2 + (-3 / 2) ** 2)


def test_period_average_white_and_integrate():
    fo, kd = 6e9, -4e-10
    s = nb.period_average_psd(np.array([1e6]), lambda f: np.full_like(f, 1e-16), kd, fo,
                              images=200)
    assert s[0] == pytest.approx(kd ** 2 * 1e-16, rel=2e-3)
    f = np.logspace(6, 8, 300)
    assert nb.integrate_jitter(f, np.full_like(f, 1e-30)) == pytest.approx(
        np.sqrt(2e-30 * 99e6), rel=1e-6)


def test_integrate_jitter_band_edges_and_both_sidebands():
    # a grid from 0.1 MHz to 1 GHz whose PSD is 1e4 times larger outside 1 to 100 MHz: only the
    # band counts, both sidebands: sqrt(2 x 1e-30 x 99e6)
    f = np.logspace(5, 9, 401)
    s = np.where((f >= 1e6 * (1 - 1e-9)) & (f <= 1e8 * (1 + 1e-9)), 1e-30, 1e-26)
    assert nb.integrate_jitter(f, s) == pytest.approx(np.sqrt(2e-30 * 99e6), rel=1e-6)
    # a 1/f^2 PSD A / f^2: 2 A (1/1 MHz - 1/100 MHz), to the trapezoid's accuracy
    a = 1e-18
    f = np.logspace(6, 8, 2001)
    assert nb.integrate_jitter(f, a / f ** 2) == pytest.approx(np.sqrt(2 * a * (1e-6 - 1e-8)),
                                                                rel=1e-5)
    with pytest.raises(nb.NoiseError):
        nb.integrate_jitter(np.logspace(5, 5.9, 50), np.full(50, 1e-30))


def test_kick_plan_spacing_and_phases():
    T, t_edge = 165.7e-12, 2.47e-9
    cross = {"y": (0.33, 0.83), "out": (0.0, 0.5), "fb": (0.66, 0.16)}
    plan = nb._kick_plan(t_edge, T, cross)
    t = np.array([p[1] for p in plan])
    assert t[0] > nb.T_SETTLE and np.all(np.diff(t) >= nb.SPACING * T * (1 - 1e-9))
    for node in nb.RING_NODES:
        ph = np.sort(np.mod((t[[p[0] == node and p[3] == "u" for p in plan]] - t_edge) / T, 1.0))
        gaps = np.diff(np.concatenate([ph, [ph[0] + 1]]))
        assert len(ph) == nb.N_UNIFORM and gaps.max() <= 1 / nb.N_UNIFORM + 1e-9
        dense = np.mod((t[[p[0] == node and p[3] == "d" for p in plan]] - t_edge) / T, 1.0)
        for c in cross[node]:
            near = np.abs(np.mod(dense - c + 0.5, 1.0) - 0.5) <= 0.08 + 1e-9
            assert near.sum() == len(nb.DENSE)
    pairs = [(a, b) for a, b in zip(plan[:-1], plan[1:]) if a[2] > 0 > b[2]]
    assert len(pairs) == 2 * len(nb.RING_NODES)
    for a, b in pairs:
        assert a[0] == b[0] and b[1] - a[1] == pytest.approx(nb.SPACING * T)


def test_ring_inner_nodes_leaves_out_device_nodes():
    names = ["time", "v(out)", "v(xring.xs1.sp)", "v(xring.xb2.x4)", "v(n.xring.xs1.nm#di)",
             "v(n.xring.xmux.nyp#t)", "v(xsel.a)", "i(vdd)", "v(xring.xmux.m)"]
    assert nb.ring_inner_nodes(names) == ["xring.xb2.x4", "xring.xmux.m", "xring.xs1.sp"]


def test_lpf_without_trim_ports_fails():
    """The budget's filter needs the trim ports (it used to run an lpf without them untrimmed)."""
    partial = str(CASES / "model_cells_partial.sp")       # an lpf of 8 ports
    with pytest.raises(nb.NoiseError, match="trim"):
        nb._lpf_line(partial, "{vdd}", rtrim=12, vdd=0.7)


def test_lpf_line_sets_the_trim_bits(tmp_path):
    net = tmp_path / "lpf.sp"
    net.write_text(".subckt lpf vdd vss vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4\n"
                   "R1 iin vctrl 1k\n.ends\n")
    text, trim = nb._lpf_line(str(net), "{vdd}", rtrim=12, vdd=0.7)
    assert trim
    # 12 = 0b01100: r2 and r3 high, the others low
    assert "Vr2 r2 0 0.7" in text and "Vr3 r3 0 0.7" in text
    assert "Vr0 r0 0 0\n" in text and "Vr4 r4 0 0" in text
    assert text.rstrip().endswith("fmid flo fhi r0 r1 r2 r3 r4 lpf")


def test_written_files_of_a_deck():
    deck = (".control\nop\nwrdata filter_ac.dat hr hi\nnoise v(x) Iac dec 10 1 1e9 1\n"
            "setplot noise1\nwrite filter_noise.raw all\n  WRITE ring.raw\n.endc\n")
    assert nb.written_files(deck) == ["filter_ac.dat", "filter_noise.raw", "ring.raw"]


def test_run_removes_old_outputs_first(tmp_path):
    """A deck that fails before it writes its raw file must not leave an older one behind."""
    (tmp_path / "old.raw").write_text("stale")
    deck = "* fails at once\n.include nowhere_nokit.sp\n.control\nop\nwrite old.raw\n.endc\n.end\n"
    with pytest.raises(nb.NoiseError):
        nb._run(str(tmp_path), "bad", deck)
    assert not (tmp_path / "old.raw").exists()


def test_dc_outside_names_nodes_beyond_the_rails():
    # the 0.30 fF bias point of docs/failures/noise-budget-trap-and-wire.md: gmin stepping ended
    # with a bank's bb1 and x1 near -5e15 V
    dc = {"xring.xb2.bb1": -5.268e15, "xring.xb2.x1": -2.634e15, "xring.xb2.x0": 0.6248,
          "xring.ko": 1.16e-5, "xring.kb": 0.7498, "xring.m": float("nan")}
    assert nb.dc_outside(dc, 0.7) == ["xring.xb2.bb1", "xring.xb2.x1", "xring.m"]
    assert nb.dc_outside({"a": -0.09, "b": 0.79}, 0.7) == []
    assert nb.dc_outside({"a": -0.11}, 0.7) == ["a"]


def test_dc_values_reads_each_node_or_fails():
    out = "v(xring.xb2.bb1) = -5.268280678e+15\nv(xring.k1) = 5.5095162510e-01\n"
    assert nb._dc_values(out, ["xring.k1", "xring.xb2.bb1"], "p", "l") == {
        "xring.k1": 0.5509516251, "xring.xb2.bb1": -5.268280678e15}
    with pytest.raises(nb.NoiseError):
        nb._dc_values(out, ["xring.ko"], "p", "l")


def test_driver_refuses_missing_codes(monkeypatch, tmp_path):
    """benches/noise/driver.py takes its codes from the environment, none by default: a missing
    one fails before any simulation."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "noise_driver", os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                     "benches", "noise", "driver.py"))
    drv = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drv)
    for k, v in {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_NDIV": "24",
                 "NOISE_BAND": "6", "NOISE_ICP": "26", "NOISE_KD_PS_PER_V": "-238"}.items():
        monkeypatch.setenv(k, v)
    monkeypatch.delenv("NOISE_RTRIM", raising=False)
    called = []
    monkeypatch.setattr(drv.nb, "run", lambda *a, **k: called.append(1))
    with pytest.raises(drv.nb.NoiseError, match="NOISE_RTRIM"):
        drv.main()
    assert not called


# ---- the PFD on-time deck: the reference as the core's pin gets it, fb placed on refc's edge

def test_pfd_on_deck_drives_ref_through_the_buffer_and_refbuf():
    txt = nb.pfd_on_deck("h.sp", "n.sp", 9, 0.35, 757.0, 1.0123e-9)
    assert "Vref ref_drv 0 PULSE(" in txt and "Rref_drv ref_drv ref 757.0" in txt
    assert "Xrb vdd 0 ref refc refs refbuf" in txt
    assert "Xp vdd 0 refc fb sel up upb dn dnb pfd" in txt       # the PFD on refbuf's refc
    assert "Vfb fb 0 PULSE(0 {vdd} 1.012300e-09 " in txt
    assert "Vref ref 0" not in txt                                 # no ideal source on the pin
    with pytest.raises(nb.NoiseError, match="source resistance"):
        nb.pfd_on_deck("h.sp", "n.sp", 9, 0.35, 0.0, 1e-9)


def _fake_pfd_runs(monkeypatch, delay, drift=0.0):
    """Stand-ins for the PFD deck's run: refc rises `delay` after the source's edge (plus `drift`
    in the second run), fb where the deck puts it; upb and dn pulse from the later edge."""
    runs = []

    def fake_run(work, name, text, allow=()):
        t_fb = float(text.split("Vfb fb 0 PULSE(0 {vdd} ")[1].split()[0])
        runs.append(t_fb)
        t = np.linspace(0, 1.6e-9, 16001)
        tc = nb.PFD_TW + 5e-12 + delay + (drift if len(runs) > 1 else 0.0)
        ramp = lambda t0: np.clip((t - t0) / 10e-12, 0, 1) * 0.7       # noqa: E731
        tr = max(tc, t_fb + 5e-12) + 22e-12
        d = {"time": t, "v(refc)": ramp(tc - 5e-12), "v(fb)": ramp(t_fb),
             "v(upb)": 0.7 - ramp(tc) + ramp(tr), "v(dn)": ramp(t_fb + 5e-12) - ramp(tr)}
        runs.append(d)
        return "ok"
    monkeypatch.setattr(nb, "_run", fake_run)
    monkeypatch.setattr(nb, "_read_raw", lambda path: runs[-1])
    monkeypatch.setattr(nb.bitdrive, "resistance", lambda work, header=None, log=None, cell=None: 757.0)
    return runs


def test_pfd_fb_is_placed_on_refc_edge(monkeypatch, tmp_path):
    runs = _fake_pfd_runs(monkeypatch, 23e-12)
    d = nb._pfd_fb_aligned(str(tmp_path), "h.sp", "n.sp", 0.7, 9, 0.35, lambda m: None)
    assert runs[0] == pytest.approx(nb.PFD_TW)
    assert runs[2] == pytest.approx(nb.PFD_TW + 23e-12, abs=0.05e-12)
    assert d is runs[3]


def test_pfd_alignment_that_does_not_hold_fails(monkeypatch, tmp_path):
    _fake_pfd_runs(monkeypatch, 23e-12, drift=1e-12)
    with pytest.raises(nb.NoiseError, match="after the alignment"):
        nb._pfd_fb_aligned(str(tmp_path), "h.sp", "n.sp", 0.7, 9, 0.35, lambda m: None)


def test_stepping_recovered_needs_a_completion_after_each_failure():
    # ngspice's cascade of 2026-12-24 (tt, N = 24, bias point 2): dynamic and true gmin stepping
    # failed, source stepping completed, then the noise analyses' own points completed
    ok = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
          "Note: Starting source stepping\nNote: Source stepping completed\n"
          "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert nb.stepping_recovered(ok)
    assert nb.stepping_recovered("no stepping at all\n")
    # the log ends on a failure
    assert not nb.stepping_recovered(ok + "Note: Starting dynamic gmin stepping\n"
                                     "Warning: Dynamic gmin stepping failed\n")
    assert not nb.stepping_recovered("Warning: Source stepping failed\n")
