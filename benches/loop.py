"""loop bench: the whole transistor loop of rotrak, started from preset codes, at one corner and mode.

Run by signoff as the command bench `loop` (signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set; benches/lib/coredeck.py builds the
decks (circuits/ring.sp and circuits/rotrak_core.sp beside the netlist). It measures everything it
needs from the netlist, in this order:

1. The presets, chosen as the sequencer chooses them (coredeck.py's docstring): the band by free
   runs of the ring in the core (injection off, the filter forced to mid), the slowest band not
   slower than the target N x 250 MHz, found by an interpolating search (a few rounds of one or
   two runs); Kd from free runs with the filter forced low and high, and the pump code from the
   two counts as the logic computes it.
2. One closed-loop run: ideal 250 MHz reference, the preset codes, the filter forced to mid until
   the release at RELEASE_NS, then free; trap throughout, a max step of COARSE_TMAX (50 steps a
   cycle at 6 GHz, 75 at 4 GHz). The lock part ends at T_STEP: then every reference edge comes
   20 ps later at once (the reference phase step of the row step_match), and the run goes on for
   AFTER_NS. Over the last FINE_CYCLES reference cycles before the step a step pacer (an isolated
   sine source) makes the step fine, FINE_STEPS a cycle of the output; the bench counts them and
   fails when there are fewer.
3. From the buffer's output: e_k per reference cycle and the lock criterion over the lock part
   (benches/lib/lockmeas.py, as the specification defines them: in lock no later than 600 ns
   after release and for at least 200 ns to the end of the lock part). When the loop locked too
   late for a 200 ns window before T_STEP, the run is made again with the step later (and once
   more at 600 ns + 200 ns after release if it was not in lock at the end of the lock part).
   Over the fine part (16 whole reference cycles in lock): the spur, the static phase error and
   the hand-back pattern (the mean output period by its position in the reference cycle,
   benches/lib/handback.py, peak-to-peak); the power over the whole lock window.
   After the step: the output's phase per reference cycle over AFTER_NS.

The coarse step, the fine part's length and its steps a cycle were checked against one fine
reference run (README, "Cost"; the error on each figure is written there).

It prints locked, spur_dbc, power_mw, static_phase_ps, and figures of its own (presets, lock
time, hand-back pattern, run time), and exits non-zero when ngspice failed or stopped short of
its stop time, or a measure failed. When the loop does not lock it prints locked = 0 and none of
the window's figures. It writes the lock transient (control voltage and e_k) as lock_N.png and e_k
per cycle as cycles.csv in SIGNOFF_DIR.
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
from lib import spice  # noqa: E402
from lib.coredeck import RAMP, TREF, T_REF_NS  # noqa: E402

RELEASE_NS = 20.0        # filter forced to mid until then
ACQ_NS = 80.0            # the lock window is taken to begin by then after the release
LOCK_SPAN_NS = 200.0     # the specification asks the lock to hold at least 200 ns
MAX_LOCK_NS = 600.0      # ... and to begin no later than 600 ns after release
STEP_PS = 20.0           # the reference phase step
AFTER_NS = 300.0         # the step response is taken over this long
FINE_CYCLES = 16         # whole reference cycles of the fine part (spur record: >= 16)
COARSE_TMAX = 3.3e-12    # max step outside the fine part
FINE_STEPS = 200         # steps a cycle of the output in the fine part
PACE_RATIO = 7.5         # trap takes about 7.5 steps a cycle of the isolated sine pacer


def step_time(after_release_ns):
    """The step instant: the middle of the reference's low phase after the given time."""
    t = (RELEASE_NS + after_release_ns) * 1e-9
    k = int(np.ceil((t - T_REF_NS * 1e-9) / TREF))
    return T_REF_NS * 1e-9 + k * TREF + 0.75 * TREF


