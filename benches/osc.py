#!/usr/bin/env python3
"""rotrak oscillator bench (signoff bench `osc`): the free-running ring at all 32 band codes.

Run from the project's root by `signoff sim signoff/rotrak.toml osc --corner tt`.  signoff sets
SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale cwire), SIGNOFF_NETLIST (the cells inj_mux
starved_inv cap_bank lpf bias cpump divider sel_gate pfd outbuf), SIGNOFF_DIR (work folder),
SIGNOFF_VDD and SPICE_USERINIT_DIR (its .spiceinit loads the BSIM-CMG osdi).  The deck includes
circuits/ring.sp itself.

1. Control voltages, all measured at the corner (DC operating points of `lpf` with vbn from `bias`,
   en = vdd; trim ports of lpf beyond its first eight, if any, tied to vss: they set resistors,
   which carry no current at DC):
   - the filter's reach (the specification's band edges): iin tied to vss and to vdd, no force;
   - the forced levels that the sequencer uses: fmid, flo, fhi = 1 in turn (iin left to the
     filter), i.e. where the band search and the Kd counts really run;
   - the pump's compliance: a DC sweep of `cpump`'s output (an ideal source, 5 mV steps) at code
     32 with UP on and with DN on; the range around the forced mid where both currents stay within
     10 % of their values there, mapped to vctrl through the filter's DC transfer from iin to vctrl
     (a DC sweep of a source on iin, no force).
2. For each code 0..31 the ring free-runs (sel = 0, ref = 0) at seven control voltages: the two ends
   of the reach, flo, fmid, fhi and the two ends of the compliance range, in ONE transient a code:
   vctrl steps from the lowest level up (the mirror settles fastest on a step up), each level held
   for T_SET (T_START for the first, from the supply ramp) plus N_PERIODS + 1.2 periods of its
   guessed frequency; the frequency of a level is the mean period between the rising mid-supply
   crossings of `out` after its settling time. Trap, vdd ramped from 0 in 20 ps (the ramp starts the
   ring; a corner every picosecond keeps the steps on it short), max step for the fastest level f
   (tstep_free): 1/(STEPS_PER_CYCLE f) (the tool notes: 50 steps a cycle for a frequency) at most
   TSTEP_CAP (2 ps), or, where coarser (f below 6.25 GHz), 1/(STEPS_SLOW f) at most TSTEP_CAP_SLOW
   (1/(80 f), 4.5 ps): every frequency then lies within about 0.06 % of its figure at 2 ps. A run
   that falls into the kit's step trap ("Timestep too small") goes again once at half the step
   (spice.run_trap_retry, the handling of every bench); a second fall fails the bench. The band
   bits b0..b4 (and the divider's nsel and rstb) are driven through the kit logic cell's output
   resistance (benches/lib/bitdrive.py), measured at the corner. The two end codes run first
   from a rough guess (their slow branch taken at twice the guess, which can be half the true
   frequency); the others' guesses interpolate their periods,
   and they run longest first. A level with fewer than N_PERIODS periods, or a step too coarse for
   the measured frequency, makes the run go again with the measured frequencies (at most three
   runs). The levels' lengths decide which crossings each level's mean takes, and the first period
   after a step of vctrl is not yet settled (ss_cold code 30 at flo: 775.9 ps, then 791.8, 792.3,
   792.3 ps; 2 ps probe run of the CI run's deck of 2026-12-19), so the lengths and guesses are
   those of that run's bench: the same crossings are measured, and the figures move only by the
   step's error. --check CODES reruns codes as separate runs at a fixed 1 ps step and 8 periods
   after 0.6 ns (the first cut's settings) and prints the differences.
3. The divider alone (an ideal clock, 10 ps edges or a fifth of the period, rstb released after
   0.3 ns) at DIV_FREQS, both N: the division holds when the `last` pulses come N clock periods
   apart, `div` has a period of N clock periods and `last` is one clock period wide (within 20 %).
   divider_fmax_ghz is the highest frequency of the list at which both N hold, found by bisection
   over the list (N = 24 run only where N = 16 held): four or five frequencies in place of every
   one up to the first failure.  The list runs from 4 to 28 GHz in 1 GHz steps: it reached down
   to 8 GHz only, in 2 GHz steps, and so gave 0 GHz at ss with the doubled wire loads, where the
   divider divided at 7.0 GHz (failure note "The divider's highest clock with the doubled wire
   loads").  The bisection takes a divider that divides at a frequency of the
   list to divide at every lower one. That was seen on the old 2 GHz list, run whole in the CI
   run of 2026-12-19 (every frequency below the first failure held: 16, 12 and 20 GHz at tt,
   ss_cold and ff); on the 1 GHz list it is a premise, not run at every frequency.  It runs
   beside the band table in a thread of its own, sharing the bench's one ngspice process (SLOTS:
   MAX_PROCS, one ngspice run of the bench at a time).  The fastest
   frequency that the sequencer counts is band 0 at fmid (the binary search can visit it) or any
   band at fhi (the Kd count); the bench fails (exit 1) when it exceeds divider_fmax_ghz.
4. Prints band_low_ghz, band_high_ghz, band_overlap_pct (specification, rows band_low, band_high,
   band_overlap: the band edges are the frequencies at the two ends of the reach),
   band_overlap_compliance_pct (the same rule with the edges at the ends of the compliance range),
   the forced levels, and for each target (4.0 GHz at N = 16, 6.0 GHz at N = 24) the band that the
   sequencer keeps (the slowest whose count at fmid is at least 81), its error at fmid, the steps
   to its neighbours, S at mid (the parabola through flo, fmid, fhi), the counts at flo and fhi,
   the pump code by the sequencer's integer formula and the exact one; writes the band table to
   $SIGNOFF_DIR/bands.log and stdout, and the tuning curves to $SIGNOFF_DIR/tuning_CORNER.png.
   It fails (exit 1) on a failed simulation or measure.

Loads: the ring carries the blocks that load it in rotrak_core, as the core wires them: the
divider (clock = out, running, N = 16), the select gate (clock = fb, out = out; inj_en = 0 so its
output is idle), the PFD (fb input, sel = 0) and the output buffer driving 20 fF; out and fb carry
their wire loads {cwire}, as local nets of the core do (docs/failures/osc-stand-in-loads.md).

Options: --codes LIST (design work: only these codes; the rows are then not printed).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lib import bands  # noqa: E402
from lib import bitdrive  # noqa: E402
from lib import spice  # noqa: E402

RING = ROOT / "circuits" / "ring.sp"
NCODES = 32
MAX_PROCS = 1           # one ngspice process (one thread) at a time: signoff runs -j 8 benches at once
STEPS_PER_CYCLE = 50    # max step 1/(50 f) (tool notes: 50 steps a cycle for a frequency)
MIN_STEPS = 40          # a run with fewer steps a cycle than this at its measured f is rerun
TSTEP_CAP = 2e-12       # the cap of 1/(50 f) (the step trap: ASAP7 chains abort at 5 ps, 3 ps failed at ff)
STEPS_SLOW = 80         # a free run may go up to 1/(80 f) ...
TSTEP_CAP_SLOW = 4.5e-12  # ... at most 4.5 ps (slow runs; see tstep_free)
TRAP_RETRY = 0.75       # next_tstep's first rung (3/4 of the step); the bench's one retry after
                        # the step trap is its second (half the step), spice.run_trap_retry
TSTEP_FLOOR = 0.5e-12
T_START = 0.4e-9        # start-up time left out of the frequency (first level of a run)
T_SET = 0.12e-9         # settling time left out after each step of vctrl
T_RAMP = 10e-12         # vctrl ramps between levels in this time
N_PERIODS = 3           # periods measured at each level (at least)
PUMP_CODE = 32          # the "mid code" of the compliance sweep
PUMP_TOL = 0.10         # compliance: both currents within 10 % of their value at the forced mid
DIV_FREQS = [k * 1e9 for k in range(4, 29)]     # 4 to 28 GHz in 1 GHz steps (docstring, item 3)
TARGETS = ((16, 4.0e9), (24, 6.0e9))
POINTS = ("end_lo", "c_lo", "flo", "fmid", "fhi", "c_hi", "end_hi")


SLOTS = threading.BoundedSemaphore(MAX_PROCS)   # every ngspice run of the bench holds one


def run_spice(deck, log):
    """spice.run, holding one of the MAX_PROCS slots: the band table and the divider's search
    share the bench's ngspice process."""
    with SLOTS:
        return spice.run(str(deck), str(log))


