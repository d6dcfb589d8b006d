"""loop bench: the whole transistor loop of rotrak, started from preset codes, at one corner and mode.

Run by signoff as the command bench `loop` (signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set; benches/lib/coredeck.py builds the
decks (circuits/ring.sp and circuits/rotrak_core.sp beside the netlist). One ngspice run at a time.
It measures everything it needs from the netlist, in this order:

1. The presets, chosen as the sequencer chooses them (coredeck.py's docstring): the filter's
   time-constant trim by the chip's own calibration on the replica rc_cal (benches/lib/rccal.py,
   run_calibration); then one free run of the ring in the core (injection off), steered while it
   runs as the sequencer steers the chip (coredeck.steered_presets, benches/lib/free_driver.py):
   with the filter forced to mid, the band search measures one band after another (the slowest
   band whose count is at least 85, at least 85/80 of the target N x 250 MHz, the logic's rule,
   found by an interpolating search), then at that band the filter forced low and high give Kd,
   and the pump code follows from the three counts as the logic computes it. The free run takes
   50 steps a cycle of the target (coredeck.run_tmax).
2. One closed-loop run, and only one, steered while it runs (benches/lib/closed_driver.py,
   through ngspice's shared library): ideal 250 MHz reference, the preset codes, the filter
   forced to mid until the release at RELEASE_NS, then free. The run halts every CHECK_NS after
   release; at each halt its cycles so far give the lock as find_lock reads it (benches/lib/
   steplan.py), and the reference step (every later reference edge 20 ps late at once, the row
   step_match's step) goes in the middle of the reference's low phase LOCK_SPAN_NS +
   LOCK_MARGIN_NS after the lock's begin (later when a cycle falls out of lock before it); the
   run goes on for AFTER_NS after it. So the run spans the lock time, 200 ns in lock and the
   300 ns of the step, the specification's own span. A loop that shows no lock that could begin
   within 600 ns of release ends the run there (locked = 0). trap, a max step of coarse_step(N);
   from STATIC_NS + FINE_LEAD_NS before the step on, windows of finer steps (EDGE_WINDOWS[N])
   around each reference edge, where the PFD's and pump's pulses and the injected edge lie, and
   around the ring's last natural edge before it and its copy at clk_out (the error of these
   steps against finer runs: docs/failures/loop-step-options.md, loop-bench-cost.md). A run that ngspice ends with "Timestep too small", the
   kit's step trap, is made again at TRAP_RETRY_PS.
3. From the buffer's output: e_k per reference cycle (benches/lib/lockmeas.py) and the row lock
   as the specification defines it: in lock no later than 600 ns after release and for at least
   200 ns to the end of the lock part, and in lock again from POST_LOCK_NS after the step to the
   end of the run. A loop that is not in lock by then prints locked = 0 and its e_k figures
   (e_last_max_ps, e_post_max_ps); a loop that is in lock over the lock part prints every figure
   of its lock window whatever happens after the step. Premises checked (the bench fails when one
   does not hold): the clk_out edge taken as the injected one is the buffered copy of the ring's
   first out edge after the reference edge, and the buffer's delay is under one output period
   (lockmeas.check_injected_edges); the reference edges lie on the grid before the step and 20 ps
   late after it; the windows of finer steps were on from their gate and not before (check_steered);
   the power is positive.
   In the lock window: the spur over the FINE_CYCLES whole reference cycles before the step, the
   hand-back pattern (the mean output period by its position in the reference cycle,
   benches/lib/handback.py) over the same cycles, the static phase error over the last STATIC_NS
   before the step (the specification's definition) and the power over the whole lock window.
   After the step: the output's phase per reference cycle over AFTER_NS (lockmeas.py,
   phase_per_cycle), against the behavioural model's, run from the same preset codes at the
   corner with its filter and pump measured from the same netlist, its ring held at this
   run's own free runs at the band, and every block's timing (the filter's forcing, the PFD, the
   select gate, the mux's path difference and the injection's memory at the band) measured
   from the same netlist in this run (benches/lib/model_loop.py, step_response, ring_free;
   benches/lib/model_meas.py, timing_meas):
   step_match_pct = 100 max |model - transistors| / 20 ps (row step_match), only when both
   responses end within STEP_END_TOL of the 20 ps step.

It prints locked, spur_dbc, power_mw, static_phase_ps, step_match_pct, and figures of its own
(presets, lock time, hand-back pattern, run time), and exits non-zero when ngspice failed or
stopped short of its stop time, or a measure or a premise failed, in the presets or the transistor
run. When only the model's step (a simulation of its own) fails, it says why in its log and prints
everything but step_match_pct, whose row then fails as not measured. It writes the lock transient
(control voltage and e_k) as lock_N.png, the step (transistors and model) as step_N.png and
step.csv, e_k per cycle as cycles.csv and the output edges as edges.csv in SIGNOFF_DIR.
"""
import argparse
import json
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import bitdrive  # noqa: E402
from lib import closed_driver  # noqa: E402
from lib import coredeck  # noqa: E402
from lib import handback  # noqa: E402
from lib import lockmeas  # noqa: E402
from lib import model_loop  # noqa: E402
from lib import rccal  # noqa: E402
from lib import spice  # noqa: E402
from lib.coredeck import RAMP, TREF, T_EDGE, T_REF_NS  # noqa: E402

