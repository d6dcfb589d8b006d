"""loop bench: the whole transistor loop of rotrak, started from preset codes, at one corner and mode.

Run by signoff as the command bench `loop` (signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set; benches/lib/coredeck.py builds the
decks (circuits/ring.sp and circuits/rotrak_core.sp beside the netlist). One ngspice run at a time.
It measures everything it needs from the netlist, in this order:

1. The presets, chosen as the sequencer chooses them (coredeck.py's docstring): the filter's
   time-constant trim by the chip's own calibration on the replica rc_cal (benches/lib/rccal.py,
   run_calibration), the band by free runs of the ring in the core (injection off, the filter
   forced to mid), the slowest band whose count is at least 81 (at least 81/80 of the target
   N x 250 MHz, the logic's rule), found by an interpolating search; Kd from free runs with the filter forced low and high, and the pump code
   from the three counts as the logic computes it. The free runs take 50 steps a cycle of the
   target (coredeck.run_tmax).
2. One closed-loop run, and only one: ideal 250 MHz reference, the preset codes, the filter forced
   to mid until the release at RELEASE_NS, then free; trap, a max step of COARSE_PS[N] with a
   window of finer steps (EDGE_WINDOW[N]) around each reference edge, where the PFD's and pump's
   pulses and the injected edge lie, and at N = 24 the ring's last natural edge before it (the
   error of these steps against finer runs: docs/failures/loop-step-options.md). A run that
   ngspice ends with "Timestep too small", the kit's step trap, is made once more at
   TRAP_RETRY_PS. The lock part ends at the step, LOCK_SPAN_NS after ACQ_NS after the release:
   every reference edge after it comes 20 ps later at once (the reference phase step of the row
   step_match), and the run goes on for AFTER_NS.
3. From the buffer's output: e_k per reference cycle (benches/lib/lockmeas.py) and the row lock
   as the specification defines it: in lock no later than 600 ns after release and for at least
   200 ns to the end of the lock part, and in lock again from POST_LOCK_NS after the step to the
   end of the run. A loop that is not in lock by then prints locked = 0 and its e_k figures
   (e_last_max_ps, e_post_max_ps); a loop that is in lock over the lock part prints every figure
   of its lock window whatever happens after the step. Premises checked (the bench fails when one
   does not hold): the clk_out edge taken as the injected one is the buffered copy of the ring's
   first out edge after the reference edge, and the buffer's delay is under one output period
   (lockmeas.check_injected_edges); the reference edges after the step are 20 ps late; the power
   is positive.
   In the lock window: the spur over the FINE_CYCLES whole reference cycles before the step, the
   hand-back pattern (the mean output period by its position in the reference cycle,
   benches/lib/handback.py) over the same cycles, the static phase error and the power over the
   whole lock window.
   After the step: the output's phase per reference cycle over AFTER_NS (lockmeas.py,
   phase_per_cycle), against the behavioural model's, run from the same preset codes at the
   corner with its blocks measured from the same netlist (benches/lib/model_loop.py,
   step_response): step_match_pct = 100 max |model - transistors| / 20 ps (row step_match), only
   when both responses end within STEP_END_TOL of the 20 ps step.

It prints locked, spur_dbc, power_mw, static_phase_ps, step_match_pct, and figures of its own
(presets, lock time, hand-back pattern, run time), and exits non-zero when ngspice failed or
stopped short of its stop time, or a measure or a premise failed, in the presets or the transistor
run. When only the model's step (a simulation of its own) fails, it says why in its log and prints
everything but step_match_pct, whose row then fails as not measured. It writes the lock transient
(control voltage and e_k) as lock_N.png, the step (transistors and model) as step_N.png and
step.csv, e_k per cycle as cycles.csv and the output edges as edges.csv in SIGNOFF_DIR.
"""
import argparse
import os
import sys
import time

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
ACQ_NS = 120.0           # the lock part's 200 ns begin this long after the release: the loop
                         # came into lock 26 to 86 ns after release at seven of the eight corners
                         # and modes (CI run of 2026-12-20); a loop that locks later fails the row
