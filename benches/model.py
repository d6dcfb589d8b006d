"""model bench: the rotrak behavioural loop model with the real logic, at one corner.

Run by signoff as the command bench `model` (signoff sim signoff/rotrak.toml model --corner tt
--at ndiv=24), from the project's root, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. signoff runs it
three times a corner: with SIGNOFF_NDIV = 16, with 24 (rows bandwidth, cold_start, step_settle,
peaking, jitter) and without it (rows mode_change, uncovered_low, uncovered_high, which have no
`at`; signoff judges them from that run only).

1. The blocks at the corner (benches/lib/model_meas.py): the filter's range, forced levels and
   transfer (at the trim code that benches/lib/rccal.py's run_calibration finds on the replica
   rc_cal; a netlist without rc_cal, an lpf without trim ports or a ring without one of its
   loads, the lock sense among them, fails the bench), its three dominant poles fitted as the
   filter bench fits them (benches/lib/poles.py, dominant_poles), the pump's current at every
   code, and the ring's free-running frequency at bands 0, 1, 2, 4, 8, 16, 31 at the three
   forced control levels (one transient, each segment as long as its expected period needs,
   after a short pilot transient that gives those periods; after the kit's step trap only the
   segments not yet measured run again, at half the step), checked against two more points
   (band 21 between the low and mid levels, band 13 between mid and high), then the bands
   around the logic's pick in each mode at the three levels on their own (model_meas.fix_bands:
   osc.va takes their measured periods). Without
   SIGNOFF_NDIV also band 31 at the low end and band 0 at the high end of the filter's range:
   the lowest and highest band edges. Then the blocks' timing, each by a short deck of its own
   and the model block solved to it with the same stimulus (model_meas.timing_meas,
   forcing_params; docs/architecture.md, "The model's measured parameters"): the filter's
   forcing (lpf.va gfi, gfmp), the PFD's on-times, skews and lock-sense thresholds (pfd.va
   trst, dck, tdo, dlsu, dlsd: benches/lib/model_pfd.py), the select gate's set and release
   delays (selgate.va tset, tsetm, trel, trelm: model_sel.py), and the mux's path difference and
   the injection's memory at the band and control where the logic will lock the ring (osc.va
   gref, mem for N = 16 and gref24, mem24 for N = 24: model_ring.py; both modes in the run
   without SIGNOFF_NDIV). A measurement or solve that fails fails the bench: no block has a
   default timing (model_deck.timing_lines).
2. The model (benches/lib/model_deck.py): model/osc.va, lpf.va, cpump.va, pfd.va (with the
   lock-sense flags), selgate.va, with the timing of step 1, compiled by OpenVAF, and the logic
   (rtl/rotrak_ctrl.sv), the divider and a bus master (model/rotrak_cosim.v) through d_cosim, built by vlnggen; the RC
   replica is a comparator that leads the logic's trim to the code of step 1.
3. With SIGNOFF_NDIV = N: one run: reset released at 10 ns, then CTRL = enable (+ mode) written;
   the logic biases, trims, searches the band, measures Kd, sets the pump code and releases; after
   its lock flag, a 20 ps reference phase step; 300 ns more. Prints
     lock_time_us    reset release to the lock flag (the output must then be in lock by the
                     specification's criterion and the flag stay set up to the step)
     step_settle_ns  from the step until the phase error e_k (less its mean over the 10 cycles
                     before the step) stays within 2 % of the step (0.4 ps); only from a step
                     that was measured (model_figs.check_step, else the bench fails): the
                     reference edges after it 20 ps late (within 1 fs) against the grid of the
                     10 before, e_k within the band over those 10 cycles, the first e_k after
                     the step below -0.4 ps (it leaves the band at once), and the output's phase
                     (lockmeas.phase_per_cycle) over the last 10 cycles of the 300 ns within 10 %
                     of 20 ps
     bw_mhz, peaking_db  numpy on the model's own parameters after the logic's trim
                     (model_figs.loop_tf, bw_peaking):
                     L(s) = Icp / Tref |Kd| N F(s) with the logic's pump code (the model pump's
                     mean current), Kd of the model ring's fit at the logic's band and the control
                     voltage in lock, F the model filter at the logic's trim code
     step_check_pct  that linear loop against the model's transient: after a reference phase
                     step the injected edge follows at once, so the loop sees the step as a
                     one-cycle pulse of the reference's phase, and e(t) = -20 ps (h_S(t) -
                     h_S(t - Tref)) with h_S the step response of 1 / (1 + L)
                     (model_figs.error_response, scipy.signal's step), convolved with the
                     injected ring's own response to a reference step, measured on the
                     transistor ring at this N (model_ring's kick run: the kicked cycle's
                     1 + 0.05 and the memory's alternating tail, model_figs.with_injection;
                     without it the check missed by 10.6 % at tt, N = 16); the largest difference
                     from the model's e_k (less its mean before the step) over 300 ns, in % of
                     the step; over STEP_CHECK_MAX (10 %) the bench fails
     jitter_ps       (N = 24) benches/lib/noise_budget.py's run() at the logic's codes, with the
                     model's Kd and filter
     model_kd_err_pct  the model ring's |Kd| at its lock against the transistor ring's at the
                     logic's band and the same control voltage (ring_kd_check: the ring with its
                     core loads free-running there and 10 mV either side), in %; with it
                     model_lock_freq_err_pct, the transistor ring's frequency there against N x
                     250 MHz (how far the model's lock sits from the ring's)
4. Without SIGNOFF_NDIV: one run at N = 16 then 24 (cold start in mode 0, CTRL = enable + mode 1
   to calibrate mode 1, then CTRL = enable + use_stored + mode 0 and + mode 1: two mode changes
   with stored codes, each given 0.8 us to its lock flag, else the bench fails), then two cold
   starts with references that no band covers (1040 reference cycles each). Prints
     mode_change_ns          the slower, from the write's edge (the reference edge that closes the
                             APB access) to the lock flag in the new mode
     uncovered_low_flagged   reference 15 % below the lowest band edge, mode 0: 1 when the
                             calibration ends with cal_fail and locked never rises
     uncovered_high_flagged  reference 15 % above the highest band edge, mode 1: likewise
Writes model_params.json in $SIGNOFF_DIR: the model's parameters and the timing's transistor
figures (tools/model_table.py reads it). Every run's reach of its stop time is checked; any failed simulation or figure that can't be
measured exits 1, except the noise budget's own failures (its NoiseError and spice.SimError:
budget_errors), which leave jitter_ps unprinted (the row jitter then fails for want of a figure)
and the other figures standing; any other exception fails the bench with its traceback. Also
printed: trap_retries (the runs made again after the kit's step trap) and bench_minutes; with ndiv,
band, pump_code, trim_code, release_to_lock_ns and the cold start's sequencer steps in ns
(STARTUP_STEPS, from the logic's outputs in the same run: startup_write_ns, _bias, _trim, _band,
_kd, _calc, _lock; the datasheet's start-up timing). Writes model_N.png
(lock transient and step) and step_N.csv in $SIGNOFF_DIR.

What sets the time points: osc.va's step bound, T/40 while the injection is on (model_deck's
NFINE_LOGIC, with its own kappa; the closed-loop bench's preset runs keep T/80) and T/20 while
the ring free-runs for the logic's counts, T/14 in the uncovered runs, where the ring only runs
free; 1 ps from 150 ns before the phase step to the end; the breakpoints of the bridges' edges.
A T/20 pace in lock lost the lock (docs/failures/model-coarse-pace-in-lock.md). The runs behind
these settings, the bench's run times and the savings' errors against finer runs are in
docs/failures/model-bench-checks-and-cost.md and docs/failures/model-bench-cost.md.
"""
from __future__ import annotations

