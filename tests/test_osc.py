"""Tests of the osc bench's own helpers (benches/osc.py): the divider's bisection, the free runs'
max step and its reruns after the step trap, and the levels of a stepped run."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402


@pytest.mark.parametrize("n", range(0, 13))
def test_bisect_finds_the_last_holding_index(n):
    for last in range(-1, n):
        calls = []

        def holds(i):
            calls.append(i)
            return i <= last

        assert osc.bisect_holds(n, holds) == last
        assert len(calls) <= max(1, (n + 1).bit_length())
        assert len(set(calls)) == len(calls)


def test_bisect_on_the_divider_list_as_the_ci_run_saw_it():
    # first failure at 18 (tt), 14 (ss_cold), 22 GHz (ff) (the CI run of 2026-12-19) and 7.5 GHz
    # (ss with the doubled wire loads, 2026-12-20): the highest holding 17, 13, 21 and 7 GHz
    for first_fail, want in ((18e9, 17e9), (14e9, 13e9), (22e9, 21e9), (7.5e9, 7e9)):
        i = osc.bisect_holds(len(osc.DIV_FREQS), lambda i: osc.DIV_FREQS[i] < first_fail)
        assert osc.DIV_FREQS[i] == want


def test_free_step_is_the_fast_rule_above_6p25_ghz():
    for f in (6.3e9, 8e9, 10e9, 14.6e9, 30e9):
        assert osc.tstep_free(f) == pytest.approx(osc.tstep_for(f))


def test_free_step_below_6p25_ghz():
    assert osc.tstep_free(5e9) == pytest.approx(1 / (80 * 5e9))
    assert osc.tstep_free(3.2e9) == pytest.approx(1 / (80 * 3.2e9))
    assert osc.tstep_free(2.5e9) == pytest.approx(4.5e-12)
    assert osc.tstep_free(1e9) == pytest.approx(4.5e-12)
    for f in (1e9, 3e9, 5e9, 6e9):
        assert osc.tstep_for(f) <= osc.tstep_free(f) <= osc.TSTEP_CAP_SLOW


def test_reruns_after_the_trap():
    assert osc.next_tstep(4e-12, 0) == pytest.approx(3e-12)
    assert osc.next_tstep(3e-12, 1) == pytest.approx(1.5e-12)
    assert osc.next_tstep(2e-12, 0) == pytest.approx(1.5e-12)
    assert osc.next_tstep(1.5e-12, 1) == pytest.approx(0.75e-12)
    assert osc.next_tstep(0.6e-12, 0) is None
    assert osc.next_tstep(0.9e-12, 1) is None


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
    assert osc.run_cost(vpts, guess) == pytest.approx(segs[-1][2] / osc.tstep_free(4e9))


def test_slow_margin_takes_the_slow_branch_at_a_multiple():
    assert osc.tstep_free(1.94e9, 2.0) == pytest.approx(1 / (80 * 3.88e9))
    assert osc.tstep_free(9.2e9, 2.0) == pytest.approx(osc.tstep_for(9.2e9))


def test_supply_ramp_is_the_20_ps_line():
    pts = osc.VDD_RAMP.split()
    assert len(pts) == 40 and pts[-2:] == ["20p", "{1.00*vdd}"]
    for k in range(20):
        assert float(pts[2 * k][:-1]) == k + 1
        assert float(pts[2 * k + 1][1:].split("*")[0]) == pytest.approx((k + 1) / 20)
