"""Tests of benches/lib/rccal.py's pure parts: the SAR the sequencer runs, the result type and the
deck it writes for one step (no simulation is run here).

Cases in tests/cases/rccal_sar.json: a comparator stand-in that answers q = 1 exactly when the
trial code is below a boundary (a monotone replica); the SAR must end on the largest code below
it, with the listed trials.
"""
import json
from pathlib import Path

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
    txt = rccal.deck_text("h.sp", "n.sp", 0.7, 0b10110, "x.dat")
    assert "Vr0 r0 0 0.000000" in txt
    assert "Vr1 r1 0 0.700000" in txt
    assert "Vr2 r2 0 0.700000" in txt
    assert "Vr3 r3 0 0.000000" in txt
    assert "Vr4 r4 0 0.700000" in txt
    assert "Xrc vdd 0 vbn en ref r0 r1 r2 r3 r4 q rc_cal" in txt
    assert "rscale" not in txt and "cscale" not in txt
    assert "PULSE(0 0.700000" in txt and "4.0000e-09)" in txt
    # the stop time leaves room after the read instant
    assert rccal.decision_time() + rccal.T_READ_AFTER < 11.5e-9 + 1e-15
