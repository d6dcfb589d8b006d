"""Tests of benches/lib/mismatch.py: the netlist rewriting (on tests/cases/mismatch_netlist.sp and
on netlists built here) and the small numeric helpers, with answers known in closed form."""
import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import mismatch as mm  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "mismatch_netlist.sp")


def case():
    return open(CASE).read()


def dvs(text):
    return [float(x) for x in re.findall(r"delvtrand=([-0-9.eE+]+)", text)]


def test_every_device_gets_one_shift_and_nothing_else_changes():
    text, draws = mm.mismatch_netlist(case(), 3)
    assert len(draws) == 6 and len(dvs(text)) == 6
    # removing the added parameter gives the input back (continuation joined)
    back = re.sub(r" delvtrand=[-0-9.eE+]+", "", text)
    assert back == case().replace("nmos_rvt\n+ l=20n nfin=4", "nmos_rvt l=20n nfin=4")
    assert "Cw y vss {cwire}\n" in text and "delvtrand" not in text.split("Cw y")[1].split("\n")[0]


def test_seed_zero_is_nominal():
    text, draws = mm.mismatch_netlist(case(), 0)
    assert all(d[3] == 0.0 for d in draws) and all(v == 0.0 for v in dvs(text))


def test_fixed_seed_repeats_and_seeds_differ():
    a = mm.mismatch_netlist(case(), 5)[0]
    b = mm.mismatch_netlist(case(), 5)[0]
    c = mm.mismatch_netlist(case(), 6)[0]
    assert a == b and a != c


def test_draws_follow_default_rng_and_nfin_scaling():
    _, draws = mm.mismatch_netlist(case(), 7)
    z = np.random.default_rng(7).standard_normal(6)
    nf = [1, 4, 2, 2, 1, 1]
    assert [d[2] for d in draws] == nf
    assert np.allclose([d[3] for d in draws], 0.020 * z / np.sqrt(nf))


def test_sigma_over_many_devices():
    lines = [".subckt big vdd vss a y"]
    for k in range(4000):
        lines.append(f"N{k} y a vss vss nmos_rvt l=20n nfin={1 if k % 2 else 4}")
    lines.append(".ends big")
    _, draws = mm.mismatch_netlist("\n".join(lines) + "\n", 11)
    for nf in (1, 4):
        v = np.array([d[3] for d in draws if d[2] == nf])
        assert abs(v.std() - 0.020 / math.sqrt(nf)) < 0.05 * 0.020 / math.sqrt(nf)
        assert abs(v.mean()) < 4 * 0.020 / math.sqrt(nf) / math.sqrt(v.size)


def test_copies_are_renamed_with_their_own_draws():
    text, draws = mm.mismatch_netlist(case(), 2, copies={"inva": 3})
    assert ".subckt inva " not in text
    for i in (1, 2, 3):
        assert f".subckt inva_m{i} vdd vss a y" in text
    names = [d[0] for d in draws]
    assert names.count("inva_m1") == names.count("inva_m3") == 2 and names.count("buf2") == 4
    v1 = [d[3] for d in draws if d[0] == "inva_m1"]
    v2 = [d[3] for d in draws if d[0] == "inva_m2"]
    assert v1 != v2


def test_errors():
    with pytest.raises(mm.MismatchError):
        mm.mismatch_netlist(case(), 1, copies={"nosuch": 2})
    with pytest.raises(mm.MismatchError):
        mm.mismatch_netlist(".subckt a x\nN1 x x 0 0 nmos_rvt l=20n\n.ends a\n", 1)
    with pytest.raises(mm.MismatchError):
        mm.mismatch_netlist(".subckt a x\nN1 x x 0 0 nmos_rvt nfin=1 delvtrand=0.1\n.ends a\n", 1)
    with pytest.raises(mm.MismatchError):
        mm.mismatch_netlist(".subckt a x\nN1 x x 0 0 nmos_rvt nfin=1\n", 1)
    with pytest.raises(mm.MismatchError):
        mm.mismatch_netlist(case(), -1)


def test_line_helpers():
    assert mm.zero_crossing(-2.0, -1.0, 2.0, 3.0) == pytest.approx(-1.0)
    assert mm.interp(0.0, 1.0, 2.0, 5.0, 1.5) == pytest.approx(4.0)
    with pytest.raises(mm.MismatchError):
        mm.zero_crossing(0.0, 1.0, 1.0, 1.0)
    with pytest.raises(mm.MismatchError):
        mm.interp(1.0, 0.0, 1.0, 2.0, 0.5)
    with pytest.raises(mm.MismatchError):
        mm.zero_crossing(0.0, float("nan"), 1.0, 1.0)


def test_figure():
    fig, mean, sigma = mm.figure([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))
    assert fig == pytest.approx(2.5 + 3 * math.sqrt(5.0 / 3.0))
    assert mm.figure([-3.0, -1.0])[0] == pytest.approx(2.0 + 3 * math.sqrt(2.0))
    # values of both signs: |mean| (1), not the mean of |values| (2); in either order
    for v in ([-3.0, 1.0], [1.0, -3.0]):
        assert mm.figure(v)[0] == pytest.approx(1.0 + 3 * math.sqrt(8.0))
    # sample sigma (ddof = 1): [0, 2] gives sigma sqrt(2), not 1
    assert mm.figure([0.0, 2.0])[2] == pytest.approx(math.sqrt(2.0))
    with pytest.raises(mm.MismatchError):
        mm.figure([1.0])


def test_only_keeps_the_draws_of_the_listed_blocks():
    full = mm.mismatch_netlist(case(), 4)[1]
    part = mm.mismatch_netlist(case(), 4, only={"buf2"})[1]
    for f, p in zip(full, part):
        assert p[3] == (f[3] if f[0] == "buf2" else 0.0)
    with pytest.raises(mm.MismatchError):
        mm.mismatch_netlist(case(), 4, only={"nosuch"})


# ---- the ring opened at its fb stage (open_ring) and the lock control (control_at)

