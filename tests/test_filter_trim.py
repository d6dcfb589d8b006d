"""Tests of the trim law in model/filter_design.py against the circuits it is written for.

array_values sizes the five segments of a trimmed resistor so that, with each shorted segment
replaced by segment || Ron (the switch's on-resistance at tt), the resistance is exactly linear in
the code: R(code) = R (K0 + code D). The known answers here are not the module's constants but the
circuits: the written resistor and capacitor values and switch sizes of circuits/lpf.sp (R1, R2,
C0, C1, C2) and circuits/rc_cal.sp (the replica's resistor and CR), read from the netlists, give in
closed form each code's resistances and RC time constants, and with them the Sallen-Key pair
(ideal follower); the corners' rscale and cscale come from the sign-off's corner table
(signoff/rotrak.limits.toml). tests/cases/filter_trim.json holds the least room the trim range
must leave beyond the corners.
"""
import json
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

import importlib.util

ROOT = Path(__file__).resolve().parent.parent
# model/filter_design.py by its path: with benches/ on sys.path (tests/test_bands.py puts it
# there) the name `model` would be benches/model.py, the model bench
_spec = importlib.util.spec_from_file_location("filter_design", ROOT / "model" / "filter_design.py")
fd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fd)

CASE = json.loads((ROOT / "tests" / "cases" / "filter_trim.json").read_text())
SUFFIX = {"k": 1e3, "f": 1e-15}
# The netlists write values to 4 or 5 digits: a segment's rounding moves R(code) / R(nominal) by
# at most about 1e-4; a wrong law (D off by 0.001, K0 by 0.005) moves it by 0.5 % or more.
TOL = 3e-4


def subckt(path, name):
    text = path.read_text()
    m = re.search(rf"^\.subckt {name} .*?^\.ends {name}", text, re.M | re.S)
    assert m, f"no subckt {name} in {path}"
    return [ln for ln in m.group(0).splitlines() if ln and not ln.startswith("*")]


def passive(lines, name, scale):
    """Value of a written R or C `name`: `name a b {VALUE[k|f]*scale}` -> (a, b, value)."""
    for ln in lines:
        tok = ln.split()
        if tok[0] == name:
            m = re.fullmatch(r"\{([0-9.]+)([kf]?)\*" + scale + r"\}", tok[3])
            assert m, f"unparsed value of {name}: {ln}"
            return tok[1], tok[2], float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)
    raise AssertionError(f"no element {name}")


def switch(lines, name):
    """(drain, gate, source, nfin) of a pmos_slvt switch `name`."""
    for ln in lines:
        tok = ln.split()
        if tok[0] == name:
            assert tok[5] == "pmos_slvt", ln
            nfin = re.search(r"nfin=(\d+)", ln)
            assert nfin, ln
            return tok[1], tok[2], tok[3], int(nfin.group(1))
    raise AssertionError(f"no device {name}")


def trimmed(lines, seg, base, sw):
    """Segments [seg0..seg4], base and the switches' nfin of one trimmed resistor; checks that
    switch i shorts segment i and has trim bit i on its gate."""
    segs, nfins = [], set()
    for i in range(fd.TRIM_BITS):
        a, b, v = passive(lines, f"{seg}{i}", "rscale")
        d, g, s, nfin = switch(lines, f"{sw}{i}")
        assert {d, s} == {a, b}, f"{sw}{i} does not short {seg}{i}"
        assert g == f"r{i}", f"{sw}{i} has gate {g}, not r{i}"
        segs.append(v)
        nfins.add(nfin)
    assert len(nfins) == 1
    return segs, passive(lines, base, "rscale")[2], nfins.pop()


def resistance(segs, base, nfin, ron_fin, code, rscale=1.0):
    """Bit 1: the switch's gate at vdd, off, the segment in; bit 0: segment || Ron."""
    ron = ron_fin / nfin
    r = base * rscale
    for i, s in enumerate(segs):
        s *= rscale
        r += s if (code >> i) & 1 else s * ron / (s + ron)
    return r


LPF = subckt(ROOT / "circuits" / "lpf.sp", "lpf")
RCCAL = subckt(ROOT / "circuits" / "rc_cal.sp", "rc_cal")
R1 = trimmed(LPF, "R1S", "R1B", "NQA")
R2 = trimmed(LPF, "R2S", "R2B", "NQB")
RREP = trimmed(RCCAL, "RRS", "RRB", "NQR")
C0 = passive(LPF, "C0", "cscale")[2]
C1 = passive(LPF, "C1", "cscale")[2]
C2 = passive(LPF, "C2", "cscale")[2]
CR = passive(RCCAL, "CR", "cscale")[2]
RON_LPF = fd.SWITCH["tt"]["ron_fin"]
RON_REP = fd.REP_RON_FIN["tt"]
CORNERS = {c["name"]: (c["params"]["rscale"], c["params"]["cscale"]) for c in
           tomllib.loads((ROOT / "signoff" / "rotrak.limits.toml").read_text())["corner"]}


def pair(code, rscale=1.0, cscale=1.0):
    """The Sallen-Key pair with an ideal follower from the circuit's values:
    iin/vctrl = s [(C0+C2) + s ((R1+R2) C0 C2 + R2 C1 C2) + s^2 C0 R1 R2 C1 C2]."""
    r1 = resistance(*R1, RON_LPF, code, rscale)
    r2 = resistance(*R2, RON_LPF, code, rscale)
    c0, c1, c2 = C0 * cscale, C1 * cscale, C2 * cscale
    p = np.roots([c0 * r1 * r2 * c1 * c2, (r1 + r2) * c0 * c2 + r2 * c1 * c2, c0 + c2])
    return p[np.argmax(p.imag)]