import json
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import lockmeas  # noqa: E402
from lib import model_deck as md  # noqa: E402
from lib import model_figs as mf  # noqa: E402
from lib import model_meas as mm  # noqa: E402
from lib import spice  # noqa: E402

TREF = 4e-9
STEP = 20e-12
T_RST = 10e-9                 # reset release
T_WRITE = 22e-9               # the first bus write (go toggles; the write's edge is 5 edges later)
LOCK_BUDGET = 5.2e-6          # the step comes this long after the reset release at the latest
                              # (the lock flag 200 ns before it: by 5.0 us, the cold_start limit)
AFTER_STEP = 320e-9
STEP_WINDOW = 300e-9          # the cycles after the step that the step's figures use
STEP_CHECK_MAX = 10.0         # step_check_pct above this (%) fails the bench
UNCOVERED_NFREE = 14          # osc.va's pace in the uncovered runs, where the ring only runs
                              # free (T / 14 with its kappa, model_deck.KAPPA; the other runs keep
                              # T / 20): the logic's counts there lie 15 % off every band's
UNCOVERED_TMAX = 80e-12       # their max step: above T / 14 of the slowest band (47 to 73 ps over
                              # the corners: docs/failures/model-bench-checks-and-cost.md), so
                              # that osc.va's own bound, for which its kappa is set, holds the
                              # step there (the injection stays off in these runs)