RING = """* a ring for the test (written for it): mux, two stages, banks, a keeper between out and fb
.subckt ring vdd vss vctrl ref sel b0 b1 out fb y
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Xb1 vdd vss out b0 b1
+ cap_bank
Xb2 vdd vss fb b0 b1 cap_bank
* keeper: outb = NOT out, a PMOS on fb gated by a NAND of fb and outb
Nkop outb out vdd vdd pmos_slvt nfin=1 l=20n
Nkn1 kb fb k1 vss nmos_slvt nfin=2 l=20n
Nkx fb out vdd vdd pmos_slvt nfin=8 l=20n
Cf_fb fb vss {9.5f*cscale}
Cw_y y vss {cwire}
.ends ring
"""


def test_open_ring_rewires_only_what_joins_out_and_fb():
    text, ports, rewired, counts = mm.open_ring(RING, "ring_a", cell_names=lambda c, k: f"{c}_m{k}")
    assert ports == "vdd vss vctrl ref sel b0 b1 out fb y outd".split()
    assert rewired == ["Xs2", "Nkx"]
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_a vdd vss vctrl ref sel b0 b1 out fb y outd"
    assert lines[-1] == ".ends ring_a"
    body = {ln.split()[0]: ln for ln in lines[1:-1]}
    assert body["Xs2"] == "Xs2 vdd vss vctrl outd fb starved_inv_m2"
    assert body["Xs1"] == "Xs1 vdd vss vctrl y out starved_inv_m1"
    assert body["Nkx"] == "Nkx fb outd vdd vdd pmos_slvt nfin=8 l=20n"
    # the keeper's inverter on out alone stays on out; the continuation line is joined
    assert body["Nkop"] == "Nkop outb out vdd vdd pmos_slvt nfin=1 l=20n"
    assert body["Xb1"] == "Xb1 vdd vss out b0 b1 cap_bank_m1"
    assert body["Cf_fb"] == "Cf_fb fb vss {9.5f*cscale}"
    # every element of the ring is there, once, and the counts are per cell
    assert sorted(body) == sorted(["Xmux", "Xs1", "Xs2", "Xb1", "Xb2", "Nkop", "Nkn1", "Nkx",
                                   "Cf_fb", "Cw_y"])
    assert counts == {"inj_mux": 1, "starved_inv": 2, "cap_bank": 2}


def test_open_ring_second_copy_takes_the_later_cells():
    n = {"inj_mux": 1, "starved_inv": 2, "cap_bank": 2}
    text = mm.open_ring(RING, "ring_l", cell_names=lambda c, k: f"{c}_m{n[c] + k}")[0]
    assert "Xs1 vdd vss vctrl y out starved_inv_m3" in text
    assert "Xs2 vdd vss vctrl outd fb starved_inv_m4" in text
    assert "Xmux vdd vss fb ref sel y inj_mux_m2" in text


def test_open_ring_on_the_project_ring():
    ring = open(os.path.join(ROOT, "circuits", "ring.sp")).read()
    text, ports, rewired, counts = mm.open_ring(ring, "ring_a")
    assert ports[-1] == "outd" and "out" in ports and "fb" in ports
    assert "Xs2" in rewired
    # each element line of ring.sp's body is in the opened ring, with outd only where rewired
    _p, body = mm.ring_body(ring)
    got = text.splitlines()[1:-1]
    assert len(got) == len(body)
    for a, b in zip(body, got):
        if a.split()[0] in rewired:
            assert b.split()[1:] != a.split()[1:] and "outd" in b.split()
        else:
            assert b.split() == a.split()


def test_open_ring_errors():
    with pytest.raises(mm.MismatchError):          # no element joins out and fb
        mm.open_ring(RING.replace("Xs2 vdd vss vctrl out fb", "Xs2 vdd vss vctrl outx fb")
                     .replace("Nkx fb out", "Nkx fb outx"), "r")
    with pytest.raises(mm.MismatchError):          # an element the slice cannot read
        mm.open_ring(RING.replace("Cw_y y vss {cwire}", "Vx y vss 0"), "r")
    with pytest.raises(mm.MismatchError):          # a dot card inside the body
        mm.open_ring(RING.replace("Cw_y y vss {cwire}", ".param k=1"), "r")
    with pytest.raises(mm.MismatchError):          # no such subcircuit
        mm.open_ring(RING, "r", name="nosuch")
    with pytest.raises(mm.MismatchError):          # the new port exists already
        mm.open_ring(RING, "r", drive="y")
    with pytest.raises(mm.MismatchError):          # a port missing
        mm.open_ring(RING, "r", dst="fbx")


def test_element_nodes():
    assert mm.element_nodes("Xa n1 n2 cell w=1") == ("Xa", ["n1", "n2"], "cell")
    assert mm.element_nodes("N1 d g s b nmos_rvt nfin=2") == ("N1", ["d", "g", "s", "b"], None)
    assert mm.element_nodes("C1 a 0 {1f}") == ("C1", ["a", "0"], None)
    for bad in ("Xa", "N1 d g s", "C1 a", "B1 a 0 v=1", "Xa n1 cell m = 2"):
        with pytest.raises(mm.MismatchError):
            mm.element_nodes(bad)


def test_control_at_parabola():
    # f = 4 + 10 v - 8 v^2 (GHz): the target 6.5 at v = (10 - sqrt(100 - 80)) / 16
    f = lambda v: 4 + 10 * v - 8 * v * v  # noqa: E731
    pts = [(v, f(v)) for v in (0.5, 0.3, 0.4)]      # unsorted on purpose
    v = mm.control_at(6.5, pts)
    assert v == pytest.approx((10 - math.sqrt(20)) / 16, abs=1e-12)
    # a line through the three gives the linear answer; a falling curve works as well
    assert mm.control_at(2.5, [(0.0, 1.0), (1.0, 3.0), (2.0, 5.0)]) == pytest.approx(0.75)
    assert mm.control_at(2.5, [(0.0, 5.0), (1.0, 3.0), (2.0, 1.0)]) == pytest.approx(1.25)
    with pytest.raises(mm.MismatchError):           # outside the measured frequencies
        mm.control_at(7.5, pts)
    with pytest.raises(mm.MismatchError):           # not monotonic
        mm.control_at(2.0, [(0.0, 1.0), (1.0, 3.0), (2.0, 2.5)])
    with pytest.raises(mm.MismatchError):           # two points only
        mm.control_at(2.0, [(0.0, 1.0), (1.0, 3.0)])
    with pytest.raises(mm.MismatchError):           # a repeated control
        mm.control_at(2.0, [(0.0, 1.0), (0.0, 3.0), (1.0, 4.0)])


