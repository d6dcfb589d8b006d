"""loop bench: the whole transistor loop of rotrak, started from preset codes, at one corner and mode.

Run by signoff as the command bench `loop` (signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set; benches/lib/coredeck.py builds the
decks (circuits/ring.sp and circuits/rotrak_core.sp beside the netlist). It measures everything it
needs from the netlist, in this order:

1. The presets, chosen as the sequencer chooses them (coredeck.py's docstring): the filter's
   time-constant trim by the chip's own calibration on the replica rc_cal
   (benches/lib/rccal.py, run_calibration), the band by free
   runs of the ring in the core (injection off, the filter forced to mid), the slowest band not
   slower than the target N x 250 MHz, found by an interpolating search (a few rounds of one or
   two runs); Kd from free runs with the filter forced low and high, and the pump code from the
   three counts as the logic computes it. The free runs take the closed run's max step (50 steps
   a cycle of the target: docs/failures/loop-step-options.md gives their error).
2. One closed-loop run: ideal 250 MHz reference, the preset codes, the filter forced to mid until
   the release at RELEASE_NS, then free; trap throughout, one max step for the whole run,
   COARSE_STEPS a cycle of the output (3.33 ps at 6 GHz, 5 ps at 4 GHz, where a step pacer makes
   the steps about 1.9 ps in a window around each reference edge: EDGE_PACE_PS); a run that
   ngspice ends with "Timestep too small", the kit's step trap, is made once more at
   TRAP_RETRY_PS. The lock part ends at the step: every reference edge after it comes 20 ps later
   at once (the reference phase step of the row step_match), and the run goes on for AFTER_NS.
   The step lies LOCK_SPAN_NS after the spur's record begins (ACQ_NS after the release).
3. From the buffer's output: e_k per reference cycle and the lock criterion over the lock part
   (benches/lib/lockmeas.py, as the specification defines them: in lock no later than 600 ns
   after release and for at least 200 ns to the end of the lock part). When the loop came into
   lock after the spur's record began, the run is made again with everything later (and once
   more at 600 ns after release if it was not in lock at the end of the lock part).
   The spur and the hand-back pattern (the mean output period by its position in the reference
   cycle, benches/lib/handback.py, peak-to-peak) over FINE_CYCLES whole reference cycles from
   ACQ_NS after the release; the static phase error and the power over the whole lock window.
   After the step: the output's phase per reference cycle over AFTER_NS (lockmeas.py,
   phase_per_cycle), against the behavioural model's, run from the same preset codes at the
   corner with its blocks measured from the same netlist (benches/lib/model_loop.py,
   step_response): step_match_pct = 100 max |model - transistors| / 20 ps (row step_match).

One max step for the whole run, since a fine part (a step pacer at 200 steps a cycle over 17
reference cycles) moved the simulated loop's operating point and the figures taken in it, instead
of refining them (docs/failures/loop-fine-part.md); the option --fine-steps keeps it for design
checks. The coarse step was checked against one fine reference run (README, "Cost"; the error on
each figure is written there).

It prints locked, spur_dbc, power_mw, static_phase_ps, step_match_pct, and figures of its own (presets, lock
time, hand-back pattern, run time), and exits non-zero when ngspice failed or stopped short of
its stop time, or a measure failed, in the presets or the transistor run. When only the model's
step (a simulation of its own) fails, it says why in its log and prints everything but
step_match_pct, whose row then fails as not measured: a non-zero exit would have taken every
row of the run with it. When the loop does not lock it prints locked = 0 and none of
the window's figures. It writes the lock transient (control voltage and e_k) as lock_N.png, the
step (transistors and model) as step_N.png and step.csv, and e_k per cycle as cycles.csv in
SIGNOFF_DIR.
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import coredeck  # noqa: E402
from lib import handback  # noqa: E402
from lib import lockmeas  # noqa: E402
from lib import model_loop  # noqa: E402
from lib import rccal  # noqa: E402
from lib import spice  # noqa: E402
from lib.coredeck import RAMP, TREF, T_REF_NS  # noqa: E402

RELEASE_NS = 20.0        # filter forced to mid until then
ACQ_NS = 120.0           # the spur's record begins this long after the release (the loop in
                         # lock): 60 ns made the run again at tt, N = 16 and at ss, N = 24, which
                         # came into lock 62 and 102 ns after release (loop bench, 2026-12-19);
                         # 60 ns more cost about 10 % of a run, a second run 100 %
LOCK_SPAN_NS = 200.0     # the specification asks the lock to hold at least 200 ns
MAX_LOCK_NS = 600.0      # ... and to begin no later than 600 ns after release
SETTLE_NS = 60.0         # coarse steps after the fine part before the static phase is taken
STEP_PS = 20.0           # the reference phase step
AFTER_NS = 300.0         # the step response is taken over this long
FINE_CYCLES = 16         # whole reference cycles of the fine part (spur record: >= 16)
COARSE_STEPS = 50        # steps a cycle of the output outside the fine part (tool notes: for a
COARSE_MAX = 5e-12       # frequency), at most 5 ps: the step trap aborts ASAP7 chains above it
FINE_STEPS = 0           # steps a cycle of a fine part (design checks only): 0, none, since a
                         # fine part of 200 steps a cycle moved the figures instead of refining
                         # them (docs/failures/loop-fine-part.md)
TRAP_RETRY_PS = 3.33     # a closed run that ngspice ends with "Timestep too small" (the kit's step
                         # trap) is made again once at this max step (ff, N = 16 fell into it 2 ns
                         # after release at 5 ps in the CI run of 2026-12-19: docs/failures/
                         # lock-sense-loop-timestep.md); 3.33 ps ran to the end at all 4 corners
EDGE_PACE_PS = {16: 1.5, 24: 0.0}  # max step in a window around each reference rising edge, by
                         # mode, 0 for none: at N = 16 (5 ps elsewhere) the window brings the
                         # figures to those of a 3.33 ps run within 0.14 ps and 0.04 dB, where 5 ps
                         # alone flattered them by 0.46 ps and 0.91 dB; at N = 24 a narrower
                         # window at 5 ps left 0.66 ps, so N = 24 keeps 3.33 ps and no window
                         # (docs/failures/loop-step-options.md)
EDGE_CENTRE_PS = 25.0    # the window's centre after the reference edge and its width (about
EDGE_SIGMA_PS = 15.0     # +-3.4 sigma: -26 to +76 ps, which holds the PFD's pulses, the pump's
                         # current and the injected edge), as checked against the 3.33 ps run
PACE_RATIO = 7.5         # trap takes about 7.5 steps a cycle of the isolated sine pacer


def ref_edge_after(t):
    """The first reference rising edge at or after t."""
    k = int(np.ceil((t - T_REF_NS * 1e-9) / TREF - 1e-9))
    return T_REF_NS * 1e-9 + k * TREF


def timeline(acq_ns, fine_steps, target):
    """The run's instants: release, the fine part (from half a reference period before the first
    reference edge acq_ns after release, FINE_CYCLES + 1 cycles; the pacer runs a whole number of
    its periods), the static-phase window (SETTLE_NS after the fine part, to the step) and the step
    (the middle of a low phase of the reference, no earlier than acq_ns + LOCK_SPAN_NS after the
    release and 20 cycles after the static window begins), and the stop."""
    t_rel = RELEASE_NS * 1e-9
    t_fine = ref_edge_after(t_rel + acq_ns * 1e-9) - 0.5 * TREF
    span = (FINE_CYCLES + 1) * TREF
    fpace = fine_steps / PACE_RATIO * target if fine_steps else 0.0
    t_fine_end = t_fine + (np.ceil(span * fpace) / fpace if fine_steps else span)
    t_static = t_fine_end + SETTLE_NS * 1e-9 if fine_steps else t_fine
    t_step = ref_edge_after(max(t_rel + (acq_ns + LOCK_SPAN_NS) * 1e-9,
                                t_static + 20 * TREF)) + 0.75 * TREF
    return dict(t_rel=t_rel, t_fine=t_fine, t_fine_end=t_fine_end, fpace=fpace, t_static=t_static,
                t_step=t_step, tstop=t_step + AFTER_NS * 1e-9 + TREF)


def edge_pacer(step):
    """A step pacer in a window around every reference rising edge: an isolated sine of
    1 / (PACE_RATIO step) under a Gaussian envelope centred EDGE_CENTRE_PS after each edge (of the
    reference grid T_REF_NS + k Tref), on a 1 ohm / 1 pF node. trap's truncation control takes
    about PACE_RATIO steps a sine cycle wherever the envelope is above about 1e-5 (the charge's
    relative tolerance holds down to chgtol), i.e. within about 3.4 EDGE_SIGMA_PS of the centre,
    and the max step elsewhere. It shares no node with the core and its current is not in i(vdd)."""
    fp = 1.0 / (PACE_RATIO * step)
    c = T_REF_NS * 1e-9 + EDGE_CENTRE_PS * 1e-12
    sig = EDGE_SIGMA_PS * 1e-12
    phase = f"(time - {TREF:.4e}*floor((time - {c:.6e} + {TREF / 2:.4e})/{TREF:.4e}) - {c:.6e})"
    return (f"Bepace epace 0 V = sin(6.283185307*{fp:.5e}*time) * exp(-pow({phase}/{sig:.4e}, 2))\n"
            "Repace epace epacen 1\nCepace epacen 0 1p")


def closed_run(work, name, band, code, rtrim, ndiv, vdd, tm, coarse, keep_raw, log=None,
               edge_pace_ps=0.0):
    """The closed-loop run on the timeline tm. Returns (data, wall seconds). A run that falls
    into the kit's step trap is made once more at TRAP_RETRY_PS (coredeck.run_core)."""
    fmid = f"PWL(0 0 100p {{vdd}} {tm['t_rel']:.4e} {{vdd}} {tm['t_rel'] + 10e-12:.4e} 0)"
    # The step pacer: two isolated sine sources in series on a 1 ohm / 1 pF node; the second
    # starts a whole number of periods after the first with the opposite sign, so the pacer runs
    # from t_fine to t_fine_end only. trap's truncation-error control then takes about PACE_RATIO
    # steps a pacer cycle. It shares no node with the core and its current is not in i(vdd).
    fp = tm["fpace"]
    pacer = (f"Vpace1 pace pmid SIN(0 1 {fp:.6e} {tm['t_fine']:.6e})\n"
             f"Vpace2 pmid 0 SIN(0 -1 {fp:.6e} {tm['t_fine_end']:.6e})\n"
             "Rpace pace pacen 1\nCpace pacen 0 1p") if fp else ""
    if edge_pace_ps:
        pacer += "\n" + edge_pacer(edge_pace_ps * 1e-12)
    ref = coredeck.ref_pwl(vdd, tm["tstop"], tm["t_step"], STEP_PS * 1e-12)
    t0 = time.time()
    data = coredeck.run_core(work, name, tm["tstop"], band=band, code=code, ndiv=ndiv,
                             controls={"fmid": fmid, "inj_en": RAMP}, tmax=coarse,
                             save="v(clk_out) v(ref) i(vdd) v(xcore.vctrl)", ref=ref,
                             extra=pacer, rtrim=rtrim, keep_raw=keep_raw,
                             trap_retry=TRAP_RETRY_PS * 1e-12, log=log)
    return data, time.time() - t0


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


