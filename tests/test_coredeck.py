"""Tests of benches/lib/coredeck.py through its public functions, with ngspice replaced:

* core_deck's bit sources: every code and enable bit of the core through the driver's
  resistance, with the code's levels (bitdrive.py), and bitdrive's measurement (its parse of the
  printed operating point, its extraction of the kit cell);
* run_core's step-trap retry (spice.run monkeypatched: a failure whose log holds "Timestep too
  small" once, then a success; two such failures; a failure of another kind);
* free_run's longer second run when the first holds fewer than six output edges (run_core
  monkeypatched to return synthetic square waves of known frequency);
* pick_band's rule on synthetic frequency tables (free_run monkeypatched): the slowest band whose
  count at mid control is at least 85 (a frequency not below 85/80 of the target N x 250 MHz, the
  logic's rule), with the band search's start on either side of the answer, band 0 too slow
  (raises), every band fast enough (31). The tables below are written against the kept frequency
  f_keep = 85/80 N x 250 MHz: run_pick multiplies each table by 85/80, so that each hand-worked
  answer is the one for the target named in its test; one test checks the 85/80 itself.

The answers are worked out by hand in each test from the table it builds.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import bitdrive, coredeck, spice  # noqa: E402

TREF = 4e-9


@pytest.fixture
def env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    return tmp_path


def deck_tmax(deck_path):
    """The max step of a deck's tran line."""
    m = re.search(r"^tran\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s+uic", Path(deck_path).read_text(), re.M)
    assert m, "no tran line in the deck"
    return float(m.group(2))