def test_bench_slice_takes_the_ring_from_ring_sp(monkeypatch):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import mismatch as mb
    text, ports, rewired = mb.ring_subckts()
    # both rings carry every element of ring.sp; each cell instance has its own copy
    _p, body = mm.ring_body(open(os.path.join(ROOT, "circuits", "ring.sp")).read())
    assert text.count(".ends ") == 2 and len(text.splitlines()) == 2 * (len(body) + 2)
    counts = mm.open_ring(open(os.path.join(ROOT, "circuits", "ring.sp")).read(), "x")[3]
    assert mb.copies() == {c: 2 * k for c, k in counts.items()}
    for c, k in counts.items():
        for i in range(1, 2 * k + 1):
            assert text.count(f" {c}_m{i}\n") == 1
    a, b = mb.ring_lines(ports)
    pa, pb = a.split()[1:-1], b.split()[1:-1]
    assert pa[ports.index("outd")] == "outd" and pa[ports.index("out")] == "out"
    # the load copy: its fb stage driven by the slice's out, its own out/fb/y, no injection
    assert pb[ports.index("outd")] == "out"
    assert [pb[ports.index(p)] for p in ("out", "fb", "y", "ref", "sel", "vss")] == \
        ["out_l", "fb_l", "y_l", "0", "0", "0"]
    # the deck has no ring of its own: no fixed stage loads, the rings' instances instead
    mb.BAND, mb.CODE, mb.VCTRL, mb.VPUMP, mb.RTRIM = 6, 30, 0.38, 0.38, 12
    deck = mb.deck("h.sp", "n.sp", (-20e-12, -5e-12), "t", [".ic v(vbn)=0.3"], 0.7, 1000.0,
                   rref=700.0)
    assert a in deck and b in deck and "0.8f" not in deck and "starved_inv" not in deck
    # a port of ring.sp that the slice does not drive fails the bench
    fake = os.path.join(ROOT, "tests", "cases", "ring_extra_port.sp")
    monkeypatch.setattr(mb.coredeck, "RING", fake)
    with pytest.raises(mb.spice.SimError):
        mb.ring_subckts()


# ---- the bench's cost: calibration steps, the nominal from the calibration, the band search's
# runs kept, the slice's step

def test_calibration_step_first_and_secant():
    # one run: the share `first` of the way to the measured value
    assert mm.calibration_step([(20.0, 10.0)]) == pytest.approx(10.0)
    assert mm.calibration_step([(20.0, 10.0)], first=0.5) == pytest.approx(15.0)
    # m(x) = 30 - x (slope -1: the full step alternates 20 -> 10 -> 20); the secant lands on 15
    assert mm.calibration_step([(20.0, 10.0), (10.0, 20.0)]) == pytest.approx(15.0)
    assert mm.calibration_step([(10.0, 20.0), (20.0, 10.0)]) == pytest.approx(15.0)
    # m(x) = 6 - 0.5 x (slope -0.5): fixed point 4, from either side
    m = lambda x: 6 - 0.5 * x  # noqa: E731
    assert mm.calibration_step([(0.0, m(0.0)), (6.0, m(6.0))]) == pytest.approx(4.0)
    assert mm.calibration_step([(6.0, m(6.0)), (0.0, m(0.0))]) == pytest.approx(4.0)
    # only the last two runs count: an earlier run on another line changes nothing
    assert mm.calibration_step([(100.0, -7.0), (0.0, m(0.0)), (6.0, m(6.0))]) == pytest.approx(4.0)


def test_calibration_step_bounds():
    # m rising with x (slope 0.5, fixed point 10): the full step, not the secant's double one
    m = lambda x: 5 + 0.5 * x  # noqa: E731
    assert mm.calibration_step([(20.0, m(20.0)), (15.0, m(15.0))]) == pytest.approx(12.5)
    # slope 2 (>= 1): the full step
    assert mm.calibration_step([(1.0, 2.0), (2.0, 4.0)]) == pytest.approx(4.0)
    # slope -9: g = 0.1 is kept at lo = 0.2
    assert mm.calibration_step([(0.0, 9.0), (1.0, 0.0)]) == pytest.approx(0.8)
    assert mm.calibration_step([(0.0, 9.0), (1.0, 0.0)], lo=0.1) == pytest.approx(0.9)
    # two runs at one deck value: the first step's share
    assert mm.calibration_step([(3.0, 1.0), (3.0, 2.0)], first=0.5) == pytest.approx(2.5)


def test_calibration_step_errors():
    with pytest.raises(mm.MismatchError):
        mm.calibration_step([])
    with pytest.raises(mm.MismatchError):
        mm.calibration_step([(1.0, float("nan"))])
    with pytest.raises(mm.MismatchError):
        mm.calibration_step([(1.0, 2.0)], lo=0.5, hi=0.4)
    with pytest.raises(mm.MismatchError):
        mm.calibration_step([(1.0, 2.0)], lo=0.0)
    with pytest.raises(mm.MismatchError):
        mm.calibration_step([(1.0, 2.0)], first=1.5)


def bench():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import mismatch as mb
    return mb


def fake_slice(mb, high, ds2, zero):
    """A stand-in for run_seed: out's high time and outd's fall to fb's rise as functions of the
    deck's HALF and DS2, and a charge zero at `zero` (s) whatever the targets; records each run."""
    runs = []

    def run_seed(seed, base, header, work, dts, log, check_high=True):
        runs.append((seed, tuple(dts), mb.HALF, mb.DS2, check_high))
        return {"high": high(mb.HALF), "ds2": ds2(mb.DS2), "z": zero, "dts": tuple(dts),
                "e_clk": 1e-12}
    return run_seed, runs


