"""Behavioural rotrak loop, and the same loop with chosen blocks swapped to their transistors.

    .venv/bin/python benches/behav/run_behav.py --ndiv 16|24 [--swap outbuf,bias,...] [--run DIR]
        [--after-ns 300]

Run from the project's root. The deck is the transistor closed-loop deck of benches/loop.py (its
functions build it): the analog top circuits/rotrak_core.sp, whose leaf blocks come either from
benches/behav/ (behavioural, same subcircuit names and ports) or, for the blocks named in --swap,
from circuits/ (transistors). Blocks: outbuf bias lpf cpump pfd sel_gate divider ring; `ring`
swaps the ring and its three leaf cells (inj_mux, starved_inv, cap_bank) together.

What it does, in loop.py's order and with loop.py's own functions:
1. The band: loop.pick_band, the band whose free-running frequency at mid control (fmid forced,
   inj_en = 0) is nearest the target N x 250 MHz, found by loop.py's interpolating search.
2. Kd and the pump code: loop.free_run at that band with flo and fhi forced;
   Kd = (T(fhi) - T(flo)) / (v(fhi) - v(flo)) and code = round(ALPHA Tref / (|Kd| N 0.5 uA)),
   ALPHA = 2e-5 A/V, clipped to 1..63.
3. The closed loop: loop.core_deck's deck (all nodes from 0 V with uic, supply and every high
   control ramped in 100 ps, divider reset until 10 ns, fmid forced until the release at 20 ns,
   trap, 2 ps max step), run to --after-ns after the release. The only change: while any
   behavioural XSPICE block (pfd, sel_gate, divider) is in the deck, the reference is a
   breakpoint-free source, 0.35 (1 + tanh(140 sin(2 pi 250 MHz (t - 2 ns)))) V (10-90 % edge about
   10 ps, first rising crossing at 2 ns, as loop.py's pulse), because the pulse's breakpoints stall
   ngspice's time step in decks with XSPICE instances (the failure note
   "behavioural loop: the transient stalls at a reference breakpoint").
4. benches/lib/lockmeas.py (analyse) judges lock on clk_out and ref, as the specification defines
   it, with the release as t_release.

Prints `locked = 0|1`, `lock_time_ns`, `static_phase_ps` (over the lock window; also printed
when not locked, as `static_phase_window_ps`, where a window exists), the presets and the Kd. Writes
summary.json, cycles.csv (e_k per reference cycle) and lock.png in the run folder. Exits 1 when
ngspice fails or stops short of its stop time, or a measure fails; a loop that simulates
properly but does not lock exits 0 with locked = 0.

ngspice runs with one thread (the .spiceinit written into the run folder and named by
SPICE_USERINIT_DIR), one at a time unless --parallel lets loop.py's band search and Kd runs go two
by two.
The header is the ASAP7 TT corner: 0.70 V, 25 C, R and C x1.00, cwire 0.15 fF.
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PROJECT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(PROJECT, "benches"))
import loop  # noqa: E402  (benches/loop.py: the transistor closed-loop bench)
from lib import lockmeas, spice  # noqa: E402

BLOCKS = ["outbuf", "bias", "lpf", "cpump", "pfd", "sel_gate", "divider", "ring"]
RING_LEAVES = ["inj_mux", "starved_inv", "cap_bank"]
XSPICE_BLOCKS = {"pfd", "sel_gate", "divider"}     # behavioural blocks built of XSPICE gates
VDD = 0.70
PDK = "/opt/pdk/asap7"
HEADER = f""".include {PDK}/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=0.15f
"""
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {PDK}/models/osdi/bsimcmg.osdi
"""
SMOOTH_REF = ("Bref ref 0 V = {vdd}*0.5*(1+tanh(140*sin(2*3.14159265358979*250e6*"
              f"(time-{loop.T_REF_NS}n))))")


class _Serial(ThreadPoolExecutor):
    """loop.py's executor with one worker: one ngspice at a time."""

    def __init__(self, max_workers=None, **kw):
        super().__init__(max_workers=1, **kw)


