"""Acquisition bench: the whole transistor loop started from the band that the sequencer picks, or
from a band a given number of codes off it, at one corner. Not a sign-off bench: a design check
of the select window's start margin (docs/architecture.md, "Ring and injection timing", step 2).

    signoff sim benches/design.toml acq --corner ss --at ndiv=24 --out build/acq
        [ACQ_OFFSET=+1 in the environment: start one band slower than the pick; default 0]

The deck is the loop bench's (benches/lib/coredeck.py): ideal 250 MHz reference, filter forced to
mid until the release at 20 ns, trap, the loop bench's coarse max step throughout (no fine part,
so no spur, power or static phase figures), run to 250 ns after the release; a run that falls
into the kit's step trap is made once more at 2 ps (spice.run_trap_retry), counted in
`trap_retries`. The presets are
found as the loop bench finds them (the slowest band whose count at mid control is at least 85,
the pump code from the counts at flo and fhi), then the band is moved by ACQ_OFFSET codes
(positive: slower).

It prints `locked` (the specification's criterion over the run, which needs the lock to begin
within 50 ns of release to leave 200 ns), `lock_time_ns`, `early_ref_cycles` (injections after the
release whose reference edge came before `sel` rose: the select window's slow side), the time of
the last of them, `max_abs_e_last_20_ps`, the band and its free-running error, and `sim_minutes`,
and writes cycles.csv and lock.png in the run folder. The band, its error and the pump code are
printed before the closed-loop run, so that a run that stops in it still gives its presets. Exits
1 when ngspice fails or stops short, or a measure fails.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import coredeck, lockmeas, rccal, spice  # noqa: E402
from lib.coredeck import RAMP, TREF  # noqa: E402

RELEASE_NS = 20.0
AFTER_NS = 250.0
COARSE_TMAX = 3.3e-12    # the loop bench's coarse step


def main():
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    offset = int(os.environ.get("ACQ_OFFSET", "0"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    target = ndiv / TREF
    rtrim = int(rccal.run_calibration(os.path.join(work, "rccal"), os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], vdd))
    pick, fpick, freq = coredeck.pick_band(work, ndiv, vdd, print, rtrim)
    band = pick + offset
    if not 0 <= band <= 31:
        raise spice.SimError(f"band {band} (pick {pick} {offset:+d}) is outside 0..31")
    with ThreadPoolExecutor(max_workers=3) as ex:
        jobs = {f: ex.submit(coredeck.free_run, work, pick, ndiv, f, vdd, rtrim)
                for f in ("flo", "fhi")}
        if band not in freq:
            jobs["fmid"] = ex.submit(coredeck.free_run, work, band, ndiv, "fmid", vdd, rtrim)
        res = {f: j.result() for f, j in jobs.items()}
    if band not in freq:
        freq[band] = res["fmid"][0]
    # the logic's rule: the three counts at the picked band and the trim code
    code, c_lo, c_hi = coredeck.pump_code(res["flo"][0], res["fhi"][0], ndiv, f_mid=freq[pick],
                                          rtrim=rtrim)
    # the presets first, so that a closed-loop run that stops still leaves them in the log
    print(f"pick_band = {pick}")
    print(f"band = {band}")
    print(f"band_error_pct = {100 * (freq[band] / target - 1):.3f}")
    print(f"pump_code = {code}", flush=True)
    t_rel = RELEASE_NS * 1e-9
    tstop = t_rel + AFTER_NS * 1e-9
    fmid = f"PWL(0 0 100p {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
    t0 = time.time()
    data = coredeck.run_core(work, "acq", tstop, band=band, code=code, ndiv=ndiv,
                             controls={"fmid": fmid, "inj_en": RAMP}, tmax=COARSE_TMAX,
                             save="v(clk_out) v(ref) i(vdd) v(xcore.vctrl) v(xcore.sel)",
                             ref=coredeck.ref_pulse(), rtrim=rtrim, trap_retry=2e-12, log=print)
    wall = time.time() - t0
    t = data["time"]
    res = lockmeas.analyse(t, data["v(clk_out)"], data["v(ref)"], -data["i(vdd)"], vdd, ndiv,
                           t_rel, t_stop=tstop)
    cyc, lk = res["cycles"], res["lock"]
    # early reference: the reference's rising edge (mid-supply) before sel's rising edge of the
    # same injection (sel rising within the 1 ns after the reference edge)
    tr = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    ts = lockmeas.rising_crossings(t, data["v(xcore.sel)"], vdd / 2)
    early = [k for k, r in enumerate(tr) if r >= t_rel and np.any((ts > r) & (ts < r + 1e-9))]
    with open(os.path.join(work, "cycles.csv"), "w") as f:
        f.write("# reference cycles: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    coredeck.plot_lock(work, corner, ndiv, t, data["v(xcore.vctrl)"], cyc, lk, t_rel,
                       title=f"rotrak closed loop, transistors, {corner}, N = {ndiv}, band {band}"
                       f" (pick {offset:+d}), code {code}", name="lock.png")
    after = cyc.t_begin >= t_rel
    print(f"locked = {lk.locked}")
    print(f"# lock: {lk.reason or 'in lock'}")
    if lk.lock_time is not None:
        print(f"lock_time_ns = {lk.lock_time * 1e9:.2f}")
    print(f"early_ref_cycles = {len(early)}")
    if early:
        print(f"last_early_ref_ns = {(tr[early[-1]] - t_rel) * 1e9:.1f}")
    print(f"max_abs_e_last_20_ps = {np.max(np.abs(cyc.e[after][-20:])) * 1e12:.3f}")
    print(f"sim_minutes = {wall / 60:.2f}")
    print(f"trap_retries = {spice.trap_retries()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lockmeas.LockMeasError) as e:
        raise SystemExit(f"acq failed: {e}")