def test_settled():
    mb = bench()
    ok, target = mb.settled({"z": -10e-12, "dts": (-4e-12, -28e-12)}, -16e-12)
    assert ok and target == pytest.approx(-10e-12)            # the middle is -16 ps
    ok, target = mb.settled({"z": -30e-12, "dts": (-28e-12, -4e-12)}, -20e-12)
    assert not ok and target == pytest.approx(-34e-12)        # middle -16, center 4 ps above it
    assert mb.settled({"z": -2.6e-12, "dts": (-3e-12, -1e-12)}, -2e-12)[0]   # within 1.5 ps
    assert not mb.settled({"z": -4.6e-12, "dts": (-3e-12, -1e-12)}, -2e-12)[0]


def test_calibrate_settles(monkeypatch):
    mb = bench()
    # tt-like: high falls a little with HALF, ds2 rises with DS2 (its fixed points 36.2 and 32.0 ps)
    high = lambda x: 36.2e-12 - 0.1 * (x - 36.2e-12)  # noqa: E731
    ds2 = lambda x: 32.0e-12 + 0.6 * (x - 32.0e-12)  # noqa: E731
    run_seed, runs = fake_slice(mb, high, ds2, -14e-12)
    monkeypatch.setattr(mb, "run_seed", run_seed)
    monkeypatch.setattr(mb, "HALF", 39e-12)
    monkeypatch.setattr(mb, "DS2", 38e-12)
    center = mb.calibrate("b", "h", "w", -16e-12, lambda m: None)
    # settled: the last run's measured values within CAL_TOL of the deck's (not of the fixed point)
    assert abs(high(mb.HALF) - mb.HALF) <= mb.CAL_TOL and abs(ds2(mb.DS2) - mb.DS2) <= mb.CAL_TOL
    assert runs[-1][2] == mb.HALF and runs[-1][3] == mb.DS2
    assert abs(mb.HALF - 36.2e-12) < 1e-13        # slope -0.1: the secant's second step lands
    # the full step first (HALF 39 -> 36.5 ps), the nominal deck, the out-high check off
    assert runs[1][2] == pytest.approx(high(39e-12)) and runs[1][3] == pytest.approx(ds2(38e-12))
    assert len(runs) == 3 and all(r[0] == 0 and r[4] is False for r in runs)
    # first run around -16 ps (-28 and -4), the zero at -14 ps: then centred on it
    assert runs[0][1] == pytest.approx((-28e-12, -4e-12))
    assert runs[1][1] == pytest.approx((-26e-12, -2e-12)) and center == pytest.approx(-14e-12)


def test_calibrate_alternating_and_failing(monkeypatch):
    mb = bench()
    # ff-like: high falls steeply with HALF (slope -1.1: a full step alternates); settles anyway
    high = lambda x: 42e-12 - 1.1 * (x - 42e-12)  # noqa: E731
    run_seed, runs = fake_slice(mb, high, lambda x: x, -14e-12)
    monkeypatch.setattr(mb, "run_seed", run_seed)
    monkeypatch.setattr(mb, "HALF", 39e-12)
    monkeypatch.setattr(mb, "DS2", 38e-12)
    mb.calibrate("b", "h", "w", -16e-12, lambda m: None)
    assert abs(high(mb.HALF) - mb.HALF) <= mb.CAL_TOL and len(runs) == 3
    # a measured value that runs away from the deck's: the calibration fails, never settles
    run_seed, runs = fake_slice(mb, lambda x: 3 * x, lambda x: x, -14e-12)
    monkeypatch.setattr(mb, "run_seed", run_seed)
    monkeypatch.setattr(mb, "HALF", 39e-12)
    with pytest.raises(mb.spice.SimError):
        mb.calibrate("b", "h", "w", -16e-12, lambda m: None)
    assert len(runs) == mb.CAL_RUNS


def test_presets_take_the_band_and_its_three_runs_from_the_steered_presets(monkeypatch):
    mb = bench()
    pre = dict(band=5, freq={8: 5.3e9, 24: 2.6e9, 4: 6.55e9, 5: 6.31e9, 6: 6.05e9},
               fmid=(6.31e9, 0.401), flo=(5.4e9, 0.302), fhi=(7.1e9, 0.497))
    seen = []
    monkeypatch.setattr(mb.coredeck, "steered_presets",
                        lambda work, ndiv, vdd, rtrim, log: seen.append((ndiv, rtrim)) or pre)
    monkeypatch.setattr(mb.rccal, "run_calibration", lambda *a: 12)
    codes = []
    monkeypatch.setattr(mb.coredeck, "pump_code", lambda flo, fhi, n, f_mid=None, rtrim=None:
                        codes.append((flo, fhi, n, f_mid, rtrim)) or (21, 70.0, 90.0))
    mb.presets("w", "h", "n", 0.7, lambda m: None)
    assert seen == [(24, 12)]
    assert codes == [(5.4e9, 7.1e9, 24, 6.31e9, 12)]
    assert mb.BAND == 5 and mb.CODE == 21
    # the control: where the parabola through the three runs (mid's own, not flo's twice)
    # reaches 6 GHz
    pts = [(0.302, 5.4e9), (0.401, 6.31e9), (0.497, 7.1e9)]
    assert mb.VCTRL == pytest.approx(mm.control_at(24 / 4e-9, pts))
    swapped = [(0.302, 5.4e9), (0.497, 7.1e9), (0.401, 6.31e9)]
    assert mm.control_at(24 / 4e-9, swapped) == pytest.approx(mb.VCTRL)


def test_slice_deck_step():
    mb = bench()
    mb.BAND, mb.CODE, mb.VCTRL, mb.VPUMP, mb.RTRIM = 6, 30, 0.38, 0.38, 12
    deck = mb.deck("h.sp", "n.sp", (-20e-12, -5e-12), "t", [".ic v(vbn)=0.3"], 0.7, 1000.0,
                   rref=700.0)
    tran = [ln for ln in deck.splitlines() if ln.startswith("tran ")]
    assert tran == [f"tran 0.5p {mb.TSTOP:.4e} 0 {mb.TMAX:.4e} uic"] and mb.TMAX == 20e-12
    # no source whose only purpose is breakpoints: every V source drives a node of the slice (cl
    # drives the closing of the ring)
    assert "pace" not in deck.lower()
    assert ".option method=trap chgtol=1e-17" in deck


