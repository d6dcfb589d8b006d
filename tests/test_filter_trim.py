"""Tests of the trim law in model/filter_design.py (pure functions; no simulation).

array_values sizes the five segments of a trimmed resistor so that, with each shorted segment
replaced by segment || Ron (the switch's on-resistance at tt), the resistance is exactly linear in
the code: R(code) = R (K0 + code D). The case file tests/cases/filter_trim.json lists the law's
constants the circuits are written for, so that a change of the law shows here.
"""
import json
from pathlib import Path

import numpy as np
import pytest

import importlib.util

# model/filter_design.py by its path: with benches/ on sys.path (tests/test_bands.py puts it
# there) the name `model` would be benches/model.py, the model bench
_spec = importlib.util.spec_from_file_location(
    "filter_design", Path(__file__).resolve().parent.parent / "model" / "filter_design.py")
fd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fd)

CASE = json.loads((Path(__file__).resolve().parent / "cases" / "filter_trim.json").read_text())


def resistance(rnom, nfin, code, ron_fin=None):
    ron = (fd.SWITCH["tt"]["ron_fin"] if ron_fin is None else ron_fin) / nfin
    base, segs = fd.array_values(rnom, nfin, ron_fin)
    r = base
    for i, s in enumerate(segs):
        r += s if (code >> i) & 1 else s * ron / (s + ron)
    return r


def test_law_constants():
    assert fd.TRIM_K0 == CASE["k0"] and fd.TRIM_D == CASE["d"] and fd.TRIM_NOM == CASE["nominal"]
    assert fd.trim_k(fd.TRIM_NOM) == pytest.approx(1.0)
    # the law covers the corners' 1 / (rscale cscale) with room on both sides
    need = [1 / (r * c) for r, c in fd.CORNERS.values()]
    assert fd.trim_k(0) < min(need) * (1 - CASE["min_margin"])
    assert fd.trim_k(31) > max(need) * (1 + CASE["min_margin"])


@pytest.mark.parametrize("rnom,nfin,ron_fin", [(113.16e3, 16, None), (64.86e3, 24, None),
                                              (46.45e3, 52, 7.1e3), (100e3, 4, None)])
def test_array_is_linear_at_tt(rnom, nfin, ron_fin):
    for code in range(32):
        assert resistance(rnom, nfin, code, ron_fin) == pytest.approx(rnom * fd.trim_k(code),
                                                                      rel=1e-12)


def test_segments_are_binary_plus_switch():
    base, segs = fd.array_values(100e3, 16)
    ron = fd.SWITCH["tt"]["ron_fin"] / 16
    for i, s in enumerate(segs):
        assert s - s * ron / (s + ron) == pytest.approx(fd.TRIM_D * 100e3 * 2 ** i, rel=1e-12)
    assert base > 0


def test_too_weak_switch_is_refused():
    with pytest.raises(ValueError):
        fd.array_values(10e3, 1)
