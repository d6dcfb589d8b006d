"""Tests of benches/lib/rccal.py: the SAR the sequencer runs, the result type, the deck it writes
for one step, and step() / run_calibration() with spice.run replaced by a stand-in that writes the
waveform file ngspice would (no simulation is run here).

Cases in tests/cases/rccal_sar.json: a comparator stand-in that answers q = 1 exactly when the
trial code is below a boundary (a monotone replica); the SAR must end on the largest code below
it, with the listed trials.
"""
import json
from pathlib import Path

import numpy as np
import pytest

import sys
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.lib import rccal  # noqa: E402

CASES = json.loads((Path(__file__).resolve().parent / "cases" / "rccal_sar.json").read_text())


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda c: f"boundary{c['boundary']}")
def test_sar_finds_largest_code_below_boundary(case):
    code, steps = rccal.sar(lambda trial, n: (int(trial < case["boundary"]), {}))
    assert code == case["code"]
    assert [s["code"] for s in steps] == case["trials"]
    assert [s["keep"] for s in steps] == [bool(s["q"]) for s in steps]


def test_sar_every_boundary():
    for b in range(0, 33):
        code, steps = rccal.sar(lambda trial, n: (int(trial < b), {}))
        assert code == max(b - 1, 0)
        assert len(steps) == 5


def test_sar_rejects_non_binary():
    with pytest.raises(ValueError):
        rccal.sar(lambda trial, n: (2, {}))


def test_calibration_is_an_int_with_steps():
    c = rccal.Calibration(13, [{"step": 0}])
    assert c == 13 and int(c) + 1 == 14 and (c >> 2) & 1 == 1
    assert f"{c}" == "13"
    assert c.steps == [{"step": 0}]


def test_deck_sets_bits_and_reference():
    txt = rccal.deck_text("h.sp", "n.sp", 0.7, 0b10110, "x.dat", 567.8, 1234.5)
    assert "Vr0 r0 0 0.000000" in txt
    assert "Vr1 r1 0 0.700000" in txt
    assert "Vr2 r2 0 0.700000" in txt
    assert "Vr3 r3 0 0.000000" in txt
    assert "Vr4 r4 0 0.700000" in txt
    assert "Xrc vdd 0 vbn en refs r0 r1 r2 r3 r4 q rc_cal" in txt
    # the reference through the clock buffer's resistance onto refbuf, rc_cal on its branch refs
    assert "Rref_drv ref_drv ref 567.8" in txt
    assert "Xrb vdd 0 ref refc refs refbuf" in txt
    assert txt.count("Vref ref_drv 0 PULSE(") == 1
    # en low in the operating point (the latch in its reset state), rising through the bit
    # driver's resistance
    assert "Ven en_drv 0 PWL(0 0 " in txt and "Ren_drv en_drv en 1234.5" in txt
    assert "Ven en 0" not in txt
    with pytest.raises(rccal.spice.SimError, match="reference source resistance"):
        rccal.deck_text("h.sp", "n.sp", 0.7, 0b10110, "x.dat", 0.0, 1234.5)
    with pytest.raises(rccal.spice.SimError, match="source resistance"):
        rccal.deck_text("h.sp", "n.sp", 0.7, 0b10110, "x.dat", 567.8, 0.0)
    assert "rscale" not in txt and "cscale" not in txt
    assert "PULSE(0 0.700000" in txt and "4.0000000000e-09)" in txt
    # the stop time leaves room after the read instant; en rises before the first edge
    assert rccal.decision_time() + rccal.T_READ_AFTER < rccal.stop_time()
    assert 0 < rccal.T_EN_RISE < rccal.T_FIRST_RISE


# ---- step(): one SAR step through a stand-in spice.run that writes the wrdata file ngspice would
# (columns t, v(q), v(xrc.c), v(xrc.vth), v(ref)); the deciding edge at TD, q read 1 ns later

TD = rccal.decision_time()