# ---- the slice as the core takes the reference (refbuf), the core's wire loads, the closing

def slice_deck(mb, rref=700.0):
    mb.BAND, mb.CODE, mb.VCTRL, mb.VPUMP, mb.RTRIM = 5, 22, 0.342, 0.342, 0b10110
    return mb.deck("h.sp", "n.sp", (-20e-12, -5e-12), "t", [".ic v(vbn)=0.3"], 0.7, 1000.0,
                   rref=rref)


def instance(deck, cell):
    lines = [ln.split() for ln in deck.splitlines() if ln.split()[-1:] == [cell]
             and ln.startswith("X")]
    assert len(lines) == 1, cell
    return lines[0][1:-1]


def test_slice_takes_the_reference_as_the_core_does():
    mb = bench()
    deck = slice_deck(mb)
    # the pin driven through the clock buffer's resistance, into refbuf
    assert "Rref_drv ref_drv ref 700.0" in deck and re.search(r"^Vref ref_drv 0 PWL", deck, re.M)
    assert instance(deck, "refbuf") == ["vdd", "0", "ref", "refc", "refs"]
    # refc to the mux (the opened ring's ref port) and the PFD; refs to the select gate,
    # lock_sense and rc_cal: each block's reference port as rotrak_core.sp wires it
    _p, ports, _r = mb.ring_subckts()
    assert instance(deck, mb.RING_A)[ports.index("ref")] == "refc"
    assert instance(deck, mb.RING_L)[ports.index("ref")] == "0"
    assert instance(deck, "pfd")[2] == "refc"
    assert instance(deck, "sel_gate")[4] == "refs"
    assert instance(deck, "lock_sense")[2] == "refs"
    assert instance(deck, "rc_cal")[:5] == ["vdd", "0", "vbn", "cal_en", "refs"]
    core = open(os.path.join(ROOT, "circuits", "rotrak_core.sp")).read()
    for cell, port in (("pfd", 2), ("sel_gate", 4), ("lock_sense", 2), ("rc_cal", 4)):
        line = next(ln.split() for ln in core.splitlines() if ln.split()[-1:] == [cell])
        assert line[1 + port] == instance(deck, cell)[port], cell
    # the replica idle at the trim code (r1, r2, r4 high), the pin's figure instant saved
    assert "Vcal_en cal_en_drv 0 0" in deck
    assert [f"Vr{i} r{i}_drv 0 {{vdd}}" in deck for i in range(5)] == [False, True, True, False,
                                                                      True]
    assert "v(ref)" in next(ln for ln in deck.splitlines() if ln.startswith("save "))
    with pytest.raises(mb.spice.SimError):
        slice_deck(mb, rref=0.0)
    with pytest.raises(mb.spice.SimError):
        slice_deck(mb, rref=float("nan"))


def test_slice_carries_every_wire_load_of_the_core():
    mb = bench()
    deck = slice_deck(mb)
    nets = mb.core_wire_nets()
    core = open(os.path.join(ROOT, "circuits", "rotrak_core.sp")).read()
    core_nets = re.findall(r"^Cw_\S+\s+(\S+)\s+vss\s+\{cwire\}", core, re.M)
    assert len(core_nets) > 20
    for n in core_nets:
        if n in mb.WIRE_NOT_IN_SLICE:
            assert n not in nets
        else:
            assert mb.WIRE_RENAMED.get(n, n) in nets
            assert f"Cw_{mb.WIRE_RENAMED.get(n, n)} {mb.WIRE_RENAMED.get(n, n)} 0 {{cwire}}" in deck
    # the port nets among them, and the divider's last is the slice's lastd
    for n in ("ref", "clk_out", "div", "b0", "c5", "nsel", "inj_en", "rstb", "r4", "cal_en",
              "bias_en", "lastd"):
        assert n in nets
    assert "last" not in nets


def test_core_wire_nets_fail_on_an_unreadable_core(monkeypatch, tmp_path):
    mb = bench()
    bad = tmp_path / "core.sp"
    bad.write_text(".subckt rotrak_core vdd vss ref\nXrb vdd vss ref refc refs refbuf\n"
                   "Cw_p_ref ref vdd {cwire}\n.ends rotrak_core\n")
    monkeypatch.setattr(mb.coredeck, "CORE", str(bad))
    with pytest.raises(mb.spice.SimError):
        mb.core_wire_nets()
    bad.write_text(".subckt rotrak_core vdd vss ref\nXrb vdd vss ref refc refs refbuf\n"
                   ".ends rotrak_core\n")
    with pytest.raises(mb.spice.SimError):
        mb.core_wire_nets()


def test_closing_follows_out_between_the_ramps():
    mb = bench()
    deck = slice_deck(mb)
    assert "Boutd outd 0 V = v(outd_pwl) + v(cl) * (v(out) - v(outd_pwl))" in deck
    assert re.search(r"^Voutd outd_pwl 0 PWL", deck, re.M)
    times = mb.closing_times()
    assert len(times) == len(mb.T_EDGES)
    for (tc, to), T in zip(times, mb.T_EDGES):
        assert tc == pytest.approx(T + mb.CLOSE_AT)
        assert to == pytest.approx(T + 2 * mb.PERIOD + mb.OPEN_AFTER)
    # cl: 0 before the first closing, 1 between a closing and its opening, 0 after
    pts = [float(x) for x in deck.split("Vcl cl 0 PWL(")[1].split(")")[0].split()]
    t, v = np.array(pts[0::2]), np.array(pts[1::2])
    for tc, to in times:
        assert np.interp(tc - mb.CL_EDGE, t, v) == 0 and np.interp(tc + mb.CL_EDGE, t, v) == 1
        assert np.interp(0.5 * (tc + to), t, v) == 1 and np.interp(to + mb.CL_EDGE, t, v) == 0