class FakeRun:
    """Stands in for spice.run: outcome k of the list for call k ('ok', 'trap' or 'other').
    A failure writes the deck's log the way ngspice would and raises SimError; a success writes
    out.raw (its contents are read by the fake read_raw)."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.tmax = []

    def __call__(self, deck, log_path=None, timeout_steps=None):
        self.tmax.append(deck_tmax(deck))
        what = self.outcomes[len(self.tmax) - 1]
        folder = os.path.dirname(deck)
        logf = os.path.splitext(deck)[0] + ".log"
        if what == "trap":
            Path(logf).write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n")
            raise spice.SimError("ngspice exited 1")
        if what == "other":
            Path(logf).write_text("singular matrix: check node x\n")
            raise spice.SimError("ngspice exited 1")
        Path(logf).write_text("No. of Data Rows : 100\n")
        Path(folder, "out.raw").write_text("fake")
        return "ok"


def fake_read_raw(tstop):
    def read(path):
        assert Path(path).read_text() == "fake"
        return {"time": np.linspace(0, tstop, 11), "v(clk_out)": np.zeros(11)}
    return read


def core_kw(tmax):
    return dict(band=3, code=20, ndiv=24, controls={"fmid": coredeck.RAMP, "inj_en": "0"},
                tmax=tmax, save="v(clk_out)", ref="0", rdrv=1234.5, rtrim=12, rref=567.8)


def test_run_core_trap_retried_at_the_retry_step(env, monkeypatch):
    fake = FakeRun(["trap", "ok"])
    monkeypatch.setattr(coredeck.spice, "run", fake)
    monkeypatch.setattr(coredeck.spice, "read_raw", fake_read_raw(20e-9))
    msgs = []
    data = coredeck.run_core(str(env), "r1", 20e-9, trap_retry=2e-12, log=msgs.append,
                             **core_kw(3.33e-12))
    assert fake.tmax == [pytest.approx(3.33e-12), pytest.approx(2e-12)]
    assert data["time"][-1] == pytest.approx(20e-9)
    folder = env / "r1"
    assert "Timestep too small" in (folder / "r1_trap.log").read_text()   # first log kept
    assert "Data Rows" in (folder / "r1.log").read_text()
    assert deck_tmax(folder / "r1.sp") == pytest.approx(2e-12)            # the deck as rerun
    assert not (folder / "out.raw").exists()                              # removed (keep_raw off)
    assert len(msgs) == 1 and "3.33 ps" in msgs[0] and "2.00 ps" in msgs[0]


def test_run_core_second_trap_stands(env, monkeypatch):
    fake = FakeRun(["trap", "trap", "ok"])
    monkeypatch.setattr(coredeck.spice, "run", fake)
    monkeypatch.setattr(coredeck.spice, "read_raw", fake_read_raw(20e-9))
    with pytest.raises(spice.SimError):
        coredeck.run_core(str(env), "r2", 20e-9, trap_retry=2e-12, **core_kw(3.33e-12))
    assert len(fake.tmax) == 2


def test_run_core_other_failure_not_retried(env, monkeypatch):
    fake = FakeRun(["other", "ok"])
    monkeypatch.setattr(coredeck.spice, "run", fake)
    monkeypatch.setattr(coredeck.spice, "read_raw", fake_read_raw(20e-9))
    with pytest.raises(spice.SimError):
        coredeck.run_core(str(env), "r3", 20e-9, trap_retry=2e-12, **core_kw(3.33e-12))
    assert len(fake.tmax) == 1


@pytest.mark.parametrize("retry,tmax", [(None, 3.33e-12), (2e-12, 2e-12), (2e-12, 1.5e-12)])
def test_run_core_trap_without_a_finer_retry_stands(env, monkeypatch, retry, tmax):
    # no retry asked for, or the run's step is already at or below the retry step
    fake = FakeRun(["trap", "ok"])
    monkeypatch.setattr(coredeck.spice, "run", fake)
    monkeypatch.setattr(coredeck.spice, "read_raw", fake_read_raw(20e-9))
    with pytest.raises(spice.SimError):
        coredeck.run_core(str(env), "r4", 20e-9, trap_retry=retry, **core_kw(tmax))
    assert len(fake.tmax) == 1


def test_run_core_short_run_raises(env, monkeypatch):
    monkeypatch.setattr(coredeck.spice, "run", FakeRun(["ok"]))
    monkeypatch.setattr(coredeck.spice, "read_raw", fake_read_raw(15e-9))
    with pytest.raises(spice.SimError, match="short of"):
        coredeck.run_core(str(env), "r5", 20e-9, **core_kw(3.33e-12))


def test_run_core_no_raw_raises(env, monkeypatch):
    def run_no_raw(deck, log_path=None, timeout_steps=None):
        return "ok"
    monkeypatch.setattr(coredeck.spice, "run", run_no_raw)
    with pytest.raises(spice.SimError, match="no raw"):
        coredeck.run_core(str(env), "r6", 20e-9, **core_kw(3.33e-12))


# ---- a raw file of an earlier run is never read as this one's (the real spice.run, with a
# stand-in ngspice on PATH that exits 0 with a clean log and writes nothing)

STALE_RAW = ("Title: an earlier run\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
             "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
             "\t1\tv(clk_out)\tvoltage\nValues:\n 0\t0.0\n\t0.0\n 1\t2e-08\n\t0.35\n")


def stale_run_core(env, monkeypatch, name):
    """A stand-in ngspice first on PATH, and an earlier run's out.raw (complete to 20 ns) in
    work/name; returns the raw file's path."""
    bindir = env / "bin"
    bindir.mkdir(exist_ok=True)
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\necho 'No. of Data Rows : 2'\nexit 0\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    raw = env / name / "out.raw"
    raw.parent.mkdir()
    raw.write_text(STALE_RAW)
    assert spice.read_raw(str(raw))["time"][-1] == pytest.approx(20e-9)   # readable, complete
    return raw


def test_run_core_stale_raw_is_not_read(env, monkeypatch):
    raw = stale_run_core(env, monkeypatch, "s1")
    with pytest.raises(spice.SimError, match="no raw"):
        coredeck.run_core(str(env), "s1", 20e-9, **core_kw(3.33e-12))
    assert not raw.exists()


def test_run_core_removes_a_stale_raw_itself(env, monkeypatch):
    # run_core's writer removes out.raw on its own, as for a deck whose write line spice.run
    # would not find among its outputs: here spice.run is told of no output
    raw = stale_run_core(env, monkeypatch, "s2")
    monkeypatch.setattr(coredeck.spice, "outputs_of", lambda text: [])
    with pytest.raises(spice.SimError, match="no raw"):
        coredeck.run_core(str(env), "s2", 20e-9, **core_kw(3.33e-12))
    assert not raw.exists()


# ---- free_run: a second run four times as long when the first holds fewer than six edges

def square(t0, tstop, f, first_edge, vdd, dt=1e-12):
    """A square wave with rising mid-supply crossings at first_edge + k / f (10 ps ramps)."""
    t = np.arange(0.0, tstop + dt / 2, dt)
    ph = ((t - first_edge) * f) % 1.0
    tr = 10e-12 * f
    v = np.where(ph < tr / 2, 0.5 + ph / tr, np.where(ph < 0.5 - tr / 2, 1.0,
                 np.where(ph < 0.5 + tr / 2, 0.5 - (ph - 0.5) / tr, np.where(ph < 1 - tr / 2, 0.0,
                                                                           0.5 + (ph - 1) / tr))))
    return t, vdd * np.clip(v, 0, 1)