UNCOVERED_CYCLES = 1040       # their length in reference cycles from the write: cal_fail comes
                              # about 1005 cycles after the write's edge (c_lo and c_mid over
                              # 160 cycles; 845 with them over 80)
MODE_WINDOW = 0.8e-6          # from a mode change's write to the next write, and from the last
                              # to the end: the 600 ns limit and 200 ns more


class BenchError(RuntimeError):
    pass


def log_to(path):
    f = open(path, "w")

    def log(msg):
        print(msg)
        f.write(msg + "\n")
        f.flush()
    return log


def trim_code(work, header, netlist, vdd, log):
    """The filter's trim code: benches/lib/rccal.py's run_calibration on rc_cal (a netlist
    without rc_cal fails the bench)."""
    text = mm.netlist_text(netlist)
    if mm.subckt_ports(text, "rc_cal") is None:
        raise BenchError("the netlist holds no rc_cal: no trim code")
    from lib import rccal
    code = int(rccal.run_calibration(os.path.join(work, "rccal"), header, netlist, vdd))
    log(f"trim: rc_cal calibration gives code {code}")
    return code


def edges_of(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def code_at(data, prefix, n, tt, vdd):
    t = data["time"]
    return sum(int(np.interp(tt, t, data[f"v({prefix}{i})"]) > vdd / 2) << i for i in range(n))


def write_edge(t_ref_edges, t_go):
    """The reference edge at which the bus master's write takes effect: the 5th rising edge after
    `go` changes (two synchroniser flops, the edge detect, setup, access: model/rotrak_cosim.v)."""
    k = int(np.searchsorted(t_ref_edges, t_go + 1e-12))
    if k + 4 >= len(t_ref_edges):
        raise BenchError("no reference edges after the write")
    return float(t_ref_edges[k + 4])


# The cold start's sequencer steps, each from the logic's own outputs in the model run (the
# register map page, "Start-up timing"): (figure, the edge that starts it, the edge that ends it).
# An edge is (signal, rising): bias_en rises on entering BIAS, cal_en is high through TRIM, flo
# rises on entering KDLO (so BAND ends there), fhi falls on leaving KDHI, inj_en rises at the
# release, and the lock flag ends the last.
STARTUP_STEPS = (
    ("startup_write_ns", None, ("bias_en", True)),        # reset release, bus write, IDLE
    ("startup_bias_ns", ("bias_en", True), ("cal_en", True)),
    ("startup_trim_ns", ("cal_en", True), ("cal_en", False)),
    ("startup_band_ns", ("cal_en", False), ("flo", True)),
    ("startup_kd_ns", ("flo", True), ("fhi", False)),
    ("startup_calc_ns", ("fhi", False), ("inj_en", True)),  # CALC and PRESET
    ("startup_lock_ns", ("inj_en", True), ("locked", True)),
)


def startup_steps(t, data, vdd, t_release):
    """Durations (s) of the cold start's steps, STARTUP_STEPS, from the run's logic outputs: each
    step from the first edge of its start signal after the reset release to the first edge of its
    end signal after that. A missing edge, or steps out of order, raises BenchError."""
    h = vdd / 2
    out, t_prev = {}, t_release
    for name, start, end in STARTUP_STEPS:
        ts = t_release if start is None else _first_edge(t, data, start, h, t_release, name)
        if ts < t_prev - 1e-15:
            raise BenchError(f"{name}: its start ({ts * 1e9:.2f} ns) is before the step before "
                             f"it ended ({t_prev * 1e9:.2f} ns)")
        te = _first_edge(t, data, end, h, ts, name)
        out[name] = te - ts
        t_prev = te
    return out


def _first_edge(t, data, edge, h, after, name):
    sig, rising = edge
    key = f"v({sig})"
    if key not in data:
        raise BenchError(f"{name}: the run saved no {key}")
    v = np.asarray(data[key], float)
    e = edges_of(t, v, h) if rising else edges_of(t, -v, -h)
    e = e[e >= after]
    if len(e) == 0:
        raise BenchError(f"{name}: no {'rising' if rising else 'falling'} edge of {sig} after "
                         f"{after * 1e9:.2f} ns")
    return float(e[0])


def model_filter_tf(lpf):
    """(num, den) of the model filter vctrl / i(iin) at its trim (g0 = 0): 1 / (s (...))."""
    c0, c1, c2, r1, r2 = (lpf[x] for x in ("c0", "c1", "c2", "r1", "r2"))
    den = [c0 * r1 * r2 * c1 * c2, c0 * c2 * (r1 + r2) + r2 * c1 * c2, c0 + c2, 0.0]
    return [1.0], den


def run_logic(work, name, params, osdi, so, writes, f_ref, tstop, trim, vdd, t_step=None,
              tmax=20e-12, nfree=md.NFREE):
    text = md.logic_deck(params, osdi, so, writes, f_ref, tstop, trim, t_release_rst=T_RST,
                         t_step=t_step, vdd=vdd, tmax=tmax, nfree=nfree)
    t0 = time.time()
    data, _ = md.run_deck(text, os.path.join(work, name), name)
    spice.check_reached(data["time"], tstop, f"model run {name}")
    return data, time.time() - t0


def cold_and_step(work, params, info, osdi, so, ndiv, trim, vdd, corner, log):
    mode = 1 if ndiv == 24 else 0
    t_step = md.step_time(1 / TREF, 2e-9, T_RST + LOCK_BUDGET)
    tstop = t_step + AFTER_STEP
    data, wall = run_logic(work, f"cold{ndiv}", params, osdi, so, [(T_WRITE, 0x01 | (mode << 1))],
                           1 / TREF, tstop, trim, vdd, t_step=t_step)
    t = data["time"]
    log(f"cold start and step run: {len(t)} time points, {wall:.0f} s")
    h = vdd / 2
    lk_up = edges_of(t, data["v(locked)"], h)
    if len(lk_up) == 0:
        raise BenchError(f"no lock flag within {LOCK_BUDGET * 1e6:.1f} us of the reset release")
    t_lock = float(lk_up[0])
    if t_lock > t_step - 200e-9:
        raise BenchError(f"lock flag at {t_lock * 1e9:.0f} ns: too late for the step")
    seg = (t >= t_lock) & (t <= t_step)
    if np.any(data["v(locked)"][seg] < h):
        raise BenchError("the lock flag falls before the step")
    if np.any(data["v(calfail)"] > h):
        raise BenchError("cal_fail set in the cold start")
    band = code_at(data, "b", 5, t_lock, vdd)
    icp = code_at(data, "c", 6, t_lock, vdd)
    rtrim = code_at(data, "r", 5, t_lock, vdd)
    t_rel = float(edges_of(t, data["v(inj_en)"], h)[0])
    to = edges_of(t, data["v(out)"], h)
    tr = edges_of(t, data["v(ref)"], h)
    cyc = lockmeas.cycle_errors(to, tr, ndiv)
    # in lock by the specification's criterion from the flag to the step
    w = (cyc.t_begin >= t_lock) & (cyc.t_inj < t_step)
    if not np.all((np.abs(cyc.e[w]) <= 10e-12) & (cyc.count[w] == ndiv)):
        raise BenchError("the lock flag is set but the output is not in lock (e_k or edge count)")
    lock_time = t_lock - T_RST
    steps = startup_steps(t, data, vdd, T_RST)
    log("start-up steps: " + ", ".join(f"{k[8:-3]} {v * 1e9:.1f} ns" for k, v in steps.items()))
    ring_err = model_ring_check(data, params, vdd, log)
    log(f"logic: band {band}, pump code {icp}, trim {rtrim}; release {t_rel * 1e9:.1f} ns, lock "
        f"flag {t_lock * 1e9:.1f} ns ({(t_lock - t_rel) * 1e9:.1f} ns after release)")
    # the step: e_k of the cycles after it
    pre = np.nonzero(cyc.t_ref < t_step)[0][-10:]
    e0 = float(np.mean(cyc.e[pre]))
    post = (cyc.t_ref > t_step) & (cyc.t_ref <= t_step + STEP_WINDOW)
    if not np.any(post):
        raise BenchError("no complete cycle after the step")
    kfirst = int(np.nonzero(post)[0][0])
    t_first = cyc.t_ref[kfirst]                     # the first delayed reference edge
    tk = cyc.t_ref[post] - t_first
    de = cyc.e[post] - e0
    # that the step happened and reached the loop: the reference edges after it are 20 ps late,
    # the output's phase ends near 20 ps, e_k leaves the band at once (and was within it before)
    tc, ph = lockmeas.phase_per_cycle(to, tr, ndiv, t_step, TREF)
    delays = mf.ref_delays(tr, t_step, TREF)
    tail = ph[(tc > t_step) & (tc <= t_step + STEP_WINDOW)][-10:]
    mf.check_step(delays, tail, de, cyc.e[pre] - e0, STEP, 0.02 * STEP)
    log(f"step: reference edges after it {np.mean(delays) * 1e12:.3f} ps late (from "
        f"{np.min(delays) * 1e12:.3f} to {np.max(delays) * 1e12:.3f}); e_k before it within "
        f"{np.max(np.abs(cyc.e[pre] - e0)) * 1e12:.3f} ps of its mean; first e_k after it "
        f"{de[0] * 1e12:+.3f} ps; the output's phase over the last 10 cycles "
        f"{np.mean(tail) * 1e12:.3f} ps")
    settle = mf.settle_time(cyc.t_inj[post] - t_step, de, 0.02 * STEP)
    # the linear loop on the model's own parameters
    vlock = float(np.mean(data["v(vctrl)"][(t > t_step - 100e-9) & (t < t_step)]))
    kd = mm.osc_kd(params["osc"], band, vlock)
    kd_err, f_err = ring_kd_check(work, band, vlock, kd, ndiv, vdd, info["levels"], log)
    icp_a = mm.pump_current(params["cp"], icp)
    lpf = dict(params["lpf"])
    ks = 1 + lpf["rstep"] * (rtrim - lpf["code0"])
    lpf["r1"] *= ks
    lpf["r2"] *= ks
    fnum, fden = model_filter_tf(lpf)
    num, den = mf.loop_tf(icp_a, kd, ndiv, fnum, fden, TREF)
    bw, peak = mf.bw_peaking(num, den)
    # the injection's own response, as the transistor ring's kick run measured it at this N
    from lib import model_ring
    h_inj = np.asarray(info["timing"]["ring"][ndiv]["x"], float) / model_ring.KICK
    lin = mf.with_injection(STEP * mf.error_response(num, den, tk, TREF), h_inj)
    log(f"injection response (transistor, N = {ndiv}): " + " ".join(f"{x:+.4f}" for x in h_inj))
    check = mf.step_check_pct(de, lin, STEP, STEP_CHECK_MAX)
    alpha = icp_a / TREF * abs(kd) * ndiv
    log(f"loop: Kd {kd * 1e12:.1f} ps/V at {vlock:.4f} V, Icp {icp_a * 1e6:.2f} uA, alpha "
        f"{alpha:.4e} A/V (design 2.0e-5)")
    # output phase per cycle around the step (the function the closed-loop bench compares)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], f"step_{ndiv}.csv"), "w") as f:
        f.write("# generated by benches/model.py: cycles after the 20 ps step: t_ns (reference "
                "edge after the first delayed one), e_k - e_pre (ps), the linear loop's e (ps), "
                "output phase per cycle (ps)\n")
        phm = np.interp(cyc.t_ref[post], tc, ph)
        for a, b, c, d in zip(tk, de, lin, phm):
            f.write(f"{a * 1e9:.4f},{b * 1e12:.4f},{c * 1e12:.4f},{d * 1e12:.4f}\n")
    plot(os.environ["SIGNOFF_DIR"], corner, ndiv, data, cyc, t_rel, t_lock, t_step, tk, de, lin)
    figs = {"lock_time_us": lock_time * 1e6, "step_settle_ns": settle * 1e9, "bw_mhz": bw / 1e6,
            "peaking_db": peak, "step_check_pct": check, "model_ring_err_pct": ring_err,
            "model_kd_err_pct": kd_err, "model_lock_freq_err_pct": f_err}
    extra = {"band": band, "icp": icp, "rtrim": rtrim, "kd": kd, "fnum": fnum, "fden": fden,
             "vlock": vlock, "sim_s": wall, "release_to_lock_ns": (t_lock - t_rel) * 1e9,
             "steps": steps}
    return figs, extra


KD_CHECK_DV = 0.010        # ring_kd_check: the transistor ring at the model's lock and this either side


def ring_kd_check(work, band, vlock, kd, ndiv, vdd, levels, log):
    """The model ring's Kd at its lock against the transistor ring's: the ring with the blocks
    that load it in the core (model_meas.ring_meas) free-running at the logic's band at the
    model's lock voltage and KD_CHECK_DV either side; |Kd| of the transistor ring by the central
    difference of its periods. Returns (100 (|kd| / |Kd_ring| - 1), 100 (f_ring(vlock) / (N
    f_ref) - 1): how far the transistor ring runs from the lock's frequency there)."""
    seg = [(vlock - KD_CHECK_DV, band), (vlock, band), (vlock + KD_CHECK_DV, band)]
    _, fr = mm.ring_meas(os.path.join(work, "blocks", f"kd_check_{ndiv}"),
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, levels,
                         seg=seg, log=log)
    kd_ring = abs(1 / fr[0] - 1 / fr[2]) / (2 * KD_CHECK_DV)
    err = 100 * (abs(kd) / kd_ring - 1)
    f_err = 100 * (fr[1] * TREF / ndiv - 1)
    log(f"ring check at the lock: band {band}, {vlock:.4f} V: transistor ring {fr[1] / 1e9:.4f} "
        f"GHz ({f_err:+.2f} % against N x 250 MHz), |Kd| {kd_ring * 1e12:.1f} ps/V over +-"
        f"{KD_CHECK_DV * 1e3:.0f} mV; the model's {abs(kd) * 1e12:.1f} ps/V ({err:+.2f} %)")
    return err, f_err


def model_ring_check(data, params, vdd, log):
    """The model ring's own frequency in the logic's Kd counts (flo, then fhi forced, injection
    off) against the fit it was given (the integration at the coarse pace, kappa20): largest
    error in %."""
    t = data["time"]
    h = vdd / 2
    errs = []
    for name in ("flo", "fhi"):
        up, dn = edges_of(t, data[f"v({name})"], h), edges_of(t, -data[f"v({name})"], -h)
        if len(up) == 0:
            raise BenchError(f"no {name} window in the run")
        a = float(up[0])
        b = float(dn[dn > a][0])
        a, b = a + 0.3 * (b - a), b - 0.1 * (b - a)
        to = edges_of(t, data["v(out)"], h)
        e = to[(to > a) & (to < b)]
        f = (len(e) - 1) / (e[-1] - e[0])
        band = code_at(data, "b", 5, 0.5 * (a + b), vdd)
        sel = (t > a) & (t < b)
        v = float(np.mean(data["v(vctrl)"][sel]))
        ff = 1 / mm.osc_period(params["osc"], band, v)
        errs.append(100 * (f / ff - 1))
        log(f"model ring with {name} (band {band}, {v:.4f} V): {f / 1e9:.4f} GHz against the fit's "
            f"{ff / 1e9:.4f} GHz ({errs[-1]:+.3f} %)")
    return max(abs(x) for x in errs)


def plot(folder, corner, ndiv, data, cyc, t_rel, t_lock, t_step, tk, de, lin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), dpi=80)
    ax[0].plot(t * 1e6, data["v(vctrl)"], lw=0.6)
    ax[0].axvline(t_lock * 1e6, color="g", lw=0.8, label="lock flag")
    ax[0].axvline(t_rel * 1e6, color="0.5", lw=0.8, ls="--", label="release")
    ax[0].set_ylabel("vctrl (V)")
    ax[0].set_xlabel("time (us)")
    ax[0].legend(fontsize=7)
    ax[0].set_title(f"rotrak loop model with the real logic, {corner}, N = {ndiv}: cold start",
                    fontsize=9)
    sel = cyc.t_ref > t_rel
    ax[1].plot((cyc.t_ref[sel] - t_rel) * 1e9, cyc.e[sel] * 1e12, ".-", ms=2, lw=0.5)
    ax[1].axhline(10, color="0.5", lw=0.6, ls="--")
    ax[1].axhline(-10, color="0.5", lw=0.6, ls="--")
    ax[1].set_ylim(-60, 60)
    ax[1].set_xlim(0, (t_lock - t_rel) * 1e9 + 100)
    ax[1].set_ylabel("e_k (ps)")
    ax[1].set_xlabel("time after release (ns)")
    ax[2].plot(tk * 1e9, de * 1e12, ".", ms=3, label="model: e_k less its value before")
    ax[2].plot(tk * 1e9, lin * 1e12, "-", lw=0.8, label="linear loop (the model's parameters)")
    ax[2].axhline(0.4, color="0.5", lw=0.6, ls="--")
    ax[2].axhline(-0.4, color="0.5", lw=0.6, ls="--")
    ax[2].set_xlabel("time after the 20 ps reference step (ns)")
    ax[2].set_ylabel("e_k (ps)")
    ax[2].set_ylim(-4, 4)
    ax[2].legend(fontsize=7)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, f"model_{ndiv}.png"))
    plt.close(fig)


