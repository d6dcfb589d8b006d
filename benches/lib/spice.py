"""Running ngspice from a bench script and reading what it wrote.

A bench script writes a deck into its run folder, runs ngspice on it in batch mode (one thread:
the .spiceinit that signoff provides through SPICE_USERINIT_DIR sets num_threads=1 and loads the
BSIM-CMG osdi), and reads the binary raw file back. Every failure raises: a non-zero exit, an
error line, a missing raw file or a transient that stopped short of its stop time.
"""
import os
import re
import subprocess

import numpy as np


class SimError(RuntimeError):
    """A simulation that failed or did not reach its end."""


TRAP_LINE = "timestep too small"   # how ngspice ends a run caught in the kit's step trap
TRAP_RETRIES = []        # one (deck, max step, retry's max step) per retry made in this process


def outputs_of(deck_text):
    """The files that a deck's control block writes (`write F`, `wrdata F ...`, `print ... > F`)."""
    names = []
    for ln in deck_text.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() in ("write", "wrdata"):
            names.append(w[1])
        elif ">" in w and w.index(">") + 1 < len(w) and w[0].lower() == "print":
            names.append(w[w.index(">") + 1])
    return names


def run(deck_path, log_path=None, timeout_steps=None, op_singular_ok=False):
    """Run ngspice -b on deck_path in its folder; return the log text. Raise SimError on failure.
    The files that the deck writes are removed first, so that an output of an earlier run is never
    read as this one's. op_singular_ok (a deck of operating points only): a 'singular matrix'
    warning that ngspice's gmin stepping then resolves is not a failure (check_log)."""
    folder = os.path.dirname(os.path.abspath(deck_path))
    log_path = log_path or os.path.splitext(deck_path)[0] + ".log"
    for name in outputs_of(open(deck_path, errors="replace").read()):
        old = os.path.join(folder, name)
        if os.path.isfile(old):
            os.remove(old)
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path, errors="replace").read()
    if proc.returncode != 0:
        raise SimError(f"ngspice exited {proc.returncode} on {deck_path}; see {log_path}")
    check_log(text, deck_path, log_path, op_singular_ok=op_singular_ok)
    return text


BAD_LINES = ("Timestep too small", "singular matrix", "simulation(s) aborted",
             "simulation interrupted",
             "Error on line", "doAnalyses: iteration limit", "no convergence",
             "unknown subckt", "could not find", "fatal")


def singular_resolved(text):
    """Whether every 'singular matrix' warning in a log of operating points is resolved: a gmin
    stepping that completes after it resolves every warning since the last completed one (one
    stepping may print several warnings on its way: the PFD model's operating point at ff with
    the steering pump printed two, then "Dynamic gmin stepping completed"); a failed stepping, or
    a warning with no completed stepping after it, is not resolved."""
    unresolved = 0
    for line in text.lower().splitlines():
        if "stepping failed" in line:
            return False
        if "singular matrix" in line:
            unresolved += 1
        elif "gmin stepping completed" in line:
            unresolved = 0
    return unresolved == 0


def check_log(text, deck_path, log_path, op_singular_ok=False):
    """Raise SimError when the log of a run holds a line that ngspice prints on a failure. With
    op_singular_ok, 'singular matrix' warnings are accepted when a completed gmin stepping
    follows each (singular_resolved; model_meas._run_ops, whose warnings and notes land in two
    files, counts them instead)."""
    low = text.lower()
    for bad in BAD_LINES:
        if bad.lower() in low:
            if bad == "singular matrix" and op_singular_ok and singular_resolved(text):
                continue
            raise SimError(f"ngspice reported '{bad}' on {deck_path}; see {log_path}")


DRIVER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "closed_driver.py")


