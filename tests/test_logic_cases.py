"""Tests of the logic bench's case check (benches/logic/check_cases.py, run by
benches/logic/run.sh): the figures failures and cases from a run's lines against the named list
benches/logic/cases.txt, on logs built here from that list (each with its answer by
construction), and one run of the real bench (Icarus) from a copy of the tree in which one
scenario no longer reports.
"""
import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIST = ROOT / "benches" / "logic" / "cases.txt"
_spec = importlib.util.spec_from_file_location("check_cases", ROOT / "benches" / "logic" / "check_cases.py")
cc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cc)

NAMES = cc.read_list(LIST)
N = len(NAMES)


CHECKED = "synchronisers_in_netlist"     # reported by benches/logic/syncs.py, not the simulation


def log(names, miss=(), counts=None, extra=()):
    """A bench log: one line a scenario of names (MISS for those in miss), a note line, and the
    counts line (right unless counts = (failures, cases) is given)."""
    lines = [f"case {i} {n}: {'MISS' if n in miss else 'pass'}, detail with a: colon"
             for i, n in enumerate(names, 1)]
    lines.insert(1, "note: mode change set-up did not reach lock in both modes")
    lines += list(extra)
    f = sum(n in miss for n in names) if counts is None else counts[0]
    m = len(names) if counts is None else counts[1]
    lines.append(f"tb counts: failures {f}, cases {m}")
    return lines


def test_the_list_names_the_specification_scenarios():
    assert len(NAMES) == 34 and len(set(NAMES)) == 34
    for n in ("cold_start_mode0_N16", "cold_start_mode1_N24", "mode_change_N16_to_N24_stored",
              "mode_change_N24_to_N16_stored", "band_search_lowest_code0", "band_search_middle",
              "band_search_highest_code31", "uncovered_reference_below_N16",
              "uncovered_reference_above_N24", "loss_of_lock_and_relock", "registers_every_field",
              "reset_during_calibration", "power_up_reset_no_unknown",
              "stopped_comparisons_divider_stalled", "stopped_comparisons_injection_off",
              "stopped_comparisons_flags_stuck_0", "lock_sense_change_at_clock_edge",
              "loss_of_lock_one_bad_cycle_in_six", "manual_code_write_clears_valid",
              "synchronisers_in_netlist"):
        assert n in NAMES


def test_all_ran_and_passed():
    out, f, c = cc.judge(NAMES, log(NAMES))
    assert (f, c) == (0, N)
    assert len(out) == N + 1 and not any("MISS" in ln for ln in out)   # the note line passes through


def test_a_failing_scenario_counts():
    out, f, c = cc.judge(NAMES, log(NAMES, miss={NAMES[4], NAMES[20]}))
    assert (f, c) == (2, N)


@pytest.mark.parametrize("k", [0, 13, 33])
def test_a_listed_scenario_that_does_not_run_is_a_failure(k):
    ran = NAMES[:k] + NAMES[k + 1:]
    out, f, c = cc.judge(NAMES, log(ran))
    assert (f, c) == (1, N - 1)
    assert out[-1] == f"case -- {NAMES[k]}: MISS, listed in benches/logic/cases.txt and did not run"


def test_missing_and_failing_add_up():
    ran = NAMES[:5] + NAMES[8:]
    out, f, c = cc.judge(NAMES, log(ran, miss={NAMES[0]}))
    assert (f, c) == (4, N - 3)


def test_a_scenario_run_twice_is_a_failure():
    out, f, c = cc.judge(NAMES, log(NAMES + [NAMES[3]]))
    assert (f, c) == (1, N) and "ran 2 times" in out[-1]


def test_an_unlisted_scenario_is_a_failure():
    # a scenario renamed in the bench but not in the list: the listed name did not run, and the
    # new one is not listed
    ran = list(NAMES)
    ran[9] = "uncovered_reference_above_n24"
    out, f, c = cc.judge(NAMES, log(ran))
    assert (f, c) == (2, N - 1)
    assert any("not in benches/logic/cases.txt" in ln for ln in out)


@pytest.mark.parametrize("how", ["no_counts", "two_counts", "counts_fail", "counts_cases",
                                 "garbled_case", "numbering", "empty"])
def test_a_log_that_cannot_be_judged_raises(how):
    lines = log(NAMES)
    if how == "no_counts":
        lines = lines[:-1]                       # the run stopped (watchdog, crash)
    elif how == "two_counts":
        lines.append(lines[-1])
    elif how == "counts_fail":
        lines = log(NAMES, counts=(1, N))
    elif how == "counts_cases":
        lines = log(NAMES, counts=(0, N + 1))    # a scenario line lost
    elif how == "garbled_case":
        lines[5] = lines[5].replace(": pass,", " pass")
    elif how == "numbering":
        lines[3] = lines[3].replace("case 3 ", "case 4 ", 1)   # 1, 2, 4, 4, 5, ...
    elif how == "empty":
        lines = []
    with pytest.raises(cc.CaseError):
        cc.judge(NAMES, lines)