def lock_after(t, locked, t0, h):
    up = edges_of(t, locked, h)
    up = up[up > t0]
    return float(up[0]) if len(up) else None


def mode_changes(work, params, osdi, so, trim, vdd, log):
    """Cold start in mode 0, calibrate mode 1, then the two mode changes with stored codes."""
    w1 = T_WRITE
    w2 = w1 + 5.0e-6             # a calibration with the band search's sixth count: 1044 cycles
    w3 = w2 + 5.0e-6             # to release (4.18 us) plus the acquisition and the lock flag
    w4 = w3 + MODE_WINDOW
    tstop = w4 + MODE_WINDOW
    writes = [(w1, 0x01), (w2, 0x03), (w3, 0x05), (w4, 0x07)]
    data, wall = run_logic(work, "modes", params, osdi, so, writes, 1 / TREF, tstop, trim, vdd)
    t = data["time"]
    h = vdd / 2
    tr = edges_of(t, data["v(ref)"], h)
    edges = [write_edge(tr, w) for w, _ in writes]
    res = []
    for i, (name, ndiv_new) in enumerate((("cold start, N = 16", 16), ("calibrate N = 24", 24),
                                          ("N = 24 to 16, stored codes", 16),
                                          ("N = 16 to 24, stored codes", 24))):
        tl = lock_after(t, data["v(locked)"], edges[i] + 8e-9, h)
        nxt = edges[i + 1] if i + 1 < len(edges) else tstop
        if tl is None or tl > nxt:
            raise BenchError(f"{name}: no lock flag before the next write")
        nsel = np.interp(tl, t, data["v(nsel)"]) > h
        if nsel != (ndiv_new == 24):
            raise BenchError(f"{name}: nsel is not that of N = {ndiv_new} at the lock flag")
        band = code_at(data, "b", 5, tl, vdd)
        icp = code_at(data, "c", 6, tl, vdd)
        log(f"{name}: write edge {edges[i] * 1e9:.1f} ns, lock flag {tl * 1e9:.1f} ns "
            f"({(tl - edges[i]) * 1e9:.1f} ns), band {band}, pump code {icp}")
        res.append(tl - edges[i])
    log(f"mode change run: {len(t)} time points, {wall:.0f} s")
    return max(res[2], res[3]), wall