@pytest.mark.parametrize("arr,ron", [(R1, RON_LPF), (R2, RON_LPF), (RREP, RON_REP)],
                         ids=["lpf R1", "lpf R2", "rc_cal"])
def test_circuit_resistance_follows_the_law(arr, ron):
    rnom = resistance(*arr, ron, fd.TRIM_NOM)
    for code in range(2 ** fd.TRIM_BITS):
        got = resistance(*arr, ron, code) / rnom
        assert got == pytest.approx(fd.trim_k(code) / fd.trim_k(fd.TRIM_NOM), abs=TOL), code
    assert fd.trim_k(fd.TRIM_NOM) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("arr,ron", [(R1, RON_LPF), (R2, RON_LPF), (RREP, RON_REP)],
                         ids=["lpf R1", "lpf R2", "rc_cal"])
def test_written_segments_are_array_values(arr, ron):
    segs, base, nfin = arr
    rnom = resistance(*arr, ron, fd.TRIM_NOM)
    want_base, want_segs = fd.array_values(rnom, nfin, ron)
    assert base == pytest.approx(want_base, rel=1e-3)
    for s, w in zip(segs, want_segs):
        assert s == pytest.approx(w, rel=1e-3)


def test_replica_is_the_model_replica():
    r, base, segs = fd.rc_cal_values()
    assert RREP[0] == pytest.approx(segs, rel=1e-3)
    assert RREP[1] == pytest.approx(base, rel=1e-3)
    assert RREP[2] == fd.REP_NFIN
    assert CR == pytest.approx(fd.REP_C, rel=1e-6)


def test_time_constants_move_with_the_code():
    # each RC of the filter and the replica's R CR scale with k(code); the pair with 1/k(code),
    # its Q stays
    t_nom = [resistance(*R1, RON_LPF, fd.TRIM_NOM) * C1, resistance(*R2, RON_LPF, fd.TRIM_NOM) * C2,
             resistance(*RREP, RON_REP, fd.TRIM_NOM) * CR]
    p_nom = pair(fd.TRIM_NOM)
    for code in range(2 ** fd.TRIM_BITS):
        k = fd.trim_k(code)
        taus = [resistance(*R1, RON_LPF, code) * C1, resistance(*R2, RON_LPF, code) * C2,
                resistance(*RREP, RON_REP, code) * CR]
        for t, tn in zip(taus, t_nom):
            assert t / tn == pytest.approx(k, abs=TOL), code
        p = pair(code)
        assert abs(p) * k / abs(p_nom) == pytest.approx(1.0, abs=TOL), code
        assert np.angle(p) == pytest.approx(np.angle(p_nom), abs=TOL), code
    # a larger code, a longer time constant (bit 1 puts its segment in)
    assert abs(pair(31)) < abs(pair(0))


def test_model_corners_are_the_signoff_corners():
    assert set(CORNERS) == set(fd.CORNERS)
    for name, rc in CORNERS.items():
        assert fd.CORNERS[name] == pytest.approx(rc, abs=1e-12), name


@pytest.mark.parametrize("corner", ["tt", "ss", "ss_cold", "ff"])
def test_code_brings_the_pair_back_at_each_corner(corner):
    # the code that puts the circuit's pair (rscale, cscale of the corner) nearest its tt nominal
    # is the law's round((1/(rscale cscale) - K0) / D), and it lands within half a step
    rs, cs = CORNERS[corner]
    p_nom = abs(pair(fd.TRIM_NOM))
    dev = [abs(abs(pair(c, rs, cs)) / p_nom - 1) for c in range(2 ** fd.TRIM_BITS)]
    best = int(np.argmin(dev))
    assert best == round((1 / (rs * cs) - fd.TRIM_K0) / fd.TRIM_D)
    assert dev[best] <= fd.TRIM_D / 2 / fd.trim_k(best) + TOL


def test_range_covers_the_corners_with_room():
    need = [1 / (r * c) for r, c in CORNERS.values()]
    assert fd.trim_k(0) < min(need) * (1 - CASE["min_margin"])
    assert fd.trim_k(2 ** fd.TRIM_BITS - 1) > max(need) * (1 + CASE["min_margin"])


@pytest.mark.parametrize("rnom,nfin,ron_fin", [(113.16e3, 16, None), (64.86e3, 24, None),
                                              (46.45e3, 52, 7.1e3), (100e3, 4, None)])
def test_array_is_linear_at_tt(rnom, nfin, ron_fin):
    base, segs = fd.array_values(rnom, nfin, ron_fin)
    ron_f = fd.SWITCH["tt"]["ron_fin"] if ron_fin is None else ron_fin
    for code in range(32):
        assert resistance(segs, base, nfin, ron_f, code) == pytest.approx(
            rnom * (0.76 + 0.02 * code), rel=1e-12)


def test_segments_are_binary_plus_switch():
    base, segs = fd.array_values(100e3, 16)
    ron = fd.SWITCH["tt"]["ron_fin"] / 16
    for i, s in enumerate(segs):
        assert s - s * ron / (s + ron) == pytest.approx(fd.TRIM_D * 100e3 * 2 ** i, rel=1e-12)
    assert base > 0


def test_too_weak_switch_is_refused():
    with pytest.raises(ValueError):
        fd.array_values(10e3, 1)
