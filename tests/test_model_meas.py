"""Tests of the pure functions of benches/lib/model_meas.py (closed-form cases)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import model_meas as mm  # noqa: E402


def test_rc_from_poles_reproduces_the_transfer():
    """The specification's target filter: k / (s (s - pa)(s - pb)) with pa, pb = wc (-2.1339 +-
    j1.5491) and k = 4.2144 wc^3 / alpha; the RC network found has that transfer."""
    wc = 2 * np.pi * 10e6
    pa = wc * (-2.13385 + 1.54907j)
    pb = np.conj(pa)
    k = 4.2144 * wc ** 3 / 2e-5
    rc = mm.rc_from_poles(k, pa, pb)
    s = 2j * np.pi * np.logspace(5, 9, 50)
    want = k / (s * (s - pa) * (s - pb))
    assert np.allclose(mm.rc_transfer(rc, s), want, rtol=1e-9)
    assert rc["r1"] == rc["r2"] and rc["c0"] > 0 and rc["c1"] > 0


def test_subckt_ports_with_continuation():
    text = ".subckt foo a b\n+ c d w=1\nR1 a b 1\n.ends\n.SUBCKT bar x y\n.ends\n"
    assert mm.subckt_ports(text, "foo") == ["a", "b", "c", "d"]
    assert mm.subckt_ports(text, "BAR") == ["x", "y"]
    assert mm.subckt_ports(text, "baz") is None


def _osc():
    levels = (0.3, 0.4, 0.5)
    seg, freqs = [], []
    base = [150e-12, 115e-12, 100e-12]
    bits = [[d * (2 ** i) for d in (6e-12, 5e-12, 4.5e-12)] for i in range(5)]
    g = [1e9, 1.2e9, 1.4e9]
    for k, v in enumerate(levels):
        for b in mm.FIT_BANDS:
            d = sum(bits[i][k] for i in range(5) if (b >> i) & 1)
            seg.append((v, b))
            freqs.append(1 / (base[k] + d - g[k] * d * d))
    return levels, seg, np.array(freqs), base, bits, g


def test_osc_fit_is_exact_at_its_segments():
    """The fit passes through every segment it was made from (bands 0, 2^i and 31 at each level;
    its bit increments are the single-bit bands' own, sublinearity included)."""
    levels, seg, freqs, base, bits, g = _osc()
    osc = mm.osc_fit(levels, seg, freqs)
    assert np.allclose(osc["base"], base, rtol=1e-12)
    for (v, b), f in zip(seg, freqs):
        assert mm.osc_period(osc, b, v) == pytest.approx(1 / f, rel=1e-9)


def test_osc_period_log_parabola_between_levels():
    """Between the levels log(1/T) is the parabola through the three: for a band whose 1/T is
    exp(a + b v + c v^2) at the levels, the fit gives exactly that in between."""
    levels = (0.3, 0.4, 0.5)
    a, b, c = 22.0, 2.0, -1.5
    per = [np.exp(-(a + b * v + c * v * v)) for v in levels]
    osc = {"v": list(levels), "base": per, "bits": [[0.0] * 3 for _ in range(5)], "g": [0.0] * 3}
    for v in (0.33, 0.45, 0.49):
        assert mm.osc_period(osc, 0, v) == pytest.approx(np.exp(-(a + b * v + c * v * v)), rel=1e-9)
    assert mm.osc_kd(osc, 0, 0.4) < 0


def test_seg_freqs_leaves_out_the_settling_periods():
    """A segment whose first two periods are off (10 % and 1 %) and whose later ones are exactly
    100 ps: the frequency is that of the later ones."""
    tb = np.array([0.0, 1e-9])
    per = [110e-12, 101e-12] + [100e-12] * 5
    tc = 20e-12 + np.concatenate(([0.0], np.cumsum(per)))
    f = mm._seg_freqs(tc, tb, [(0.4, 0)])
    assert f[0] == pytest.approx(1e10, rel=1e-12)


def test_seg_freqs_fails_on_too_few_periods():
    tb = np.array([0.0, 1e-9])
    tc = 20e-12 + 100e-12 * np.arange(5)      # 4 periods: 2 left out, 2 < MEAS_PERIODS
    with pytest.raises(mm.MeasError):
        mm._seg_freqs(tc, tb, [(0.4, 0)])


def test_expected_period_interpolates_and_continues():
    """log T0 linear between the levels, continued below the low one on the low-to-mid slope,
    held at the high level's above it; times 1 + BAND_SLOPE band."""
    lv, t0 = (0.3, 0.4, 0.5), (120e-12, 100e-12, 90e-12)
    assert mm.expected_period(t0, lv, 0, 0.4) == pytest.approx(100e-12)
    assert mm.expected_period(t0, lv, 0, 0.35) == pytest.approx(np.sqrt(120e-12 * 100e-12))
    assert mm.expected_period(t0, lv, 0, 0.2) == pytest.approx(120e-12 * 1.2)
    assert mm.expected_period(t0, lv, 0, 0.7) == pytest.approx(90e-12)
    assert mm.expected_period(t0, lv, 31, 0.4) == pytest.approx(100e-12 * (1 + 31 * mm.BAND_SLOPE))


CASES = os.path.join(ROOT, "tests", "cases")
PARTIAL = os.path.join(CASES, "model_cells_partial.sp")


def _stdout(points):
    """ngspice's printout of marked operating points: (marker, value) pairs."""
    lines = ["Circuit: cpump up current per code", ""]
    for mk, v in points:
        lines += ["Doing analysis at TEMP = 25.000000 and TNOM = 25.000000", "",
                  "No. of Data Rows : 1", f"v(mk) = {mk:.6e}", f"i(vout) = {v:.6e}"]
    return "\n".join(lines) + "\n"


def test_marked_values_reads_each_point():
    codes = list(range(1, 6))
    vals = [0.5e-6 * c + 1e-9 for c in codes]
    got = mm.marked_values(_stdout(zip(codes, vals)), "i(vout)", codes, "cpump up")
    assert got == pytest.approx(vals, rel=1e-6)


def test_marked_values_fails_on_a_stale_point():
    """A failed op leaves the last plot current: the print repeats the previous point's marker
    (and value), which must fail, not become the next code's current."""
    codes = list(range(1, 6))
    pts = [(1, 0.5e-6), (2, 1.0e-6), (2, 1.0e-6), (4, 2.0e-6), (5, 2.5e-6)]
    with pytest.raises(mm.MeasError, match="stale"):
        mm.marked_values(_stdout(pts), "i(vout)", codes, "cpump up")


def test_marked_values_fails_on_a_missing_point_or_value():
    codes = list(range(1, 6))
    pts = [(1, 0.5e-6), (2, 1.0e-6), (4, 2.0e-6), (5, 2.5e-6)]
    with pytest.raises(mm.MeasError):
        mm.marked_values(_stdout(pts), "i(vout)", codes, "cpump up")
    text = _stdout([(c, 1e-6) for c in codes]).replace("i(vout) = 1.000000e-06\n", "", 1)
    with pytest.raises(mm.MeasError, match="has no"):
        mm.marked_values(text, "i(vout)", codes, "cpump up")
    # markers in another order
    pts = [(1, 0.5e-6), (3, 1.5e-6), (2, 1.0e-6), (4, 2.0e-6), (5, 2.5e-6)]
    with pytest.raises(mm.MeasError):
        mm.marked_values(_stdout(pts), "i(vout)", codes, "cpump up")


def test_filter_without_trim_ports_fails(tmp_path):
    """An lpf without r0..r4 can't take the trim code: the measurement fails (it used to go on
    untrimmed)."""
    with pytest.raises(mm.MeasError, match="trim"):
        mm.filter_meas(str(tmp_path), "header.sp", PARTIAL, 0.7, 12)


def test_ring_without_lock_sense_fails(tmp_path):
    """The ring's loads include the lock sense: a netlist without it fails (it used to be left
    out of the load)."""
    with pytest.raises(mm.MeasError, match="lock_sense"):
        mm.ring_meas(str(tmp_path), "header.sp", PARTIAL, 0.7, (0.3, 0.4, 0.5))


def test_bench_without_rc_cal_fails(tmp_path):
    """benches/model.py: no rc_cal, no trim code (it used to take code 16)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    with pytest.raises(mb.BenchError, match="rc_cal"):
        mb.trim_code(str(tmp_path), "header.sp", PARTIAL, 0.7, lambda m: None)


def test_fresh_removes_old_outputs(tmp_path):
    a, b = tmp_path / "x.dat", tmp_path / "y.raw"
    a.write_text("1 2\n")
    mm._fresh(str(a), str(b))
    assert not a.exists() and not b.exists()


def _case(name):
    """A committed closed-form response of tests/cases (made by poles_make_cases.py) and its
    dominant poles as written in its file."""
    import csv
    import json
    cases = os.path.join(ROOT, "tests", "cases")
    spec = json.load(open(os.path.join(cases, name + ".json")))
    with open(os.path.join(cases, spec["data"])) as fh:
        assert fh.readline().startswith("# generated by tests/cases/poles_make_cases.py")
        rows = list(csv.DictReader(fh))
    f = np.array([float(r["f_hz"]) for r in rows])
    h = np.array([float(r["re_ohm"]) + 1j * float(r["im_ohm"]) for r in rows])
    p = np.array([complex(a, b) for a, b in zip(spec["poles_re"], spec["poles_im"])])
    return f, h, p[np.argsort(np.abs(p))], spec["k"]


def test_model_filter_takes_the_dominant_poles():
    """The lpf-like case (the filter's three poles with the zero pair and far pole that the
    filter bench finds at ss): the model filter's pair is the dominant pair within 1e-5, where
    the plain three-pole fit on the same data puts it more than 0.5 % off."""
    from benches.lib import poles
    f, h, p, k = _case("poles_lpflike")
    pa = p[1] if p[1].imag > 0 else p[2]
    fit = mm.dominant_fit(f, h)
    got = poles.split_poles(fit.poles)[1]
    assert abs(got - pa) / abs(pa) < 1e-5
    assert fit.chosen.k_dominant.real == pytest.approx(k, rel=1e-5)
    rc = mm.rc_from_poles(fit.chosen.k_dominant.real, got, np.conj(got))
    s = 2j * np.pi * np.logspace(6, 8, 30)
    want = k / (s * (s - pa) * (s - np.conj(pa)))
    assert np.allclose(mm.rc_transfer(rc, s), want, rtol=1e-4)
    p3, _, _ = poles.fit_three_poles(f, h)
    plain = poles.split_poles(p3)[1]
    assert abs(plain - pa) / abs(pa) > 5e-3


def test_model_filter_fit_fails_where_no_model_holds():
    """A response that no rational model of the ladder describes (a delay) fails the block
    measurement instead of giving a filter."""
    f, h, _, _ = _case("poles_delay")
    with pytest.raises(mm.MeasError, match="dominant-pole fit"):
        mm.dominant_fit(f, h)


TRUE_F = {(0.3, 0): 8.0e9, (0.3, 8): 5.0e9, (0.3, 31): 2.0e9, (0.4, 0): 9.0e9,
          (0.4, 8): 6.0e9, (0.4, 31): 2.5e9}


def _stand_in_ring(monkeypatch, tmp_path, trap_at=None, trap_cont=False):
    """_ring_run's ngspice replaced by edges at known frequencies; a run may stop at trap_at
    (s) with the kit's trap in its log and its partial raw data left, as ngspice leaves them."""
    calls = []

    def fake_run_trap_retry(write, tmax, retry, log=None, log_path=None):
        deck = write(tmax)
        text = open(deck).read()
        name = os.path.splitext(os.path.basename(deck))[0]
        calls.append((name, tmax, retry))
        segs, tb = SEEN[name]
        t_end = tb[-1]
        trap = (trap_at is not None and not name.endswith("_cont")) or (
            trap_cont and name.endswith("_cont"))
        if trap:
            t_end = trap_at if not name.endswith("_cont") else tb[1] + 0.1e-9
        t = np.arange(0.0, t_end + 0.5e-12, 1e-12)
        v = np.zeros_like(t)
        for k, sg in enumerate(segs):
            sel = (t >= tb[k]) & (t < tb[k + 1])
            v[sel] = 0.35 + 0.35 * np.sin(2 * np.pi * TRUE_F[sg] * (t[sel] - tb[k]))
        WRITTEN[name] = {"time": t, "v(out)": v}
        open(os.path.join(os.path.dirname(deck), name + ".raw"), "w").write("raw")
        with open(os.path.join(os.path.dirname(deck), name + ".log"), "w") as f:
            f.write("doAnalyses: TRAN:  Timestep too small\n" if trap else "ok\n")
        if trap:
            raise mm.spice.SimError("trap")
    SEEN, WRITTEN = {}, {}
    real = mm._ring_run

    def spy(work, name, header, netlist, vdd, text, seg, dur, title, **kw):
        SEEN[name] = (list(seg), np.concatenate(([0.0], np.cumsum(dur))))
        return real(work, name, header, netlist, vdd, text, seg, dur, title, **kw)
    monkeypatch.setattr(mm, "_ring_run", spy)
    monkeypatch.setattr(mm.spice, "run_trap_retry", fake_run_trap_retry)
    monkeypatch.setattr(mm.spice, "read_raw", lambda path: WRITTEN[
        os.path.splitext(os.path.basename(path))[0]])
    monkeypatch.setattr(mm.bitdrive, "resistance", lambda work, header=None, log=None, cell=None: 1000.0)
    return calls, SEEN


SEG = [(0.3, 0), (0.3, 8), (0.3, 31), (0.4, 0), (0.4, 8), (0.4, 31)]
DUR = [1e-9, 1.5e-9, 3e-9, 1e-9, 1.5e-9, 3e-9]


def test_ring_freqs_without_trap(monkeypatch, tmp_path):
    calls, _ = _stand_in_ring(monkeypatch, tmp_path)
    f = mm._ring_freqs(str(tmp_path), "ring", "h", "n", 0.7, "", SEG, DUR, "t", log=print)
    assert [c[0] for c in calls] == ["ring"]
    assert f == pytest.approx([TRUE_F[s] for s in SEG], rel=1e-3)


def test_ring_freqs_continue_after_the_trap(monkeypatch, tmp_path):
    """A trap inside segment 3: segments 0 to 2 keep the trapped run's measure, 3 to 5 come from
    a continuation at half the step led in by segment 2 (its whole length, not measured); the
    trapped log is kept and the retry counted."""
    n0 = mm.spice.trap_retries()
    calls, seen = _stand_in_ring(monkeypatch, tmp_path, trap_at=6.2e-9)
    f = mm._ring_freqs(str(tmp_path), "ring", "h", "n", 0.7, "", SEG, DUR, "t", log=print)
    assert [c[0] for c in calls] == ["ring", "ring_cont"]
    assert calls[0][1:] == (mm.RING_TMAX, None) and calls[1][1:] == (mm.RING_TMAX / 2, None)
    assert seen["ring_cont"][0] == [SEG[2]] + SEG[3:]
    assert np.diff(seen["ring_cont"][1]) == pytest.approx([DUR[2]] + DUR[3:])
    assert f == pytest.approx([TRUE_F[s] for s in SEG], rel=1e-3)
    assert (tmp_path / "ring_trap.log").exists()
    assert mm.spice.trap_retries() == n0 + 1


def test_ring_freqs_trap_in_the_first_segment_and_a_second_trap(monkeypatch, tmp_path):
    calls, seen = _stand_in_ring(monkeypatch, tmp_path, trap_at=0.5e-9)
    f = mm._ring_freqs(str(tmp_path), "ring", "h", "n", 0.7, "", SEG, DUR, "t", log=print)
    assert seen["ring_cont"][0] == SEG                  # nothing completed: all again, no lead
    assert f == pytest.approx([TRUE_F[s] for s in SEG], rel=1e-3)
    calls, seen = _stand_in_ring(monkeypatch, tmp_path, trap_at=6.2e-9, trap_cont=True)
    with pytest.raises(mm.spice.SimError):
        mm._ring_freqs(str(tmp_path), "ring", "h", "n", 0.7, "", SEG, DUR, "t", log=print)


def test_fix_bands_measures_the_pick_and_its_neighbours(monkeypatch, tmp_path):
    """fix_bands measures the fit's pick and the band either side at the three levels (not the
    fit bands, exact already), and the corrected fit is the 'ring' there; the pick is taken
    again on the corrected fit. The stand-in ring is the bit fit with band 12 2 % slower at every
    level and band 13 0.5 % faster, so that the pick for a target just under band 12 moves."""
    levels, seg, freqs, base, bits, g = _osc()
    osc = mm.osc_fit(levels, seg, freqs)
    truth = {12: 1.02, 13: 1 / 1.005}
    calls = []

    def ring_meas(work, header, netlist, vdd, lv, seg=None, log=print, extra=()):
        calls.append(sorted({b for _, b in seg}))
        return seg, np.array([1 / (mm.osc_period(dict(osc, fix=[]), b, v) * truth.get(b, 1.0))
                              for v, b in seg])
    monkeypatch.setattr(mm, "ring_meas", ring_meas)
    # a target the fit puts at band 12 at mid control (N = 16: count 85 at 85/80 x 4 GHz)
    from benches.lib.coredeck import band_target
    f12 = 1 / mm.osc_period(osc, 12, 0.4)
    ndiv = 16
    scale = 0.999 * f12 / band_target(ndiv)
    osc_s = {**osc, "base": [x * scale for x in osc["base"]],
             "bits": [[x * scale for x in b] for b in osc["bits"]],
             "g": [x / scale for x in osc["g"]]}
    osc = osc_s
    assert mm.fit_pick(osc, levels, ndiv) == 12
    fix = dict(mm.fix_bands(str(tmp_path), "h", "n", 0.7, levels, osc, (ndiv,), log=lambda m: None))
    # band 12 is 2 % slower: the corrected pick is 11, whose neighbours 10 and 12 are measured too
    assert calls[0] == [11, 12, 13]
    assert set(fix) >= {10, 11, 12, 13}
    assert fix[12] == pytest.approx([1.02] * 3, rel=1e-9)
    assert fix[13] == pytest.approx([1 / 1.005] * 3, rel=1e-9)
    assert mm.fit_pick(dict(osc, fix=sorted(fix.items())), levels, ndiv) == 11
    for (b, k) in fix.items():
        assert mm.osc_period(dict(osc, fix=sorted(fix.items())), b, 0.4) == pytest.approx(
            mm.osc_period(dict(osc, fix=[]), b, 0.4) * k[1], rel=1e-12)


def test_osc_line_carries_the_measured_bands():
    from benches.lib import model_deck as md
    levels, seg, freqs, base, bits, g = _osc()
    osc = mm.osc_fit(levels, seg, freqs)
    osc["fix"] = [(12, [1.01, 1.02, 1.03]), (5, [0.99, 0.98, 0.97])]
    line = md.osc_model_line(osc)
    assert "e0=1 q00=0 q01=0 q02=1 q03=1 q04=0 k0a=1.01000000 k0b=1.02000000 k0c=1.03000000" in line
    assert "e1=1 q10=1 q11=0 q12=1 q13=0 q14=0" in line
    osc["fix"] = [(b, [1.0] * 3) for b in range(md.OSC_FIX_SLOTS + 1)]
    with pytest.raises(md.ModelError):
        md.osc_model_line(osc)