def uncovered(work, params, osdi, so, trim, vdd, f_ref, mode, name, log):
    """Cold start with a reference that no band covers: 1 when cal_fail rises and locked never."""
    tref = 1 / f_ref
    tstop = T_WRITE + UNCOVERED_CYCLES * tref
    data, wall = run_logic(work, name, params, osdi, so, [(T_WRITE, 0x01 | (mode << 1))], f_ref,
                           tstop, trim, vdd, tmax=UNCOVERED_TMAX, nfree=UNCOVERED_NFREE)
    t = data["time"]
    h = vdd / 2
    failed = bool(np.any(data["v(calfail)"] > h))
    locked = bool(np.any(data["v(locked)"] > h))
    band = code_at(data, "b", 5, t[-1], vdd)
    tf = edges_of(t, data["v(calfail)"], h)
    log(f"{name}: reference {f_ref / 1e6:.2f} MHz, mode {mode}: cal_fail "
        f"{'set at ' + format(tf[0] * 1e9, '.0f') + ' ns' if failed else 'never set'}, "
        f"lock flag {'set' if locked else 'never set'}, band at the end {band}; {len(t)} points, "
        f"{wall:.0f} s")
    if not failed:
        # the sequence must have ended: cal_fail comes 845 reference cycles after the write
        return 0, wall
    return int(failed and not locked), wall