def test_check_closing():
    mb = bench()
    t = np.linspace(0, mb.TSTOP, 200001)
    low = np.zeros_like(t)
    mb.check_closing(t, low, 0.7, 0)              # out low over every ramp: passes
    tc, to = mb.closing_times()[1]
    v = np.where(np.abs(t - tc) < 2e-12, 0.35, 0.0)   # out high over a closing ramp: fails
    with pytest.raises(mb.spice.SimError):
        mb.check_closing(t, v, 0.7, 3)
    # at an opening (after the measured edges) out may be anywhere
    mb.check_closing(t, np.where(np.abs(t - to) < 2e-12, 0.35, 0.0), 0.7, 3)
    with pytest.raises(mb.spice.SimError):         # a run that stops short
        mb.check_closing(t[t < 5e-9], low[t < 5e-9], 0.7, 0)


def test_first_excess():
    # the first period 1.0 ps long at dt = -20 ps and 3.0 ps at -4 ps over a natural 166 ps:
    # at z = -12 ps, 2.0 ps of excess
    p = 166e-12
    assert mm.first_excess(-20e-12, p + 1e-12, -4e-12, p + 3e-12, -12e-12, p) == \
        pytest.approx(2e-12, abs=1e-16)
    # the two cycles in either order
    assert mm.first_excess(-4e-12, p + 3e-12, -20e-12, p + 1e-12, -12e-12, p) == \
        pytest.approx(2e-12, abs=1e-16)
    # a first period shorter than the natural one gives a negative excess
    assert mm.first_excess(-20e-12, p - 1e-12, -4e-12, p - 3e-12, -12e-12, p) == \
        pytest.approx(-2e-12, abs=1e-16)
    for bad in ((None, p, -4e-12, p, 0.0, p), (-20e-12, p, -4e-12, p, 0.0, None),
                (-20e-12, float("nan"), -4e-12, p, 0.0, p), (-20e-12, p, -4e-12, p, 0.0, -p),
                (-4e-12, p, -4e-12, p, 0.0, p)):
        with pytest.raises(mm.MismatchError):
            mm.first_excess(*bad)


def test_design_options_from_the_command_line_and_the_environment():
    mb = bench()
    # none given: the sign-off run's defaults stay
    assert mb.design_options([], None, None, [1, 2]) == (None, [1, 2])
    assert mb.design_options([], "", None, [1, 2]) == (None, [1, 2])
    # one set of cells for the split by block, through the environment as `signoff sim` passes it
    only, seeds = mb.design_options([], "--only inj_mux,starved_inv,cap_bank", None, [1, 2])
    assert only == ["inj_mux", "starved_inv", "cap_bank"] and seeds == [1, 2]
    # the command line and the environment together; seeds none = the nominal only
    assert mb.design_options(["--seeds", "3,5"], "--only cpump", None, [1]) == (["cpump"], [3, 5])
    assert mb.design_options([], "--seeds none", None, [1]) == (None, [])
    for argv, env in ((["--only"], None), ([], "--only ,"), ([], "--split cpump"),
                      ([], "--seeds x")):
        with pytest.raises((mb.spice.SimError, ValueError)):
            mb.design_options(argv, env, None, [1])


def test_only_ring_cells_reach_every_copy(monkeypatch, tmp_path):
    """--only with the ring's cells shifts every copy of them in both rings (a design run that
    passed the copies' names, CELL_m1 .., stopped with 'no subcircuit cap_bank_m1')."""
    mb = bench()
    seen = {}
    real = mm.mismatch_netlist

    class Stop(Exception):
        pass

    def draw(text, seed, copies=None, only=None):
        t, d = real(text, seed, copies=copies, only=only)
        seen["draws"] = d
        raise Stop
    monkeypatch.setattr(mb.mm, "mismatch_netlist", draw)
    monkeypatch.setattr(mb, "ONLY", ["inj_mux", "starved_inv", "cap_bank"])
    base = "".join(open(os.path.join(ROOT, "circuits", f"{c}.sp")).read() + "\n"
                   for c in mb.slice_cells())
    with pytest.raises(Stop):
        mb.run_seed(1, base, "header.sp", str(tmp_path), (0.0, 1e-12), print)
    shifted = {name for name, _dev, _nfin, dv in seen["draws"] if dv != 0}
    copies = mb.copies()
    assert shifted == {f"{c}_m{i}" for c in ("inj_mux", "starved_inv", "cap_bank")
                       for i in range(1, copies[c] + 1)}


# ---- the lock-sense flags at each seed's zero-charge point (flag cycles, the lock detector's rule)

VDD = 0.7


def ramp(t, t0, v0, v1, edge=10e-12):
    """A level v0 that moves to v1 over `edge` centred on t0 (t0 None: stays at v0)."""
    if t0 is None:
        return np.full_like(t, v0)
    return v0 + (v1 - v0) * np.clip((t - t0) / edge + 0.5, 0.0, 1.0)


def flag_table(T=1e-9, dt=-16e-12, sel_on=-100e-12, sel_off=80e-12, cku=40e-12, ckd=45e-12,
               up=(0, None), dn=(0, None), cmp=(0, 200e-12), stop=3e-9):
    """A waveform table of one window (reference edge at T): ref and fb rise (fb dt after ref),
    sel high from T + sel_on to T + sel_off, lock_sense's clocks rise at T + cku and T + ckd
    (None: no rise), and each of ld_up, ld_dn, ld_cmp starts at a level and moves to the other
    at T + the given time (None: holds)."""
    t = np.arange(0.0, stop, 1e-12)
    at = lambda x: None if x is None else T + x  # noqa: E731
    w = {"ref": ramp(t, T, 0, VDD), "fb": ramp(t, T + dt, 0, VDD),
         "sel": ramp(t, T + sel_on, 0, VDD) - ramp(t, T + sel_off, 0, VDD),
         "cku": ramp(t, at(cku), 0, VDD) - ramp(t, at(cku) and at(cku) + 150e-12, 0, VDD),
         "ckd": ramp(t, at(ckd), 0, VDD) - ramp(t, at(ckd) and at(ckd) + 150e-12, 0, VDD)}
    for n, (lev, when) in (("ld_up", up), ("ld_dn", dn), ("ld_cmp", cmp)):
        w[n] = ramp(t, at(when), lev * VDD, (1 - lev) * VDD)
    return t, w


