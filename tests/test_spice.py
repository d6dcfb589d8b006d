"""Tests of benches/lib/spice.py: run (exit code and error lines), read_raw (binary and ascii raw
files from a real ngspice run of an RC deck, and truncated or garbled ones) and check_reached.

run's error lines are checked with a stand-in `ngspice` on PATH (a shell script that prints a
given log and exits with a given code), so that each listed line can be produced on demand; the
raw files come from real ngspice runs of a four-element RC deck (no kit, well under a second).
"""
import os
import re
import shutil
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import spice  # noqa: E402

# The error lines that run() must treat as a failed simulation (written out here, not read from
# the code, so that a line dropped from the code's list fails the test).
ERROR_LINES = ["Timestep too small", "singular matrix", "simulation(s) aborted", "Error on line",
               "doAnalyses: iteration limit", "no convergence", "unknown subckt", "could not find",
               "fatal", "simulation interrupted"]

# RC deck: a 1 V step at 0.1 ns (10 ps rise) into 1 kOhm and 1 pF (tau = 1 ns), high for 1 ns.
RC_DECK = """* rc deck for tests/test_spice.py
V1 in 0 PULSE(0 1 0.1n 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n 0 10p
.control
set num_threads=1
{stop}run
set filetype=binary
write rc_bin.raw v(out) v(in)
set filetype=ascii
write rc_asc.raw v(out) v(in)
.endc
.end
"""