def test_list_errors(tmp_path):
    p = tmp_path / "l.txt"
    for text in ("# only a comment\n\n", "a_case\nb_case\na_case\n", "a case with spaces\n"):
        p.write_text(text)
        with pytest.raises(cc.CaseError):
            cc.read_list(p)
    with pytest.raises(cc.CaseError):
        cc.read_list(tmp_path / "none.txt")
    p.write_text("# x\na_case  # note\nb_case\n")
    assert cc.read_list(p) == ["a_case", "b_case"]


def check_log(miss=False):
    return ["a line of the check's own", f"check {CHECKED}: {'MISS' if miss else 'pass'}, a: detail"]


def test_a_check_line_is_a_scenario_numbered_after_the_simulation():
    sim = [n for n in NAMES if n != CHECKED]
    out, f, c = cc.judge(NAMES, log(sim), check_log())
    assert (f, c) == (0, N)
    assert out[-1] == f"case {N} {CHECKED}: pass, a: detail"
    out, f, c = cc.judge(NAMES, log(sim), check_log(miss=True))
    assert (f, c) == (1, N)


@pytest.mark.parametrize("lines", [[], ["syncs: yosys failed"], [f"check {CHECKED} pass, x"]])
def test_a_check_log_that_cannot_be_judged_raises(lines):
    sim = [n for n in NAMES if n != CHECKED]
    with pytest.raises(cc.CaseError):
        cc.judge(NAMES, log(sim), lines)


def test_without_its_check_line_the_scenario_did_not_run():
    sim = [n for n in NAMES if n != CHECKED]
    out, f, c = cc.judge(NAMES, log(sim))
    assert (f, c) == (1, N - 1)
    assert out[-1] == f"case -- {CHECKED}: MISS, listed in benches/logic/cases.txt and did not run"


def test_main_prints_figures_and_fails_without_input(tmp_path, capsys):
    lg = tmp_path / "sim.log"
    lg.write_text("\n".join(log(NAMES[1:])) + "\n")
    assert cc.main(["x", str(LIST), str(lg)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["failures = 1", f"cases = {N - 1}"]
    assert not any(ln.startswith("tb counts") for ln in out)
    ck = tmp_path / "syncs.log"
    ck.write_text("\n".join(check_log()) + "\n")
    assert cc.main(["x", str(LIST), str(lg), str(ck)]) == 0
    # NAMES[0] did not run, and CHECKED ran twice (in the simulation's log and the check's)
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 2", f"cases = {N - 1}"]
    assert cc.main(["x", str(LIST), str(lg), str(tmp_path / "none.log")]) == 2
    assert cc.main(["x", str(LIST), str(tmp_path / "none.log")]) == 2
    lg.write_text("")
    assert cc.main(["x", str(LIST), str(lg)]) == 2
    assert cc.main(["x", str(tmp_path / "none.txt"), str(lg)]) == 2
    out = capsys.readouterr().out
    assert "failures =" not in out


def bench_copy(tmp_path, old, new):
    """A copy of rtl/ and benches/logic/ with one edit of tb_rotrak.sv (old must occur once),
    run as signoff runs the bench; returns the finished process."""
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the logic bench cannot run")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", tmp_path / "benches" / "logic")
    os.symlink(ROOT / ".venv", tmp_path / ".venv")
    tb = tmp_path / "benches" / "logic" / "tb_rotrak.sv"
    text = tb.read_text()
    assert text.count(old) == 1
    tb.write_text(text.replace(old, new))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"), TMPDIR="/tmp")
    return subprocess.run(["sh", "benches/logic/run.sh"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=300)


def test_the_bench_counts_a_scenario_that_stopped_reporting(tmp_path):
    # the real bench (Yosys, Icarus) with the scenario start_without_enable no longer reporting:
    # failures = 1, cases = N - 1, and its MISS line
    p = bench_copy(tmp_path, '    report("start_without_enable", ok,',
                   '    if (0) report("start_without_enable", ok,')
    assert p.returncode == 0, p.stdout[-2000:]
    lines = p.stdout.splitlines()
    assert lines[-2:] == ["failures = 1", f"cases = {N - 1}"]
    assert "case -- start_without_enable: MISS, listed in benches/logic/cases.txt and did not run" in lines


def test_the_bench_without_its_counts_line_fails(tmp_path):
    # the bench's end never reached (as when the watchdog stops it): no figure, exit non-zero
    p = bench_copy(tmp_path, '    $display("tb counts: failures %0d, cases %0d", failures, cases);',
                   '')
    assert p.returncode != 0
    assert "failures =" not in p.stdout and "cases =" not in p.stdout