def run_driver(deck_path, log_path, plan_path, outputs=(), driver=None):
    """Run a deck that a driver (benches/lib/closed_driver.py, the default, or free_driver.py)
    steers through ngspice's shared library, in
    a subprocess of its own (one circuit a process), in the deck's folder; its output is the log,
    checked as spice.run checks a batch run's (closed_driver marks its own halts so that they are
    not read as interruptions). The files named in outputs (in the deck's folder) are removed
    first. Returns the log text; raises SimError on a non-zero exit or a failure in the log."""
    import sys
    folder = os.path.dirname(os.path.abspath(deck_path))
    for name in outputs:
        old = os.path.join(folder, name)
        if os.path.isfile(old):
            os.remove(old)
    with open(log_path, "w") as log:
        proc = subprocess.run([sys.executable, driver or DRIVER, os.path.abspath(plan_path),
                               os.path.basename(deck_path)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = open(log_path, errors="replace").read()
    check_log(text, deck_path, log_path)
    if proc.returncode != 0:
        raise SimError(f"the driver {os.path.basename(driver or DRIVER)} exited {proc.returncode} on {deck_path}; see "
                       f"{log_path}")
    return text


def trapped(log_path):
    """Whether the log of a failed run shows the step trap ("Timestep too small")."""
    return os.path.isfile(log_path) and TRAP_LINE in open(log_path, errors="replace").read().lower()


def run_trap_retry(write, tmax, retry, log=None, log_path=None, runner=None):
    """The one handling of the kit's step trap for every bench (docs/failures/
    step-trap-cause.md: the trap is the simulator's, not the circuit's or a bit source's).

    write(step) writes the deck at max step `step` and returns its path. The deck is run at tmax;
    when ngspice stops it with "Timestep too small", its log is kept as STEM_trap.log (STEM_trap2.log
    for a second trap, and so on), the retry is logged (log, a callable) and counted in
    TRAP_RETRIES, and the deck is written and run once more at the next step of `retry` (a step, or
    a sequence of steps, each finer than the one before it and than tmax). A trap at the last step,
    any other failure, or a trap with no finer retry raises SimError. runner(deck, log_path) runs
    a deck (default: spice.run, ngspice in batch). Returns (the log text of the run that passed,
    its max step)."""
    runner = runner or run
    steps = [] if retry is None else list(retry) if isinstance(retry, (list, tuple)) else [retry]
    step = tmax
    for k in range(len(steps) + 1):
        deck = write(step)
        lp = log_path or os.path.splitext(deck)[0] + ".log"
        try:
            return runner(deck, lp), step
        except SimError as e:
            if not trapped(lp):
                raise
            if k < len(steps) and not steps[k] < step:
                raise SimError(f"{e} (step trap at a {step * 1e12:.3g} ps max step, no finer "
                               "retry)") from None
            if k == len(steps):
                if k == 0:
                    raise SimError(f"{e} (step trap at a {tmax * 1e12:.3g} ps max step, no finer "
                                   "retry)") from None
                raise SimError(f"{e}: the step trap again at the retry's {step * 1e12:.2f} ps max "
                               "step") from None
            kept = os.path.splitext(lp)[0] + ("_trap.log" if k == 0 else f"_trap{k + 1}.log")
            os.replace(lp, kept)
            TRAP_RETRIES.append((deck, step, steps[k]))
            if log:
                log(f"{os.path.basename(deck)}: step trap at a {step * 1e12:.2f} ps max step (log "
                    f"kept as {os.path.basename(kept)}); made again at {steps[k] * 1e12:.2f} ps")
            step = steps[k]
    raise SimError("internal: run_trap_retry fell through")


def run_group_trap_retry(run_all, log_paths, tmax, retry, log=None, what="runs"):
    """run_trap_retry for a group of decks that must share one max step (a kicked run and its
    control, whose difference is the measure). run_all(step) runs them all at that step and
    returns what they give; log_paths are their logs. When run_all raises and any of the logs
    shows the step trap, those logs are kept as STEM_trap.log, the retry is logged and counted,
    and the whole group runs once more at `retry`. A failure that is not the trap, a second
    trap, or no finer retry raises (a second trap as SimError)."""
    try:
        return run_all(tmax), tmax
    except Exception:
        hit = [lp for lp in log_paths if trapped(lp)]
        if not hit:
            raise
        if retry is None or not retry < tmax:
            raise SimError(f"{what}: step trap at a {tmax * 1e12:.3g} ps max step, no finer "
                           "retry") from None
        for lp in hit:
            os.replace(lp, os.path.splitext(lp)[0] + "_trap.log")
        TRAP_RETRIES.append((hit[0], tmax, retry))
        if log:
            log(f"{what}: {', '.join(os.path.basename(h) for h in hit)} fell into the step trap at "
                f"a {tmax * 1e12:.2f} ps max step (logs kept as *_trap.log); the group made again "
                f"at {retry * 1e12:.2f} ps")
    try:
        return run_all(retry), retry
    except Exception as e:
        if any(trapped(lp) for lp in log_paths):
            raise SimError(f"{what}: the step trap again at the retry's {retry * 1e12:.2f} ps max "
                           f"step ({e})") from None
        raise


def trap_retries():
    """The number of step-trap retries made in this process (each bench prints it as
    trap_retries)."""
    return len(TRAP_RETRIES)


def read_cols(path, ncols, error=SimError):
    """The rows of exactly ncols numbers in a wrdata / print text file, as an array; other lines
    (headers, ngspice's notes) are not data. Raise error (SimError by default) when no row is, or
    when a row holds a non-finite number (nan, inf: a diverged node is not data to measure)."""
    rows = []
    with open(path) as f:
        for ln in f.read().splitlines():
            parts = ln.split()
            if len(parts) != ncols:
                continue
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                continue
    if not rows:
        raise error(f"no data in {path}")
    arr = np.array(rows)
    if not np.all(np.isfinite(arr)):
        raise error(f"{path}: non-finite values in {int(np.sum(~np.all(np.isfinite(arr), axis=1)))} "
                    "rows")
    return arr


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real data). Return dict name -> numpy array.
    Raise SimError on a file that is cut short or garbled."""
    try:
        return _read_raw(path)
    except (ValueError, IndexError) as e:     # a cut or garbled file
        raise SimError(f"{path}: unreadable raw file ({e})") from None


def _read_raw(path):
    with open(path, "rb") as f:
        data = f.read()
    names, npoints, nvars, pos, binary = [], None, None, 0, None
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise SimError(f"{path}: complex data is not read here")
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if nvars is None or npoints is None or len(names) != nvars:
        raise SimError(f"{path}: unreadable header")
    if binary:
        arr = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos)
        arr = arr.reshape(npoints, nvars)
    else:
        vals = data[pos:].decode("latin-1").split()
        # ascii: index then nvars values per point
        rows, i = [], 0
        while i < len(vals) and len(rows) < npoints:
            rows.append([float(v.split(",")[0]) for v in vals[i + 1:i + 1 + nvars]])
            i += 1 + nvars
        arr = np.array(rows)
    if arr.shape[0] != npoints:
        raise SimError(f"{path}: {arr.shape[0]} of {npoints} points")
    if not np.all(np.isfinite(arr[:, 0])):      # the scale (time, frequency); the measures
        raise SimError(f"{path}: non-finite {names[0]} values")   # check the vectors they use
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def check_cells(netlist, names):
    """Raise SimError when a needed .subckt is missing from netlist or holds no device."""
    text = open(netlist).read().lower()
    for name in names:
        m = re.search(r"^\s*\.subckt\s+" + name + r"\b(.*?)^\s*\.ends", text, re.S | re.M)
        if not m:
            raise SimError(f"the netlist {netlist} holds no .subckt {name}")
        body = [ln for ln in m.group(1).splitlines()[1:] if ln.strip() and ln.strip()[0] in "nmx"]
        if not body:
            raise SimError(f".subckt {name} in {netlist} holds no devices (cell not written yet)")


def check_reached(time, tstop, what="transient"):
    """Raise SimError unless the transient's last point is at its stop time (and every time is a
    finite number: a NaN compares false with everything)."""
    time = np.asarray(time, dtype=float)
    if len(time) == 0 or not np.all(np.isfinite(time)) or not time[-1] >= tstop * (1 - 1e-6):
        last = time[-1] if len(time) else float("nan")
        raise SimError(f"{what} stopped at {last:.9e} s, short of {tstop:.9e} s")


def env_corner():
    """The corner's settings from signoff's environment; raise if a needed one is missing."""
    need = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SimError("not run by signoff: missing " + ", ".join(missing))
    return {k[len("SIGNOFF_"):].lower(): v for k, v in os.environ.items() if k.startswith("SIGNOFF_")}