def fake_ngspice(tmp_path, monkeypatch, log_text, code):
    """Put a stand-in `ngspice` first on PATH: it prints log_text and exits with code."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    (bindir / "log.txt").write_text(log_text)
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat '{bindir / 'log.txt'}'\nexit {code}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "d.sp"
    deck.write_text("* stand-in deck\n.end\n")
    return deck


def test_run_clean_log_returns_text(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "Circuit: x\nNo. of Data Rows : 12\n", 0)
    text = spice.run(str(deck))
    assert "No. of Data Rows : 12" in text
    assert (tmp_path / "d.log").read_text() == text


@pytest.mark.parametrize("code", [1, 2, 139])
def test_run_nonzero_exit_raises(tmp_path, monkeypatch, code):
    deck = fake_ngspice(tmp_path, monkeypatch, "Circuit: x\nall fine in the log\n", code)
    with pytest.raises(spice.SimError, match=f"exited {code}"):
        spice.run(str(deck))


@pytest.mark.parametrize("line", ERROR_LINES)
@pytest.mark.parametrize("case", ["as_is", "upper"])
def test_run_error_line_raises(tmp_path, monkeypatch, line, case):
    shown = line if case == "as_is" else line.upper()
    deck = fake_ngspice(tmp_path, monkeypatch, f"Circuit: x\nnote: {shown} at t = 1e-9\n", 0)
    with pytest.raises(spice.SimError):
        spice.run(str(deck))


STALE_DECK = """* deck that writes three files
V1 a 0 1
R1 a 0 1k
.control
op
write out.raw
wrdata w.txt v(a)
print v(a) > p.txt
.endc
.end
"""


def test_outputs_of_names_every_written_file():
    assert spice.outputs_of(STALE_DECK) == ["out.raw", "w.txt", "p.txt"]


def test_run_removes_stale_outputs_first(tmp_path, monkeypatch):
    # an earlier run's outputs lie in the folder; the stand-in ngspice exits 0 with a clean log
    # and writes nothing: after run() none of the deck's outputs may be there to be read, and a
    # file that the deck does not write stays
    deck = fake_ngspice(tmp_path, monkeypatch, "Circuit: x\nNo. of Data Rows : 1\n", 0)
    deck.write_text(STALE_DECK)
    for name in ("out.raw", "w.txt", "p.txt", "keep.txt"):
        (tmp_path / name).write_text("from an earlier run\n")
    spice.run(str(deck))
    assert not any((tmp_path / n).exists() for n in ("out.raw", "w.txt", "p.txt"))
    assert (tmp_path / "keep.txt").exists()


def test_run_log_path_given(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "Error on line 3\n", 0)
    log = tmp_path / "other.log"
    with pytest.raises(spice.SimError):
        spice.run(str(deck), log_path=str(log))
    assert "Error on line 3" in log.read_text()


# ---- real ngspice runs of the RC deck

def ngspice_rc(folder, stop=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the raw-file tests cannot run")
    (folder / "rc.sp").write_text(RC_DECK.format(stop=stop))
    return spice.run(str(folder / "rc.sp"))


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    ngspice_rc(folder)
    return folder


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
def test_read_raw_rc_known_answer(rc_raw, name):
    d = spice.read_raw(str(rc_raw / name))
    assert sorted(d) == ["time", "v(in)", "v(out)"]
    t, vo, vi = d["time"], d["v(out)"], d["v(in)"]
    assert len(t) == len(vo) == len(vi) > 100
    assert t[0] == 0.0 and np.all(np.diff(t) > 0)
    spice.check_reached(t, 5e-9)
    # the step's mid-point is at 0.105 ns; v(out) = 1 - exp(-(t - 0.105 ns) / 1 ns) while high
    for tq in (0.6e-9, 1.105e-9):
        assert np.interp(tq, t, vo) == pytest.approx(1 - np.exp(-(tq - 0.105e-9) / 1e-9), abs=5e-3)
    assert np.interp(0.6e-9, t, vi) == pytest.approx(1.0, abs=1e-9)
    assert np.interp(1.5e-9, t, vi) == pytest.approx(0.0, abs=1e-9)
    # the fall's mid-point is at 1.115 ns (high 1 ns after the 10 ps rise): the capacitor then
    # discharges from 1 - exp(-1.01) with the same tau until the next rise at 2.1 ns
    v_fall = 1 - np.exp(-1.01)
    assert np.interp(2.0e-9, t, vo) == pytest.approx(v_fall * np.exp(-0.885), abs=5e-3)


def test_read_raw_binary_equals_ascii(rc_raw):
    b = spice.read_raw(str(rc_raw / "rc_bin.raw"))
    a = spice.read_raw(str(rc_raw / "rc_asc.raw"))
    for k in b:
        assert np.allclose(b[k], a[k], rtol=1e-12, atol=1e-18)


def garble(src, dst, how):
    data = src.read_bytes()
    if how == "cut_data":
        data = data[:-1000]
    elif how == "cut_header":
        data = data[:200]
    elif how == "wrong_count":
        data = data.replace(b"No. Variables: 3", b"No. Variables: 4")
    elif how == "empty":
        data = b""
    dst.write_bytes(data)


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
@pytest.mark.parametrize("how", ["cut_data", "cut_header", "wrong_count", "empty"])
def test_read_raw_truncated_or_garbled_raises(rc_raw, tmp_path, name, how):
    bad = tmp_path / name
    garble(rc_raw / name, bad, how)
    with pytest.raises(Exception):
        spice.read_raw(str(bad))


# a file cut in its data or header raises SimError (the callers catch SimError only)
@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
@pytest.mark.parametrize("how", ["cut_data", "cut_header"])
def test_read_raw_truncated_raises_simerror(rc_raw, tmp_path, name, how):
    bad = tmp_path / name
    garble(rc_raw / name, bad, how)
    with pytest.raises(spice.SimError):
        spice.read_raw(str(bad))


@pytest.mark.parametrize("name", ["rc_bin.raw", "rc_asc.raw"])
def test_read_raw_nan_time_raises(rc_raw, tmp_path, name):
    # the last point's time made NaN (binary: 3 doubles a point, time first; ascii: the number
    # after the last point's index)
    data = (rc_raw / name).read_bytes()
    if name == "rc_bin.raw":
        data = data[:-24] + np.array([np.nan], "<f8").tobytes() + data[-16:]
    else:
        n = int(data.split(b"No. Points:")[1].split()[0])
        data, k = re.subn(rb"(\n\s*%d\t)[^\n]+" % (n - 1), rb"\1nan", data)
        assert k == 1
    bad = tmp_path / name
    bad.write_bytes(data)
    with pytest.raises(spice.SimError, match="non-finite time"):
        spice.read_raw(str(bad))


def test_read_raw_complex_raises(rc_raw, tmp_path):
    bad = tmp_path / "c.raw"
    bad.write_bytes((rc_raw / "rc_asc.raw").read_bytes().replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(spice.SimError, match="complex"):
        spice.read_raw(str(bad))


def test_run_stopped_short_is_caught_by_run_and_check_reached(tmp_path):
    # ngspice stops the transient at v(out) = 0.5 V (about 0.8 ns) and still exits 0: run()
    # reads "simulation interrupted" in its log, and check_reached tells from the raw file too
    with pytest.raises(spice.SimError, match="interrupted"):
        ngspice_rc(tmp_path, stop="stop when v(out) > 0.5\n")
    d = spice.read_raw(str(tmp_path / "rc_bin.raw"))
    assert d["time"][-1] < 1e-9
    with pytest.raises(spice.SimError, match="short of"):
        spice.check_reached(d["time"], 5e-9, "rc")


def test_check_reached():
    t = np.linspace(0, 5e-9, 501)
    spice.check_reached(t, 5e-9)
    spice.check_reached(t, 5e-9 * (1 + 0.5e-6))          # within its 1e-6 of the stop time
    with pytest.raises(spice.SimError):
        spice.check_reached(t, 5e-9 * (1 + 2e-6))
    with pytest.raises(spice.SimError):
        spice.check_reached(t[:-1], 5e-9)                 # one step short
    with pytest.raises(spice.SimError):
        spice.check_reached(np.array([]), 5e-9)
    # a NaN compares false with everything: a time axis ending in NaN, or holding one, is no pass
    for bad in (np.append(t, np.nan), np.concatenate((t[:10], [np.nan], t[10:]))):
        with pytest.raises(spice.SimError):
            spice.check_reached(bad, 5e-9)
    with pytest.raises(spice.SimError):
        spice.check_reached(t, float("nan"))


def test_read_cols(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a) v(b)\n0 1 2\nnote: 3 words here\n1e-9 3 4\n1 2\n")
    a = spice.read_cols(str(p), 3)
    assert a.tolist() == [[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]]
    p.write_text("nothing here\n")
    with pytest.raises(spice.SimError):
        spice.read_cols(str(p), 3)
    p.write_text("time v(a) v(b)\n0 1 2\n1e-9 nan 4\n")        # a diverged node
    with pytest.raises(spice.SimError, match="non-finite"):
        spice.read_cols(str(p), 3)
    p.write_text("0 1 2\n1e-9 3 inf\n")
    with pytest.raises(spice.SimError, match="non-finite"):
        spice.read_cols(str(p), 3)


# ---- run_trap_retry: the one handling of the kit's step trap (docs/failures/step-trap-cause.md)

TRAP_LOG = "doAnalyses: TRAN:  Timestep too small; time = 2.41875e-08, timestep = 6.25e-24\n"


class StubRun:
    """Stands in for spice.run: outcome k of the list for call k ('ok', 'trap' or 'other'),
    writing the log the way ngspice would; records the deck's max step (its text is the step)."""

    def __init__(self, outcomes):
        self.outcomes, self.steps = list(outcomes), []

    def __call__(self, deck, log_path=None, timeout_steps=None):
        self.steps.append(float(Path(deck).read_text()))
        what = self.outcomes[len(self.steps) - 1]
        log = log_path or os.path.splitext(deck)[0] + ".log"
        if what == "trap":
            Path(log).write_text(TRAP_LOG)
            raise spice.SimError("ngspice exited 1")
        if what == "other":
            Path(log).write_text("singular matrix\n")
            raise spice.SimError("ngspice exited 1")
        Path(log).write_text("No. of Data Rows : 10\n")
        return "No. of Data Rows : 10\n"