def fake_free_core(f, calls, vctrl=0.4):
    def run_core(work, name, tstop, **kw):
        calls.append((name, tstop))
        t, v = square(0.0, tstop, f, 0.1e-9, 0.7)
        return {"time": t, "v(clk_out)": v, "v(xcore.vctrl)": np.full(t.size, vctrl)}
    return run_core


def test_free_run_one_run_when_six_edges(monkeypatch, tmp_path):
    # 3.0 GHz over the 3 ns span after 12 ns: 9 rising edges
    calls = []
    monkeypatch.setattr(coredeck, "run_core", fake_free_core(3.0e9, calls))
    f, vc = coredeck.free_run(str(tmp_path), 5, 24, "fmid", 0.7, 12)
    assert f == pytest.approx(3.0e9, rel=1e-6) and vc == pytest.approx(0.4)
    assert [c[1] for c in calls] == [pytest.approx(15e-9)]
    assert "b5" in calls[0][0] and "fmid" in calls[0][0]


def test_free_run_longer_when_fewer_than_six_edges(monkeypatch, tmp_path):
    # 1.2 GHz: 3 or 4 edges in 3 ns (too few), 14 or 15 in 12 ns
    calls = []
    monkeypatch.setattr(coredeck, "run_core", fake_free_core(1.2e9, calls))
    f, _ = coredeck.free_run(str(tmp_path), 31, 16, "flo", 0.7, 12)
    assert f == pytest.approx(1.2e9, rel=1e-6)
    assert [c[1] for c in calls] == [pytest.approx(15e-9), pytest.approx(24e-9)]


def test_free_run_too_few_edges_in_the_long_run_raises(monkeypatch, tmp_path):
    # 0.35 GHz: 4 edges in 12 ns
    calls = []
    monkeypatch.setattr(coredeck, "run_core", fake_free_core(0.35e9, calls))
    with pytest.raises(spice.SimError, match="output edges"):
        coredeck.free_run(str(tmp_path), 31, 16, "flo", 0.7, 12)
    assert len(calls) == 2


# ---- pick_band on synthetic tables

KEEP = 85 / 80      # the logic keeps a band whose count over 80 reference cycles is >= 85


def run_pick(monkeypatch, tmp_path, table, ndiv, scale=KEEP):
    measured = []
    table = {c: f * scale for c, f in table.items()}

    def free_run(work, band, nd, force, vdd, rtrim, log=None):
        assert rtrim == 12
        assert force == "fmid" and nd == ndiv
        measured.append(band)
        return table[band], 0.4
    monkeypatch.setattr(coredeck, "free_run", free_run)
    msgs = []
    out = coredeck.pick_band(str(tmp_path), ndiv, 0.7, msgs.append, 12)
    return out, measured, msgs


def test_pick_band_start_above_the_answer(monkeypatch, tmp_path):
    # f = 8 GHz / 1.05^c, target 6 GHz (N = 24): 1.05^c <= 4/3 -> c <= 5.896: band 5
    # (5: 6.268 GHz, 6: 5.970 GHz). The period is convex in c, so the chord through codes 8 and
    # 24 reaches the target's period at c* = 6.68: the search starts at 6 and 7, both too slow,
    # and must go one code faster
    table = {c: 8e9 / 1.05 ** c for c in range(32)}
    (band, f, freq), measured, msgs = run_pick(monkeypatch, tmp_path, table, 24)
    assert band == 5 and f == pytest.approx(table[5] * KEEP)
    assert {5, 6, 7, 8, 24}.issubset(measured) and set(freq) == set(measured)
    assert len(measured) == len(set(measured)) == len(msgs)      # each band measured once


def test_pick_band_start_below_the_answer(monkeypatch, tmp_path):
    # T = 200 ps + 10 ps (c - 8) from code 8 on, and T = 150 ps + 3 ps c below 8; target 6 GHz
    # (166.67 ps): the line through 8 and 24 gives c* = 4.67, a start at 4 and 5 (162 and 165 ps,
    # both fast enough); code 6 (168 ps, 5.95 GHz) is too slow: band 5, found going slower
    table = {c: 1 / ((150e-12 + 3e-12 * c) if c < 8 else 200e-12 + 10e-12 * (c - 8))
             for c in range(32)}
    (band, _, _), measured, _ = run_pick(monkeypatch, tmp_path, table, 24)
    assert band == 5 and {4, 5, 6}.issubset(measured)