RELEASE_NS = 20.0        # filter forced to mid until then
LOCK_SPAN_NS = 200.0     # the specification asks the lock to hold at least 200 ns before the step
MAX_LOCK_NS = 600.0      # ... and to begin no later than 600 ns after release
POST_LOCK_NS = 150.0     # ... and to hold again from 150 ns after the step to the end of the run
LOCK_TOL_PS = 10.0       # in lock: every cycle's |e_k| within this (the specification)
CHECK_NS = 8.0           # the steered run halts this often after release to read its lock
LOCK_MARGIN_NS = 4.0     # the step goes at least LOCK_SPAN_NS + this after the lock's begin, so
                         # that find_lock's window over the finished lock part holds 200 ns
STEP_PS = 20.0           # the reference phase step
STEP_REF_TOL_PS = 0.5    # the reference edges after the step lie 20 ps +- this off the grid
STEP_END_TOL = 0.10      # both step responses end (mean of their last 10 cycles) within 10 % of it
AFTER_NS = 300.0         # the step response is taken over this long
FINE_CYCLES = 16         # whole reference cycles of the spur's record (the specification: >= 16)
# The max step outside the windows, by mode: the output period over STEPS_A_PERIOD[N] (4.967 ps at
# N = 16, 5.000 ps at N = 24; the step trap aborts ASAP7 chains above 5 ps). trap's steps sit at the
# max step there, so a whole number of them a period (5 ps at N = 16: 50) locks their grid to the
# ring's edges, and each period's numerical error then depends on where the grid lies against them:
# e_k jumped by about 3 ps from one cycle to the next as the grid slipped between such phases
# (docs/failures/loop-n16-scatter.md). A third of a step over a whole number makes the grid take
# three phases in turn, whatever its start, so the error is the same mean over every three periods.
STEPS_A_PERIOD = {16: 50 + 1 / 3, 24: 33 + 1 / 3}


def coarse_step(ndiv):
    """The closed run's max step outside the windows at mode ndiv, s."""
    return TREF / ndiv / STEPS_A_PERIOD[ndiv]


# The windows of finer steps around each reference rising edge, by mode: (step pacer's step, the
# window's centre after the edge, its sigma), in ps; a window spans about +-3.4 sigma. Each holds
# the ring's last natural edge before the injected one and its buffered copy at clk_out, and the
# PFD's pulses, the pump's current and the injected edge: at N = 16 in two windows, -216 to -100 ps
# (the natural edge about one output period, 250 ps, before the injected one) and -26 to +76 ps;
# at N = 24 in one, -200 to +100 ps (167 ps) (docs/failures/loop-bench-cost.md; the scatter of e_k
# at N = 16 that note left open was the max step's grid: STEPS_A_PERIOD). The windows are on from
# FINE_LEAD_NS before the static phase's 100 ns to the end: the figures taken with 1 ps accuracy
# (static phase, spur, hand-back pattern, the step) lie there; the lock part before it is judged
# against +-10 ps.
# docs/failures/loop-step-options.md gives each figure's error against finer runs.
EDGE_WINDOWS = {16: ((1.5, -158.0, 17.0), (1.5, 25.0, 15.0)), 24: ((1.5, -50.0, 44.0),)}
STATIC_NS = 100.0        # the specification: static phase = |mean e_k| over the last 100 ns before
                         # the step
FINE_LEAD_NS = 10.0      # the windows begin this long before the static phase's span (in the
                         # middle of a reference cycle, where no window is)
TRAP_RETRY_PS = (4.0, 3.33)  # a closed run that ngspice ends with "Timestep too small" (the kit's
                         # step trap, docs/failures/step-trap-cause.md) is made again at 4.0 ps (the
                         # windows kept; at ff every 5 ps and 4.75 ps run fell in within 22 ns,
                         # docs/failures/loop-bench-cost.md), and once more at 3.33 ps, the step
                         # at which the trap's note found it passes (at ff, N = 24 with refbuf the
                         # 4.0 ps run fell in too, at the ref pin: docs/failures/loop-ff24-trap-ref-pin.md);
                         # the error of 4.0 against 3.33 ps at ff: docs/failures/loop-trap-retry-step.md
