"""Tests of the steered closed run's driver pieces (benches/lib/closed_driver.py) that need no
simulator: the plan's numbers, the reference's alter command, and the marking of the driver's
own halts in the log (so that an interruption that is not a halt still fails the run)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from lib import closed_driver, spice  # noqa: E402

PULSE = (0.0, 0.7, 1.995e-9, 10e-12, 10e-12, 1.99e-9, 4e-9)


def test_pulse_alter_adds_the_step_to_the_delay_only():
    cmd = closed_driver.pulse_cmd(PULSE, PULSE[2] + 20e-12)
    assert cmd.startswith("alter @vref[pulse] = [ ")
    vals = [float(x) for x in cmd.split("[")[2].split("]")[0].split()]
    assert vals[2] == pytest.approx(2.015e-9, abs=1e-18)
    assert vals[:2] + vals[3:] == pytest.approx([0.0, 0.7, 10e-12, 10e-12, 1.99e-9, 4e-9])


def test_plan_stop_bound_holds_the_latest_lock_and_the_step():
    p = closed_driver.make_plan(t_rel=20e-9, t_ref0=2e-9, tref=4e-9, ndiv=16, vdd=0.7,
                                tmax=5e-12, pulse=PULSE, step=20e-12, check=8e-9,
                                fine_lead=110e-9, after=300e-9, tol=10e-12, max_lock=600e-9,
                                span=200e-9, margin=4e-9)
    latest_step = 20e-9 + 600e-9 + 200e-9 + 4e-9 + 4e-9 + 0.75 * 4e-9
    assert p["tstop_max"] >= latest_step + 300e-9 + 4e-9
    assert p["ndiv"] == 16 and p["pulse"] == list(PULSE)


def test_halt_lines_are_marked_and_pass_the_log_check():
    m = closed_driver.HaltMarker()
    lines = ["4 : condition met: stop  when time > 2.8e-08", "doAnalyses: pause requested",
             "tran simulation interrupted", "Doing analysis at TEMP = 25.000000",
             "5 : condition met: stop  when time > 3.6e-08", "doAnalyses: pause requested",
             "simulation interrupted"]
    text = "\n".join(m(x) for x in lines)
    spice.check_log(text, "d.sp", "d.log")      # no failure
    assert text.count("(halt)") == 4


def test_an_interruption_that_is_no_halt_still_fails():
    m = closed_driver.HaltMarker()
    lines = ["4 : condition met: stop  when time > 2.8e-08", "doAnalyses: pause requested",
             "tran simulation interrupted", "Doing analysis at TEMP = 25.000000",
             "tran simulation interrupted"]
    text = "\n".join(m(x) for x in lines)
    with pytest.raises(spice.SimError, match="interrupted"):
        spice.check_log(text, "d.sp", "d.log")


def test_the_trap_line_is_never_marked():
    m = closed_driver.HaltMarker()
    out = [m(x) for x in ["4 : condition met: stop  when time > 2.8e-08",
                          "doAnalyses: TRAN:  Timestep too small; time = 3e-08"]]
    with pytest.raises(spice.SimError, match="Timestep too small"):
        spice.check_log("\n".join(out), "d.sp", "d.log")


def test_driver_main_writes_the_record_and_maps_failures(tmp_path, monkeypatch):
    from lib import ngshared
    monkeypatch.chdir(tmp_path)
    plan = tmp_path / "plan.json"
    plan.write_text('{"a": 1}')
    assert ngshared.driver_main(["d", str(plan), "x.sp"], lambda p, d: {"got": p["a"], "deck": d},
                                "rec.json", "d") == 0
    assert (tmp_path / "rec.json").read_text().count('"got": 1') == 1

    def ng_fails(p, d):
        raise ngshared.NgError("the run ended early")

    def bug(p, d):
        raise ZeroDivisionError

    (tmp_path / "rec.json").unlink()
    assert ngshared.driver_main(["d", str(plan), "x.sp"], ng_fails, "rec.json", "d") == 1
    assert ngshared.driver_main(["d", str(plan), "x.sp"], bug, "rec.json", "d") == 2
    assert ngshared.driver_main(["d", str(plan)], bug, "rec.json", "d") == 2
    assert ngshared.driver_main(["d", str(tmp_path / "none.json"), "x.sp"], bug, "rec.json", "d") == 2
    assert not (tmp_path / "rec.json").exists()