def judge(data, tm, ndiv, vdd):
    """Lock over the lock part (release to the step). Returns (cycles, lock, edges)."""
    t = data["time"]
    t_out = lockmeas.rising_crossings(t, data["v(clk_out)"], vdd / 2)
    t_ref = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    cyc = lockmeas.cycle_errors(t_out, t_ref, ndiv)
    part = cyc.t_inj <= tm["t_step"]
    lock_cyc = lockmeas.Cycles(n_div=cyc.n_div, t_ref=cyc.t_ref[part], t_begin=cyc.t_begin[part],
                               t_inj=cyc.t_inj[part], e=cyc.e[part],
                               inj_period=cyc.inj_period[part], mean_other=cyc.mean_other[part],
                               count=cyc.count[part])
    lk = lockmeas.find_lock(lock_cyc, tm["t_rel"], t_stop=tm["t_step"])
    return cyc, lock_cyc, lk, t_out, t_ref


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--coarse-ps", type=float, default=None,
                    help="max step outside the fine part (design checks only; default: "
                    "COARSE_STEPS a cycle of the output, at most COARSE_MAX)")
    ap.add_argument("--fine-steps", type=int, default=FINE_STEPS,
                    help="steps a cycle in the fine part, 0 for none (design checks only)")
    ap.add_argument("--edge-pace-ps", type=float, default=None,
                    help="max step in a window around each reference edge, 0 for none (design "
                    "checks only; default: EDGE_PACE_PS of the mode)")
    ap.add_argument("--keep-raw", action="store_true",
                    help="keep the closed loop's raw file (design checks only)")
    a = ap.parse_args(argv)
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    coarse = (a.coarse_ps * 1e-12 if a.coarse_ps else
              min(COARSE_MAX, float(f"{TREF / ndiv / COARSE_STEPS:.3g}")))
    if a.edge_pace_ps is None:
        a.edge_pace_ps = EDGE_PACE_PS[ndiv]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    logf = open(os.path.join(work, "loop_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    target = ndiv / TREF
    # with no fine part (the sign-off runs) the window from t_fine is the spur's record only
    part = "fine part" if a.fine_steps else "spur record"
    log(f"loop bench, corner {corner}, N {ndiv}, target {target / 1e9:.3f} GHz, max step "
        f"{coarse * 1e12:.2f} ps" + (f", {a.fine_steps} steps a cycle in the fine part"
                                     if a.fine_steps else ", no fine part")
        + (f", at most {a.edge_pace_ps:.2f} ps around each reference edge" if a.edge_pace_ps else ""))
    t_begin = time.time()
    # the filter's time-constant trim, as the chip's calibration finds it on the replica rc_cal
    rtrim = int(rccal.run_calibration(os.path.join(work, "rccal"), os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], vdd))
    band, fband, _ = coredeck.pick_band(work, ndiv, vdd, log, rtrim)
    with ThreadPoolExecutor(max_workers=2) as ex:
        (flo, vlo), (fhi, vhi) = ex.map(
            lambda f: coredeck.free_run(work, band, ndiv, f, vdd, rtrim), ("flo", "fhi"))
    kd = (1 / fhi - 1 / flo) / (vhi - vlo)           # s/V, negative: higher control, faster
    # the logic's rule: the three counts at the band (fmid's from the band search) and the trim
    code, c_lo, c_hi = coredeck.pump_code(flo, fhi, ndiv, f_mid=fband, rtrim=rtrim)
    log(f"preset band {band} ({fband / 1e9:.4f} GHz at mid, {100 * (fband / target - 1):+.2f} %),"
        f" Kd {kd * 1e12:.1f} ps/V between {vlo:.3f} and {vhi:.3f} V, counts {c_lo:.2f} at flo "
        f"and {c_hi:.2f} at fhi, pump code {code}, trim code {rtrim}")
    presets_min = (time.time() - t_begin) / 60

    acq, runs, wall = ACQ_NS, 0, 0.0
    while True:
        tm = timeline(acq, a.fine_steps, target)
        data, w = closed_run(work, f"closed{runs}", band, code, rtrim, ndiv, vdd, tm, coarse,
                             a.keep_raw, log, edge_pace_ps=a.edge_pace_ps)
        runs += 1
        wall += w
        t = data["time"]
        cyc, lock_cyc, lk, t_out, t_ref = judge(data, tm, ndiv, vdd)
        log(f"closed loop run {runs} ({part} from {tm['t_fine'] * 1e9:.2f} ns, step at "
            f"{tm['t_step'] * 1e9:.2f} ns): {len(t)} time points in {w:.0f} s; lock: {lk.locked} "
            f"({lk.reason or 'in lock'})")
        late = lk.lock_time is not None and lk.window[0] > tm["t_fine"]
        if (lk.locked and not late) or runs == 3:
            break
        if lk.lock_time is not None and lk.lock_time <= MAX_LOCK_NS * 1e-9:
            # in lock at the end of the lock part, but after the fine part began: all later
            new = lk.lock_time * 1e9 + 10.0
        else:
            new = MAX_LOCK_NS
        if new <= acq:
            break
        acq = new

    fine = (t >= tm["t_fine"]) & (t <= tm["t_fine_end"])
    steps_per_cycle = (np.count_nonzero(fine) - 1) / ((tm["t_fine_end"] - tm["t_fine"]) * target)
    need_steps = a.fine_steps or int(0.9 / (coarse * target))
    with open(os.path.join(work, "cycles.csv"), "w") as f:
        f.write("# reference cycles of the closed loop: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    with open(os.path.join(work, "edges.csv"), "w") as f:
        f.write(f"# output rising crossings (ns); step at {tm['t_step'] * 1e9:.4f} ns\n")
        f.write("\n".join(f"{x * 1e9:.6f}" for x in t_out) + "\n")
    log(f"lock: {lk.locked} ({lk.reason or 'in lock'}), from "
        f"{'-' if lk.lock_time is None else f'{lk.lock_time * 1e9:.1f} ns'} after release; "
        f"{steps_per_cycle:.0f} steps a cycle in the {part}")
    figures = {"locked": lk.locked}
    if lk.locked and lk.window[0] > tm["t_fine"]:
        raise spice.SimError(f"the loop came into lock after the {part} began in every run")
    if lk.locked:
        if steps_per_cycle < need_steps:
            raise spice.SimError(f"only {steps_per_cycle:.0f} steps a cycle in the {part}")
        # the fine part's 16 whole reference cycles, all inside the lock window
        # the first reference edge of the spur's record lies half a reference period after
        # t_fine; a quarter period on either side finds it whatever the crossing's last digits
        k0 = int(np.searchsorted(t_ref, tm["t_fine"] + 0.25 * TREF))
        w0, w1 = t_ref[k0], t_ref[k0 + FINE_CYCLES]
        if (w0 < lk.window[0] or w1 > lk.window[1] + 1e-12
                or (a.fine_steps and w1 > tm["t_fine_end"])):
            raise spice.SimError(f"the {part} {w0 * 1e9:.2f} to {w1 * 1e9:.2f} ns is not inside "
                                 f"the lock window" + (" and the fine steps" if a.fine_steps else ""))
        fine_win = (w0, w1 + 0.5 * TREF)
        # the static phase over the lock window (the specification's definition); with a fine
        # part (design checks), over the cycles from SETTLE_NS after it to the step
        figures["static_phase_ps"] = 1e12 * lockmeas.static_phase(
            lock_cyc, (tm["t_static"], tm["t_step"]) if a.fine_steps else lk.window)
        sp = lockmeas.spur_dbc(t, data["v(clk_out)"], t_ref, ndiv, w0, n_cycles=FINE_CYCLES)
        figures["spur_dbc"] = sp["spur_dbc"]
        kw0 = int(np.searchsorted(t_ref, lk.window[0] - 1e-15))
        kw1 = int(np.searchsorted(t_ref, lk.window[1], side="right")) - 1
        figures["power_mw"] = 1e3 * lockmeas.mean_power(t, vdd, -data["i(vdd)"],
                                                         (t_ref[kw0], t_ref[kw1]))
        figures["lock_time_ns"] = lk.lock_time * 1e9
        pp, pattern, m = handback.pattern_pp(t_out, lock_cyc, fine_win)
        figures["handback_pp_ps"] = pp * 1e12
        figures["handback_first_ps"] = pattern[0] * 1e12
        figures["handback_injected_ps"] = pattern[-1] * 1e12
        log(f"{part} {w0 * 1e9:.1f} to {w1 * 1e9:.1f} ns: spur sidebands {sp['lower_dbc']:.2f} "
            f"and {sp['upper_dbc']:.2f} dBc over {sp['n_cycles']} cycles; hand-back pattern (ps, "
            f"position 0 first after the injected edge): "
            + " ".join(f"{x * 1e12:+.2f}" for x in pattern))
    coredeck.plot_lock(work, corner, ndiv, t, data["v(xcore.vctrl)"], cyc, lk, tm["t_rel"],
                       t_step=tm["t_step"])
    mod, model_error = None, None
    if lk.locked:
        # the step: the transistors' output phase per reference cycle against the model's, run
        # from the same preset codes at this corner (benches/lib/model_loop.py, step_response)
        tc, ph = lockmeas.phase_per_cycle(t_out, t_ref, ndiv, tm["t_step"], TREF)
        after = (tc >= tm["t_step"]) & (tc <= tm["t_step"] + AFTER_NS * 1e-9)
        k_tr = np.round((tc[after] - tm["t_step"]) / TREF).astype(int)
        # The model's step is a second simulation: when it fails, step_match_pct is not printed
        # (its row then fails as not measured) and the transistor run's figures stand.
        try:
            mod = model_loop.step_response(os.environ["SIGNOFF_HEADER"],
                                           os.environ["SIGNOFF_NETLIST"],
                                           os.path.join(work, "model"), ndiv, band, code, rtrim,
                                           tm["t_step"], vdd=vdd, log=log)
            k_mod = np.round(mod["t"] / TREF).astype(int)
            common = np.intersect1d(k_tr, k_mod)
            if common.size < 0.9 * AFTER_NS * 1e-9 / TREF:
                raise spice.SimError(f"only {common.size} cycles in common with the model")
        except (RuntimeError, lockmeas.LockMeasError) as e:  # SimError, MeasError, no lock
            model_error = f"the model's step failed: {e}"
            log(f"step: {model_error}; step_match_pct is not printed")
            mod = None
    if lk.locked and mod is not None:
        p_tr = ph[after][np.searchsorted(k_tr, common)]
        p_mod = mod["phase"][np.searchsorted(k_mod, common)]
        diff = np.abs(p_mod - p_tr)
        figures["step_match_pct"] = 100 * diff.max() / (STEP_PS * 1e-12)
        figures["step_peak_ps"] = 1e12 * p_tr.max()
        figures["model_step_peak_ps"] = 1e12 * p_mod.max()
        log(f"step: transistors peak {p_tr.max() * 1e12:.2f} ps, model {p_mod.max() * 1e12:.2f} ps,"
            f" largest difference {diff.max() * 1e12:.2f} ps at cycle {common[diff.argmax()]} after "
            f"the step; model run {mod['sim_seconds']:.0f} s")
        with open(os.path.join(work, "step.csv"), "w") as f:
            f.write("# cycles after the 20 ps step: k, transistor phase (ps), model phase (ps)\n")
            for k, a_, b_ in zip(common, p_tr, p_mod):
                f.write(f"{k},{a_ * 1e12:.4f},{b_ * 1e12:.4f}\n")
        plot_step(work, corner, ndiv, common * TREF, p_tr, p_mod)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_error_pct = {100 * (fband / target - 1):.4g}")
    print(f"rtrim_code = {rtrim}")
    print(f"kd_ps_per_v = {kd * 1e12:.5g}")
    print(f"closed_runs = {runs}")
    print(f"sim_minutes = {wall / 60:.2f}")
    print(f"preset_minutes = {presets_min:.2f}")
    if not lk.locked:
        log("not locked: spur, power and static phase are not measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lockmeas.LockMeasError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