PACE_RATIO = 7.5         # trap takes about 7.5 steps a cycle of the isolated sine pacer


def ref_edge_after(t):
    """The first reference rising edge at or after t."""
    k = int(np.ceil((t - T_REF_NS * 1e-9) / TREF - 1e-9))
    return T_REF_NS * 1e-9 + k * TREF


def ref_pulse_params(vdd):
    """The reference's PULSE (v0, v1, td, tr, tf, pw, per): rising edges centred on the grid
    T_REF_NS + k Tref, high for Tref/2 between the mid-supply crossings, edges T_EDGE long (the
    waveform of coredeck.ref_pwl). The step adds STEP_PS to td while the reference is low."""
    return (0.0, vdd, T_REF_NS * 1e-9 - T_EDGE / 2, T_EDGE, T_EDGE, TREF / 2 - T_EDGE, TREF)


def edge_pacer(windows):
    """A step pacer in windows around every reference rising edge while v(pg) is 1 (the driver
    sets it, between windows, benches/lib/closed_driver.py): for each window
    (step, centre, sigma) an isolated sine of 1 / (PACE_RATIO step) under a Gaussian envelope
    centred `centre` after each edge (of the reference grid T_REF_NS + k Tref), summed on a 1 ohm /
    1 pF node. trap's truncation control takes about PACE_RATIO steps a sine cycle wherever an
    envelope is above about 1e-5 (the charge's relative tolerance holds down to chgtol), i.e.
    within about 3.4 sigma of its centre, and the max step elsewhere. It shares no node with the
    core and its current is not in i(vdd)."""
    terms = []
    for step, centre, sigma in windows:
        fp = 1.0 / (PACE_RATIO * step)
        c = T_REF_NS * 1e-9 + centre
        phase = (f"(time - {TREF:.4e}*floor((time - {c:.6e} + {TREF / 2:.4e})/{TREF:.4e})"
                 f" - {c:.6e})")
        terms.append(f"sin(6.283185307*{fp:.5e}*time) * exp(-pow({phase}/{sigma:.4e}, 2))")
    return ("Bepace epace 0 V = v(pg) * (" + " + ".join(terms) + ")\n"
            "Repace epace epacen 1\nCepace epacen 0 1p")


def closed_run(work, name, band, code, rtrim, ndiv, vdd, coarse, windows, keep_raw, log=None,
               step_ps=STEP_PS, after_ns=AFTER_NS):
    """The closed-loop run, steered while it runs (benches/lib/closed_driver.py): the filter
    forced to mid until RELEASE_NS, then free; the reference step LOCK_SPAN_NS after the lock that
    the run shows (benches/lib/steplan.py), the windows of finer steps on from STATIC_NS +
    FINE_LEAD_NS before it, the stop AFTER_NS and one reference period after it. A run that falls
    into the kit's step trap is made again at each of TRAP_RETRY_PS in turn. Returns (data, the
    timeline: t_rel, t_step (None when the loop showed no lock and the run ended early), tstop,
    and the driver's record, wall seconds). step_ps and after_ns: the step and the span after it
    (the loop bench's STEP_PS and AFTER_NS; the thermal bench makes a step of 0 ps and stops
    soon after it)."""
    t_rel = RELEASE_NS * 1e-9
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    raw = os.path.join(folder, closed_driver.RAW)
    result = os.path.join(folder, closed_driver.RESULT)
    plan_path = os.path.join(folder, "plan.json")
    pulse = ref_pulse_params(vdd)
    fmid = f"PWL(0 0 100p {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
    pacer = "Vpg pg 0 0" + ("\n" + edge_pacer([(w[0] * 1e-12, w[1] * 1e-12, w[2] * 1e-12)
                                               for w in windows]) if windows else "")
    ref = "PULSE(" + " ".join(f"{x:.9e}" for x in pulse) + ")"
    rdrv = bitdrive.resistance(work, log=log)
    rref = bitdrive.resistance(work, log=log, cell=bitdrive.CLOCK_CELL)

    def write(tmax):
        for old in (raw, result):    # outputs of an earlier run are never read as this one's
            if os.path.exists(old):
                os.remove(old)
        plan = closed_driver.make_plan(
            t_rel=t_rel, t_ref0=T_REF_NS * 1e-9, tref=TREF, ndiv=ndiv, vdd=vdd, tmax=tmax,
            pulse=pulse, step=step_ps * 1e-12, check=CHECK_NS * 1e-9,
            fine_lead=(STATIC_NS + FINE_LEAD_NS) * 1e-9, after=after_ns * 1e-9,
            tol=LOCK_TOL_PS * 1e-12, max_lock=MAX_LOCK_NS * 1e-9,
            span=LOCK_SPAN_NS * 1e-9, margin=LOCK_MARGIN_NS * 1e-9)
        with open(plan_path, "w") as f:
            json.dump(plan, f, indent=1)
        with open(deck, "w") as f:
            f.write(coredeck.core_deck(name, band=band, code=code, ndiv=ndiv,
                                       controls={"fmid": fmid, "inj_en": RAMP},
                                       tstop=plan["tstop_max"], tmax=tmax,
                                       save="v(clk_out) v(ref) v(ref_drv) i(vdd) v(xcore.vctrl) v(xcore.out)",
                                       ref=ref, rdrv=rdrv, rtrim=rtrim, extra=pacer,
                                       analysis=False, rref=rref))
        return deck

    def runner(deck_path, log_path):
        return spice.run_driver(deck_path, log_path, plan_path,
                                outputs=(closed_driver.RAW, closed_driver.RESULT))

    t0 = time.time()
    spice.run_trap_retry(write, coarse, [r * 1e-12 for r in TRAP_RETRY_PS], log=log, runner=runner)
    if not (os.path.isfile(raw) and os.path.isfile(result)):
        raise spice.SimError(f"{name}: the driver wrote no raw file or no record")
    rec = json.load(open(result))
    data = spice.read_raw(raw)
    if rec["give_up"] is None and rec["t_step"] is None:
        raise spice.SimError(f"{name}: the driver's record has neither a step nor a reason to stop")
    spice.check_reached(data["time"], rec["t_end"], name)
    if not keep_raw:
        os.remove(raw)
    tm = dict(t_rel=t_rel, t_step=rec["t_step"], tstop=float(data["time"][-1]), rec=rec)
    return data, tm, time.time() - t0