def main():
    spice.env_corner()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    nd = os.environ.get("SIGNOFF_NDIV")
    ndiv = int(round(float(nd))) if nd else None
    if ndiv not in (None, 16, 24):
        raise BenchError(f"SIGNOFF_NDIV must be 16 or 24, not {nd}")
    log = log_to(os.path.join(work, "model_bench.txt"))
    t_all = time.time()
    log(f"model bench, corner {corner}, {'N = ' + str(ndiv) if ndiv else 'no ndiv: mode change and uncovered references'}")
    trim = trim_code(work, header, netlist, vdd, log)
    osdi = md.compile_va(work)
    t0 = time.time()
    ndivs = (ndiv,) if ndiv else (16, 24)
    params, info = mm.measure_blocks(os.path.join(work, "blocks"), header, netlist, vdd, trim,
                                     osdi, ndivs, edges=ndiv is None, log=log)
    t_blocks = time.time() - t0
    log(f"block measurements: {t_blocks:.0f} s")
    with open(os.path.join(work, "model_params.json"), "w") as f:
        json.dump({"corner": corner, "ndiv": ndiv, "params": params,
                   "figures": {"force": info["force"], "timing": info["timing"],
                               "timing_s": info["timing_s"]}},
                  f, indent=1, default=_json_value)
    so = md.compile_cosim(work)
    figs = {}
    chk = max(abs(c[4]) for c in info["ring_check"])
    figs["ring_fit_err_pct"] = chk
    figs["pump_fit_err_pct"] = info["pump"]["fit_err_pct"]
    figs["trim_code"] = trim
    if ndiv:
        f, extra = cold_and_step(work, params, info, osdi, so, ndiv, trim, vdd, corner, log)
        figs.update(f)
        figs["band"] = extra["band"]
        figs["pump_code"] = extra["icp"]
        figs["release_to_lock_ns"] = extra["release_to_lock_ns"]
        figs.update({k: v * 1e9 for k, v in extra["steps"].items()})
        if ndiv == 24 and corner == "tt":
            jit = jitter(work, header, netlist, vdd, extra, log)
            if jit is not None:
                figs["jitter_ps"] = jit
    else:
        mc, _ = mode_changes(work, params, osdi, so, trim, vdd, log)
        figs["mode_change_ns"] = mc * 1e9
        flo = 0.85 * info["band_low_hz"] / 16
        fhi = 1.15 * info["band_high_hz"] / 24
        log(f"band edges at this corner: lowest {info['band_low_hz'] / 1e9:.4f} GHz (band 31 at "
            f"{info['filter']['vmin']:.4f} V), highest {info['band_high_hz'] / 1e9:.4f} GHz (band 0 "
            f"at {info['filter']['vmax']:.4f} V)")
        figs["uncovered_low_flagged"], _ = uncovered(work, params, osdi, so, trim, vdd, flo, 0,
                                                     "uncovered_low", log)
        figs["uncovered_high_flagged"], _ = uncovered(work, params, osdi, so, trim, vdd, fhi, 1,
                                                      "uncovered_high", log)
    figs["trap_retries"] = spice.trap_retries()
    figs["bench_minutes"] = (time.time() - t_all) / 60
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def _json_value(x):
    """json.dump's fallback: numpy arrays as lists, complex numbers as [re, im], numpy scalars
    as floats; anything else is an error (the record must hold what was measured)."""
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, (complex, np.complexfloating)):
        return [float(x.real), float(x.imag)]
    if isinstance(x, np.generic):
        return x.item()
    raise TypeError(f"model_params.json: {type(x).__name__} is not recorded")


