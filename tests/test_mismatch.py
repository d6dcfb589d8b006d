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
    with pytest.raises(mm.MismatchError):
        mm.figure([1.0])


def test_only_keeps_the_draws_of_the_listed_blocks():
    full = mm.mismatch_netlist(case(), 4)[1]
    part = mm.mismatch_netlist(case(), 4, only={"buf2"})[1]
    for f, p in zip(full, part):
        assert p[3] == (f[3] if f[0] == "buf2" else 0.0)
    with pytest.raises(mm.MismatchError):
        mm.mismatch_netlist(case(), 4, only={"nosuch"})
