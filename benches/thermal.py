"""thermal bench (design check, benches/design.toml, rows temp_hold and temp_hold_freq): the codes
that the calibration finds at one end of the temperature range, held while the whole transistor
loop runs at the other end, at one process and supply corner and mode.

    signoff sim benches/design.toml thermal --corner ff --at temp=105 --at ndiv=24 --out build/th
    make thermal    # the rows at tt, ss and ff, the loop at 0 and 105 C, N = 16 and 24

SIGNOFF_TEMP is the temperature at which the loop runs, and must be 0 or 105 (C); the calibration
runs at the other end, on a copy of $SIGNOFF_HEADER in which only the .temp line differs (the
corner's process, supply, rscale and cscale stay: the kit has no resistors or capacitors, and the
ideal ones carry no temperature coefficient). Nothing is taken from another run.

1. Calibration at T_cal, as the loop bench makes its presets (benches/loop.py, step 1): the RC
   calibration on the replica rc_cal (benches/lib/rccal.py), then the steered free run of the
   band search and the Kd counts in the core (coredeck.steered_presets), and the pump code by the
   logic's rule (coredeck.pump_code); the bits' and the reference's source resistances measured at
   T_cal. The mirror's counts are real-valued, the logic's whole: a window of 80 reference cycles
   reads floor(x) or floor(x) + 1 of the real count x by its phase against div, so a band within
   a count of the search's threshold may go either way on the chip. Every band that the logic's
   search can end at from these counts (coredeck.search_outcomes: one band, or two) is taken,
   each with its own pump code from its own counts at the three forced levels (free runs at T_cal
   for a band the steered run did not measure). Its folder is cal/ in the run folder.
2. At T_run, for each of those bands, one closed-loop run from its codes (benches/loop.py,
   closed_run: the reference through the clock buffer's resistance, the filter forced to mid
   until the release at 20 ns, then free; trap at the loop bench's coarse step, no windows of
   finer steps). It halts every 8 ns; once it shows a lock of LOCK_SPAN_NS + LOCK_MARGIN_NS it
   goes on for TAIL_NS and ends there (the loop bench's step instant; no step is made, step 0 ps),
   or it ends when no lock can begin within 600 ns of release. One ngspice run at a time.
3. Figures, each run's with the suffix _bB (B its band), and over the runs:
   - locked: the least over the bands of the specification's lock over the run
     (benches/lib/lockmeas.py, find_lock): every reference cycle from a begin no later than
     600 ns after release to the end holds N output periods and |e_k| <= 10 ps, over at least
     200 ns;
   - freq_err_ppm: the largest in size over the bands of the output periods at clk_out counted
     over the last WINDOW_NS of whole reference cycles before the end, against N a cycle:
     1e6 (count / (N cycles) - 1), 0 when every cycle holds N periods (one period missing in 50
     cycles at N = 24: -833 ppm);
   - informative: the trim code (cal_rtrim), the number of bands (cal_outcomes), each band's pump
     code and counts at T_cal and its frequency at mid there against the target, the mean control
     voltage over the last WINDOW_NS (vctrl_end_v), the lock time, the mean e_k of the last 25
     cycles in lock (e_mean_end_ps; the loop has not settled to its static phase), sim_minutes.
   Premises checked (the bench fails when one does not hold): the header has exactly one .temp
   line; the reference source's edges lie on the grid (within 0.5 ps) all through the run; in
   lock, the clk_out edge taken as the injected one is the buffered copy of the ring's first out
   edge after the reference edge (lockmeas.check_injected_edges, with clk_out's edges paired to
   out's from rest over the ring's first REST_EDGES edges, all before the divider's reset ends:
   at ff, 105 C an injection before the release left a runt on out that the buffer did not pass,
   so the pairing from the run's start was one edge off; pair_offset says by how much).
Writes cycles_bB.csv (e_k per reference cycle) and lock_N_bB.png in SIGNOFF_DIR. Exits 1 when a
simulation fails or stops short, or a measure or a premise fails.
"""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
from lib import coredeck, lockmeas, rccal, spice  # noqa: E402
from lib.coredeck import TREF, T_REF_NS  # noqa: E402

ENDS_C = (0.0, 105.0)    # the specification's temperature range
WINDOW_NS = 200.0        # freq_err_ppm and vctrl_end_v over the last this long of the run
TAIL_NS = 4.0            # the run goes on this long after its lock has held 200 ns + margin
REF_TOL_PS = 0.5         # the reference source's edges within this of the grid
REST_EDGES = 16          # the ring's first out edges, free-running before the divider's reset ends
                         # (no injection yet), that pair clk_out's with out's from rest


def cal_header(header, work, t_cal):
    """A copy of the corner's header in work/, its one .temp line set to t_cal; SimError when the
    header does not hold exactly one .temp line."""
    text = open(header).read()
    pat = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)
    if len(pat.findall(text)) != 1:
        raise spice.SimError(f"{header}: not exactly one .temp line")
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, "header_cal.spice")
    with open(path, "w") as f:
        f.write(pat.sub(f".temp {t_cal:.1f}", text))
    return path