def budget_errors():
    """The failures that the noise budget raises on purpose: its own NoiseError (a measure or a
    premise that does not hold) and spice.SimError (a simulation that failed or fell into the
    step trap twice). Only these leave jitter_ps unprinted; any other exception is a fault of
    the code and fails the bench with its traceback."""
    from lib import noise_budget
    return (noise_budget.NoiseError, spice.SimError)


def jitter(work, header, netlist, vdd, extra, log):
    """benches/lib/noise_budget.py's run() at the logic's codes, the model's Kd and filter, with
    the ring's bias points taken at the model's lock voltage (vlock) rather than at the forced
    mid control."""
    from lib import noise_budget
    BUDGET_ERRORS = budget_errors()
    try:
        res = noise_budget.run(os.path.join(work, "noise"), header, netlist, vdd, 24,
                               extra["band"], extra["icp"], extra["rtrim"], extra["kd"],
                               filter_tf=(extra["fnum"], extra["fden"]), log=log,
                               corner=os.environ["SIGNOFF_CORNER"], ring_vctrl=extra["vlock"])
    except BUDGET_ERRORS as e:  # the budget's own failures: the row jitter gets no figure
        print(f"model bench: the noise budget failed, jitter_ps not measured: {e}",
              file=sys.stderr)
        log(f"jitter: the noise budget failed ({type(e).__name__}: {e}); jitter_ps not measured")
        return None
    log(f"noise budget: {res['jitter_ps']:.4f} ps rms; shares {res.get('share_pct')}")
    return float(res["jitter_ps"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimError, md.ModelError, mm.MeasError, lockmeas.LockMeasError,
            mf.FigError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