def plot_step(folder, corner, ndiv, t, p_tr, p_mod):
    """The output's phase per reference cycle after the 20 ps step, transistors and model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.6, 3.2), dpi=80)
    ax.plot(t * 1e9, p_tr * 1e12, ".-", ms=3, lw=0.8, label="transistors")
    ax.plot(t * 1e9, p_mod * 1e12, ".-", ms=3, lw=0.8, label="model")
    ax.axhline(STEP_PS, color="0.5", lw=0.6, ls="--")
    ax.set_xlabel("time after the reference step (ns)")
    ax.set_ylabel("output phase (ps)")
    ax.set_title(f"rotrak, {corner}, N = {ndiv}: 20 ps reference phase step", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, f"step_{ndiv}.png"))
    plt.close(fig)


def static_drift(cyc, t_step):
    """How far the loop still moves before the step (printed, gates nothing): the mean e_k over the
    last STATIC_NS / 2 before the step minus the mean over the STATIC_NS / 2 before that, s. The
    specification takes the static phase 'when the loop has settled'; a drift of a picosecond
    says that the figure is a snapshot of a loop still settling. LockMeasError when either half
    holds no whole cycle."""
    h = 0.5 * STATIC_NS * 1e-9
    means = []
    for a, b in ((t_step - 2 * h, t_step - h), (t_step - h, t_step)):
        sel = (cyc.t_begin >= a - 1e-15) & (cyc.t_inj <= b + 1e-15)
        if not np.any(sel):
            raise lockmeas.LockMeasError(f"no whole cycle from {a * 1e9:.2f} to {b * 1e9:.2f} ns")
        means.append(float(np.mean(cyc.e[sel])))
    return means[1] - means[0]


def lock_power(t, vdd, i_vdd, window):
    """The mean supply power over window from the supply source's current i_vdd (ngspice's sign:
    negative when the source delivers power). Raises SimError unless it is positive."""
    power = lockmeas.mean_power(t, vdd, -np.asarray(i_vdd), window)
    if not power > 0:
        raise spice.SimError(f"the mean supply power over the lock window is {power:.4g} W")
    return power


def step_end(phase, what, error):
    """Premise of step_match: a step response (output phase per cycle after the step, s) ends at
    the step: the mean of its last 10 cycles within STEP_END_TOL of STEP_PS. Raises `error`
    (an exception class) when it does not, or when it has fewer than 10 cycles."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 10:
        raise error(f"{what}: {phase.size} cycles after the step, fewer than 10")
    end = float(np.mean(phase[-10:]))
    if not abs(end - STEP_PS * 1e-12) <= STEP_END_TOL * STEP_PS * 1e-12:
        raise error(f"{what} ends at {end * 1e12:.2f} ps after the {STEP_PS:.0f} ps step")
    return end


def sub_cycles(cyc, sel):
    """The cycles of cyc where sel holds."""
    return lockmeas.Cycles(n_div=cyc.n_div, t_ref=cyc.t_ref[sel], t_begin=cyc.t_begin[sel],
                           t_inj=cyc.t_inj[sel], e=cyc.e[sel], inj_period=cyc.inj_period[sel],
                           mean_other=cyc.mean_other[sel], count=cyc.count[sel])