def prepare(folder, swaps):
    """Write the header, the leaf netlist, a root folder whose circuits/ holds the ring and the
    core, and the .spiceinit; point loop.py and ngspice at them."""
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(folder, "init")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    header = os.path.join(folder, "header.sp")
    with open(header, "w") as f:
        f.write("* ASAP7 TT header of the behavioural / swap runs\n" + HEADER)
    ring_src = os.path.join(PROJECT, "circuits") if "ring" in swaps else HERE
    lines = ["* leaf cells: transistors (circuits/) for the swapped blocks, else behavioural"]
    for b in BLOCKS:
        if b == "ring":
            for leaf in RING_LEAVES:
                lines.append(f".include {os.path.join(ring_src, leaf + '.sp')}")
        else:
            src = os.path.join(PROJECT, "circuits") if b in swaps else HERE
            lines.append(f".include {os.path.join(src, b + '.sp')}")
    netlist = os.path.join(folder, "netlist.sp")
    with open(netlist, "w") as f:
        f.write("\n".join(lines) + "\n")
    # loop.core_deck includes ROOT/circuits/ring.sp and ROOT/circuits/rotrak_core.sp
    root = os.path.join(folder, "root")
    os.makedirs(os.path.join(root, "circuits"), exist_ok=True)
    for name, src in (("ring.sp", os.path.join(ring_src, "ring.sp")),
                      ("rotrak_core.sp", os.path.join(PROJECT, "circuits", "rotrak_core.sp"))):
        with open(os.path.join(root, "circuits", name), "w") as f:
            f.write(f".include {src}\n")
    os.environ["SPICE_USERINIT_DIR"] = init
    os.environ["SIGNOFF_HEADER"] = header
    os.environ["SIGNOFF_NETLIST"] = netlist
    os.environ["SIGNOFF_DIR"] = folder
    loop.ROOT = root