def env(name):
    val = os.environ.get(name)
    if not val:
        sys.exit(f"osc: {name} is not set (run through signoff sim)")
    return val


def subckt_ports(netlist, name):
    m = re.search(r"^\s*\.subckt\s+" + name + r"\s+([^\n]*)", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in {netlist}")
    return [p for p in m.group(1).split() if "=" not in p]


def lpf_line(netlist, iin, fmid, flo, fhi):
    """An lpf instance; ports beyond the first eight (trim bits) tied to vss."""
    extra = len(subckt_ports(netlist, "lpf")) - 8
    if extra < 0:
        raise RuntimeError("lpf has fewer than eight ports")
    return f"Xlpf vdd vss vbn {iin} vctrl {fmid} {flo} {fhi}" + " vss" * extra + " lpf"


def op_vctrl(work, header, netlist, tag, iin_src, force):
    """DC operating point of lpf (+ bias): v(vctrl), with iin driven by iin_src (None: left to the
    filter) and one force input (or none) at vdd."""
    f = {k: ("vdd" if k == force else "vss") for k in ("fmid", "flo", "fhi")}
    src = f"Vin iin 0 {iin_src}\n" if iin_src is not None else ""
    deck = work / f"dc_{tag}.sp"
    deck.write_text(f"""* osc bench: filter DC point ({tag})
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias vdd vss vdd vbn vbp bias
{lpf_line(netlist, "iin", f["fmid"], f["flo"], f["fhi"])}
{src}.control
set num_threads=1
op
print v(vctrl)
quit
.endc
.end
""")
    out = run_spice(deck, work / f"dc_{tag}.log")
    m = re.search(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m:
        raise RuntimeError(f"no v(vctrl) in the operating point {tag}")
    return float(m.group(1))


def dc_sweep(work, header, netlist, tag, body, sweep, probes, vdd):
    """A DC sweep (`sweep`: source start stop step) of a deck body; returns arrays of probes."""
    data = work / f"{tag}.dat"
    deck = work / f"{tag}.sp"
    deck.write_text(f"""* osc bench: DC sweep ({tag})
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{body}
.control
set num_threads=1
dc {sweep}
wrdata {data} {' '.join(probes)}
quit
.endc
.end
""")
    run_spice(deck, work / f"{tag}.log")
    arr = np.loadtxt(data)
    if arr.ndim != 2 or arr.shape[0] < 10:
        raise RuntimeError(f"{tag}: DC sweep wrote no data")
    # wrdata writes (sweep, value) pairs per probe
    return arr[:, 0], [arr[:, 2 * k + 1] for k in range(len(probes))]


def control_points(work, header, netlist, vdd):
    spice.check_cells(Path(netlist), ["lpf", "bias", "cpump"])
    jobs = {"end_lo": ("0", None), "end_hi": ("{vdd}", None),
            "fmid": (None, "fmid"), "flo": (None, "flo"), "fhi": (None, "fhi")}
    with ThreadPoolExecutor(max_workers=MAX_PROCS) as ex:
        vals = dict(zip(jobs, ex.map(lambda k: op_vctrl(work, header, netlist, k, *jobs[k]), jobs)))
    step = 0.005
    stop = round(vdd / step) * step
    # the filter's DC transfer iin -> vctrl (no force)
    body = ("Xbias vdd vss vdd vbn vbp bias\n" + lpf_line(netlist, "iin", "vss", "vss", "vss") +
            "\nVin iin 0 0")
    vi, (vo,) = dc_sweep(work, header, netlist, "lpf_transfer", body, f"Vin 0 {stop:.4f} {step}",
                         ["v(vctrl)"], vdd)
    if np.any(np.diff(vo) <= 0):
        raise RuntimeError("the filter's DC transfer iin -> vctrl is not increasing")
    # the pump at code PUMP_CODE, UP on and DN on, output swept
    bits = " ".join(f"c{i}" for i in range(6))
    cb = "\n".join(f"Vc{i} c{i} 0 {'{vdd}' if (PUMP_CODE >> i) & 1 else 0}" for i in range(6))
    res = {}
    for name, (up, upb, dn, dnb) in (("up", ("{vdd}", "0", "0", "{vdd}")),
                                     ("dn", ("0", "{vdd}", "{vdd}", "0"))):
        body = (f"Xbias vdd vss vdd vbn vbp bias\n{cb}\nVup up 0 {up}\nVupb upb 0 {upb}\n"
                f"Vdn dn 0 {dn}\nVdnb dnb 0 {dnb}\nVout out 0 0\n"
                f"Xcp vdd vss vbn vbp up upb dn dnb {bits} out cpump\n"
                ".nodeset v(xbias.ng)=0.31 v(xbias.pg)=0.35")
        vp, (ip,) = dc_sweep(work, header, netlist, f"pump_{name}", body,
                             f"Vout 0 {stop:.4f} {step}", ["i(Vout)"], vdd)
        res[name] = (vp, ip)
    v_iin_mid = float(np.interp(vals["fmid"], vo, vi))
    ilo, ihi = bands.compliance_range(res["up"][0], res["up"][1], res["dn"][1], v_iin_mid, PUMP_TOL)
    vals["c_lo"] = float(np.interp(ilo, vi, vo))
    vals["c_hi"] = float(np.interp(ihi, vi, vo))
    i_up = float(np.interp(v_iin_mid, res["up"][0], np.abs(res["up"][1])))
    i_dn = float(np.interp(v_iin_mid, res["dn"][0], np.abs(res["dn"][1])))
    info = dict(iin_lo=ilo, iin_hi=ihi, i_up_ua=i_up * 1e6, i_dn_ua=i_dn * 1e6, v_iin_mid=v_iin_mid)
    return vals, info


def tstep_for(f):
    """Max step of a divider run at clock f: 1/(50 f), 0.5 to 2 ps."""
    return min(max(1.0 / (STEPS_PER_CYCLE * f), TSTEP_FLOOR), TSTEP_CAP)


def tstep_free(f, slow_margin=1.0):
    """Max step of a free run whose fastest level is guessed at f: 1/(50 f) capped at 2 ps (as the
    divider's), or 1/(80 f) capped at 4.5 ps where that is coarser, i.e. below 6.25 GHz.

    Why 1/(80 f): trap's error on a ring's frequency grows with the square of (step x f): against
    the 2 ps runs of the CI run of 2026-12-19 the frequency fell by 301 % x the growth of
    (step f)^2 (ff code 25 at 4 ps: -0.075 % at 4.56 GHz; ss_cold code 12 at 3.81 ps: -0.028 %;
    ss_cold code 30 at 5 ps: -0.017 % at 1.78 GHz; probe runs of that run's decks, 2026-12-20).
    The interior codes' guesses are 10 % slow, so their steps are 1/(72 f) of the true f, and
    every frequency lies within 301 % / 72^2 = 0.058 % of its 2 ps figure, less the 2 ps run's own
    share (about 0.035 % at 3 to 5 GHz); 1/(50 f) would move it by up to 0.12 %.  Why 4.5 ps: the
    step trap ("Timestep too small", at xring.xmux.selb) grows more frequent with the step: in
    the bench's runs with a 6 ps cap (tt and ss_cold, 2026-12-20) 4 of the 12 runs at 6 ps fell
    in, 1 of 6 at 5 to 5.9 ps and 1 of 13 at 4 to 5 ps (and probe runs: tt code 20 at 3.49 ps, ff
    code 13 at 2.96 ps), and each fall costs the partial run and a rerun at a finer step, which
    outweighs the points that a coarser cap saves (6 ps: 3300 to 3800 points a code; 11 ps fell
    in at once).  Most falls at ff came on the supply ramp (7 of 8, 14 to 17 ps), which the deck
    therefore draws with a corner every picosecond (osc_deck).  With both, the trap still strikes
    in mid-run (ss_cold: 6 falls at 3.4 and 4.5 ps; ff: 5 at 2.6 to 3.5 ps; the bench's runs of
    2026-12-20), and the reruns keep the bench at ss_cold above 8 min
    (docs/failures/osc-step-cap-6ps.md).

    slow_margin: the end codes' first runs start from a rough guess, up to half the true
    frequency (ff code 31: 1.94 GHz guessed at end_hi, 3.93 GHz measured), so band_table takes
    their slow branch at twice the guess (the fast branch, as in the CI run, at the guess)."""
    fast = min(1.0 / (STEPS_PER_CYCLE * f), TSTEP_CAP)
    slow = min(1.0 / (STEPS_SLOW * slow_margin * f), TSTEP_CAP_SLOW)
    return max(max(fast, slow), TSTEP_FLOOR)


def next_tstep(tmax, trap):
    """The max step of the rerun after the trap-th fall (0, 1) into the step trap: TRAP_RETRY of
    the step after the first, half the step after the second (None below TSTEP_FLOOR: the
    failure stands).  The trap strikes a deck at one step and spares it at a step a little finer
    (ss_cold code 12 fell in at 4.26 ps, codes 13 to 20 ran at 4.45 to 5.83 ps), so the first
    rerun stays coarse; the second halves the step, as the CI run's ss code 17 needed (2 ps
    failed, 1 ps reached its end)."""
    nxt = (TRAP_RETRY if trap == 0 else 0.5) * tmax
    return nxt if nxt >= TSTEP_FLOOR * 0.999 else None


# the supply's ramp from 0 to vdd in 20 ps, drawn with a corner every picosecond: the corners are
# breakpoints, which keep the steps on the ramp short (the step trap struck there at 2.4 to 4.5 ps
# without them: 7 of the 8 falls of the bench's run at ff, 2026-12-20; ff code 31 at 4.5 ps
# fell in at 14.1 ps, and with the corners reached its end, 6306 points against 6178 for its
# length over the step)
VDD_RAMP = " ".join(f"{k}p {{{k / 20:.2f}*vdd}}" for k in range(1, 21))


def osc_deck(work, header, netlist, code, vc, tag, tstop, tmax):
    # the band bits as a logic cell drives them (bitdrive.py; high bits rise with the supply)
    bits = bitdrive.bus(code, 5, "b", bitdrive.resistance(str(work), header),
                        f"PWL(0 0 {VDD_RAMP})") + "\n"
    data = work / f"{tag}.dat"
    text = f"""* osc bench: code {code}, vctrl {vc:.4f} V
.include {header}
.include {netlist}
.include {RING}
Vdd vdd 0 PWL(0 0 {VDD_RAMP})
Vss vss 0 0
Vc vctrl 0 {vc:.6f}
Vref ref 0 0
Vsel sel 0 0
{bits}Xring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y ring
* the ring's loads in rotrak_core: divider and select gate (running, inj_en = 0), PFD (sel = 0),
* output buffer driving 20 fF
Xdiv vdd vss out vss vdd div last divider
Xsel vdd vss last y ref vss selx out sel_gate
Xpfd vdd vss ref fb vss up upb dn dnb pfd
Xbuf vdd vss out clk_out outbuf
Cload clk_out 0 20f
* out and fb are local nets of the core: their wire loads
Cw_out out 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
.options method=trap
.control
set num_threads=1
tran 0.5p {tstop:.6e} 0 {tmax:.4e}
wrdata {data} v(out)
quit
.endc
.end
"""
    deck = work / f"{tag}.sp"
    deck.write_text(text)
    return deck, data


def stepped_deck(work, header, netlist, code, segs, tag, tmax):
    """One transient for one code: vctrl steps through the levels of segs, a list of
    (vctrl, t_begin, t_end); returns (deck, data)."""
    pwl = []
    for k, (vc, t0, t1) in enumerate(segs):
        pwl.append(f"{t0 + (T_RAMP if k else 0):.6e} {vc:.6f}")
        pwl.append(f"{t1:.6e} {vc:.6f}")
    deck, data = osc_deck(work, header, netlist, code, segs[0][0], tag, segs[-1][2], tmax)
    text = deck.read_text().replace(f"Vc vctrl 0 {segs[0][0]:.6f}", "Vc vctrl 0 PWL(" + " ".join(pwl) + ")")
    deck.write_text(text)
    return deck, data


def plan_levels(vpts, guess):
    """The levels of one stepped run, from the lowest vctrl up: a list of (vctrl, t_begin, t_end),
    each level T_SET (T_START for the first) plus N_PERIODS + 1.2 periods of its guessed
    frequency long, times rounded to 7 digits as the deck writes them."""
    segs, t = [], 0.0
    for k, p in enumerate(sorted(vpts, key=lambda p: vpts[p])):
        dur = (T_START if k == 0 else T_SET) + (N_PERIODS + 1.2) / guess[p]
        segs.append((vpts[p], t, t + dur))
        t += dur
    return [(v, float(f"{a:.6e}"), float(f"{b:.6e}")) for v, a, b in segs]


def run_cost(vpts, guess):
    """Time points that a free run is expected to take: its length over its max step."""
    return plan_levels(vpts, guess)[-1][2] / tstep_free(max(guess.values()))


def measure_code(work, header, netlist, vdd, code, vpts, f_guess, slow_margin=1.0):
    """Frequencies of one code at every point of vpts, from one transient in which vctrl steps
    from the lowest level up: a step up turns the mirror's input device on harder, which pulls vpg
    down within tens of ps, whereas after a step down only the diode's own shrinking current pulls
    vpg up (stepping down, c_lo came out 1.6 % fast against a separate run; tt, 2026-12-19); at
    the supply ramp Cpg carries vpg up with vdd, so the lowest level starts settled; each level holds for T_SET (T_START for the first) plus N_PERIODS + 1.2 periods of its
    guessed frequency.  Reruns, at most twice, with the measured frequencies when a level showed
    fewer than N_PERIODS periods or the step was too coarse for the fastest level."""
    order = sorted(vpts, key=lambda p: vpts[p])
    guess = {p: f_guess[p] for p in order}
    for attempt in range(3):
        segs = plan_levels(vpts, guess)
        tmax = tstep_free(max(guess.values()), slow_margin if attempt == 0 else 1.0)
        tag = f"osc_c{code:02d}"
        made = {}

        def write(step):
            made["data"] = stepped_deck(work, header, netlist, code, segs, tag, step)[1]
            return str(work / f"{tag}.sp")

        # ASAP7's step trap (docs/failures/step-trap-cause.md): the one handling of every bench
        # (spice.run_trap_retry), once more at half the step (next_tstep's second rung: ss code
        # 17 fell in at 2 ps and reached its end at 1 ps, CI run of 2026-12-19); a second fall,
        # or a step below TSTEP_FLOOR, stands.  The failed log stays as TAG_trap.log.
        with SLOTS:
            _, tmax = spice.run_trap_retry(write, tmax, next_tstep(tmax, 1), log=print,
                                           log_path=str(work / f"{tag}.log"))
        data = made["data"]
        arr = np.loadtxt(data)
        tt, v = arr[:, 0], arr[:, 1]
        if tt[-1] < segs[-1][2] * (1 - 1e-6):
            raise RuntimeError(f"{tag}: transient stopped at {tt[-1]:.4e} s, short of {segs[-1][2]:.4e} s")
        tc = bands.crossings(tt, v, vdd / 2)
        res, again = {}, False
        for k, p in enumerate(order):
            _, t0, t1 = segs[k]
            w = tc[(tc >= t0 + (T_START if k == 0 else T_SET)) & (tc <= t1)]
            if len(w) >= N_PERIODS + 1:
                res[p] = (len(w) - 1) / (w[-1] - w[0])
                guess[p] = res[p]
            else:
                again = True
                if len(w) >= 2:      # a frequency from what was seen, a little slow for margin
                    guess[p] = 0.9 * (len(w) - 1) / (w[-1] - w[0])
                elif attempt == 2:
                    raise RuntimeError(f"{tag}: the ring did not oscillate at {p}")
                else:
                    guess[p] *= 0.5
        if not again and 1.0 / (max(res.values()) * tmax) >= MIN_STEPS - 1e-9:
            data.unlink()
            return res
        if not again and tmax <= TSTEP_FLOOR * 1.001:
            data.unlink()
            return res
    raise RuntimeError(f"osc_c{code:02d}: no clean measure after three runs")


def f_guess_for(code):
    """First guess at fmid for the two end codes (sets the run's length and step; a wrong guess
    costs a rerun only)."""
    return 0.65 / (100e-12 + 12e-12 * code)     # tt's ring, 35 % slow (ss_cold is slower)


def band_table(work, header, netlist, vdd, vpts, codes, log, side=None):
    """Frequencies of every code at every point of vpts (name -> vctrl), one stepped run a code.
    The two end codes run first; the others' guesses interpolate their periods linearly in the
    code (a binary bank), 10 % slow so that a level rather holds too long than too short.  The
    others then run longest first (run_cost).  `side`, if
    given, is called once the end codes are under way (main starts the divider's search there: it
    takes a process whenever one is free)."""
    ends = [c for c in (min(codes), max(codes))]
    ends = sorted(set(ends))

    def first_guess(c):
        fm = f_guess_for(c)
        return {p: fm * max(0.3, 1 + 1.5 * (vpts[p] - vpts["fmid"])) for p in vpts}

    meas = {}
    with ThreadPoolExecutor(max_workers=MAX_PROCS) as ex:
        futs = [ex.submit(measure_code, work, header, netlist, vdd, c, vpts, first_guess(c), 2.0)
                for c in ends]
        if side is not None:
            side()
        for c, fu in zip(ends, futs):
            meas[c] = fu.result()
        log(f"end codes {ends} done")
        c0, c1 = ends[0], ends[-1]

        def guess(c):
            x = 0.0 if c1 == c0 else (c - c0) / (c1 - c0)
            return {p: 0.9 / ((1 - x) / meas[c0][p] + x / meas[c1][p]) for p in vpts}

        rest = sorted((c for c in codes if c not in meas),
                      key=lambda c: (-run_cost(vpts, guess(c)), c))
        for c, f in zip(rest, ex.map(lambda c: measure_code(work, header, netlist, vdd, c, vpts,
                                                              guess(c)), rest)):
            meas[c] = f
    rows = []
    for c in codes:
        f = {p: meas[c][p] for p in POINTS}
        kd, s, _ = bands.kd_and_s([vpts["flo"], vpts["fmid"], vpts["fhi"]],
                                  [f["flo"], f["fmid"], f["fhi"]])
        kd2 = (1 / f["fhi"] - 1 / f["flo"]) / (vpts["fhi"] - vpts["flo"])
        rows.append(dict(code=c, f=f, kd=kd, s=s, kd_seq=kd2))
    return rows


def reference_check(work, header, netlist, vdd, vpts, rows, codes, log):
    """Design check (option --check): the chosen codes again as separate runs at a fixed 1 ps max
    step, 8 periods after 0.6 ns (the first cut's settings); the relative differences."""
    byc = {r["code"]: r for r in rows}
    jobs = [(c, p) for c in codes for p in POINTS]

    def one(job):
        c, p = job
        return job, measure_fixed(work, header, netlist, vdd, c, vpts[p], f"ref_c{c:02d}_{p}",
                                  byc[c]["f"][p])

    worst = 0.0
    with ThreadPoolExecutor(max_workers=MAX_PROCS) as ex:
        for (c, p), f in ex.map(one, jobs):
            d = byc[c]["f"][p] / f - 1
            worst = max(worst, abs(d))
            log(f"check code {c} {p}: bench {byc[c]['f'][p] / 1e9:.4f} GHz, 1 ps reference "
                f"{f / 1e9:.4f} GHz, {100 * d:+.3f} %")
    return worst


def measure_fixed(work, header, netlist, vdd, code, vc, tag, f):
    """The first cut's measure: 1 ps max step, 0.6 ns start-up, 8 periods."""
    tstop = float(f"{0.6e-9 + 11 / f:.6e}")
    deck, data = osc_deck(work, header, netlist, code, vc, tag, tstop, 1e-12)
    run_spice(deck, work / f"{tag}.log")
    arr = np.loadtxt(data)
    if arr[-1, 0] < tstop * (1 - 1e-6):
        raise RuntimeError(f"{tag}: transient stopped short")
    data.unlink()
    return bands.frequency(arr[:, 0], arr[:, 1], vdd / 2, 0.6e-9, n_min=8)


def divider_run(work, header, netlist, vdd, f, nsel):
    """The divider alone at an ideal clock f; True when it divides by N (see the docstring)."""
    n = 24 if nsel else 16
    tr = min(10e-12, 0.2 / f)
    trel = 0.3e-9
    tstop = trel + (3 * n + 3) / f
    tag = f"div_{f / 1e9:.0f}g_n{n}"
    data = work / f"{tag}.dat"
    deck = work / f"{tag}.sp"
    deck.write_text(f"""* osc bench: divider alone, clock {f / 1e9:.1f} GHz, N = {n}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 PULSE(0 {{vdd}} 0 {tr:.4e} {tr:.4e} {0.5 / f - tr:.6e} {1 / f:.6e})
{bitdrive.source("nsel", "{vdd}" if nsel else "0", bitdrive.resistance(str(work), header))}
{bitdrive.source("rstb", f"PWL(0 0 {trel:.4e} 0 {trel + 10e-12:.4e} {{vdd}})",
                 bitdrive.resistance(str(work), header))}
X1 vdd vss clk nsel rstb div last divider
Cl1 div 0 0.5f
Cl2 last 0 0.5f
.options method=trap
.control
set num_threads=1
tran 0.5p {tstop:.6e} 0 {tstep_for(f):.4e} uic
wrdata {data} v(last) v(div)
quit
.endc
.end
""")
    run_spice(deck, work / f"{tag}.log")
    arr = np.loadtxt(data)
    t, vl, vd = arr[:, 0], arr[:, 1], arr[:, 3]
    if t[-1] < tstop * (1 - 1e-6):
        raise RuntimeError(f"{tag}: transient stopped at {t[-1]:.4e} s, short of {tstop:.4e} s")
    data.unlink()
    tp = 1 / f
    lr = bands.crossings(t, vl, vdd / 2)
    lf = bands.crossings(t, vl, vdd / 2, rising=False)
    dr = bands.crossings(t, vd, vdd / 2)
    if len(lr) < 3 or len(dr) < 3:
        return False
    lf = lf[lf > lr[0]]
    if len(lf) < 1:
        return False
    ok = abs((lr[1] - lr[0]) / (n * tp) - 1) < 1e-3 and abs((lr[2] - lr[1]) / (n * tp) - 1) < 1e-3
    ok = ok and abs((dr[2] - dr[1]) / (n * tp) - 1) < 1e-3
    ok = ok and abs((lf[0] - lr[0]) / tp - 1) <= 0.2
    return bool(ok)


def bisect_holds(n, holds):
    """The largest index i of 0..n-1 with holds(i), for a holds() that is true up to some index
    and false beyond it; -1 when holds(0) is false.  Calls holds() about log2(n + 1) times."""
    lo, hi = -1, n          # holds(lo) (or lo = -1), not holds(hi) (or hi = n)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if holds(mid):
            lo = mid
        else:
            hi = mid
    return lo


def divider_fmax(work, header, netlist, vdd, log):
    """The highest frequency of DIV_FREQS at which the divider divides at both N, by bisection
    over the list: N = 16 first, then N = 24 where N = 16 held."""
    def holds(i):
        f = DIV_FREQS[i]
        ok16 = divider_run(work, header, netlist, vdd, f, 0)
        ok24 = divider_run(work, header, netlist, vdd, f, 1) if ok16 else None
        log(f"divider alone at {f / 1e9:.1f} GHz: N 16 {'divides' if ok16 else 'FAILS'}, "
            f"N 24 {'not run' if ok24 is None else 'divides' if ok24 else 'FAILS'}")
        return bool(ok16 and ok24)

    i = bisect_holds(len(DIV_FREQS), holds)
    return DIV_FREQS[i] if i >= 0 else 0.0


def report(rows, vpts, info, corner, logfile, div_fmax):
    pts = ", ".join(f"{p} {vpts[p]:.4f} V" for p in POINTS)
    lines = [f"osc band table, corner {corner}; vctrl points: {pts}",
             f"pump compliance (code {PUMP_CODE}, UP and DN within {100 * PUMP_TOL:.0f} % of "
             f"{info['i_up_ua']:.2f} / {info['i_dn_ua']:.2f} uA at iin {info['v_iin_mid']:.4f} V): "
             f"iin {info['iin_lo']:.4f} to {info['iin_hi']:.4f} V, vctrl {vpts['c_lo']:.4f} to "
             f"{vpts['c_hi']:.4f} V",
             "code " + " ".join(f"{p:>8s}" for p in POINTS) + "   (GHz)  Kd_ps_per_V  S_per_V"]
    for r in rows:
        lines.append(f"{r['code']:4d} " + " ".join(f"{r['f'][p] / 1e9:8.4f}" for p in POINTS) +
                     f"   {r['kd'] * 1e12:11.2f}  {r['s']:7.3f}")
    fmid = {r["code"]: r["f"]["fmid"] for r in rows}
    byc = {r["code"]: r for r in rows}
    steps = bands.code_steps(fmid)
    fig = {}
    mono = bands.monotonic(fmid)
    lines.append(f"frequency at fmid falls with every code: {'yes' if mono else 'NO'}")
    fig["bands_monotonic"] = int(mono)
    lines.append("steps at fmid (code to code+1, %): " +
                 " ".join(f"{100 * steps[c]:.2f}" for c in sorted(steps)))
    for ndiv, target in TARGETS:
        g = f"{target / 1e9:.0f}g"
        c = bands.choose_band(fmid, ndiv)
        near = [steps[a] for a in steps if abs(fmid[a] / target - 1) <= 0.10
                or abs(fmid[a + 1] / target - 1) <= 0.10]
        fig[f"step_max_near_{g}_pct"] = 100 * max(near, default=float("nan"))
        if c is None:
            lines.append(f"target {target / 1e9:.1f} GHz (N {ndiv}): no band is fast enough at fmid")
            fig[f"band_{g}"] = -1
            continue
        r = byc[c]
        cl = bands.count(r["f"]["flo"], ndiv)
        ch = bands.count(r["f"]["fhi"], ndiv)
        cm = bands.count(r["f"]["fmid"], ndiv)
        # the logic's rule on the three counts; this bench does not run the RC calibration, so
        # the code is at the nominal trim (bands.TRIM_NOM)
        code = bands.pump_code(cl, ch, cm)
        exact = bands.pump_code_exact(r["kd_seq"], ndiv)
        s_up = steps.get(c)            # to the next slower band
        s_dn = steps.get(c - 1)        # from the next faster band
        cal_ok = cl <= bands.N_COUNT <= ch and ch > cl
        lines.append(
            f"target {target / 1e9:.1f} GHz (N {ndiv}): band {c}, fmid {r['f']['fmid'] / 1e9:.4f} GHz "
            f"(error {100 * (r['f']['fmid'] / target - 1):+.2f} %), step to band {c + 1} "
            f"{'-' if s_up is None else f'{100 * s_up:.2f} %'}, from band {c - 1} "
            f"{'-' if s_dn is None else f'{100 * s_dn:.2f} %'}; S {r['s']:.3f} /V, Kd(flo..fhi) "
            f"{r['kd_seq'] * 1e12:.1f} ps/V; counts flo/fmid/fhi {cl}/{cm}/{ch} "
            f"({'in reach' if cal_ok else 'OUT OF REACH: cal_fail'}); pump code {code} "
            f"(exact {exact:.1f})")
        fig[f"band_{g}"] = c
        fig[f"band_{g}_error_pct"] = 100 * (r["f"]["fmid"] / target - 1)
        fig[f"band_{g}_step_slower_pct"] = float("nan") if s_up is None else 100 * s_up
        fig[f"band_{g}_step_faster_pct"] = float("nan") if s_dn is None else 100 * s_dn
        fig[f"band_{g}_s_per_v"] = r["s"]
        fig[f"band_{g}_kd_ps_per_v"] = r["kd_seq"] * 1e12
        fig[f"band_{g}_pump_code"] = -1 if code is None else code
        fig[f"band_{g}_pump_code_exact"] = exact
        fig[f"band_{g}_cal_ok"] = int(cal_ok)
    reach = {c: (byc[c]["f"]["end_lo"] / 1e9, byc[c]["f"]["end_hi"] / 1e9) for c in byc}
    comp = {c: (byc[c]["f"]["c_lo"] / 1e9, byc[c]["f"]["c_hi"] / 1e9) for c in byc}
    fig["band_low_ghz"] = bands.band_low(reach)
    fig["band_high_ghz"] = bands.band_high(reach)
    ov, pairs = bands.band_overlap_pct(reach)
    fig["band_overlap_pct"] = ov
    ovc, pairs_c = bands.band_overlap_pct(comp)
    fig["band_overlap_compliance_pct"] = ovc
    w = min(pairs, key=lambda p: p[2])
    wc = min(pairs_c, key=lambda p: p[2])
    lines.append(f"least overlap over the reach between codes {w[0]} and {w[1]}: {w[2]:.2f} %; "
                 f"over the compliance range between {wc[0]} and {wc[1]}: {wc[2]:.2f} %")
    fastest = max([fmid[min(fmid)]] + [r["f"]["fhi"] for r in rows])
    fig["fastest_count_ghz"] = fastest / 1e9
    fig["divider_fmax_ghz"] = div_fmax / 1e9
    lines.append(f"fastest counted frequency {fastest / 1e9:.3f} GHz (band 0 at fmid or a band at "
                 f"fhi); divider divides up to {div_fmax / 1e9:.1f} GHz (list {DIV_FREQS[0] / 1e9:.0f} to "
                 f"{DIV_FREQS[-1] / 1e9:.0f} GHz in {(DIV_FREQS[1] - DIV_FREQS[0]) / 1e9:.0f} GHz steps, "
                 f"by bisection)")
    for p in ("flo", "fmid", "fhi", "end_lo", "end_hi", "c_lo", "c_hi"):
        fig[f"vctrl_{p}_v"] = vpts[p]
    text = "\n".join(lines)
    assert " = " not in text
    Path(logfile).write_text(text + "\n")
    print(text)
    return fig, fastest


def plot(rows, vpts, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    order = sorted(POINTS, key=lambda p: vpts[p])
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=80)
    for r in rows:
        ax.plot([vpts[p] for p in order], [r["f"][p] / 1e9 for p in order], ".-", lw=0.8, ms=2.5,
                color=plt.cm.viridis(r["code"] / (NCODES - 1)))
    ax.axhspan(bands.BAND_LO_GHZ, bands.BAND_HI_GHZ, color="0.9", zorder=0)
    for p in ("flo", "fmid", "fhi"):
        ax.axvline(vpts[p], color="0.6", lw=0.5, ls="--")
    ax.axvspan(vpts["c_lo"], vpts["c_hi"], color="0.95", zorder=0)
    for t in (4.0, 6.0):
        ax.axhline(t, color="r", lw=0.5)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"ring tuning curves, {corner}, codes 0 (top) to 31", fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--codes", help="design work only: comma-separated codes (no rows printed)")
    ap.add_argument("--check", help="also rerun these codes (comma-separated) at a 1 ps step and "
                    "8 periods, as separate runs, and print the differences (design check)")
    a = ap.parse_args(argv)
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()

    def log(msg):
        print(f"[{time.time() - t0:6.0f} s] {msg}", flush=True)

    # the divider's search runs beside the band table, in its own thread, from the moment the
    # end codes are under way; SLOTS keeps the two at MAX_PROCS ngspice runs together
    dex = ThreadPoolExecutor(max_workers=1)
    dfut = []

    def start_divider():
        dfut.append(dex.submit(divider_fmax, work, header, netlist, vdd, log))

    try:
        spice.check_cells(Path(netlist), ["inj_mux", "starved_inv", "cap_bank", "divider",
                                          "sel_gate", "pfd", "outbuf"])
        # the bits' source resistance, measured before the divider's thread starts (one ngspice
        # at a time; later decks read it from bitdrive's cache)
        bitdrive.resistance(str(work), header, log)
        vpts, info = control_points(work, header, netlist, vdd)
        log("control points: " + ", ".join(f"{p} {vpts[p]:.4f}" for p in POINTS))
        if not (0 < vpts["end_lo"] < vpts["flo"] < vpts["fmid"] < vpts["fhi"] < vpts["end_hi"] < vdd):
            raise RuntimeError("control points out of order")
        codes = list(range(NCODES)) if not a.codes else [int(c) for c in a.codes.split(",")]
        rows = band_table(work, header, netlist, vdd, vpts, codes, log,
                          side=None if a.codes else start_divider)
        log("band table done")
        if a.codes:
            for r in rows:
                print(r["code"], " ".join(f"{p} {r['f'][p] / 1e9:.4f}" for p in POINTS),
                      f"S {r['s']:.3f}")
            return 0
        if a.check:
            worst = reference_check(work, header, netlist, vdd, vpts, rows,
                                    [int(c) for c in a.check.split(",")], log)
            log(f"check: largest difference {100 * worst:.3f} %")
        if not dfut:
            raise RuntimeError("the divider's search was not started")
        div_fmax = dfut[0].result()
        log("divider done")
        fig, fastest = report(rows, vpts, info, corner, work / "bands.log", div_fmax)
        plot(rows, vpts, work / f"tuning_{corner}.png", corner)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"osc: FAILED: {e}", file=sys.stderr)
        return 1
    finally:
        dex.shutdown(wait=True)
    fig["bench_minutes"] = (time.time() - t0) / 60
    fig["trap_retries"] = spice.trap_retries()
    for key, val in fig.items():
        print(f"{key} = {val:.6g}" if isinstance(val, float) else f"{key} = {val}")
    if fastest > div_fmax:
        print(f"osc: FAILED: the sequencer counts {fastest / 1e9:.3f} GHz, above the divider's "
              f"{div_fmax / 1e9:.1f} GHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