def judge(data, tm, ndiv, vdd):
    """e_k of the whole run, the lock over the lock part (release to the step, or to the end of
    a run that the driver ended for want of lock) and the lock after the step. Returns (cycles,
    lock-part cycles, Lock of the lock part, post-step verdict dict (None without a step), output
    edges, reference edges)."""
    t = data["time"]
    t_out = lockmeas.rising_crossings(t, data["v(clk_out)"], vdd / 2)
    t_ref = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    cyc = lockmeas.cycle_errors(t_out, t_ref, ndiv)
    t_split = tm["t_step"] if tm["t_step"] is not None else tm["tstop"]
    lock_cyc = sub_cycles(cyc, cyc.t_inj <= t_split)
    lk = lockmeas.find_lock(lock_cyc, tm["t_rel"], t_stop=t_split)
    post = None
    if tm["t_step"] is not None:
        post = lockmeas.hold_lock(cyc, tm["t_step"] + POST_LOCK_NS * 1e-9, tm["tstop"])
    return cyc, lock_cyc, lk, post, t_out, t_ref


def window_step(t, t_ref, windows, t_from, t_to):
    """The median time step inside the cores (+-sigma) of the windows around the reference edges
    between t_from and t_to, s (NaN when no point lies there)."""
    t = np.asarray(t, dtype=float)
    dt = np.diff(t)
    mid = 0.5 * (t[1:] + t[:-1])
    inside = np.zeros(mid.size, dtype=bool)
    for r in t_ref[(t_ref >= t_from) & (t_ref <= t_to)]:
        for _step, centre, sigma in windows:
            c = r + centre * 1e-12
            inside |= np.abs(mid - c) <= sigma * 1e-12
    return float(np.median(dt[inside])) if np.any(inside) else float("nan")


def pin_delay(t_src, t_pin, t_split):
    """The core's ref pin behind its source (the clock buffer's resistance into the pin's load):
    each source edge against the first pin edge after it; returns the mean delay before and
    after t_split, s. Raises SimError when an edge has no pin edge within a tenth of a period,
    when the delays scatter by more than STEP_REF_TOL_PS on either side, or differ between the
    two sides by more than that (the step moved the source, not the pin, or the reverse)."""
    t_src, t_pin = np.asarray(t_src, float), np.asarray(t_pin, float)
    if t_src.size < 5 or t_pin.size < 5:
        raise spice.SimError(f"the reference has {t_src.size} source and {t_pin.size} pin edges")
    k = np.searchsorted(t_pin, t_src)
    if k.max() >= t_pin.size:
        raise spice.SimError("a reference source edge has no pin edge after it")
    d = t_pin[k] - t_src
    if d.min() < 0 or d.max() > 0.1 * TREF:
        raise spice.SimError(f"the ref pin lags its source by {d.min() * 1e12:.2f} to "
                             f"{d.max() * 1e12:.2f} ps")
    out = []
    for part in (d[t_src < t_split], d[t_src >= t_split]):
        if part.size == 0:
            continue
        if part.max() - part.min() > STEP_REF_TOL_PS * 1e-12:
            raise spice.SimError(f"the ref pin's delay behind its source scatters by "
                                 f"{(part.max() - part.min()) * 1e12:.2f} ps")
        out.append(float(part.mean()))
    if len(out) == 2 and abs(out[1] - out[0]) > STEP_REF_TOL_PS * 1e-12:
        raise spice.SimError(f"the ref pin's delay behind its source is {out[0] * 1e12:.2f} ps "
                             f"before the step and {out[1] * 1e12:.2f} ps after it")
    return out