def test_pick_band_start_below_past_code_24(monkeypatch, tmp_path):
    # T = 100 ps + 4 ps (c - 8) up to 24 (164 ps), then 0.8 ps a code: target 6 GHz (166.67 ps)
    # lies past 24 (c* = 24.67, start at 24 and 25, both fast); 26 (165.6 ps) and 27 (166.4 ps)
    # are fast, 28 (167.2 ps, 5.981 GHz) too slow: band 27
    table = {c: 1 / ((100e-12 + 4e-12 * (c - 8)) if c <= 24 else 164e-12 + 0.8e-12 * (c - 24))
             for c in range(32)}
    (band, _, _), measured, _ = run_pick(monkeypatch, tmp_path, table, 24)
    assert band == 27 and {25, 26, 27, 28}.issubset(measured)


def test_pick_band_bracket_at_once(monkeypatch, tmp_path):
    # a concave period curve T = 100 ps + 300 ps (c/31)^0.5; target 4 GHz (N = 16, 250 ps):
    # (c/31)^0.5 = 0.5 -> c = 7.75: band 7 (245.3 ps, 4.077 GHz; band 8 252.4 ps, 3.962 GHz);
    # c* = 7.66 starts at 7 and 8, which bracket the target
    table = {c: 1 / (100e-12 + 300e-12 * (c / 31) ** 0.5) for c in range(32)}
    (band, _, _), measured, _ = run_pick(monkeypatch, tmp_path, table, 16)
    assert band == 7 and sorted(measured) == [7, 8, 24]


def test_pick_band_frequency_equal_to_the_target_is_kept(monkeypatch, tmp_path):
    # T = 200 ps + 10 ps (c - 8), target 4 GHz (N = 16, 250 ps): code 13 runs at the target
    # exactly, which is not below it: band 13, not 12
    table = {c: 1 / (200e-12 + 10e-12 * (c - 8)) for c in range(32)}
    table[13] = 16 / 4e-9
    (band, f, _), _, _ = run_pick(monkeypatch, tmp_path, table, 16)
    assert band == 13 and f == pytest.approx(16 / 4e-9 * KEEP, rel=1e-15)


def test_pick_band_keeps_count_85_not_the_target(monkeypatch, tmp_path):
    # N = 24: band 9 at +6.0 % above 6 GHz (count 84.8) is not kept, band 8 at +6.3 % (count
    # 85.04) is; no scaling of the table here
    table = {c: 6e9 * (1.063 if c == 8 else 1.060 if c == 9 else 1.063 * 1.1 ** (8 - c))
             for c in range(32)}
    assert all(x > y for x, y in zip([table[c] for c in range(32)], [table[c] for c in range(1, 32)]))
    (band, _, _), _, _ = run_pick(monkeypatch, tmp_path, table, 24, scale=1.0)
    assert band == 8


def test_pick_band_band_zero_too_slow_raises(monkeypatch, tmp_path):
    table = {c: 5.9e9 / 1.02 ** c for c in range(32)}     # all below 6 GHz
    with pytest.raises(spice.SimError, match="above band 0"):
        run_pick(monkeypatch, tmp_path, table, 24)


def test_pick_band_all_fast_returns_31(monkeypatch, tmp_path):
    table = {c: 9e9 / 1.01 ** c for c in range(32)}       # band 31 at 6.6 GHz, above 6 GHz
    (band, f, _), _, _ = run_pick(monkeypatch, tmp_path, table, 24)
    assert band == 31 and f == pytest.approx(table[31] * KEEP)


@pytest.mark.parametrize("ndiv", [16, 24])
def test_pick_band_every_position(monkeypatch, tmp_path, ndiv):
    # the target between codes a and a + 1 for every a: T(c) = Tt + g(c - a - 0.5) with
    # g(x) = 2 ps x + 0.002 ps x^3 (rising, odd: T = Tt half-way between a and a + 1, and the
    # chord through 8 and 24 off the curve); the answer is a each time
    tt = TREF / ndiv
    for a in range(31):
        table = {c: 1 / (tt + 2e-12 * (c - a - 0.5) + 0.002e-12 * (c - a - 0.5) ** 3)
                 for c in range(32)}
        f = [table[c] for c in range(32)]
        assert min(f) > 0 and all(x > y for x, y in zip(f, f[1:]))
        (band, _, _), _, _ = run_pick(monkeypatch, tmp_path, table, ndiv)
        assert band == a, f"target between {a} and {a + 1}"