def fake_step_run(q_final, stop=None, q_at_read=None, write=True):
    """A spice.run stand-in: q goes from 0 to q_final at TD + 0.05 ns (or sits at q_at_read from
    TD + 0.5 ns on); c ramps 0.30 + 0.01 V/ns x (t - TD + 10 ns), vth is 0.355 V; the record ends
    at `stop` (default the step's stop time)."""
    stop = rccal.stop_time() if stop is None else stop
    calls = []

    def run(deck, log_path=None, timeout_steps=None):
        deck = Path(deck)
        calls.append(deck.read_text())
        if not write:
            return "ok"
        t = np.linspace(0, stop, 3101)
        q = np.where(t < TD + 0.05e-9, 0.0, q_final)
        if q_at_read is not None:
            q = np.where(t < TD + 0.5e-9, q, q_at_read)
        c = 0.30 + 0.01e9 * (t - TD + 10e-9)
        vth = np.full(t.size, 0.355)
        ref = np.zeros(t.size)
        data = deck.parent / (deck.stem + ".dat")
        np.savetxt(data, np.column_stack([t, q, c, vth, ref]), fmt="%.9e")
        return "ok"
    return run, calls


def test_step_reads_q_and_the_edge_values(tmp_path, monkeypatch):
    run, calls = fake_step_run(0.7)
    monkeypatch.setattr(rccal.spice, "run", run)
    q, vcap, vth = rccal.step(tmp_path, "h.sp", "n.sp", 0.7, 0b01101, "t1", 567.8, 1234.5)
    assert q == 1
    assert vcap == pytest.approx(0.30 + 0.01 * 10.0, abs=1e-6)       # c at TD: 0.40 V
    assert vth == pytest.approx(0.355, abs=1e-9)
    assert len(calls) == 1 and "code 13" in calls[0] and "Vr2 r2 0 0.700000" in calls[0]
    assert not (tmp_path / "t1.dat").exists()                        # waveform text removed


def test_step_q_low(tmp_path, monkeypatch):
    run, _ = fake_step_run(0.0)
    monkeypatch.setattr(rccal.spice, "run", run)
    q, _, _ = rccal.step(tmp_path, "h.sp", "n.sp", 0.7, 16, "t2", 567.8, 1234.5)
    assert q == 0


def test_step_q_not_a_logic_level_raises(tmp_path, monkeypatch):
    run, _ = fake_step_run(0.7, q_at_read=0.35)
    monkeypatch.setattr(rccal.spice, "run", run)
    with pytest.raises(rccal.spice.SimError, match="logic level"):
        rccal.step(tmp_path, "h.sp", "n.sp", 0.7, 16, "t3", 567.8, 1234.5)


def test_step_stopped_short_raises(tmp_path, monkeypatch):
    run, _ = fake_step_run(0.7, stop=rccal.stop_time() - 0.3e-9)
    monkeypatch.setattr(rccal.spice, "run", run)
    with pytest.raises(rccal.spice.SimError, match="short of"):
        rccal.step(tmp_path, "h.sp", "n.sp", 0.7, 16, "t4", 567.8, 1234.5)


def test_step_no_data_raises(tmp_path, monkeypatch):
    run, _ = fake_step_run(0.7, write=False)
    monkeypatch.setattr(rccal.spice, "run", run)
    with pytest.raises((rccal.spice.SimError, OSError)):
        rccal.step(tmp_path, "h.sp", "n.sp", 0.7, 16, "t5", 567.8, 1234.5)
    (tmp_path / "t6.dat").write_text("no numbers here\n")
    with pytest.raises(rccal.spice.SimError, match="no data"):
        rccal.read_step(tmp_path / "t6.dat")


def test_run_calibration_through_step(tmp_path, monkeypatch):
    # a stand-in replica whose q is 1 below code 19: the SAR must end on 18 (16, 24, 20, 18, 19)
    def run(deck, log_path=None, timeout_steps=None):
        deck = Path(deck)
        code = int(deck.read_text().split("code ")[1].split()[0])
        t = np.linspace(0, rccal.stop_time(), 1551)
        q = np.full(t.size, 0.7 if code < 19 else 0.0)
        np.savetxt(deck.parent / (deck.stem + ".dat"),
                   np.column_stack([t, q, np.full(t.size, 0.3), np.full(t.size, 0.35), t * 0]))
        return "ok"
    monkeypatch.setattr(rccal.spice, "run", run)
    monkeypatch.setattr(rccal.bitdrive, "resistance", lambda work, header=None, log=None, cell=None: 567.8)
    cal = rccal.run_calibration(tmp_path, "h.sp", "n.sp", 0.7)
    assert cal == 18
    assert [s["code"] for s in cal.steps] == [16, 24, 20, 18, 19]
    assert [s["q"] for s in cal.steps] == [1, 0, 0, 1, 0]
    assert all(s["vcap_v"] == pytest.approx(0.3) and s["vth_v"] == pytest.approx(0.35)
               for s in cal.steps)