def check_steered(t, t_ref, tm, windows, t_pin=None):
    """Premises of the steered run (benches/lib/closed_driver.py): the reference source's edges
    (t_ref, the node before the clock buffer's resistance) lie on the grid before the step and
    STEP_PS late after it, the core's ref pin (t_pin) follows them at one delay (pin_delay), and
    the windows of finer steps were on from the driver's gate (their median step within twice
    the window's) and off before it (the median step there coarser than twice the window's).
    Raises SimError; returns the offsets and the pin's delay."""
    rec = tm["rec"]
    before = t_ref[t_ref < (tm["t_step"] if tm["t_step"] is not None else tm["tstop"])]
    early = lockmeas.grid_offset(before, T_REF_NS * 1e-9, TREF, t_from=tm["t_rel"])
    if abs(early) > STEP_REF_TOL_PS * 1e-12:
        raise spice.SimError(f"the reference edges before the step lie {early * 1e12:.2f} ps off "
                             "the grid, not 0")
    out = {"ref_offset_before_ps": early * 1e12}
    if tm["t_step"] is not None:
        late = lockmeas.grid_offset(t_ref, T_REF_NS * 1e-9, TREF, t_from=tm["t_step"])
        if abs(late - STEP_PS * 1e-12) > STEP_REF_TOL_PS * 1e-12:
            raise spice.SimError(f"the reference edges after the step lie {late * 1e12:.2f} ps off "
                                 f"the grid, not {STEP_PS:.0f} ps")
        out["ref_offset_after_ps"] = late * 1e12
    if t_pin is not None:
        delays = pin_delay(t_ref, t_pin, tm["t_step"] if tm["t_step"] is not None else tm["tstop"])
        out["ref_pin_delay_ps"] = delays[0] * 1e12
    if windows and tm["t_step"] is not None:
        if rec.get("gate_at") is None:
            raise spice.SimError("the windows of finer steps were never switched on")
        fine = window_step(t, t_ref, windows, rec["gate_at"], tm["tstop"])
        coarse = window_step(t, t_ref, windows, tm["t_rel"], rec["gate_at"])
        w_step = max(w[0] for w in windows) * 1e-12
        if not fine <= 2 * w_step:
            raise spice.SimError(f"the median step in the windows after the gate is "
                                 f"{fine * 1e12:.2f} ps, not the window's {w_step * 1e12:.2f} ps")
        if not coarse > 2 * w_step:
            raise spice.SimError(f"the median step in the windows before the gate is "
                                 f"{coarse * 1e12:.2f} ps: the windows were on before it")
        out.update(window_step_ps=fine * 1e12, window_step_before_ps=coarse * 1e12)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--coarse-ps", type=float, default=None,
                    help="max step outside the windows (design checks only; default: coarse_step)")
    ap.add_argument("--window", type=float, nargs=3, default=None, action="append",
                    metavar=("STEP_PS", "CENTRE_PS", "SIGMA_PS"),
                    help="a window of finer steps around each reference edge, given once per "
                    "window (design checks only; default: EDGE_WINDOWS of the mode; a step of 0 "
                    "for none)")
    ap.add_argument("--keep-raw", action="store_true",
                    help="keep the closed loop's raw file (design checks only)")
    a = ap.parse_args(argv)
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    coarse = a.coarse_ps * 1e-12 if a.coarse_ps else coarse_step(ndiv)
    windows = [tuple(w) for w in a.window] if a.window else list(EDGE_WINDOWS[ndiv])
    windows = [w for w in windows if w[0]]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    logf = open(os.path.join(work, "loop_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    target = ndiv / TREF
    log(f"loop bench, corner {corner}, N {ndiv}, target {target / 1e9:.3f} GHz, max step "
        f"{coarse * 1e12:.3f} ps" + ("".join(f", about {w[0]:.2f} ps from {w[1] - 3.4 * w[2]:.0f} to "
                                             f"{w[1] + 3.4 * w[2]:.0f} ps" for w in windows)
                                     + f" around each reference edge from {STATIC_NS + FINE_LEAD_NS:.0f}"
                                     " ns before the step" if windows else ", no window"))
    t_begin = time.time()
    # the filter's time-constant trim, as the chip's calibration finds it on the replica rc_cal
    rtrim = int(rccal.run_calibration(os.path.join(work, "rccal"), os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], vdd))
    pre = coredeck.steered_presets(work, ndiv, vdd, rtrim, log)
    band, fband = pre["band"], pre["fmid"][0]
    (flo, vlo), (fhi, vhi) = pre["flo"], pre["fhi"]
    kd = (1 / fhi - 1 / flo) / (vhi - vlo)           # s/V, negative: higher control, faster
    # the logic's rule: the three counts at the band (fmid's from the band search) and the trim
    code, c_lo, c_hi = coredeck.pump_code(flo, fhi, ndiv, f_mid=fband, rtrim=rtrim)
    log(f"preset band {band} ({fband / 1e9:.4f} GHz at mid, {100 * (fband / target - 1):+.2f} %),"
        f" Kd {kd * 1e12:.1f} ps/V between {vlo:.3f} and {vhi:.3f} V, counts {c_lo:.2f} at flo "
        f"and {c_hi:.2f} at fhi, pump code {code}, trim code {rtrim}")
    presets_min = (time.time() - t_begin) / 60

    data, tm, wall = closed_run(work, "closed", band, code, rtrim, ndiv, vdd, coarse, windows,
                                a.keep_raw, log)
    t = data["time"]
    cyc, lock_cyc, lk, post, t_out, t_ref = judge(data, tm, ndiv, vdd)
    rec = tm["rec"]
    if tm["t_step"] is None:
        locked = 0
        log(f"closed loop run ended at {tm['tstop'] * 1e9:.2f} ns without a step: {rec['give_up']};"
            f" {len(t)} time points in {wall:.0f} s; lock part: {lk.locked} "
            f"({lk.reason or 'in lock'})")
    else:
        locked = int(bool(lk.locked and post["held"]))
        log(f"closed loop run (lock from {(rec['t_lock'] - tm['t_rel']) * 1e9:.2f} ns after release "
            f"as the run showed it, {rec['replans']} later plans; windows on at "
            f"{(rec['gate_at'] or float('nan')) * 1e9:.2f} ns; step at {tm['t_step'] * 1e9:.2f} ns, "
            f"stop at {tm['tstop'] * 1e9:.2f} ns, {rec['halts']} halts): {len(t)} time points in "
            f"{wall:.0f} s; lock part: {lk.locked} ({lk.reason or 'in lock'}); after the step: "
            f"{int(post['held'])} ({post['reason'] or 'in lock'})")
    with open(os.path.join(work, "cycles.csv"), "w") as f:
        f.write("# reference cycles of the closed loop: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    with open(os.path.join(work, "edges.csv"), "w") as f:
        f.write(f"# output rising crossings (ns); step at {tm['t_step'] or float('nan'):.4e} s\n")
        f.write("\n".join(f"{x * 1e9:.6f}" for x in t_out) + "\n")
    # premises: the reference source on the grid, then stepped, the pin behind it at one delay;
    # the windows on from the gate
    t_src = lockmeas.rising_crossings(t, data["v(ref_drv)"], vdd / 2)
    steered = check_steered(t, t_src, tm, windows, t_pin=t_ref)
    figures = {"locked": locked, "locked_lock_part": lk.locked}
    figures.update(steered)
    if post is not None:
        figures.update(locked_after_step=int(post["held"]), e_post_max_ps=1e12 * post["max_abs_e"],
                       step_at_ns=tm["t_step"] * 1e9, lock_seen_ns=(rec["t_lock"] - tm["t_rel"]) * 1e9)
    t_split = tm["t_step"] if tm["t_step"] is not None else tm["tstop"]
    last = lock_cyc.t_inj > t_split - 10 * TREF
    if np.any(last):
        figures["e_last_max_ps"] = 1e12 * float(np.max(np.abs(lock_cyc.e[last])))
    if lk.locked and tm["t_step"] is not None:
        # premise: the injected clk_out edge is the buffered injected edge of the ring's out
        win = (t >= lk.window[0]) & (t <= lk.window[1])
        vo = data["v(xcore.out)"][win]
        t_ring = lockmeas.rising_crossings(t, data["v(xcore.out)"], 0.5 * (vo.min() + vo.max()))
        inj = lockmeas.check_injected_edges(t_ring, t_out, sub_cycles(lock_cyc, (
            lock_cyc.t_begin >= lk.window[0] - 1e-15) & (lock_cyc.t_inj <= lk.window[1] + 1e-15)))
        figures["buffer_delay_ps"] = 1e12 * inj["buffer_delay"]
        figures["ref_to_out_ps"] = 1e12 * inj["ref_to_out"]
        # the spur's record: the FINE_CYCLES whole reference cycles before the step
        k1 = int(np.searchsorted(t_ref, tm["t_step"])) - 1
        k0 = k1 - FINE_CYCLES
        w0, w1 = t_ref[k0], t_ref[k1]
        if w0 < lk.window[0]:
            raise spice.SimError(f"the spur's record {w0 * 1e9:.2f} to {w1 * 1e9:.2f} ns is not "
                                 "inside the lock window")
        figures["static_phase_ps"] = 1e12 * lockmeas.static_phase_before(
            lock_cyc, tm["t_step"], lk.window, span=STATIC_NS * 1e-9)
        figures["static_drift_ps"] = 1e12 * static_drift(lock_cyc, tm["t_step"])
        sp = lockmeas.spur_dbc(t, data["v(clk_out)"], t_ref, ndiv, w0, n_cycles=FINE_CYCLES)
        figures["spur_dbc"] = sp["spur_dbc"]
        kw0 = int(np.searchsorted(t_ref, lk.window[0] - 1e-15))
        kw1 = int(np.searchsorted(t_ref, lk.window[1], side="right")) - 1
        figures["power_mw"] = 1e3 * lock_power(t, vdd, data["i(vdd)"], (t_ref[kw0], t_ref[kw1]))
        figures["lock_time_ns"] = lk.lock_time * 1e9
        pp, pattern, m = handback.pattern_pp(t_out, lock_cyc, (w0, w1 + 0.5 * TREF))
        figures["handback_pp_ps"] = pp * 1e12
        figures["handback_first_ps"] = pattern[0] * 1e12
        figures["handback_injected_ps"] = pattern[-1] * 1e12
        log(f"spur record {w0 * 1e9:.1f} to {w1 * 1e9:.1f} ns: sidebands {sp['lower_dbc']:.2f} "
            f"and {sp['upper_dbc']:.2f} dBc over {sp['n_cycles']} cycles; buffer delay "
            f"{inj['buffer_delay'] * 1e12:.1f} ps, reference to out {inj['ref_to_out'] * 1e12:.1f} ps;"
            " hand-back pattern (ps, position 0 first after the injected edge): "
            + " ".join(f"{x * 1e12:+.2f}" for x in pattern))
    else:
        log("not in lock over the lock part: spur, power, static phase and the step are not measured")
    coredeck.plot_lock(work, corner, ndiv, t, data["v(xcore.vctrl)"], cyc, lk, tm["t_rel"],
                       t_step=tm["t_step"])
    step_ok = False
    if locked:
        # the step: the transistors' output phase per reference cycle against the model's, run
        # from the same preset codes at this corner (benches/lib/model_loop.py, step_response),
        # its ring held at this run's own free runs at the band (the presets' three levels).
        # A step response that cannot be measured (a cycle without N edges in the 150 ns after the
        # step, which the lock row allows) or that does not end at the step leaves step_match
        # unprinted (its row then fails as not measured) and the other figures standing.
        try:
            tc, ph = lockmeas.phase_per_cycle(t_out, t_ref, ndiv, tm["t_step"], TREF)
            after = (tc >= tm["t_step"]) & (tc <= tm["t_step"] + AFTER_NS * 1e-9)
            k_tr = np.round((tc[after] - tm["t_step"]) / TREF).astype(int)
            step_end(ph[after], "the transistors' phase", lockmeas.LockMeasError)
            step_ok = True
        except lockmeas.LockMeasError as e:
            log(f"step: the transistors' step response: {e}; step_match_pct is not printed")
    if step_ok:
        # The model's step is a second simulation: when it fails, step_match_pct is not printed
        # (its row then fails as not measured) and the transistor run's figures stand.
        mod = None
        try:
            mod = model_loop.step_response(os.environ["SIGNOFF_HEADER"],
                                           os.environ["SIGNOFF_NETLIST"],
                                           os.path.join(work, "model"), ndiv, band, code, rtrim,
                                           tm["t_step"], vdd=vdd, log=log,
                                           ring_free={f: pre[f] for f in ("flo", "fmid", "fhi")})
            k_mod = np.round(mod["t"] / TREF).astype(int)
            common = np.intersect1d(k_tr, k_mod)
            if common.size < 0.9 * AFTER_NS * 1e-9 / TREF:
                raise spice.SimError(f"only {common.size} cycles in common with the model")
            step_end(mod["phase"][np.searchsorted(k_mod, common)], "the model's phase",
                     spice.SimError)
        except (RuntimeError, lockmeas.LockMeasError) as e:  # SimError, MeasError, no lock
            log(f"step: the model's step failed: {e}; step_match_pct is not printed")
            mod = None
        if mod is not None:
            p_tr = ph[after][np.searchsorted(k_tr, common)]
            p_mod = mod["phase"][np.searchsorted(k_mod, common)]
            diff = np.abs(p_mod - p_tr)
            figures["step_match_pct"] = 100 * diff.max() / (STEP_PS * 1e-12)
            figures["step_peak_ps"] = 1e12 * p_tr.max()
            figures["model_step_peak_ps"] = 1e12 * p_mod.max()
            log(f"step: transistors peak {p_tr.max() * 1e12:.2f} ps, model {p_mod.max() * 1e12:.2f}"
                f" ps, largest difference {diff.max() * 1e12:.2f} ps at cycle "
                f"{common[diff.argmax()]} after the step; model run {mod['sim_seconds']:.0f} s")
            with open(os.path.join(work, "step.csv"), "w") as f:
                f.write("# cycles after the 20 ps step: k, transistor phase (ps), model phase (ps)\n")
                for k, a_, b_ in zip(common, p_tr, p_mod):
                    f.write(f"{k},{a_ * 1e12:.4f},{b_ * 1e12:.4f}\n")
            plot_step(work, corner, ndiv, common * TREF, p_tr, p_mod)
    elif lk.locked and not locked:
        log("not in lock after the step: step_match is not measured")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_error_pct = {100 * (fband / target - 1):.4g}")
    print(f"rtrim_code = {rtrim}")
    print(f"kd_ps_per_v = {kd * 1e12:.5g}")
    print(f"time_points = {len(t)}")
    print(f"sim_minutes = {wall / 60:.2f}")
    print(f"trap_retries = {spice.trap_retries()}")
    print(f"preset_minutes = {presets_min:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lockmeas.LockMeasError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