def closed_run(work, name, band, code, rtrim, ndiv, vdd, t_step, coarse, fine_steps, keep_raw):
    """The closed-loop run with the step at t_step. Returns (data, times dict, wall seconds)."""
    target = ndiv / TREF
    t_rel = RELEASE_NS * 1e-9
    # the fine part: from half a reference period before the reference edge FINE_CYCLES + 1
    # cycles before the step to the step (one whole cycle of margin for the record's ends)
    t_fine = t_step - 0.75 * TREF - (FINE_CYCLES + 1) * TREF - 0.5 * TREF
    tstop = t_step + AFTER_NS * 1e-9 + TREF
    if fine_steps:
        fpace = fine_steps / PACE_RATIO * target
        n_pace = int(np.ceil((t_step - t_fine) * fpace))
        t_fine_end = t_fine + n_pace / fpace
    else:
        t_fine_end = t_step
    fmid = f"PWL(0 0 100p {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
    # The step pacer: two isolated sine sources in series on a 1 ohm / 1 pF node; the second
    # starts a whole number of periods after the first with the opposite sign, so the pacer runs
    # from t_fine to t_fine_end only. trap's truncation-error control then takes about PACE_RATIO
    # steps a pacer cycle. It shares no node with the core and its current is not in i(vdd).
    pacer = (f"Vpace1 pace pmid SIN(0 1 {fpace:.6e} {t_fine:.6e})\n"
             f"Vpace2 pmid 0 SIN(0 -1 {fpace:.6e} {t_fine_end:.6e})\n"
             "Rpace pace pacen 1\nCpace pacen 0 1p") if fine_steps else ""
    ref = coredeck.ref_pwl(vdd, tstop, t_step, STEP_PS * 1e-12)
    t0 = time.time()
    data = coredeck.run_core(work, name, tstop, band=band, code=code, ndiv=ndiv,
                             controls={"fmid": fmid, "inj_en": RAMP}, tmax=coarse,
                             save="v(clk_out) v(ref) i(vdd) v(xcore.vctrl)", ref=ref,
                             extra=pacer, rtrim=rtrim, keep_raw=keep_raw)
    wall = time.time() - t0
    return data, dict(t_rel=t_rel, t_fine=t_fine, t_fine_end=t_fine_end, t_step=t_step,
                      tstop=tstop), wall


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
    ap.add_argument("--coarse-ps", type=float, default=COARSE_TMAX * 1e12,
                    help="max step outside the fine part (design checks only)")
    ap.add_argument("--fine-steps", type=int, default=FINE_STEPS,
                    help="steps a cycle in the fine part, 0 for none (design checks only)")
    ap.add_argument("--keep-raw", action="store_true",
                    help="keep the closed loop's raw file (design checks only)")
    a = ap.parse_args(argv)
    coarse = a.coarse_ps * 1e-12
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    logf = open(os.path.join(work, "loop_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    target = ndiv / TREF
    log(f"loop bench, corner {corner}, N {ndiv}, target {target / 1e9:.3f} GHz, coarse step "
        f"{coarse * 1e12:.2f} ps, {a.fine_steps} steps a cycle in the fine part")
    t_begin = time.time()
    rtrim = 16
    band, fband, _ = coredeck.pick_band(work, ndiv, vdd, log, rtrim)
    with ThreadPoolExecutor(max_workers=2) as ex:
        (flo, vlo), (fhi, vhi) = ex.map(
            lambda f: coredeck.free_run(work, band, ndiv, f, vdd, rtrim), ("flo", "fhi"))
    kd = (1 / fhi - 1 / flo) / (vhi - vlo)           # s/V, negative: higher control, faster
    code, c_lo, c_hi = coredeck.pump_code(flo, fhi, ndiv)
    log(f"preset band {band} ({fband / 1e9:.4f} GHz at mid, {100 * (fband / target - 1):+.2f} %),"
        f" Kd {kd * 1e12:.1f} ps/V between {vlo:.3f} and {vhi:.3f} V, counts {c_lo:.2f} at flo "
        f"and {c_hi:.2f} at fhi, pump code {code}, trim code {rtrim}")
    presets_min = (time.time() - t_begin) / 60

    t_step = step_time(ACQ_NS + LOCK_SPAN_NS)
    runs, wall = 0, 0.0
    while True:
        data, tm, w = closed_run(work, f"closed{runs}", band, code, rtrim, ndiv, vdd, t_step,
                                 coarse, a.fine_steps, a.keep_raw)
        runs += 1
        wall += w
        t = data["time"]
        cyc, lock_cyc, lk, t_out, t_ref = judge(data, tm, ndiv, vdd)
        log(f"closed loop run {runs} (step at {t_step * 1e9:.2f} ns): {len(t)} time points in "
            f"{w:.0f} s; lock: {lk.locked} ({lk.reason or 'in lock'})")
        if lk.locked or runs == 3:
            break
        t_late = t_step
        if lk.lock_time is not None and lk.lock_time <= MAX_LOCK_NS * 1e-9:
            # in lock at the end of the lock part, but too late for a 200 ns window: step later
            t_step = step_time(lk.lock_time * 1e9 + LOCK_SPAN_NS + 10.0)
        else:
            t_step = step_time(MAX_LOCK_NS + LOCK_SPAN_NS + 10.0)
        if t_step <= t_late:
            break

    fine = (t >= tm["t_fine"]) & (t <= tm["t_fine_end"])
    steps_per_cycle = (np.count_nonzero(fine) - 1) / ((tm["t_fine_end"] - tm["t_fine"]) * target)
    need_steps = a.fine_steps or min(50, int(1 / (coarse * target)))
    with open(os.path.join(work, "cycles.csv"), "w") as f:
        f.write("# reference cycles of the closed loop: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    with open(os.path.join(work, "edges.csv"), "w") as f:
        f.write(f"# output rising crossings (ns); step at {tm['t_step'] * 1e9:.4f} ns\n")
        f.write("\n".join(f"{x * 1e9:.6f}" for x in t_out) + "\n")
    log(f"lock: {lk.locked} ({lk.reason or 'in lock'}), from "
        f"{'-' if lk.lock_time is None else f'{lk.lock_time * 1e9:.1f} ns'} after release; "
        f"{steps_per_cycle:.0f} steps a cycle in the fine part")
    figures = {"locked": lk.locked}
    if lk.locked:
        if steps_per_cycle < need_steps:
            raise spice.SimError(f"only {steps_per_cycle:.0f} steps a cycle in the fine part")
        # the fine part's 16 whole reference cycles, all inside the lock window
        k0 = int(np.searchsorted(t_ref, tm["t_fine"] + 0.5 * TREF))
        w0, w1 = t_ref[k0], t_ref[k0 + FINE_CYCLES]
        if w0 < lk.window[0] or w1 > tm["t_fine_end"] or w1 > lk.window[1] + 1e-12:
            raise spice.SimError(f"the fine part {w0 * 1e9:.2f} to {w1 * 1e9:.2f} ns is not inside "
                                 f"the lock window and the fine steps")
        fine_win = (w0, w1 + 0.5 * TREF)
        figures["static_phase_ps"] = 1e12 * lockmeas.static_phase(lock_cyc, fine_win)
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
        figures["static_phase_window_ps"] = 1e12 * lockmeas.static_phase(lock_cyc, lk.window)
        log(f"fine part {w0 * 1e9:.1f} to {w1 * 1e9:.1f} ns: spur sidebands {sp['lower_dbc']:.2f} "
            f"and {sp['upper_dbc']:.2f} dBc over {sp['n_cycles']} cycles; hand-back pattern (ps, "
            f"position 0 first after the injected edge): "
            + " ".join(f"{x * 1e12:+.2f}" for x in pattern))
    coredeck.plot_lock(work, corner, ndiv, t, data["v(xcore.vctrl)"], cyc, lk, tm["t_rel"],
                       t_step=tm["t_step"])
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