def codes_at(band, rtrim, ndiv, fmid, flo, fhi):
    """The logic's codes at `band` from the band's frequencies (Hz) at the three forced levels:
    dict band, code, c_lo, c_mid, c_hi, f_mid (coredeck.pump_code, the logic's rule)."""
    code, c_lo, c_hi = coredeck.pump_code(flo, fhi, ndiv, f_mid=fmid, rtrim=rtrim)
    return dict(band=band, code=code, c_lo=c_lo, c_mid=fmid * coredeck.COUNT_CYCLES * TREF / ndiv,
                c_hi=c_hi, f_mid=fmid)


def calibrate(work, header, ndiv, vdd, log):
    """The codes at the corner of `header` (module docstring, step 1): (rtrim, a list of the
    codes for every band that the logic's search can end at, coredeck.search_outcomes, the
    mirror's own band first). A band other than the mirror's is measured at the three forced
    levels by free runs (coredeck.free_run) at the same corner."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    saved = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = header       # coredeck's decks include the header it names
    try:
        rtrim = int(rccal.run_calibration(os.path.join(work, "rccal"), header, netlist, vdd))
        pre = coredeck.steered_presets(work, ndiv, vdd, rtrim, log)
        out = [codes_at(pre["band"], rtrim, ndiv, pre["fmid"][0], pre["flo"][0], pre["fhi"][0])]
        for b in coredeck.search_outcomes(pre["freq"], ndiv):
            if b == pre["band"]:
                continue
            f = {lv: coredeck.free_run(work, b, ndiv, lv, vdd, rtrim, log=log)[0]
                 for lv in ("fmid", "flo", "fhi")}
            out.append(codes_at(b, rtrim, ndiv, f["fmid"], f["flo"], f["fhi"]))
    finally:
        os.environ["SIGNOFF_HEADER"] = saved
    return rtrim, out


def period_count_error(t_out, t_ref, ndiv, t_end, window):
    """1e6 (output periods / (N whole reference cycles) - 1) over the whole reference cycles of
    the last `window` before t_end: the output's rising edges from the first at or after the
    cycle's first reference edge to the first at or after its last. LockMeasError with fewer
    than 10 cycles or an edge missing."""
    refs = t_ref[(t_ref >= t_end - window) & (t_ref <= t_end)]
    if refs.size < 11:
        raise lockmeas.LockMeasError(f"{max(refs.size - 1, 0)} reference cycles in the last "
                                     f"{window * 1e9:.0f} ns")
    a, b = np.searchsorted(t_out, refs[0]), np.searchsorted(t_out, refs[-1])
    if b >= t_out.size:
        raise lockmeas.LockMeasError("no output edge after the last reference edge of the window")
    cycles = refs.size - 1
    return 1e6 * ((b - a) / (ndiv * cycles) - 1), cycles


def main():
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    t_run = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if t_run not in ENDS_C:
        raise spice.SimError(f"SIGNOFF_TEMP must be one end of {ENDS_C} C, not {t_run}")
    t_cal = ENDS_C[1] if t_run == ENDS_C[0] else ENDS_C[0]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    logf = open(os.path.join(work, "thermal_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    target = ndiv / TREF
    log(f"thermal bench, corner {corner}, N {ndiv}: codes calibrated at {t_cal:.0f} C, loop run "
        f"at {t_run:.0f} C")
    t0 = time.time()
    cal_work = os.path.join(work, "cal")
    rtrim, outcomes = calibrate(cal_work, cal_header(os.environ["SIGNOFF_HEADER"], cal_work,
                                                     t_cal), ndiv, vdd, log)
    for cal in outcomes:
        log(f"calibration at {t_cal:.0f} C: trim {rtrim}, band {cal['band']} "
            f"({100 * (cal['f_mid'] / target - 1):+.2f} % at mid), counts {cal['c_lo']:.2f} / "
            f"{cal['c_mid']:.2f} / {cal['c_hi']:.2f}, pump code {cal['code']}")
    # the codes first, so that a closed-loop run that stops still leaves them in the log
    print(f"cal_temp_c = {t_cal:.0f}")
    print(f"cal_rtrim = {rtrim}")
    print(f"cal_outcomes = {len(outcomes)}")
    for cal in outcomes:
        b = cal["band"]
        print(f"cal_code_b{b} = {cal['code']}")
        for k in ("c_lo", "c_mid", "c_hi"):
            print(f"cal_{k}_b{b} = {cal[k]:.3f}")
        print(f"cal_band_error_pct_b{b} = {100 * (cal['f_mid'] / target - 1):.4g}")
    sys.stdout.flush()
    cal_min = (time.time() - t0) / 60

    per_band, wall_all = [], 0.0
    for cal in outcomes:
        fig, wall = run_at(work, corner, ndiv, vdd, rtrim, cal, t_run, t_cal, log)
        per_band.append(fig)
        wall_all += wall
    figures = dict(locked=min(f["locked"] for f in per_band),
                   freq_err_ppm=max((f["freq_err_ppm"] for f in per_band), key=abs))
    for f in per_band:
        b = f.pop("band")
        figures.update({f"{k}_b{b}": v for k, v in f.items()})
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    print(f"cal_minutes = {cal_min:.2f}")
    print(f"sim_minutes = {wall_all / 60:.2f}")
    print(f"trap_retries = {spice.trap_retries()}")
    return 0


def run_at(work, corner, ndiv, vdd, rtrim, cal, t_run, t_cal, log):
    """The closed-loop run at T_run from one outcome's codes (module docstring, steps 2 and 3):
    its figures (band, locked, freq_err_ppm, vctrl_end_v, window_cycles; in lock lock_time_ns,
    buffer_delay_ps, pair_offset, e_mean_end_ps) and the run's wall seconds. Writes
    cycles_bB.csv and lock_N_bB.png."""
    b = cal["band"]
    data, tm, wall = loop.closed_run(work, f"closed_b{b}", b, cal["code"], rtrim, ndiv, vdd,
                                     loop.coarse_step(ndiv), (), False, log,
                                     step_ps=0.0, after_ns=TAIL_NS)
    t = data["time"]
    t_out = lockmeas.rising_crossings(t, data["v(clk_out)"], vdd / 2)
    t_ref = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    t_src = lockmeas.rising_crossings(t, data["v(ref_drv)"], vdd / 2)
    off = lockmeas.grid_offset(t_src, T_REF_NS * 1e-9, TREF, t_from=0.0)
    if abs(off) > REF_TOL_PS * 1e-12:
        raise spice.SimError(f"the reference source's edges lie {off * 1e12:.2f} ps off the grid")
    cyc = lockmeas.cycle_errors(t_out, t_ref, ndiv)
    t_end = tm["tstop"]
    lk = lockmeas.find_lock(cyc, tm["t_rel"], t_stop=t_end)
    ppm, ncyc = period_count_error(t_out, t_ref, ndiv, t_end, WINDOW_NS * 1e-9)
    win = t >= t_end - WINDOW_NS * 1e-9
    vend = float(np.mean(data["v(xcore.vctrl)"][win]))
    fig = dict(band=b, locked=int(bool(lk.locked)), freq_err_ppm=ppm, vctrl_end_v=vend,
               window_cycles=ncyc)
    if lk.locked:
        fig["lock_time_ns"] = lk.lock_time * 1e9
        sel = (cyc.t_begin >= lk.window[0] - 1e-15) & (cyc.t_inj <= lk.window[1] + 1e-15)
        vo = data["v(xcore.out)"][(t >= lk.window[0]) & (t <= lk.window[1])]
        t_ring = lockmeas.rising_crossings(t, data["v(xcore.out)"], 0.5 * (vo.min() + vo.max()))
        if t_ring.size < REST_EDGES or t_ring[REST_EDGES - 1] >= coredeck.T_RSTB_NS * 1e-9:
            raise spice.SimError(f"the ring's first {REST_EDGES} out edges do not all come before "
                                 f"the divider's reset ends ({coredeck.T_RSTB_NS} ns)")
        inj = lockmeas.check_injected_edges(t_ring, t_out, loop.sub_cycles(cyc, sel),
                                            rest_pairs=REST_EDGES)
        fig["buffer_delay_ps"] = 1e12 * inj["buffer_delay"]
        fig["pair_offset"] = inj["pair_offset"]
        fig["e_mean_end_ps"] = 1e12 * float(np.mean(cyc.e[sel][-25:]))
    log(f"closed loop at {t_run:.0f} C, band {b}, ended at {t_end * 1e9:.1f} ns "
        f"({tm['rec']['give_up'] or 'lock held'}): lock {lk.locked} ({lk.reason or 'in lock'}); "
        f"{ppm:+.0f} ppm over the last {ncyc} cycles, vctrl {vend:.3f} V there; {len(t)} time "
        f"points in {wall:.0f} s")
    with open(os.path.join(work, f"cycles_b{b}.csv"), "w") as f:
        f.write("# reference cycles of the closed loop: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    coredeck.plot_lock(work, corner, ndiv, t, data["v(xcore.vctrl)"], cyc, lk, tm["t_rel"],
                       title=f"rotrak, {corner} at {t_run:.0f} C, N = {ndiv}, codes from "
                       f"{t_cal:.0f} C (band {b}, pump {cal['code']})",
                       name=f"lock_{ndiv}_b{b}.png")
    return fig, wall


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lockmeas.LockMeasError) as e:
        print(f"thermal bench failed: {e}", file=sys.stderr)
        sys.exit(1)
