"""Tests of the osc bench's own helpers (benches/osc.py): the divider's two-run check, the
divider's clock stage that loads the ring and its check, the order and guesses of the codes, the
free runs' max step and its reruns after the step trap, and the levels of a stepped run."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402


def test_free_step_is_the_fast_rule_above_6p9_ghz():
    for f in (7e9, 8e9, 10e9, 14.6e9, 30e9):
        assert osc.tstep_free(f) == pytest.approx(osc.tstep_for(f))


def test_free_step_below_6p9_ghz():
    assert osc.STEPS_SLOW == 72
    assert osc.tstep_free(6.5e9) == pytest.approx(1 / (72 * 6.5e9))
    assert osc.tstep_free(5e9) == pytest.approx(1 / (72 * 5e9))
    assert osc.tstep_free(3.2e9) == pytest.approx(1 / (72 * 3.2e9))
    assert osc.tstep_free(2.5e9) == pytest.approx(1 / (72 * 2.5e9))
    assert osc.tstep_free(2e9) == pytest.approx(6e-12)
    assert osc.tstep_free(1e9) == pytest.approx(6e-12)
    for f in (1e9, 3e9, 5e9, 6e9):
        assert osc.tstep_for(f) <= osc.tstep_free(f) <= osc.TSTEP_CAP_SLOW


def test_reruns_after_the_trap():
    assert osc.next_tstep(4e-12) == pytest.approx(2e-12)
    assert osc.next_tstep(3e-12) == pytest.approx(1.5e-12)
    assert osc.next_tstep(1.0e-12) == pytest.approx(0.5e-12)
    assert osc.next_tstep(0.9e-12) is None


def test_levels_of_a_run():
    vpts = {"b": 0.2, "a": 0.1, "c": 0.3}
    guess = {"a": 1e9, "b": 2e9, "c": 4e9}
    segs = osc.plan_levels(vpts, guess)
    assert [s[0] for s in segs] == [0.1, 0.2, 0.3]
    d = [s[2] - s[1] for s in segs]
    assert d[0] == pytest.approx(osc.T_START + (osc.N_PERIODS + 1.2) / 1e9, rel=1e-6)
    assert d[1] == pytest.approx(osc.T_SET + (osc.N_PERIODS + 1.2) / 2e9, rel=1e-6)
    assert d[2] == pytest.approx(osc.T_SET + (osc.N_PERIODS + 1.2) / 4e9, rel=1e-6)
    assert all(a[2] == b[1] for a, b in zip(segs[:-1], segs[1:]))
    # a longer settling time at one level lengthens that level only
    settle = osc.first_settle(vpts)
    assert settle == {"a": osc.T_START, "b": osc.T_SET, "c": osc.T_SET}
    settle["b"] = 0.5e-9
    d2 = [s[2] - s[1] for s in osc.plan_levels(vpts, guess, settle)]
    assert d2[0] == pytest.approx(d[0]) and d2[2] == pytest.approx(d[2])
    assert d2[1] == pytest.approx(0.5e-9 + (osc.N_PERIODS + 1.2) / 2e9, rel=1e-6)


def test_settled_leaves_out_the_periods_of_a_settling_ring():
    # ss_cold code 1 after the step to flo (ps)
    per = [209.95, 184.14, 180.51, 180.18, 180.15, 180.15]
    w = np.concatenate([[0.0], np.cumsum(per)]) * 1e-12
    ws = osc.settled(w)
    assert len(ws) == 4 and ws[0] == pytest.approx(w[3])
    assert len(osc.settled(w, tol=0.01)) == 5        # 184.14 is 2.2 % off, 180.51 0.2 %
    assert len(osc.settled(w, tol=0.2)) == 7
    flat = np.arange(5) * 1e-10
    assert len(osc.settled(flat)) == 5
    # a period that settles from below is left out as well
    w2 = np.concatenate([[0.0], np.cumsum([170.0, 179.0, 180.0, 180.0])]) * 1e-12
    assert len(osc.settled(w2)) == 3
    # never fewer than one period
    w3 = np.array([0.0, 1.0, 3.0]) * 1e-10
    assert len(osc.settled(w3)) == 2


def test_slow_margin_takes_the_slow_branch_at_a_multiple():
    assert osc.tstep_free(1.94e9, 2.0) == pytest.approx(1 / (72 * 3.88e9))
    assert osc.tstep_free(9.2e9, 2.0) == pytest.approx(osc.tstep_for(9.2e9))


def test_supply_ramp_is_the_20_ps_line():
    pts = osc.VDD_RAMP.split()
    assert len(pts) == 40 and pts[-2:] == ["20p", "{1.00*vdd}"]
    for k in range(20):
        assert float(pts[2 * k][:-1]) == k + 1
        assert float(pts[2 * k + 1][1:].split("*")[0]) == pytest.approx((k + 1) / 20)


CASES = ROOT / "tests" / "cases"


def rows_of(table):
    """Band-table rows (as band_table returns them) from {code: {point: Hz}}."""
    return [dict(code=c, f=dict(f)) for c, f in table.items()]


def table(f0_mid, f0_hi, f5_hi):
    pts = {p: 1e9 for p in osc.POINTS}
    return {0: dict(pts, fmid=f0_mid, fhi=f0_hi), 5: dict(pts, fmid=2e9, fhi=f5_hi),
            9: dict(pts, fmid=1.5e9, fhi=1.8e9)}


def test_fastest_count_is_band_0_at_fmid_or_any_band_at_fhi():
    assert osc.fastest_count(rows_of(table(10e9, 9e9, 3e9))) == 10e9
    assert osc.fastest_count(rows_of(table(9e9, 10e9, 3e9))) == 10e9
    assert osc.fastest_count(rows_of(table(9e9, 8e9, 12e9))) == 12e9
    # the lowest code's fmid, not another code's fmid
    t = table(5e9, 6e9, 4e9)
    t[9]["fmid"] = 20e9
    assert osc.fastest_count(rows_of(t)) == 6e9
    with pytest.raises(ValueError):
        osc.fastest_count([])


@pytest.mark.parametrize("ok16,ok24", [(True, True), (True, False), (False, True), (False, False)])
def test_divider_check_is_two_runs_at_the_margin(ok16, ok24):
    calls = []

    def run(f, nsel):
        calls.append((f, nsel))
        return ok24 if nsel else ok16

    f, ok = osc.divider_check(8e9, run, lambda m: None)
    assert f == pytest.approx(osc.DIV_MARGIN * 8e9)
    assert osc.DIV_MARGIN == pytest.approx(1.10)
    assert sorted(calls) == [(f, 0), (f, 1)]
    assert ok == {16: ok16, 24: ok24}


def test_divider_check_needs_a_frequency():
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            osc.divider_check(bad, lambda f, n: True, lambda m: None)


def test_verdict():
    good = (11e9, {16: True, 24: True})
    assert osc.verdict(0.0, good, 10e9) == []
    assert osc.verdict(osc.DIV_LOAD_TOL * 0.99, good, 10e9) == []
    assert len(osc.verdict(osc.DIV_LOAD_TOL * 1.01, good, 10e9)) == 1
    assert len(osc.verdict(float("nan"), good, 10e9)) == 1
    for ok in ({16: False, 24: True}, {16: True, 24: False}):
        bad = osc.verdict(0.0, (11e9, ok), 10e9)
        assert len(bad) == 1 and f"N = {16 if not ok[16] else 24}" in bad[0]
    assert "16 and 24" in osc.verdict(0.0, (11e9, {16: False, 24: False}), 10e9)[0]


def stage(name):
    return osc.clock_stage((CASES / "osc_divider_like.sp").read_text(), name)


def test_clock_stage_keeps_the_clock_devices_and_ck_gates_as_loads():
    text = stage("divlike")
    lines = text.strip().splitlines()
    assert lines[0] == ".subckt divlike_clk_load vdd vss clk nsel rstb div last"
    assert lines[-1] == ".ends divlike_clk_load"
    devs = {ln.split()[0]: ln.split() for ln in lines if ln.startswith("N")}
    # the clock inverter as it stands
    assert devs["Npck"] == "Npck ck clk vdd vdd pmos_rvt l=20n nfin=2".split()
    assert devs["Nnck"] == "Nnck ck clk vss vss nmos_rvt l=20n nfin=3".split()
    # ck's gates with drain and source on their bulk's rail, sizes kept
    assert devs["Np1"] == "Np1 vdd ck vdd vdd pmos_rvt l=20n nfin=1".split()
    assert devs["Nn1"] == "Nn1 vss ck vss vss nmos_rvt l=20n nfin=4".split()
    assert set(devs) == {"Npck", "Nnck", "Np1", "Nn1"}
    caps = [ln for ln in lines if ln.startswith("C")]
    assert caps == ["Cw_ck  ck  vss {cwire}"]
    holds = sorted(ln.split()[1] for ln in lines if ln.startswith("R"))
    assert holds == ["div", "last"]


def test_clock_stage_fails_on_what_it_can_not_stand_for():
    with pytest.raises(RuntimeError, match="drain, source"):
        stage("passlike")
    with pytest.raises(RuntimeError, match="as its gate"):
        stage("noclk")
    with pytest.raises(RuntimeError, match="no .subckt"):
        stage("missing")
    text = (CASES / "osc_divider_like.sp").read_text()
    with pytest.raises(RuntimeError, match="output port"):
        osc.clock_stage(text, "divlike", outputs=("q",))


def test_clock_stage_of_the_project_divider():
    text = osc.clock_stage((ROOT / "circuits" / "divider.sp").read_text())
    devs = [ln.split() for ln in text.splitlines() if ln.startswith("N")]
    assert [d[0] for d in devs[:2]] == ["Npck", "Nnck"]
    assert all(d[2] == "ck" and d[1] == d[3] == d[4] for d in devs[2:])
    assert len(devs) < 20


def test_load_check_takes_the_lowest_code_and_the_largest_difference():
    rows = rows_of({3: {"a": 1.0e9, "b": 2.0e9}, 1: {"a": 1.001e9, "b": 1.998e9},
                    7: {"a": 5e9, "b": 5e9}})
    plans = {1: ("segs1", 2e-12, "set1"), 3: ("segs3", 3e-12, "set3"), 7: ("segs7", 4e-12, "set7")}
    seen = []

    def run(code, segs, tmax, settle):
        seen.append((code, segs, tmax, settle))
        return {"a": 1.0e9, "b": 2.0e9}

    err, whole = osc.load_check(rows, plans, run)
    assert seen == [(1, "segs1", 2e-12, "set1")]
    assert err == pytest.approx(1e-3)
    rows[1]["f"]["a"] = 1.0e9
    rows[1]["f"]["b"] = 2.006e9
    assert osc.load_check(rows, plans, run)[0] == pytest.approx(3e-3)
    with pytest.raises(RuntimeError):
        osc.load_check(rows, plans, lambda c, s, t, u: {"a": 1e9})


def test_frequencies_of_windows():
    per = {"a": 1e-9, "b": 0.25e-9}
    wins = {p: 5e-9 + T * np.arange(osc.N_PERIODS + 1) for p, T in per.items()}
    f = osc.frequencies_of(wins, "t")
    assert f["a"] == pytest.approx(1e9) and f["b"] == pytest.approx(4e9)
    wins["b"] = wins["b"][:-1]
    with pytest.raises(RuntimeError, match="fewer than"):
        osc.frequencies_of(wins, "t")


@pytest.mark.parametrize("codes", [list(range(32)), [0, 31], [4], [2, 9, 5, 30, 11], list(range(5, 12))])
def test_code_order_puts_every_code_between_two_measured(codes):
    order = osc.code_order(codes)
    assert sorted(order) == sorted(set(codes))
    assert order[0] == min(codes) and order[-1 if len(order) == 1 else 1] == max(codes)
    for k, c in enumerate(order[2:], start=2):
        assert min(order[:k]) < c < max(order[:k])
    with pytest.raises(ValueError):
        osc.code_order([])


def test_code_order_halves_the_span():
    assert osc.code_order(range(9)) == [0, 8, 4, 2, 6, 1, 3, 5, 7]


def test_guess_between_interpolates_the_period():
    meas = {0: {"p": 10e9, "q": 5e9}, 4: {"p": 2.5e9, "q": 1e9}, 9: {"p": 1e9, "q": 1e9}}
    g = osc.guess_between(meas, 1)
    # periods 100 and 400 ps at codes 0 and 4: 175 ps at code 1
    assert g["p"] == pytest.approx(osc.GUESS_SLOW / 175e-12)
    assert g["q"] == pytest.approx(osc.GUESS_SLOW / (0.75 / 5e9 + 0.25 / 1e9))
    # the nearest codes on each side, not the ends
    assert osc.guess_between(meas, 6, slow=1.0)["p"] == pytest.approx(1 / (0.6 * 400e-12 + 0.4 * 1e-9))
    assert osc.GUESS_SLOW < 1
    for bad in (-1, 10):
        with pytest.raises(ValueError):
            osc.guess_between(meas, bad)


def test_guess_from_scales_by_the_bank_rule():
    g = osc.guess_from({"p": 10e9, "q": 6e9}, 0, 31)
    r = (100e-12) / (100e-12 + 31 * 12e-12)
    assert g["p"] == pytest.approx(osc.END_GUESS_SLOW * r * 10e9)
    assert g["q"] == pytest.approx(osc.END_GUESS_SLOW * r * 6e9)


def windows(periods, t0):
    return np.concatenate([[0.0], np.cumsum(periods)]) * 1e-12 + t0


def test_judge_levels_settles_and_reruns():
    order = ["a", "b", "c"]
    segs = [(0.1, 0.0, 2e-9), (0.2, 2e-9, 4e-9), (0.3, 4e-9, 5e-9)]
    settle = {"a": osc.T_START, "b": osc.T_SET, "c": osc.T_SET}
    guess = {"a": 1e9, "b": 1e9, "c": 1e9}
    # a: settled; b: settles after two periods; c: still settling at the end of its level
    wins = {"a": windows([500.0, 500.0, 500.0], 0.5e-9),
            "b": windows([210.0, 184.0, 180.0, 180.0, 180.0], 2.2e-9),
            "c": windows([225.0, 222.0, 219.0, 216.0], 4.2e-9)}
    res, again = osc.judge_levels(wins, segs, order, settle, guess, False, "t")
    assert again
    assert res["a"] == pytest.approx(2e9) and res["b"] == pytest.approx(1 / 180e-12)
    assert "c" not in res
    assert settle["a"] == osc.T_START
    assert settle["b"] == pytest.approx(2.2e-9 + 394e-12 - 2e-9)
    assert settle["c"] == pytest.approx(1e-9)            # all of its level
    assert guess["b"] == pytest.approx(1 / 180e-12)
    assert guess["c"] == pytest.approx(0.9 * 4 / 882e-12)


def test_judge_levels_all_settled_and_the_last_run():
    order = ["a"]
    segs = [(0.1, 0.0, 2e-9)]
    settle, guess = {"a": osc.T_START}, {"a": 1e9}
    res, again = osc.judge_levels({"a": windows([400.0, 400.0], 0.5e-9)}, segs, order, settle,
                                  guess, False, "t")
    assert not again and res == {"a": pytest.approx(2.5e9)}
    # too few periods: again, with the frequency seen; none at all: half the guess, or fail
    res, again = osc.judge_levels({"a": windows([400.0], 0.5e-9)}, segs, order, settle, guess,
                                  False, "t")
    assert again and res == {} and guess["a"] == pytest.approx(0.9 * 2.5e9)
    res, again = osc.judge_levels({"a": np.array([1e-9])}, segs, order, settle, guess, False, "t")
    assert again and guess["a"] == pytest.approx(0.45 * 2.5e9)
    with pytest.raises(RuntimeError, match="did not oscillate"):
        osc.judge_levels({"a": np.array([])}, segs, order, settle, guess, True, "t")


def test_step_ok_keeps_the_rule_at_the_measured_frequency():
    # 4 GHz fastest: the rule is 1/(72 f) = 3.47 ps, 3.82 ps with the slack
    res = {"a": 2e9, "b": 4e9}
    assert osc.step_ok(3.47e-12, res)
    assert osc.step_ok(3.8e-12, res)
    assert not osc.step_ok(3.9e-12, res)
    assert not osc.step_ok(3.9e-12, {"b": 4e9, "a": 2e9})
    # a guess a third slow (ff code 31: 4.8 ps for 3.9 GHz) is rerun
    assert not osc.step_ok(4.8e-12, {"end_hi": 3.9e9})
    # 10 GHz: the fast rule, 2 ps
    assert osc.step_ok(2.0e-12, {"a": 10e9}) and not osc.step_ok(2.3e-12, {"a": 10e9})
    assert osc.step_ok(osc.TSTEP_FLOOR, {"a": 1e12})