LOCK_SPAN_NS = 200.0     # the specification asks the lock to hold at least 200 ns before the step
MAX_LOCK_NS = 600.0      # ... and to begin no later than 600 ns after release
POST_LOCK_NS = 150.0     # ... and to hold again from 150 ns after the step to the end of the run
STEP_PS = 20.0           # the reference phase step
STEP_REF_TOL_PS = 0.5    # the reference edges after the step lie 20 ps +- this off the grid
STEP_END_TOL = 0.10      # both step responses end (mean of their last 10 cycles) within 10 % of it
AFTER_NS = 300.0         # the step response is taken over this long
FINE_CYCLES = 16         # whole reference cycles of the spur's record (the specification: >= 16)
COARSE_PS = {16: 5.0, 24: 5.0}   # max step outside the windows, by mode (5 ps: the step trap
                         # aborts ASAP7 chains above it)
# The window of finer steps around each reference rising edge, by mode: (step pacer's step, the
# window's centre after the edge, its sigma), in ps; the window spans about +-3.4 sigma. At N = 16
# it holds the PFD's pulses, the pump's current and the injected edge (-26 to +76 ps); at N = 24
# also the ring's last natural edge before the injected one, one output period (167 ps) before
# the reference edge (-200 to +100 ps). docs/failures/loop-step-options.md gives each figure's
# error against runs at finer steps.
EDGE_WINDOW = {16: (1.5, 25.0, 15.0), 24: (1.5, -50.0, 44.0)}
TRAP_RETRY_PS = 4.0      # a closed run that ngspice ends with "Timestep too small" (the kit's step
                         # trap) is made again once at this max step (the window kept): still finer
                         # than the 5 ps of every other run, 16 % fewer points than 3.33 ps; its
                         # error against 3.33 ps at ff (docs/failures/loop-trap-retry-step.md):
                         # static phase -0.28 / -0.14 ps, spur -0.7 / -0.2 dB at N = 16 / 24
PACE_RATIO = 7.5         # trap takes about 7.5 steps a cycle of the isolated sine pacer


def ref_edge_after(t):
    """The first reference rising edge at or after t."""
    k = int(np.ceil((t - T_REF_NS * 1e-9) / TREF - 1e-9))
    return T_REF_NS * 1e-9 + k * TREF


def timeline():
    """The run's instants: release, the step (the middle of a low phase of the reference, the
    first after ACQ_NS + LOCK_SPAN_NS after the release) and the stop (AFTER_NS and one reference
    cycle later)."""
    t_rel = RELEASE_NS * 1e-9
    t_step = ref_edge_after(t_rel + (ACQ_NS + LOCK_SPAN_NS) * 1e-9) + 0.75 * TREF
    return dict(t_rel=t_rel, t_step=t_step, tstop=t_step + AFTER_NS * 1e-9 + TREF)


def edge_pacer(step, centre, sigma):
    """A step pacer in a window around every reference rising edge: an isolated sine of
    1 / (PACE_RATIO step) under a Gaussian envelope centred `centre` after each edge (of the
    reference grid T_REF_NS + k Tref), on a 1 ohm / 1 pF node. trap's truncation control takes
    about PACE_RATIO steps a sine cycle wherever the envelope is above about 1e-5 (the charge's
    relative tolerance holds down to chgtol), i.e. within about 3.4 sigma of the centre, and the
    max step elsewhere. It shares no node with the core and its current is not in i(vdd)."""
    fp = 1.0 / (PACE_RATIO * step)
    c = T_REF_NS * 1e-9 + centre
    phase = f"(time - {TREF:.4e}*floor((time - {c:.6e} + {TREF / 2:.4e})/{TREF:.4e}) - {c:.6e})"
    return (f"Bepace epace 0 V = sin(6.283185307*{fp:.5e}*time) * exp(-pow({phase}/{sigma:.4e}, 2))\n"
            "Repace epace epacen 1\nCepace epacen 0 1p")