def writer(tmp_path):
    deck = tmp_path / "d.sp"

    def write(step):
        deck.write_text(f"{step:.6e}")
        return str(deck)
    return write


@pytest.fixture
def fresh_retries(monkeypatch):
    monkeypatch.setattr(spice, "TRAP_RETRIES", [])


def test_trap_retry_once_then_passes(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["trap", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    msgs = []
    text, step = spice.run_trap_retry(writer(tmp_path), 5e-12, 3.33e-12, log=msgs.append)
    assert stub.steps == [pytest.approx(5e-12), pytest.approx(3.33e-12)]
    assert step == pytest.approx(3.33e-12) and "Data Rows" in text
    assert "Timestep too small" in (tmp_path / "d_trap.log").read_text()   # first log kept
    assert "Data Rows" in (tmp_path / "d.log").read_text()
    assert spice.trap_retries() == 1
    assert len(msgs) == 1 and "5.00 ps" in msgs[0] and "3.33 ps" in msgs[0]


def test_trap_twice_fails(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["trap", "trap", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(spice.SimError, match="again"):
        spice.run_trap_retry(writer(tmp_path), 5e-12, 2.5e-12)
    assert len(stub.steps) == 2
    assert spice.trap_retries() == 1


def test_no_trap_no_retry(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["ok"])
    monkeypatch.setattr(spice, "run", stub)
    assert spice.run_trap_retry(writer(tmp_path), 5e-12, 2.5e-12)[1] == pytest.approx(5e-12)
    assert len(stub.steps) == 1 and spice.trap_retries() == 0


def test_other_failure_not_retried(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["other", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(spice.SimError):
        spice.run_trap_retry(writer(tmp_path), 5e-12, 2.5e-12)
    assert len(stub.steps) == 1 and spice.trap_retries() == 0


@pytest.mark.parametrize("retry", [None, 5e-12, 6e-12])
def test_trap_without_a_finer_retry_fails(tmp_path, monkeypatch, fresh_retries, retry):
    stub = StubRun(["trap", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(spice.SimError, match="no finer retry"):
        spice.run_trap_retry(writer(tmp_path), 5e-12, retry)
    assert len(stub.steps) == 1 and spice.trap_retries() == 0


def test_trap_retry_through_run_with_a_stand_in_ngspice(tmp_path, monkeypatch, fresh_retries):
    # the real run(): a stand-in ngspice that ends its first run in the trap (exit 1), its second
    # cleanly; the retry's deck holds the finer step
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\nif [ -e once ]; then echo 'No. of Data Rows : 5'; exit 0; fi\n"
                   f"touch once\necho '{TRAP_LOG.strip()}'\nexit 1\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    write = writer(tmp_path)
    text, step = spice.run_trap_retry(write, 4e-12, 2e-12)
    assert step == pytest.approx(2e-12) and "Data Rows" in text
    assert float((tmp_path / "d.sp").read_text()) == pytest.approx(2e-12)
    assert spice.trap_retries() == 1


def test_trapped(tmp_path):
    p = tmp_path / "x.log"
    p.write_text("note\n" + TRAP_LOG.upper())
    assert spice.trapped(str(p))
    p.write_text("singular matrix\n")
    assert not spice.trapped(str(p))
    assert not spice.trapped(str(tmp_path / "none.log"))


# ---- run_group_trap_retry: a pair of decks that share one max step (the noise budget's ring runs)

def group(tmp_path, outcomes):
    """run_all for two decks a and b: outcome k of the list for call k of the pair ('ok', or
    'trap_a' / 'trap_b': that deck's log shows the trap, or 'other': b fails otherwise)."""
    steps = []

    def run_all(step):
        steps.append(step)
        what = outcomes[len(steps) - 1]
        for n in "ab":
            (tmp_path / f"{n}.log").write_text("No. of Data Rows : 10\n")
        if what.startswith("trap_"):
            (tmp_path / f"{what[-1]}.log").write_text(TRAP_LOG)
            raise RuntimeError("ngspice exited 1")
        if what == "other":
            (tmp_path / "b.log").write_text("singular matrix\n")
            raise RuntimeError("ngspice exited 1")
        return ("A", "B", step)
    return run_all, [str(tmp_path / "a.log"), str(tmp_path / "b.log")], steps


def test_group_retry_runs_both_again_at_the_finer_step(tmp_path, fresh_retries):
    run_all, logs, steps = group(tmp_path, ["trap_b", "ok"])
    msgs = []
    out, step = spice.run_group_trap_retry(run_all, logs, 1e-12, 0.5e-12, log=msgs.append)
    assert out == ("A", "B", 0.5e-12) and step == 0.5e-12
    assert steps == [1e-12, 0.5e-12]                     # the whole pair again, at one step
    assert "Timestep too small" in (tmp_path / "b_trap.log").read_text()
    assert not (tmp_path / "a_trap.log").exists()
    assert spice.trap_retries() == 1 and "0.50 ps" in msgs[0]


def test_group_retry_second_trap_fails(tmp_path, fresh_retries):
    run_all, logs, steps = group(tmp_path, ["trap_a", "trap_b"])
    with pytest.raises(spice.SimError, match="again"):
        spice.run_group_trap_retry(run_all, logs, 1e-12, 0.5e-12)


def test_group_retry_other_failure_is_not_retried(tmp_path, fresh_retries):
    run_all, logs, steps = group(tmp_path, ["other", "ok"])
    with pytest.raises(RuntimeError, match="exited"):
        spice.run_group_trap_retry(run_all, logs, 1e-12, 0.5e-12)
    assert steps == [1e-12] and spice.trap_retries() == 0


def test_group_retry_needs_a_finer_step(tmp_path, fresh_retries):
    run_all, logs, steps = group(tmp_path, ["trap_a"])
    with pytest.raises(spice.SimError, match="no finer"):
        spice.run_group_trap_retry(run_all, logs, 1e-12, None)


# ---- a chain of retry steps (the loop's closed run: 5 ps, then 4.75 ps, then 4.0 ps)

def test_second_step_of_the_chain_taken_after_two_traps(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["trap", "trap", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    text, step = spice.run_trap_retry(writer(tmp_path), 5e-12, (4.75e-12, 4.0e-12))
    assert step == pytest.approx(4.0e-12)
    assert stub.steps == pytest.approx([5e-12, 4.75e-12, 4.0e-12])
    assert spice.trap_retries() == 2
    assert (tmp_path / "d_trap.log").is_file() and (tmp_path / "d_trap2.log").is_file()


def test_first_retry_of_the_chain_that_passes_ends_it(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["trap", "ok", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    assert spice.run_trap_retry(writer(tmp_path), 5e-12, [4.75e-12, 4.0e-12])[1] == pytest.approx(4.75e-12)
    assert len(stub.steps) == 2 and spice.trap_retries() == 1


def test_trap_at_every_step_of_the_chain_fails(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["trap", "trap", "trap"])
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(spice.SimError, match="step trap again at the retry's 4.00 ps"):
        spice.run_trap_retry(writer(tmp_path), 5e-12, (4.75e-12, 4.0e-12))
    assert len(stub.steps) == 3


def test_a_chain_step_not_finer_than_the_one_before_is_no_retry(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["trap", "trap", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(spice.SimError, match="no finer retry"):
        spice.run_trap_retry(writer(tmp_path), 5e-12, (4.0e-12, 4.5e-12))
    assert stub.steps == pytest.approx([5e-12, 4.0e-12])


def test_other_failure_in_the_chain_is_not_retried(tmp_path, monkeypatch, fresh_retries):
    stub = StubRun(["trap", "other", "ok"])
    monkeypatch.setattr(spice, "run", stub)
    with pytest.raises(spice.SimError):
        spice.run_trap_retry(writer(tmp_path), 5e-12, (4.75e-12, 4.0e-12))
    assert len(stub.steps) == 2