# ---- the deck's times as written are the ones the checks compare

def ngspice_like_run(calls):
    """A spice.run stand-in that reads the stop time and the reference period from the deck as
    written (what ngspice would read) and writes the waveform file up to exactly that stop time,
    q high: a deck whose written stop time falls short of the one step() checks fails there."""
    def run(deck, log_path=None, timeout_steps=None):
        deck = Path(deck)
        text = deck.read_text()
        calls.append(text)
        tran = [ln.split() for ln in text.splitlines() if ln.startswith("tran ")][0]
        pulse = text.split("PULSE(")[1].split(")")[0].split()
        stop, period = float(tran[2]), float(pulse[-1])
        t = np.linspace(0, stop, 2001)
        q = np.full(t.size, 0.7)
        np.savetxt(deck.parent / (deck.stem + ".dat"),
                   np.column_stack([t, q, np.full(t.size, 0.3), np.full(t.size, 0.35), t * 0]),
                   fmt="%.15e")
        calls.append((stop, period))
        return "ok"
    return run


@pytest.mark.parametrize("f_ref", [250e6, 251.25e6, 248.75e6])
def test_step_with_a_reference_off_250_mhz_reaches_its_stop_time(tmp_path, monkeypatch, f_ref):
    # a reference 0.5 % off 250 MHz: 4 significant digits (1.1460e-08 against 1.14602e-08 at
    # 251.25 MHz) stopped the deck 1.7e-5 short of the stop time that step() checks
    monkeypatch.setattr(rccal, "TREF", 1 / f_ref)
    calls = []
    monkeypatch.setattr(rccal.spice, "run", ngspice_like_run(calls))
    q, _, _ = rccal.step(tmp_path, "h.sp", "n.sp", 0.7, 16, "f", 567.8, 1234.5)
    stop, period = calls[1]
    assert q == 1
    assert stop == pytest.approx(rccal.stop_time(), rel=1e-9)
    assert stop == pytest.approx(rccal.T_FIRST_RISE + 2 / f_ref + 1.5e-9, rel=1e-9)
    assert period == pytest.approx(1 / f_ref, rel=1e-9)


# ---- the block deck benches/blocks/rc_cal.sp and its drivers' file

def test_refdrv_written_from_the_corner(tmp_path, monkeypatch):
    seen = []

    def res(work, header=None, log=None, cell=rccal.bitdrive.CELL):
        seen.append((header, cell))
        return 757.0 if cell == rccal.bitdrive.CLOCK_CELL else 1468.7
    monkeypatch.setattr(rccal.bitdrive, "resistance", res)
    assert rccal.main(["refdrv", str(tmp_path)]) == 1            # no header.sp: fails
    assert not (tmp_path / "refdrv.sp").exists()
    (tmp_path / "header.sp").write_text("* header\n")
    assert rccal.main(["refdrv", str(tmp_path)]) == 0
    text = (tmp_path / "refdrv.sp").read_text()
    assert text.startswith("* refdrv.sp: generated by benches/lib/rccal.py")
    assert ".param rref=757.0 rdrv=1468.7" in text
    assert {c for _, c in seen} == {rccal.bitdrive.CELL, rccal.bitdrive.CLOCK_CELL}
    assert all(h == str(tmp_path.resolve() / "header.sp") for h, _ in seen)
    assert rccal.main(["other"]) == 2


def test_block_deck_drives_ref_and_en_as_the_core():
    text = (Path(rccal.__file__).resolve().parents[1] / "blocks" / "rc_cal.sp").read_text()
    assert ".include refdrv.sp" in text and ".include ../../circuits/refbuf.sp" in text
    assert "Rref_drv ref_drv ref {rref}" in text and "Xrb vdd 0 ref refc refs refbuf" in text
    assert "X1 vdd 0 vbn en refs r0 r1 r2 r3 r4 q rc_cal" in text
    assert "Ren_drv en_drv en {rdrv}" in text and "Ven en_drv 0 PWL(0 0 " in text
    assert "Vref ref 0" not in text and "Ven en 0" not in text