def closed_run(work, name, band, code, rtrim, ndiv, vdd, tm, coarse, window, keep_raw, log=None):
    """The closed-loop run on the timeline tm. Returns (data, wall seconds). A run that falls
    into the kit's step trap is made once more at TRAP_RETRY_PS (coredeck.run_core)."""
    fmid = f"PWL(0 0 100p {{vdd}} {tm['t_rel']:.4e} {{vdd}} {tm['t_rel'] + 10e-12:.4e} 0)"
    pacer = edge_pacer(window[0] * 1e-12, window[1] * 1e-12, window[2] * 1e-12) if window else ""
    ref = coredeck.ref_pwl(vdd, tm["tstop"], tm["t_step"], STEP_PS * 1e-12)
    t0 = time.time()
    data = coredeck.run_core(work, name, tm["tstop"], band=band, code=code, ndiv=ndiv,
                             controls={"fmid": fmid, "inj_en": RAMP}, tmax=coarse,
                             save="v(clk_out) v(ref) i(vdd) v(xcore.vctrl) v(xcore.out)", ref=ref,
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


def sub_cycles(cyc, sel):
    """The cycles of cyc where sel holds."""
    return lockmeas.Cycles(n_div=cyc.n_div, t_ref=cyc.t_ref[sel], t_begin=cyc.t_begin[sel],
                           t_inj=cyc.t_inj[sel], e=cyc.e[sel], inj_period=cyc.inj_period[sel],
                           mean_other=cyc.mean_other[sel], count=cyc.count[sel])


def judge(data, tm, ndiv, vdd):
    """e_k of the whole run, the lock over the lock part (release to the step) and the lock after
    the step. Returns (cycles, lock-part cycles, Lock of the lock part, post-step verdict dict,
    output edges, reference edges)."""
    t = data["time"]
    t_out = lockmeas.rising_crossings(t, data["v(clk_out)"], vdd / 2)
    t_ref = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    cyc = lockmeas.cycle_errors(t_out, t_ref, ndiv)
    lock_cyc = sub_cycles(cyc, cyc.t_inj <= tm["t_step"])
    lk = lockmeas.find_lock(lock_cyc, tm["t_rel"], t_stop=tm["t_step"])
    post = lockmeas.hold_lock(cyc, tm["t_step"] + POST_LOCK_NS * 1e-9, tm["tstop"])
    return cyc, lock_cyc, lk, post, t_out, t_ref


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--coarse-ps", type=float, default=None,
                    help="max step outside the windows (design checks only; default: COARSE_PS)")
    ap.add_argument("--window", type=float, nargs=3, default=None,
                    metavar=("STEP_PS", "CENTRE_PS", "SIGMA_PS"),
                    help="the window of finer steps around each reference edge (design checks "
                    "only; default: EDGE_WINDOW of the mode; a step of 0 for none)")
    ap.add_argument("--keep-raw", action="store_true",
                    help="keep the closed loop's raw file (design checks only)")
    a = ap.parse_args(argv)
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    coarse = (a.coarse_ps or COARSE_PS[ndiv]) * 1e-12
    window = tuple(a.window) if a.window else EDGE_WINDOW[ndiv]
    if not window[0]:
        window = None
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
        f"{coarse * 1e12:.2f} ps" + (f", about {window[0]:.2f} ps from {window[1] - 3.4 * window[2]:.0f}"
                                     f" to {window[1] + 3.4 * window[2]:.0f} ps around each "
                                     "reference edge" if window else ", no window"))
    t_begin = time.time()
    # the filter's time-constant trim, as the chip's calibration finds it on the replica rc_cal
    rtrim = int(rccal.run_calibration(os.path.join(work, "rccal"), os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], vdd))
    band, fband, _ = coredeck.pick_band(work, ndiv, vdd, log, rtrim)
    flo, vlo = coredeck.free_run(work, band, ndiv, "flo", vdd, rtrim)
    fhi, vhi = coredeck.free_run(work, band, ndiv, "fhi", vdd, rtrim)
    kd = (1 / fhi - 1 / flo) / (vhi - vlo)           # s/V, negative: higher control, faster
    # the logic's rule: the three counts at the band (fmid's from the band search) and the trim
    code, c_lo, c_hi = coredeck.pump_code(flo, fhi, ndiv, f_mid=fband, rtrim=rtrim)
    log(f"preset band {band} ({fband / 1e9:.4f} GHz at mid, {100 * (fband / target - 1):+.2f} %),"
        f" Kd {kd * 1e12:.1f} ps/V between {vlo:.3f} and {vhi:.3f} V, counts {c_lo:.2f} at flo "
        f"and {c_hi:.2f} at fhi, pump code {code}, trim code {rtrim}")
    presets_min = (time.time() - t_begin) / 60

    tm = timeline()
    data, wall = closed_run(work, "closed", band, code, rtrim, ndiv, vdd, tm, coarse, window,
                            a.keep_raw, log)
    t = data["time"]
    cyc, lock_cyc, lk, post, t_out, t_ref = judge(data, tm, ndiv, vdd)
    locked = int(bool(lk.locked and post["held"]))
    log(f"closed loop run (step at {tm['t_step'] * 1e9:.2f} ns, stop at {tm['tstop'] * 1e9:.2f} "
        f"ns): {len(t)} time points in {wall:.0f} s; lock part: {lk.locked} "
        f"({lk.reason or 'in lock'}); after the step: {int(post['held'])} ({post['reason'] or 'in lock'})")
    with open(os.path.join(work, "cycles.csv"), "w") as f:
        f.write("# reference cycles of the closed loop: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    with open(os.path.join(work, "edges.csv"), "w") as f:
        f.write(f"# output rising crossings (ns); step at {tm['t_step'] * 1e9:.4f} ns\n")
        f.write("\n".join(f"{x * 1e9:.6f}" for x in t_out) + "\n")
    # premise: the reference was stepped (its edges after the step 20 ps late on the grid)
    late = lockmeas.grid_offset(t_ref, T_REF_NS * 1e-9, TREF, t_from=tm["t_step"])
    if abs(late - STEP_PS * 1e-12) > STEP_REF_TOL_PS * 1e-12:
        raise spice.SimError(f"the reference edges after the step lie {late * 1e12:.2f} ps off the "
                             f"grid, not {STEP_PS:.0f} ps")
    figures = {"locked": locked, "locked_lock_part": lk.locked, "locked_after_step": int(post["held"]),
               "e_post_max_ps": 1e12 * post["max_abs_e"]}
    last = lock_cyc.t_inj > tm["t_step"] - 10 * TREF
    if np.any(last):
        figures["e_last_max_ps"] = 1e12 * float(np.max(np.abs(lock_cyc.e[last])))
    if lk.locked:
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
        figures["static_phase_ps"] = 1e12 * lockmeas.static_phase(lock_cyc, lk.window)
        sp = lockmeas.spur_dbc(t, data["v(clk_out)"], t_ref, ndiv, w0, n_cycles=FINE_CYCLES)
        figures["spur_dbc"] = sp["spur_dbc"]
        kw0 = int(np.searchsorted(t_ref, lk.window[0] - 1e-15))
        kw1 = int(np.searchsorted(t_ref, lk.window[1], side="right")) - 1
        power = lockmeas.mean_power(t, vdd, -data["i(vdd)"], (t_ref[kw0], t_ref[kw1]))
        if not power > 0:
            raise spice.SimError(f"the mean supply power over the lock window is {power:.4g} W")
        figures["power_mw"] = 1e3 * power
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
        # from the same preset codes at this corner (benches/lib/model_loop.py, step_response).
        # A step response that cannot be measured (a cycle without N edges in the 150 ns after the
        # step, which the lock row allows) or that does not end at the step leaves step_match
        # unprinted (its row then fails as not measured) and the other figures standing.
        try:
            tc, ph = lockmeas.phase_per_cycle(t_out, t_ref, ndiv, tm["t_step"], TREF)
            after = (tc >= tm["t_step"]) & (tc <= tm["t_step"] + AFTER_NS * 1e-9)
            k_tr = np.round((tc[after] - tm["t_step"]) / TREF).astype(int)
            end_tr = float(np.mean(ph[after][-10:]))
            if abs(end_tr - STEP_PS * 1e-12) > STEP_END_TOL * STEP_PS * 1e-12:
                raise lockmeas.LockMeasError(f"the transistors' phase ends at {end_tr * 1e12:.2f} "
                                             f"ps after the {STEP_PS:.0f} ps step")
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
                                           tm["t_step"], vdd=vdd, log=log)
            k_mod = np.round(mod["t"] / TREF).astype(int)
            common = np.intersect1d(k_tr, k_mod)
            if common.size < 0.9 * AFTER_NS * 1e-9 / TREF:
                raise spice.SimError(f"only {common.size} cycles in common with the model")
            end_mod = float(np.mean(mod["phase"][np.searchsorted(k_mod, common)][-10:]))
            if abs(end_mod - STEP_PS * 1e-12) > STEP_END_TOL * STEP_PS * 1e-12:
                raise spice.SimError(f"the model's phase ends at {end_mod * 1e12:.2f} ps after "
                                     f"the {STEP_PS:.0f} ps step")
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