# ---- the bit sources (benches/lib/bitdrive.py) in core_deck

BIT_PINS = ([f"b{i}" for i in range(5)] + [f"c{i}" for i in range(6)] + [f"r{i}" for i in range(5)]
            + ["nsel", "inj_en", "bias_en", "cal_en", "fmid", "flo", "fhi", "rstb"])


def deck_elements(text):
    """Element lines of a deck (continuations joined), first word lower-cased."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        elif ln.strip() and not ln.startswith(("*", ".")):
            out.append(ln)
    return [ln.split() for ln in out]


@pytest.mark.parametrize("band,code,rtrim,ndiv", [(3, 20, 27, 24), (28, 41, 4, 16)])
def test_core_deck_drives_every_bit_through_the_driver(env, band, code, rtrim, ndiv):
    text = coredeck.core_deck("t", band=band, code=code, ndiv=ndiv,
                              controls={"fmid": "PWL(0 0 100p {vdd} 20n {vdd} 20.01n 0)",
                                        "inj_en": coredeck.RAMP},
                              tstop=1e-9, tmax=5e-12, save="v(clk_out)", ref="0", rdrv=1234.5, rref=567.8,
                              rtrim=rtrim)
    els = deck_elements(text)
    want = {f"b{i}": (band >> i) & 1 for i in range(5)}
    want.update({f"c{i}": (code >> i) & 1 for i in range(6)})
    want.update({f"r{i}": (rtrim >> i) & 1 for i in range(5)})
    want.update(nsel=int(ndiv == 24), bias_en=1, cal_en=0, flo=0, fhi=0, inj_en=1)
    for pin in BIT_PINS:
        # nothing but the resistor (and the core's X line) touches the pin
        touching = [w for w in els if pin in w[1:3] and w[0][0].lower() != "x"]
        assert [w[0] for w in touching] == [f"R{pin}_drv"], pin
        r = touching[0]
        assert r[1:4] == [f"{pin}_drv", pin, "1234.5"], pin
        src = [w for w in els if w[0] == f"V{pin}"]
        assert len(src) == 1 and src[0][1:3] == [f"{pin}_drv", "0"], pin
        spec = " ".join(src[0][3:])
        if pin in want:
            assert spec == (coredeck.RAMP if want[pin] else "0"), (pin, spec)
    rst = " ".join([w for w in els if w[0] == "Vrstb"][0][3:])
    assert rst.startswith("PWL(0 0 10.0n 0") and rst.endswith("{vdd})")
    fmid = " ".join([w for w in els if w[0] == "Vfmid"][0][3:])
    assert fmid == "PWL(0 0 100p {vdd} 20n {vdd} 20.01n 0)"


def test_core_deck_without_a_resistance_fails(env):
    with pytest.raises(spice.SimError):
        coredeck.core_deck("t", band=3, code=20, ndiv=16, controls={}, tstop=1e-9, tmax=5e-12,
                           save="v(clk_out)", ref="0", rdrv=0.0, rtrim=12, rref=567.8)


@pytest.mark.parametrize("rtrim", [None, -1, 32, 12.5])
def test_core_deck_without_a_trim_code_fails(env, rtrim):
    with pytest.raises(spice.SimError, match="trim code"):
        coredeck.core_deck("t", band=3, code=20, ndiv=16, controls={}, tstop=1e-9, tmax=5e-12,
                           save="v(clk_out)", ref="0", rdrv=1000.0, rtrim=rtrim, rref=567.8)


def test_core_deck_trim_code_has_no_default(env):
    with pytest.raises(TypeError):
        coredeck.core_deck("t", band=3, code=20, ndiv=16, controls={}, tstop=1e-9, tmax=5e-12,
                           save="v(clk_out)", ref="0", rdrv=1000.0, rref=567.8)
    with pytest.raises(TypeError):
        coredeck.free_run("w", 3, 16, "fmid", 0.7)
    with pytest.raises(TypeError):
        coredeck.pick_band("w", 16, 0.7, print)


def test_core_deck_for_a_steered_run_has_no_analysis(env):
    kw = dict(band=3, code=20, ndiv=16, controls={}, tstop=1e-9, tmax=5e-12, save="v(clk_out)",
              ref="0", rdrv=1000.0, rtrim=12, rref=567.8)
    batch = coredeck.core_deck("t", **kw)
    steered = coredeck.core_deck("t", analysis=False, **kw)
    assert "tran 1p" in batch and "write out.raw" in batch
    assert "tran" not in steered and "write" not in steered
    assert "save v(clk_out)" in steered and ".endc" in steered


def test_run_core_measures_the_resistance_when_not_given(env, monkeypatch):
    seen = []
    monkeypatch.setattr(coredeck.bitdrive, "resistance", lambda work, log=None, cell=None: seen.append(work) or 987.0)
    monkeypatch.setattr(coredeck.spice, "run", FakeRun(["ok"]))
    monkeypatch.setattr(coredeck.spice, "read_raw", fake_read_raw(20e-9))
    kw = core_kw(3.33e-12)
    del kw["rdrv"]
    coredeck.run_core(str(env), "r7", 20e-9, **kw)
    assert seen == [str(env)]
    assert "Rb0_drv b0_drv b0 987.0" in (env / "r7" / "r7.sp").read_text()


def op_text(vdd=0.7, yh0=0.7, yh1=0.699, yl0=0.0, yl1=0.0008):
    return (f"v(vdd) = {vdd}\nv(yh0) = {yh0}\nv(yh1) = {yh1}\nv(yl0) = {yl0}\n"
            f"v(yl1) = {yl1}\n")


def test_bitdrive_parse_known_answer():
    up, dn = bitdrive.parse(op_text())             # 1 mV and 0.8 mV at 1 uA
    assert up == pytest.approx(1000.0) and dn == pytest.approx(800.0)
    up, dn = bitdrive.parse(op_text(yh1=0.6992, yl1=0.0012))   # the other side weaker
    assert up == pytest.approx(800.0) and dn == pytest.approx(1200.0)


@pytest.mark.parametrize("bad", [dict(yh0=0.69), dict(yl0=0.01), dict(yh1=0.701),
                                 dict(yl1=-0.0001), dict(yh1=0.5)])
def test_bitdrive_parse_bad_points_fail(bad):
    with pytest.raises(bitdrive.DriveError):
        bitdrive.parse(op_text(**bad))


def test_bitdrive_parse_missing_value_fails():
    with pytest.raises(bitdrive.DriveError, match="yl1"):
        bitdrive.parse("\n".join(op_text().splitlines()[:4]))


def test_bitdrive_resistance_is_the_weaker_side(monkeypatch, tmp_path):
    monkeypatch.setattr(bitdrive, "_CACHE", {})
    monkeypatch.setattr(bitdrive, "kit_netlist", lambda: str(CELL_NET_PATH(tmp_path)))
    calls = []
    monkeypatch.setattr(bitdrive.spice, "run", lambda deck: calls.append(deck) or
                        op_text(yh1=0.6992, yl1=0.0012))
    h = str(tmp_path / "h.sp")
    assert bitdrive.resistance(str(tmp_path), h) == pytest.approx(1200.0)
    assert bitdrive.resistance(str(tmp_path), h) == pytest.approx(1200.0)
    assert len(calls) == 1                           # once per header
    deck = Path(calls[0]).read_text()
    assert f".include {h}" in deck and "Ih1 yh1 0 DC 1.000e-06" in deck


CELL_NET = """* Design:\tINVx9_X
.subckt INVx9_X VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1 $Y=0.2
.ends
*
* Design:\tBUFx2_ASAP7_75t_R
.subckt PM_BUFx2_ASAP7_75t_R%Y vss 1 2
r1 1 2 6.1 $w=1e-08 $l=3e-08
+ $Y=0.1 $X2=0.2
.ends
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
M1 N_1 A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M4 N_1 A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
x_PM vss Y N_1 PM_BUFx2_ASAP7_75t_R%Y
.ends
*
* Design:\tBUFx3_ASAP7_75t_R
.subckt BUFx3_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
"""


def CELL_NET_PATH(tmp_path):
    p = tmp_path / "cells.sp"
    p.write_text(CELL_NET)
    return p


def test_bitdrive_cell_text():
    text = bitdrive.cell_text(CELL_NET)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt PM_BUFx2_ASAP7_75t_R%Y")
    assert "N1 N_1 A VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "N4 N_1 A VDD VDD pmos_rvt L=2e-08 nfin=3" in lines
    assert "r1 1 2 6.1" in lines
    assert "$" not in text and "W=" not in text and "INVx9" not in text and "BUFx3" not in text
    assert lines[-1] == ".ends"


def test_bitdrive_cell_missing_fails():
    with pytest.raises(bitdrive.DriveError):
        bitdrive.cell_text(CELL_NET.replace("BUFx2", "BUFx7"))


# ---- every bench's deck: no bit pin on an ideal source (each through bitdrive.source)

def bench_module(name):
    """A bench script (benches/NAME.py) as a module of its own name, beside benches/lib."""
    import importlib.util
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(f"{name}_bench_for_tests", ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def check_driven(text, pins, r="1000.0", wire=False):
    """Every pin of `pins` is touched by exactly its R<pin>_drv (from <pin>_drv, fed by V<pin>)
    among the deck's non-instance elements; wire=True: and by its wire load Cw_<pin> <pin> 0
    {cwire} (a deck that puts the core's port-net loads outside any subcircuit)."""
    els = deck_elements(text)
    for pin in pins:
        touching = [w for w in els if pin in w[1:3] and w[0][0].lower() not in "xn"]
        if wire:
            cw = [w for w in touching if w[0] == f"Cw_{pin}"]
            assert [w[1:] for w in cw] == [[pin, "0", "{cwire}"]], (pin, touching)
            touching = [w for w in touching if w[0] != f"Cw_{pin}"]
        assert [w[0] for w in touching] == [f"R{pin}_drv"], (pin, touching)
        assert touching[0][1:4] == [f"{pin}_drv", pin, r], pin
        assert [w[1:3] for w in els if w[0] == f"V{pin}"] == [[f"{pin}_drv", "0"]], pin


def test_handback_deck_bits_driven(monkeypatch, env):
    hb = bench_module("handback")
    text = hb.deck("t", band=21, ndiv=24, vctrl="0.4", tstop=1e-9, tmax=2e-12, rdrv=1000.0, rref=567.8)
    check_driven(text, [f"b{i}" for i in range(5)] + ["nsel", "inj_en", "rstb"])


def test_mismatch_decks_bits_driven(env):
    mmb = bench_module("mismatch")
    # the bench's presets (made in its own run) as module globals: a band and code with high bits
    mmb.BAND, mmb.CODE, mmb.VCTRL, mmb.VPUMP, mmb.RTRIM = 6, 30, 0.38, 0.38, 12
    text = mmb.deck("h.sp", "n.sp", (-1e-12, 1e-12), "t", [], 0.7, 1000.0, rref=700.0)
    check_driven(text, [f"b{i}" for i in range(5)] + [f"c{i}" for i in range(6)]
                 + [f"r{i}" for i in range(5)] + ["nsel", "rstb", "inj_en", "bias_en", "cal_en"],
                 wire=True)
    check_driven(mmb.op_deck("h.sp", "n.sp", 1000.0), [f"c{i}" for i in range(6)]
                 + [f"r{i}" for i in range(5)] + ["cal_en"])


def test_mismatch_op_deck_without_rc_cal(env):
    """lock_sense's block bench takes the slice's operating point without rc_cal (its netlist has
    none): no trim bits, no Xcal, and no trim code needed; with rc_cal a missing code fails."""
    mmb = bench_module("mismatch")
    mmb.BAND, mmb.CODE, mmb.VCTRL, mmb.VPUMP, mmb.RTRIM = 6, 30, 0.38, 0.38, None
    text = mmb.op_deck("h.sp", "n.sp", 1000.0, rc_cal=False)
    names = [w[0] for w in deck_elements(text)]
    assert "Xcal" not in names and not any(re.fullmatch(r"Vr[0-4]", n) for n in names)
    assert "Xrb" in names and "Xcp" in names
    with pytest.raises(mmb.spice.SimError):
        mmb.op_deck("h.sp", "n.sp", 1000.0)


def test_osc_deck_bits_driven(monkeypatch, tmp_path):
    osc = bench_module("osc")
    monkeypatch.setattr(osc.bitdrive, "resistance", lambda work, header=None, log=None, cell=None: 1000.0)
    deck, _ = osc.osc_deck(tmp_path, "h.sp", "n.sp", 19, 0.4, "t", 1e-9, 2e-12)
    check_driven(deck.read_text(), [f"b{i}" for i in range(5)])
    # code 19 = 10011: b0, b1, b4 rise with the supply, b2, b3 low
    els = {w[0]: " ".join(w[3:]) for w in deck_elements(deck.read_text())}
    assert [els[f"Vb{i}"].startswith("PWL(0 0 1p") for i in range(5)] == [True, True, False, False, True]
    assert els["Vb2"] == "0" and els["Vb3"] == "0"


def test_model_meas_ring_run_bits_driven_and_retried(monkeypatch, tmp_path):
    from benches.lib import model_meas
    monkeypatch.setattr(model_meas.bitdrive, "resistance", lambda work, header=None, log=None, cell=None: 1000.0)
    seen = {}

    def fake_retry(write, tmax, retry, log=None, log_path=None):
        seen["deck"] = Path(write(tmax)).read_text()
        seen["steps"] = (tmax, retry)
        raise spice.SimError("stop here")
    monkeypatch.setattr(model_meas.spice, "run_trap_retry", fake_retry)
    with pytest.raises(spice.SimError, match="stop here"):
        model_meas._ring_run(str(tmp_path), "ring", "h.sp", "n.sp", 0.7, "", [(0.3, 5), (0.4, 26)],
                             [1e-9, 1e-9], "t")
    check_driven(seen["deck"], [f"b{i}" for i in range(5)])
    assert seen["steps"] == (model_meas.RING_TMAX, model_meas.RING_TMAX / 2)


def test_core_deck_drives_the_reference_through_the_clock_buffer(env):
    kw = dict(band=3, code=20, ndiv=16, controls={}, tstop=1e-9, tmax=5e-12, save="v(clk_out)",
              ref=coredeck.ref_pulse(), rdrv=1000.0, rtrim=12)
    els = deck_elements(coredeck.core_deck("t", rref=567.8, **kw))
    touching = [w for w in els if "ref" in w[1:3] and w[0][0].lower() != "x"]
    assert [w[0] for w in touching] == ["Rref_drv"]
    assert touching[0][1:4] == ["ref_drv", "ref", "567.8"]
    assert [w[1:3] for w in els if w[0] == "Vref"] == [["ref_drv", "0"]]
    with pytest.raises(TypeError):
        coredeck.core_deck("t", **kw)
    with pytest.raises(spice.SimError, match="reference source resistance"):
        coredeck.core_deck("t", rref=0.0, **kw)


@pytest.mark.parametrize("log,ok", [
    ("Warning: singular matrix:  check nodes a\nNote: Dynamic gmin stepping completed\n", True),
    ("Warning: singular matrix:  check nodes a\n", False),
    ("Warning: singular matrix: a\nNote: Dynamic gmin stepping completed\n"
     "Warning: singular matrix: b\n", False),
    ("Warning: singular matrix: a\nWarning: Dynamic gmin stepping failed\n"
     "Note: true gmin stepping completed\n", False),
    # one stepping that prints two warnings on its way (the PFD model's operating point at ff)
    ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xrb.rb\n"
     "Warning: singular matrix:  check node n.xrb.npc#t\nNote: Dynamic gmin stepping completed\n",
     True),
])
def test_check_log_resolved_singular_matrix(log, ok):
    if ok:
        spice.check_log(log, "d.sp", "d.log", op_singular_ok=True)
    else:
        with pytest.raises(spice.SimError, match="singular matrix"):
            spice.check_log(log, "d.sp", "d.log", op_singular_ok=True)
    with pytest.raises(spice.SimError, match="singular matrix"):
        spice.check_log(log, "d.sp", "d.log")


# ---- search_outcomes: every band the logic's search can end at, from real-valued counts

def _freq(counts, ndiv=24):
    """code -> Hz from code -> real count over 80 reference cycles."""
    return {c: x * ndiv / (80 * 4e-9) for c, x in counts.items()}


def test_search_outcomes_one_or_two_bands():
    # the bracket 11 (x 88.2) / 12 (x 83.5) at fmid: 11 always, 12 never (it reads 83 or 84)
    base = {8: 102.0, 24: 50.0, 11: 88.2, 12: 83.5}
    assert coredeck.search_outcomes(_freq(base), 24) == [11]
    # 12 at 84.1 may read 85: both
    assert coredeck.search_outcomes(_freq({**base, 12: 84.1}), 24) == [11, 12]
    with pytest.raises(spice.SimError, match="no finished"):
        coredeck.search_outcomes(_freq({8: 102.0, 24: 50.0}), 24)