def read(t, w, T=1e-9):
    return mm.read_flags(t, w, T, T + 0.5e-9, 2.7e-9, VDD, "test")


def test_read_flags_good_and_bad_windows():
    t, w = flag_table()
    r = read(t, w)
    assert (r["up"], r["dn"], r["cmp_changed"], r["premise"]) == (0, 0, 1, None)
    assert r["dt"] == pytest.approx(-16e-12, abs=1e-15)
    assert mm.cycle_good(r["up"], r["dn"], r["cmp_changed"]) == 1
    # the ring late: ld_up set 100 ps after the edge (flags change before the read)
    t, w = flag_table(up=(0, 100e-12))
    r = read(t, w)
    assert (r["up"], r["dn"], r["cmp_changed"], r["premise"]) == (1, 0, 1, None)
    # ld_dn held at 1 from an earlier window: read as 1
    t, w = flag_table(dn=(1, None))
    assert read(t, w)["dn"] == 1
    # ld_cmp did not change (the flags 0): a bad cycle by the lock detector's rule
    t, w = flag_table(cmp=(1, None))
    r = read(t, w)
    assert (r["up"], r["dn"], r["cmp_changed"], r["premise"]) == (0, 0, 0, None)
    assert mm.cycle_good(r["up"], r["dn"], r["cmp_changed"]) == 0


def test_read_flags_premises_fail_the_reading():
    cases = {
        "changes after the read": dict(up=(0, 700e-12)),        # a planted late change
        "sel opens after ref": dict(sel_on=5e-12),
        "DN flop not clocked": dict(ckd=None),
        "UP flop not clocked": dict(cku=None),
        "sel still high at the read": dict(sel_off=600e-12),
    }
    for name, kw in cases.items():
        t, w = flag_table(**kw)
        r = read(t, w)
        assert r["premise"], name
        assert r["up"] is None and r["dn"] is None and r["cmp_changed"] is None, name
    # a flag half-way between the rails at the read (an unresolved flop)
    t, w = flag_table()
    w["ld_dn"] = np.full_like(t, 0.5 * VDD)
    assert "not at a rail" in read(t, w)["premise"]
    # a run that stops before the next window: the hold cannot be checked
    t, w = flag_table(stop=2.0e-9)
    assert "does not hold" in read(t, w)["premise"]


def test_cycle_good_is_the_lock_detectors_rule():
    # rtl/rotrak_lockdet.sv: bad = up_s | dn_s | (cmp_s == cmp_d)
    for up in (0, 1):
        for dn in (0, 1):
            for ch in (0, 1):
                assert mm.cycle_good(up, dn, ch) == int(not (up or dn or not ch))
    with pytest.raises(mm.MismatchError):
        mm.cycle_good(None, 0, 1)


def cyc(dt, up=0, dn=0, ch=1, premise=None):
    return {"dt": dt, "up": up, "dn": dn, "cmp_changed": ch, "premise": premise}


def test_flag_verdict_brackets_z():
    z = -16e-12
    v = mm.flag_verdict(z, [cyc(z - 1.4e-12), cyc(z + 1.6e-12)], 3e-12)
    assert (v["up"], v["dn"], v["cmp_changed"], v["good"], v["premise"]) == (0, 0, 1, 1, None)
    # in either order
    assert mm.flag_verdict(z, [cyc(z + 1.6e-12), cyc(z - 1.4e-12)], 3e-12)["good"] == 1
    # the upper cycle reads ld_up: a threshold inside the bracket, ld_up at z unknown, not good
    v = mm.flag_verdict(z, [cyc(z - 1.5e-12), cyc(z + 1.5e-12, up=1)], 3e-12)
    assert v["up"] is None and v["dn"] == 0 and v["good"] == 0 and v["premise"] is None
    # both read ld_dn: ld_dn = 1 at z (monotonic), bad
    v = mm.flag_verdict(z, [cyc(z - 1.5e-12, dn=1), cyc(z + 1.5e-12, dn=1)], 3e-12)
    assert v["dn"] == 1 and v["good"] == 0
    # ld_cmp unchanged in one of them: not good
    assert mm.flag_verdict(z, [cyc(z - 1e-12), cyc(z + 1e-12, ch=0)], 3e-12)["good"] == 0


def test_flag_verdict_premises():
    z = -16e-12
    # both on one side of z (a planted misplacement): no verdict, not good
    v = mm.flag_verdict(z, [cyc(z + 0.5e-12), cyc(z + 2e-12)], 3e-12)
    assert v["good"] == 0 and "bracket" in v["premise"]
    # bracketing but one too far from z
    v = mm.flag_verdict(z, [cyc(z - 4e-12), cyc(z + 1e-12)], 3e-12)
    assert v["good"] == 0 and "more than" in v["premise"]
    # a cycle whose own premise failed: its reason passes through, even if its flags look good
    v = mm.flag_verdict(z, [cyc(z - 1e-12), cyc(z + 1e-12, premise="late change")], 3e-12)
    assert v["good"] == 0 and v["premise"] == "late change"
    # one cycle only
    assert mm.flag_verdict(z, [cyc(z)], 3e-12)["premise"]
    with pytest.raises(mm.MismatchError):
        mm.flag_verdict(float("nan"), [cyc(z), cyc(z)], 3e-12)


def charge_table(dts=(-28e-12, -4e-12), qs=(-2e-16, 1e-16), meas_off=0.7e-12, t_inj=(1e-9, 5e-9)):
    """ref and fb edges of two injected cycles (fb meas_off later than the targets dts) and a
    pump current whose charge over each cycle's window is qs."""
    t = np.arange(0.0, 9.6e-9, 1e-12)
    ref = sum(ramp(t, T, 0, VDD) - ramp(t, T + 1e-9, 0, VDD) for T in t_inj)
    fb = sum(ramp(t, T + d + meas_off, 0, VDD) - ramp(t, T + d + meas_off + 1e-9, 0, VDD)
             for T, d in zip(t_inj, dts))
    i = np.zeros_like(t)
    for T, q in zip(t_inj, qs):      # a smooth pulse of charge q, 20 ps wide, 50 ps after T
        i += q * np.exp(-0.5 * ((t - T - 50e-12) / 20e-12) ** 2) / (20e-12 * np.sqrt(2 * np.pi))
    return t, ref, fb, i