def closed_loop(folder, band, code, ndiv, after_ns, smooth_ref):
    """The closed-loop run of loop.py (without its fine-step pacer): returns (data, tstop, wall)."""
    t_rel = loop.RELEASE_NS * 1e-9
    tstop = t_rel + after_ns * 1e-9
    fmid = f"PWL(0 0 100p {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
    text = loop.core_deck("closed", band=band, code=code, ndiv=ndiv,
                          controls={"fmid": fmid, "inj_en": loop.RAMP}, tstop=tstop,
                          tmax=loop.COARSE_TMAX,
                          save="v(clk_out) v(ref) i(vdd) v(xcore.vctrl) v(xcore.sel)",
                          ref_on=True)
    if smooth_ref:
        lines = text.splitlines()
        k = [i for i, ln in enumerate(lines) if ln.startswith("Vref ")]
        if len(k) != 1:
            raise spice.SimError("deck has no single Vref line to replace")
        lines[k[0]] = SMOOTH_REF
        text = "\n".join(lines) + "\n"
    work = os.path.join(folder, "closed")
    os.makedirs(work, exist_ok=True)
    deck = os.path.join(work, "closed.sp")
    with open(deck, "w") as f:
        f.write(text)
    t0 = time.time()
    spice.run(deck)
    wall = time.time() - t0
    raw = os.path.join(work, "out.raw")
    if not os.path.exists(raw):
        raise spice.SimError("closed loop: no raw file written")
    data = spice.read_raw(raw)
    spice.check_reached(data["time"], tstop, "closed loop")
    return data, tstop, wall


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--ndiv", type=int, choices=(16, 24), required=True)
    ap.add_argument("--swap", default="", help="comma-separated blocks taken from circuits/: "
                    + ",".join(BLOCKS))
    ap.add_argument("--run", default=None, help="run folder (default /tmp/behav/runs/nN_SWAPS)")
    ap.add_argument("--after-ns", type=float, default=400.0,
                    help="closed-loop run time after the release, ns")
    ap.add_argument("--parallel", action="store_true",
                    help="let loop.py run its band-search and Kd runs two at a time (default: one "
                    "ngspice at a time, so that two of these scripts may run side by side)")
    a = ap.parse_args()
    swaps = [s for s in a.swap.split(",") if s]
    bad = [s for s in swaps if s not in BLOCKS]
    if bad:
        ap.error(f"unknown blocks {bad}; choose from {BLOCKS}")
    tag = "-".join(swaps) if swaps else "behav"
    folder = os.path.abspath(a.run or os.path.join("/tmp/behav/runs", f"n{a.ndiv}_{tag}"))
    if folder.startswith(PROJECT + os.sep):
        ap.error("the run folder must lie outside the work tree")
    prepare(folder, swaps)
    if not a.parallel:
        loop.ThreadPoolExecutor = _Serial
    ndiv = a.ndiv
    logf = open(os.path.join(folder, "run_behav.txt"), "w")

    def log(msg):
        print(msg, flush=True)
        logf.write(msg + "\n")
        logf.flush()

    target = ndiv / loop.TREF
    log(f"N = {ndiv}, target {target / 1e9:.3f} GHz, transistor blocks: {', '.join(swaps) or 'none'}")
    band, fband = loop.pick_band(ndiv, VDD, log)
    with loop.ThreadPoolExecutor(max_workers=2) as ex:
        (flo, vlo), (fhi, vhi) = ex.map(lambda f: loop.free_run(band, ndiv, f, VDD), ("flo", "fhi"))
    kd = (1 / fhi - 1 / flo) / (vhi - vlo)
    code = int(round(loop.ALPHA * loop.TREF / (abs(kd) * ndiv * loop.I_LSB)))
    code = min(max(code, 1), 63)
    err = 100 * (fband / target - 1)
    log(f"preset band {band} ({fband / 1e9:.4f} GHz at mid, error {err:+.2f} %), "
        f"Kd {kd * 1e12:.2f} ps/V between {vlo:.3f} and {vhi:.3f} V, pump code {code}")

    smooth = bool(XSPICE_BLOCKS - set(swaps))
    data, tstop, wall = closed_loop(folder, band, code, ndiv, a.after_ns, smooth)
    t = data["time"]
    t_rel = loop.RELEASE_NS * 1e-9
    log(f"closed loop: {len(t)} time points, {wall:.0f} s wall time, reference "
        f"{'smooth (XSPICE blocks in the deck)' if smooth else 'pulse'}")
    res = lockmeas.analyse(t, data["v(clk_out)"], data["v(ref)"], -data["i(vdd)"], VDD, ndiv,
                           t_rel, t_stop=tstop)
    cyc, lk = res["cycles"], res["lock"]
    with open(os.path.join(folder, "cycles.csv"), "w") as f:
        f.write("# reference cycles: t_ref_ns, e_ps, count, vctrl_v at the injected edge\n")
        vc = np.interp(cyc.t_inj, t, data["v(xcore.vctrl)"])
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f},"
                    f"{vc[k]:.5f}\n")
    after = cyc.t_begin >= t_rel
    summary = {
        "ndiv": ndiv, "swaps": swaps, "band": band, "f_band_mid_ghz": fband / 1e9,
        "preset_error_pct": err, "kd_ps_per_v": kd * 1e12, "v_lo": vlo, "v_hi": vhi,
        "pump_code": code, "reference": "smooth" if smooth else "pulse",
        "t_release_ns": loop.RELEASE_NS, "t_stop_ns": tstop * 1e9, "time_points": len(t),
        "wall_s": wall, "locked": lk.locked, "reason": lk.reason,
        "lock_time_ns": None if lk.lock_time is None else lk.lock_time * 1e9,
        "window_ns": None if lk.window is None else [w * 1e9 for w in lk.window],
        "static_phase_ps": None if res["static_phase"] is None else res["static_phase"] * 1e12,
        "static_phase_window_ps": (res["static_phase_window"] * 1e12
                                   if "static_phase_window" in res else None),
        "spur_dbc": None if res["spur"] is None else res["spur"]["spur_dbc"],
        "power_mw": None if res["power"] is None else res["power"] * 1e3,
        "vctrl_end_v": float(data["v(xcore.vctrl)"][-1]),
        "max_abs_e_last_20_ps": float(np.max(np.abs(cyc.e[after][-20:])) * 1e12),
    }
    with open(os.path.join(folder, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1)
    loop.plot_lock(folder, "tt", ndiv, t, data["v(xcore.vctrl)"], cyc, lk, t_rel,
                   title=f"rotrak loop, N = {ndiv}, transistors: {', '.join(swaps) or 'none'}",
                   name="lock.png")
    log(f"lock: {lk.locked} ({lk.reason or 'in lock'})")
    print(f"locked = {lk.locked}")
    if lk.lock_time is not None:
        print(f"lock_time_ns = {lk.lock_time * 1e9:.2f}")
    if res["static_phase"] is not None:
        print(f"static_phase_ps = {res['static_phase'] * 1e12:.3f}")
    elif summary["static_phase_window_ps"] is not None:
        print(f"static_phase_window_ps = {summary['static_phase_window_ps']:.3f}")
    print(f"max_abs_e_last_20_ps = {summary['max_abs_e_last_20_ps']:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_error_pct = {err:.3f}")
    print(f"kd_ps_per_v = {kd * 1e12:.3f}")
    print(f"pump_code = {code}")
    print(f"vctrl_end_v = {summary['vctrl_end_v']:.4f}")
    print(f"sim_minutes = {wall / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lockmeas.LockMeasError) as e:
        print(f"run_behav failed: {e}", file=sys.stderr)
        sys.exit(1)