def test_flag_placement_takes_z_and_the_offset():
    plan = dict(vdd=VDD, q_win=[-0.1e-9, 3.9e-9], t_inj=[1e-9, 5e-9], dts=[-28e-12, -4e-12],
                delta=1.5e-12, settle_tol=1.5e-12)
    t, ref, fb, i = charge_table()
    p = mm.flag_placement(t, ref, fb, i, plan)
    # measured dt -27.3 and -3.3 ps, charges -2 and +1 (x 1e-16): zero at -27.3 + 16 = -11.3 ps
    assert p["z"] == pytest.approx(-11.3e-12, abs=0.02e-12)
    assert p["offset"] == pytest.approx(0.7e-12, abs=0.01e-12)
    assert p["settled"] and p["targets"] == pytest.approx([-13.5e-12, -10.5e-12], abs=0.03e-12)
    # the zero outside the two cycles (and far from their middle): no targets
    t, ref, fb, i = charge_table(qs=(1e-16, 2e-16))
    p = mm.flag_placement(t, ref, fb, i, plan)
    assert not p["settled"] and p["targets"] is None
    # a run without the second cycle's fb edge fails
    t, ref, fb, i = charge_table()
    fb[t > 4.5e-9] = 0.0
    with pytest.raises(mm.MismatchError):
        mm.flag_placement(t, ref, fb, i, plan)


def test_flag_pulses_place_outd_and_last_as_the_deck_places_a_cycle():
    T, dt, ds2, half, period, e = 10e-9, -16e-12, 34e-12, 37e-12, 4e-9 / 24, 15e-12
    ps = mm.flag_pulses(T, dt, ds2=ds2, half=half, period=period, tr_outd=e, tr=10e-12, vdd=VDD)
    tf = T + dt - ds2
    for key, rise in (("outd1", tf - half), ("outd0", tf - half - period)):
        v0, v1, td, tr, tfall, pw, per = ps[key]
        assert (v0, v1, tr, tfall) == (0.0, VDD, e, e) and per > 1e-6
        assert td + tr / 2 == pytest.approx(rise)                    # mid-rise at the deck's tu
        assert td + tr + pw + tfall / 2 == pytest.approx(rise + half)  # mid-fall half later
    v0, v1, td, tr, tfall, pw, per = ps["last"]
    assert td + tr / 2 == pytest.approx(tf - half - period + 60e-12)
    assert td + tr + pw + tfall / 2 == pytest.approx(tf - half + 60e-12)


def test_slice_deck_with_flag_cycles():
    mb = bench()
    mb.BAND, mb.CODE, mb.VCTRL, mb.VPUMP, mb.RTRIM = 5, 22, 0.342, 0.342, 12
    d = mb.deck("h.sp", "n.sp", (-28e-12, -4e-12), "t", [], 0.7, 1000.0, rref=700.0,
                flags=[-17.5e-12, -14.5e-12])
    lines = d.splitlines()
    # the driver runs the transient: no tran, no write; ld_cmp and the clocks saved
    assert not [ln for ln in lines if ln.startswith(("tran ", "write "))]
    save = [ln for ln in lines if ln.startswith("save ")][0].split()
    assert {"v(ld_cmp)", "v(xls.cku)", "v(xls.ckd)", "v(ld_up)", "v(ld_dn)"} <= set(save)
    # the series chains end on outd_pwl and last, one PULSE a flag cycle's outd period and last
    el = {ln.split()[0]: ln.split()[1:3] for ln in lines if ln[:1] == "V"}
    for k in range(len(mb.T_FLAGS)):
        for p in ("outd0", "outd1", "last"):
            assert f"Vf{k}_{p}" in el and "PULSE(" in d.split(f"Vf{k}_{p} ")[1].split("\n")[0]
    ends = [v[0] for n, v in el.items() if n.startswith(("Vf", "Voutd", "Vlast"))]
    assert ends.count("outd_pwl") == 1 and ends.count("last") == 1
    # the reference PWL holds the flag cycles' edges
    assert f"{mb.T_FLAGS[1] - mb.TR / 2:.6e} 0" in d
    # without flags the deck is the batch one (tran and write, no PULSE)
    plain = mb.deck("h.sp", "n.sp", (-28e-12, -4e-12), "t", [], 0.7, 1000.0, rref=700.0)
    assert "PULSE(" not in plain and f"tran 0.5p {mb.TSTOP:.4e} 0 {mb.TMAX:.4e} uic" in plain
    with pytest.raises(mb.spice.SimError):
        mb.deck("h.sp", "n.sp", (-28e-12, -4e-12), "t", [], 0.7, 1000.0, rref=700.0, flags=[0.0])


def test_flags_line_and_the_flag_cycles_timing():
    mb = bench()
    r = {"z": -16e-12, "flag_cycles": [cyc(-17.4e-12), cyc(-14.6e-12, up=1)]}
    r["flags_z"] = mm.flag_verdict(r["z"], r["flag_cycles"], mb.FLAG_NEAR)
    line = mb.flags_line(3, r)
    assert line.startswith("mismatch.flags 3 ld_up x ld_dn 0 ld_cmp_changed 1 good 0 (")
    with pytest.raises(mb.spice.SimError):
        mb.flags_line(3, {"flags_z": None})
    # the flag cycles come after the natural cycle's closed ring and after the halt, each read
    # before the next one's first pulse, and the run ends after the last read
    assert mb.T_FLAGS[0] - 0.3e-9 > max(o for _c, o in mb.closing_times())
    assert mb.T_FLAGS[0] - 0.3e-9 > mb.TSTOP
    for a, b in zip(mb.T_FLAGS, mb.T_FLAGS[1:]):
        assert a + mb.FLAG_READ < b - mb.FLAG_NEXT and a + mb.FLAG_REF_W < b - 0.3e-9
    assert mb.TSTOP_FLAGS > mb.T_FLAGS[-1] + mb.FLAG_READ
