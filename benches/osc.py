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
   for its settling time (T_START for the first, from the supply ramp; T_SET for the others at
   first) plus N_PERIODS + 1.2 periods of its guessed frequency.  The frequency of a level is the
   mean period between the rising mid-supply crossings of `out` in its window (after its settling
   time), from the first whose period lies within SETTLE_TOL of the window's last (settled): a
   ring that is still settling (after the step from c_lo to flo vpg falls by about 0.35 V, which
   takes about 0.5 ns) has its leading periods left out, and the level's settling time grows by
   as much for the codes that follow.  Trap, vdd ramped from 0 in 20 ps (the ramp starts the
   ring; a corner every picosecond keeps the steps on it short), max step for the fastest level f
   (tstep_free): 1/(STEPS_PER_CYCLE f) (the tool notes: 50 steps a cycle for a frequency) at most
   TSTEP_CAP, or, where coarser (f below 6.9 GHz), 1/(STEPS_SLOW f) at most TSTEP_CAP_SLOW.  A run
   that falls into the kit's step trap ("Timestep too small") goes again once at half the step
   (spice.run_trap_retry, the handling of every bench); a second fall fails the bench.  The band
   bits b0..b4 are driven through the kit logic cell's output resistance (benches/lib/bitdrive.py),
   measured at the corner.  The codes run in code_order: the lowest from a rough guess, the
   highest from the lowest's frequencies scaled by the bank's rule (guess_from), their step's
   slow branch taken at twice and 1.5 times the guess (the guesses can be half and a third
   slow), every other between two measured codes (guess_between).  A level with fewer than N_PERIODS settled
   periods, or a step coarser than STEP_SLACK times the rule at the measured frequency, makes
   the run go again with the measured frequencies (at most MAX_RUNS runs; a level still settling
   at its end settles for all of its length in the next, as c_lo does at ss, where the ring takes
   about 2.5 ns to settle after the step from end_lo).  --check CODES reruns codes as separate
   runs (the whole divider) at a fixed 1 ps step and 8 periods after 0.6 ns and prints the
   differences.
3. The divider alone (an ideal clock, 10 ps edges or a fifth of the period, rstb released after
   0.3 ns; nsel and rstb through the logic cell's resistance) at DIV_MARGIN times the fastest
   frequency that the sequencer counts, N = 16 and N = 24 (two runs): the division holds when the
   `last` pulses come N clock periods apart, `div` has a period of N clock periods and `last` is
   one clock period wide (within 20 %).  The fastest counted frequency is band 0 at fmid (the
   binary search can visit it) or any band at fhi (the Kd count).  The bench fails (exit 1) when
   either N fails there: the divider then counts right at every frequency that the sequencer
   counts, with 10 % to spare, given the premise that a divider that divides at a clock divides
   at every slower one down to the slowest band (a premise, not run at every frequency; the
   slow-clock leak at ss is the failure note "The divider miscounts with a slow clock at ss").
   No highest clock is sought: divider_check_ghz is the clock it was run at.
4. Prints band_low_ghz, band_high_ghz, band_overlap_pct (specification, rows band_low, band_high,
   band_overlap: the band edges are the frequencies at the two ends of the reach),
   band_overlap_compliance_pct (the same rule with the edges at the ends of the compliance range),
   the forced levels, and for each target (4.0 GHz at N = 16, 6.0 GHz at N = 24) the band that the
   sequencer keeps (the slowest whose count at fmid is at least 85), its error at fmid, the steps
   to its neighbours, S at mid (the parabola through flo, fmid, fhi), the counts at flo and fhi,
   the pump code by the sequencer's integer formula and the exact one, the divider's check and
   divider_load_err_pct (below); writes the band table to $SIGNOFF_DIR/bands.log and stdout, and
   the tuning curves to $SIGNOFF_DIR/tuning_CORNER.png.  It fails (exit 1) on a failed
   simulation or measure.

Loads: the ring carries the blocks that load it in rotrak_core, as the core wires them: the
divider's clock pin (clock = out), the select gate (clock = y, the mux's output; out = out;
inj_en = 0 so its output is idle), the PFD (fb input, sel = 0) and the output buffer driving
20 fF; out and fb carry their wire loads {cwire}, as local nets of the core do
(docs/failures/osc-stand-in-loads.md).
The ring sees the divider only through its clock stage, so the free runs carry that stage in the
divider's place (clock_stage: the devices on the clock pin, and the devices on the node they
drive as gate loads), built from the corner's divider netlist at every run; the whole divider,
whose fast inner edges cost most of a run's time, is run once, at the lowest code (the least
bank capacitance, where its share of the load is largest), through the same levels at the same
step, and the bench fails when any of that code's seven frequencies moves by more than
DIV_LOAD_TOL (printed as divider_load_err_pct).

Options: --codes LIST (design work: only these codes; the rows are then not printed).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lib import bands  # noqa: E402
from lib import bitdrive  # noqa: E402
from lib import spice  # noqa: E402

RING = ROOT / "circuits" / "ring.sp"
NCODES = 32
STEPS_PER_CYCLE = 50    # max step 1/(50 f) (tool notes: 50 steps a cycle for a frequency)
STEP_SLACK = 1.10       # a run whose step is coarser than 1.10 x tstep_free(measured f) is rerun
TSTEP_CAP = 2e-12       # the cap of 1/(50 f) (the step trap: ASAP7 chains abort at 5 ps, 3 ps failed at ff)
STEPS_SLOW = 72         # a free run may go up to 1/(72 f) ...
TSTEP_CAP_SLOW = 6e-12  # ... at most 6 ps (slow runs; see tstep_free)
TSTEP_FLOOR = 0.5e-12
T_START = 0.4e-9        # start-up time left out of the frequency (first level of a run)
T_SET = 0.12e-9         # settling time left out after each step of vctrl (at first: settled)
SETTLE_TOL = 5e-4       # a level's periods count from the first within 0.05 % of its last
MAX_RUNS = 5            # runs of one code at most (reruns for a level still settling or a coarse step)
T_RAMP = 10e-12         # vctrl ramps between levels in this time
N_PERIODS = 2           # periods measured at each level (at least)
GUESS_SLOW = 0.97       # a code's guess: 0.97 of its neighbours' interpolated frequency
END_GUESS_SLOW = 0.85   # the highest code's guess: 0.85 of the lowest code's, scaled (guess_from)
PUMP_CODE = 32          # the "mid code" of the compliance sweep
PUMP_TOL = 0.10         # compliance: both currents within 10 % of their value at the forced mid
DIV_LOAD_TOL = 5e-4     # the clock stage in place of the divider: within 0.05 % at the lowest code
DIV_MARGIN = 1.10       # the divider is checked at 1.10 x the fastest counted frequency (docstring, item 3)
TARGETS = ((16, 4.0e9), (24, 6.0e9))
POINTS = ("end_lo", "c_lo", "flo", "fmid", "fhi", "c_hi", "end_hi")


def run_spice(deck, log):
    """spice.run on a deck of the bench (one ngspice run at a time: signoff runs -j 8 benches)."""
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
    vals = {k: op_vctrl(work, header, netlist, k, *jobs[k]) for k in jobs}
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
    """Max step of a free run whose fastest level is guessed at f: 1/(50 f) capped at TSTEP_CAP
    (as the divider's), or 1/(72 f) capped at TSTEP_CAP_SLOW where that is coarser, i.e. below
    6.9 GHz.  Trap's error on a ring's frequency grows with the square of (step x f), about
    3 x (step f)^2, so 1/(72 f) keeps every frequency within about 0.06 % of its figure at a fine
    step (the bench before took 1/(80 f) of guesses 10 % slow, i.e. the same), and 1/(50 f)
    within about 0.12 %.  The caps bound the exposure to the kit's step trap,
    which grows with the step (docs/failures/osc-step-cap-6ps.md, osc-bench-cost.md).

    slow_margin: the slow branch is taken at slow_margin times f, for a guess that is slow on
    purpose (band_table: 2 and 1.5 for the end codes' guesses, 1 / GUESS_SLOW for the others')."""
    fast = min(1.0 / (STEPS_PER_CYCLE * f), TSTEP_CAP)
    slow = min(1.0 / (STEPS_SLOW * slow_margin * f), TSTEP_CAP_SLOW)
    return max(max(fast, slow), TSTEP_FLOOR)


def next_tstep(tmax):
    """The max step of the rerun after a fall into the step trap: half the step (spice.
    run_trap_retry's one retry), None below TSTEP_FLOOR (the failure stands)."""
    nxt = 0.5 * tmax
    return nxt if nxt >= TSTEP_FLOOR * 0.999 else None


# the supply's ramp from 0 to vdd in 20 ps, drawn with a corner every picosecond: the corners are
# breakpoints, which keep the steps on the ramp short (without them the step trap struck on the
# ramp: docs/failures/osc-step-cap-6ps.md)
VDD_RAMP = " ".join(f"{k}p {{{k / 20:.2f}*vdd}}" for k in range(1, 21))


def subckt_body(text, name):
    """The ports and the element lines of .subckt `name` in a netlist's text (comments and blank
    lines left out; continuation lines are not expected in the project's cells)."""
    m = re.search(r"^\s*\.subckt\s+" + name + r"\s+([^\n]*)\n(.*?)^\s*\.ends", text, re.S | re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in the netlist")
    ports = [p for p in m.group(1).split() if "=" not in p]
    lines = [ln.split("$")[0].strip() for ln in m.group(2).splitlines()]
    lines = [ln for ln in lines if ln and ln[0] not in "*"]
    if any(ln.startswith("+") for ln in lines):
        raise RuntimeError(f".subckt {name}: continuation lines are not read by this bench")
    return ports, lines


def clock_stage(text, name="divider", clk_index=2, outputs=("div", "last")):
    """The divider's load on the ring (its clock pin) as a sub-circuit of the same ports, NAME_clk_load:
    the devices whose gate is the clock pin, as they stand (the clock stage), and the devices
    whose gate is a node that the clock stage drives (ck), with their drain and source on their
    bulk's rail, and the capacitors on those nodes; the outputs held low through 1 kOhm.  The
    rest of the divider, which the ring sees only through ck's devices, is left out; the bench
    checks that at the code where the load weighs most (divider_load_err_pct, main).  Raises when
    the clock pin touches a device's drain or source (a pass gate: not a gate load), when no
    device has it as its gate, or when an output is not a port."""
    ports, lines = subckt_body(text, name)
    clk = ports[clk_index].lower()
    rails = {ports[0].lower(), ports[1].lower()}
    devs = []
    for ln in lines:
        w = ln.split()
        if w[0][0].lower() == "n":
            if len(w) < 6:
                raise RuntimeError(f"{name}: device line not read: {ln}")
            devs.append(w)
    first = [w for w in devs if w[2].lower() == clk]
    if not first:
        raise RuntimeError(f"{name}: no device has the clock pin {clk} as its gate")
    if any(clk in (w[1].lower(), w[3].lower(), w[4].lower()) for w in devs):
        raise RuntimeError(f"{name}: the clock pin {clk} reaches a drain, source or bulk")
    driven = {n.lower() for w in first for n in (w[1], w[3])} - rails - {clk}
    if not driven:
        raise RuntimeError(f"{name}: the clock stage drives no node")
    out = [f".subckt {name}_clk_load " + " ".join(ports)]
    out += [" ".join(w) for w in first]
    for w in devs:
        if w[2].lower() in driven and w not in first:
            out.append(" ".join([w[0], w[4], w[2], w[4]] + w[4:]))
    for ln in lines:
        w = ln.split()
        if w[0][0].lower() == "c" and ({w[1].lower(), w[2].lower()} & (driven | {clk})):
            out.append(ln)
    for port in outputs:
        if port.lower() not in [q.lower() for q in ports]:
            raise RuntimeError(f"{name}: no output port {port}")
        out.append(f"R{name}_hold_{port} {port} {ports[1]} 1k")
    out.append(f".ends {name}_clk_load")
    return "\n".join(out) + "\n"


def osc_deck(work, header, netlist, code, vc, tag, tstop, tmax, load=None):
    """The free-running ring at one code, loaded as in rotrak_core; load: None for the whole
    divider, or clock_stage's sub-circuit text in its place."""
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
* ref stands for refbuf's refc and refs, held low in a free run: the buffer's outputs sit
* at the rail with no edge, so its six static devices are left out (each costs a time point)
Vref ref 0 0
Vsel sel 0 0
{bits}Xring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y ring
* the ring's loads in rotrak_core: divider ({'whole' if load is None else 'its clock stage'}) and
* select gate (inj_en = 0), PFD (sel = 0), output buffer driving 20 fF
{'' if load is None else load}Xdiv vdd vss out vss vdd div last {'divider' if load is None else 'divider_clk_load'}
Xsel vdd vss last y ref vss selx out fb selmx sel_gate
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


def stepped_deck(work, header, netlist, code, segs, tag, tmax, load=None):
    """One transient for one code: vctrl steps through the levels of segs, a list of
    (vctrl, t_begin, t_end); returns (deck, data)."""
    pwl = []
    for k, (vc, t0, t1) in enumerate(segs):
        pwl.append(f"{t0 + (T_RAMP if k else 0):.6e} {vc:.6f}")
        pwl.append(f"{t1:.6e} {vc:.6f}")
    deck, data = osc_deck(work, header, netlist, code, segs[0][0], tag, segs[-1][2], tmax, load)
    text = deck.read_text().replace(f"Vc vctrl 0 {segs[0][0]:.6f}", "Vc vctrl 0 PWL(" + " ".join(pwl) + ")")
    deck.write_text(text)
    return deck, data


def first_settle(vpts):
    """Each level's settling time before its window (run_levels): T_START for the lowest level
    (from the supply ramp), T_SET for the others; measure_code lengthens a level's where its
    periods show that the ring had not settled."""
    low = min(vpts, key=lambda p: vpts[p])
    return {p: T_START if p == low else T_SET for p in vpts}


def plan_levels(vpts, guess, settle=None):
    """The levels of one stepped run, from the lowest vctrl up: a list of (vctrl, t_begin, t_end),
    each level its settling time (settle, by default first_settle) plus N_PERIODS + 1.2 periods of
    its guessed frequency long, times rounded to 7 digits as the deck writes them."""
    settle = first_settle(vpts) if settle is None else settle
    segs, t = [], 0.0
    for p in sorted(vpts, key=lambda p: vpts[p]):
        dur = settle[p] + (N_PERIODS + 1.2) / guess[p]
        segs.append((vpts[p], t, t + dur))
        t += dur
    return [(v, float(f"{a:.6e}"), float(f"{b:.6e}")) for v, a, b in segs]


def settled(w, tol=None):
    """The crossings of a level's window from the first whose period lies within tol (SETTLE_TOL)
    of the window's last period: the leading periods of a ring that is still settling after the
    step of vctrl are left out (ss_cold code 1 after the step to flo: 209.95, 184.14, 180.51,
    180.18, then 180.15 ps)."""
    tol = SETTLE_TOL if tol is None else tol
    w = np.asarray(w, dtype=float)
    per = np.diff(w)
    k = 0
    while k < len(per) - 1 and abs(per[k] / per[-1] - 1) > tol:
        k += 1
    return w[k:]


def run_levels(work, header, netlist, vdd, code, vpts, segs, tmax, settle, load=None, tag=None):
    """One stepped transient of `code` through the levels segs (plan_levels) at max step tmax;
    returns ({point: the crossings of `out` in its window}, the max step run).  The window of a
    level: from its settling time (settle) after its start to its end."""
    order = sorted(vpts, key=lambda p: vpts[p])
    tag = tag or f"osc_c{code:02d}"
    made = {}

    def write(step):
        made["data"] = stepped_deck(work, header, netlist, code, segs, tag, step, load)[1]
        return str(work / f"{tag}.sp")

    # ASAP7's step trap (docs/failures/step-trap-cause.md): the one handling of every bench
    # (spice.run_trap_retry), once more at half the step; a second fall, or a step below
    # TSTEP_FLOOR, stands.  The failed log stays as TAG_trap.log.
    _, tmax = spice.run_trap_retry(write, tmax, next_tstep(tmax), log=print,
                                   log_path=str(work / f"{tag}.log"))
    data = made["data"]
    arr = np.loadtxt(data)
    if arr.ndim != 2 or arr.shape[1] < 2:
        raise RuntimeError(f"{tag}: no waveform in {data}")
    tt, v = arr[:, 0], arr[:, 1]
    if tt[-1] < segs[-1][2] * (1 - 1e-6):
        raise RuntimeError(f"{tag}: transient stopped at {tt[-1]:.4e} s, short of {segs[-1][2]:.4e} s")
    data.unlink()
    tc = bands.crossings(tt, v, vdd / 2)
    wins = {}
    for k, p in enumerate(order):
        _, t0, t1 = segs[k]
        wins[p] = tc[(tc >= t0 + settle[p]) & (tc <= t1)]
    return wins, tmax


def step_ok(tmax, res):
    """Whether a run's max step tmax keeps to the rule (tstep_free) at its fastest level's
    measured frequency, within STEP_SLACK; a step at TSTEP_FLOOR passes."""
    return tmax <= STEP_SLACK * tstep_free(max(res.values())) or tmax <= TSTEP_FLOOR * 1.001


def judge_levels(wins, segs, order, settle, guess, last, tag):
    """One run's levels judged (measure_code): wins (point -> crossings of its window, run_levels),
    segs (plan_levels) and order (the points from the lowest vctrl up) of the run.  Returns
    ({point: frequency} of the levels with N_PERIODS settled periods, whether the run must go
    again); updates settle (a level whose leading periods were left out settles until its first
    settled crossing; one still settling at its end, for all of its length) and guess (the
    measured frequency, or 0.9 of what an unfinished level showed, or half the guess where it
    showed under one period; on the last run that fails)."""
    res, again = {}, False
    for k, p in enumerate(order):
        w = wins[p]
        ws = settled(w)
        if len(ws) < len(w):     # the ring settled later: so much longer for what follows
            settle[p] = max(settle[p], float(ws[0] - segs[k][1]))
        if len(ws) >= N_PERIODS + 1:
            res[p] = (len(ws) - 1) / (ws[-1] - ws[0])
            guess[p] = res[p]
            continue
        again = True
        if len(ws) < len(w):     # still settling at the level's end: all of it settles
            settle[p] = max(settle[p], segs[k][2] - segs[k][1])
        if len(w) >= 2:          # a frequency from what was seen, a little slow for margin
            guess[p] = 0.9 * (len(w) - 1) / (w[-1] - w[0])
        elif last:
            raise RuntimeError(f"{tag}: the ring did not oscillate at {p}")
        else:
            guess[p] *= 0.5
    return res, again


def measure_code(work, header, netlist, vdd, code, vpts, f_guess, slow_margin=1.0, load=None,
                 tag=None, settle=None):
    """Frequencies of one code at every point of vpts, from one transient in which vctrl steps
    from the lowest level up (run_levels): a step up turns the mirror's input device on harder,
    which pulls vpg down, whereas after a step down only the diode's own shrinking current pulls
    vpg up; at the supply ramp Cpg carries vpg up with vdd, so the lowest level starts settled.
    Each level holds for its settling time plus N_PERIODS + 1.2 periods of its guessed frequency;
    a level's frequency is the mean period of the settled crossings of its window (settled).
    settle (point -> s, first_settle by default; band_table passes one for all codes) grows,
    for this run's rerun and the codes after it, where a level's leading periods were left out.
    Reruns (MAX_RUNS runs at most) with the measured frequencies when a level showed fewer than
    N_PERIODS settled periods (a level still settling at its end then settles for all of its
    length) or the step was coarser than STEP_SLACK times tstep_free at the fastest level's
    measured frequency.  Returns (the
    frequencies, (the levels, the max step) of the run that gave them)."""
    order = sorted(vpts, key=lambda p: vpts[p])
    guess = {p: f_guess[p] for p in order}
    settle = first_settle(vpts) if settle is None else settle
    tag = tag or f"osc_c{code:02d}"
    for attempt in range(MAX_RUNS):
        segs = plan_levels(vpts, guess, settle)
        used = dict(settle)
        tmax = tstep_free(max(guess.values()), slow_margin if attempt == 0 else 1.0)
        wins, tmax = run_levels(work, header, netlist, vdd, code, vpts, segs, tmax, used, load,
                                tag)
        res, again = judge_levels(wins, segs, order, settle, guess, attempt == MAX_RUNS - 1, tag)
        if not again and step_ok(tmax, res):
            return res, (segs, tmax, used)
    raise RuntimeError(f"{tag}: no clean measure after {MAX_RUNS} runs")


def frequencies_of(wins, tag):
    """Each level's mean frequency from the settled crossings of its window (run_levels,
    settled); fails on a level with fewer than N_PERIODS settled periods."""
    res = {}
    for p, w in wins.items():
        ws = settled(w)
        if len(ws) < N_PERIODS + 1:
            raise RuntimeError(f"{tag}: {max(len(ws) - 1, 0)} settled periods at {p}, fewer than "
                               f"{N_PERIODS}")
        res[p] = (len(ws) - 1) / (ws[-1] - ws[0])
    return res


def f_guess_for(code):
    """A rough frequency at fmid by code: the lowest code's first guess, and by its ratio between
    two codes the highest code's (guess_from).  It sets a run's length and step; a wrong guess
    costs a rerun only."""
    return 0.65 / (100e-12 + 12e-12 * code)     # tt's ring, 35 % slow (ss_cold is slower)


def code_order(codes):
    """The order in which band_table runs the codes: the lowest and the highest, then each
    interval's middle, breadth first, so that every code after the first two lies between two
    codes already measured."""
    cs = sorted(set(codes))
    if not cs:
        raise ValueError("no codes")
    order = [cs[0]] + ([cs[-1]] if len(cs) > 1 else [])
    spans = [(0, len(cs) - 1)]
    while spans:
        nxt = []
        for lo, hi in spans:
            if hi - lo > 1:
                mid = (lo + hi) // 2
                order.append(cs[mid])
                nxt += [(lo, mid), (mid, hi)]
        spans = nxt
    return order


def guess_between(meas, code, slow=None):
    """Guessed frequencies of `code` at every point, from the nearest measured codes below and
    above it: each point's period interpolated linearly in the code (the bank's capacitance is
    linear in the code), GUESS_SLOW of the frequency (slow, so that a level rather holds too
    long than too short)."""
    slow = GUESS_SLOW if slow is None else slow
    below = [c for c in meas if c < code]
    above = [c for c in meas if c > code]
    if not below or not above:
        raise ValueError(f"code {code} does not lie between two measured codes")
    lo, hi = max(below), min(above)
    x = (code - lo) / (hi - lo)
    return {p: slow / ((1 - x) / meas[lo][p] + x / meas[hi][p]) for p in meas[lo]}


def guess_from(meas_code, code_meas, code):
    """Guessed frequencies of `code` from one measured code: its frequencies scaled by the ratio
    of f_guess_for at the two codes, END_GUESS_SLOW of that.  The ratio is the bank's, and the
    corner nearly cancels in it (docs/failures/osc-bench-cost.md); a guess too fast costs a
    rerun only."""
    r = f_guess_for(code) / f_guess_for(code_meas)
    return {p: END_GUESS_SLOW * r * f for p, f in meas_code.items()}


def band_table(work, header, netlist, vdd, vpts, codes, log, load=None):
    """Frequencies of every code at every point of vpts (name -> vctrl), one stepped run a code,
    in code_order: the lowest code from a rough guess (f_guess_for), the highest from the
    lowest's frequencies (guess_from; the bank's ratio moves with the corner, so the guess can
    be a third slow, at ff), their step's slow branch taken at twice and 1.5 times the guess, every
    other from its measured neighbours (guess_between), its step at the interpolated frequency
    (the guess over GUESS_SLOW)."""
    order = code_order(codes)
    meas, plans = {}, {}
    settle = first_settle(vpts)
    for k, c in enumerate(order):
        if k == 0:
            fm = f_guess_for(c)
            g = {p: fm * max(0.3, 1 + 1.5 * (vpts[p] - vpts["fmid"])) for p in vpts}
            meas[c], plans[c] = measure_code(work, header, netlist, vdd, c, vpts, g, 2.0, load,
                                                       settle=settle)
        elif k == 1:
            meas[c], plans[c] = measure_code(work, header, netlist, vdd, c, vpts,
                                             guess_from(meas[order[0]], order[0], c), 1.5, load,
                                             settle=settle)
            log(f"end codes {order[:2]} done")
        else:
            meas[c], plans[c] = measure_code(work, header, netlist, vdd, c, vpts,
                                             guess_between(meas, c), 1 / GUESS_SLOW, load,
                                             settle=settle)
    rows = []
    for c in codes:
        f = {p: meas[c][p] for p in POINTS}
        kd, s, _ = bands.kd_and_s([vpts["flo"], vpts["fmid"], vpts["fhi"]],
                                  [f["flo"], f["fmid"], f["fhi"]])
        kd2 = (1 / f["fhi"] - 1 / f["flo"]) / (vpts["fhi"] - vpts["flo"])
        rows.append(dict(code=c, f=f, kd=kd, s=s, kd_seq=kd2))
    return rows, plans


def load_check(rows, plans, run):
    """The premise of the divider's clock-stage load (clock_stage): the lowest code of the table
    (the least bank capacitance, where the divider's share of the load is largest) run again with
    the whole divider, through the same levels at the same max step: run(code, segs, tmax)
    returns its frequencies.  Returns (the largest relative difference over the points, the
    whole run's frequencies)."""
    low = min(rows, key=lambda r: r["code"])
    segs, tmax, settle = plans[low["code"]]
    whole = run(low["code"], segs, tmax, settle)
    if set(whole) != set(low["f"]):
        raise RuntimeError("the whole divider's run measured other points")
    return max(abs(low["f"][p] / whole[p] - 1) for p in low["f"]), whole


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
    for c, p in jobs:
        f = one((c, p))[1]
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
    tag = f"div_{f / 1e9:.3f}g_n{n}"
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


def fastest_count(rows):
    """The fastest frequency that the sequencer counts: the lowest code of the table (band 0)
    at fmid, which the binary search can visit, or any band at fhi (the Kd count)."""
    if not rows:
        raise ValueError("no band table")
    low = min(rows, key=lambda r: r["code"])
    return max([low["f"]["fmid"]] + [r["f"]["fhi"] for r in rows])


def divider_check(f_count, run, log):
    """The divider's check from two runs: run(f, nsel) (divider_run) at DIV_MARGIN x f_count,
    N = 16 (nsel 0) and N = 24 (nsel 1), both run whatever the first gives.  Returns (the clock,
    {16: divides, 24: divides})."""
    if not f_count > 0:
        raise ValueError(f"no fastest counted frequency to check the divider at ({f_count})")
    f = DIV_MARGIN * f_count
    ok = {}
    for nsel, n in ((0, 16), (1, 24)):
        ok[n] = bool(run(f, nsel))
        log(f"divider alone at {f / 1e9:.3f} GHz ({DIV_MARGIN:.2f} x the fastest count "
            f"{f_count / 1e9:.3f} GHz): N {n} {'divides' if ok[n] else 'FAILS'}")
    return f, ok


def report(rows, vpts, info, corner, logfile, div):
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
        # the logic's rule on its three counts (c_lo, c_mid over 160 cycles, c_hi doubled:
        # bands.logic_counts); this bench does not run the RC calibration, so the code is at the
        # nominal trim (bands.TRIM_NOM)
        kl, km, kh = bands.logic_counts(r["f"]["flo"], r["f"]["fmid"], r["f"]["fhi"], ndiv)
        code = bands.pump_code(kl, kh, km)
        exact = bands.pump_code_exact(r["kd_seq"], ndiv)
        s_up = steps.get(c)            # to the next slower band
        s_dn = steps.get(c - 1)        # from the next faster band
        cal_ok = kl <= bands.N_KD and ch >= bands.N_COUNT and kh > kl   # the logic's Kd check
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
    fastest = fastest_count(rows)
    f_div, ok = div
    fig["fastest_count_ghz"] = fastest / 1e9
    fig["divider_check_ghz"] = f_div / 1e9
    fig["divider_n16_ok"] = int(ok[16])
    fig["divider_n24_ok"] = int(ok[24])
    lines.append(f"fastest counted frequency {fastest / 1e9:.3f} GHz (band 0 at fmid or a band at "
                 f"fhi); the divider alone at {f_div / 1e9:.3f} GHz ({DIV_MARGIN:.2f} times it): "
                 + ", ".join(f"N {n} {'divides' if ok[n] else 'FAILS'}" for n in (16, 24)))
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


def verdict(load_err, div, fastest):
    """The bench's own failures after its figures: the divider's clock stage off the whole
    divider by more than DIV_LOAD_TOL, or the divider alone failing at either N at
    DIV_MARGIN x the fastest count (div: divider_check's answer)."""
    bad = []
    if not load_err <= DIV_LOAD_TOL:
        bad.append(f"the divider's clock stage moves the lowest code by {100 * load_err:.4f} % "
                   f"against the whole divider (at most {100 * DIV_LOAD_TOL:.3f} %)")
    f_div, ok = div
    failed = [n for n in (16, 24) if not ok[n]]
    if failed:
        bad.append(f"the divider alone does not divide by N = {' and '.join(map(str, failed))} at "
                   f"{f_div / 1e9:.3f} GHz, {DIV_MARGIN:.2f} times the fastest frequency that the "
                   f"sequencer counts ({fastest / 1e9:.3f} GHz)")
    return bad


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

    try:
        spice.check_cells(Path(netlist), ["inj_mux", "starved_inv", "cap_bank", "divider",
                                          "sel_gate", "pfd", "outbuf"])
        # the bits' source resistance, measured once (later decks read it from bitdrive's cache)
        bitdrive.resistance(str(work), header, log)
        vpts, info = control_points(work, header, netlist, vdd)
        log("control points: " + ", ".join(f"{p} {vpts[p]:.4f}" for p in POINTS))
        if not (0 < vpts["end_lo"] < vpts["flo"] < vpts["fmid"] < vpts["fhi"] < vpts["end_hi"] < vdd):
            raise RuntimeError("control points out of order")
        codes = list(range(NCODES)) if not a.codes else [int(c) for c in a.codes.split(",")]
        load = clock_stage(Path(netlist).read_text())
        rows, plans = band_table(work, header, netlist, vdd, vpts, codes, log, load)
        log("band table done")

        def whole_run(code, segs, tmax, settle):
            tag = f"osc_c{code:02d}_whole"
            wins, used = run_levels(work, header, netlist, vdd, code, vpts, segs, tmax, settle,
                                    None, tag)
            if used != tmax:
                log(f"{tag}: run at {used * 1e12:.2f} ps after the step trap, the clock stage's "
                    f"at {tmax * 1e12:.2f} ps")
            return frequencies_of(wins, tag)

        load_err, _ = load_check(rows, plans, whole_run)
        log(f"the divider's clock stage against the whole divider at code {min(codes)}: "
            f"{100 * load_err:.4f} % at most")
        if a.codes:
            for r in rows:
                print(r["code"], " ".join(f"{p} {r['f'][p] / 1e9:.4f}" for p in POINTS),
                      f"S {r['s']:.3f}")
            return 0
        if a.check:
            worst = reference_check(work, header, netlist, vdd, vpts, rows,
                                    [int(c) for c in a.check.split(",")], log)
            log(f"check: largest difference {100 * worst:.3f} %")
        div = divider_check(fastest_count(rows),
                            lambda f, nsel: divider_run(work, header, netlist, vdd, f, nsel), log)
        log("divider done")
        fig, fastest = report(rows, vpts, info, corner, work / "bands.log", div)
        fig["divider_load_err_pct"] = 100 * load_err
        plot(rows, vpts, work / f"tuning_{corner}.png", corner)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"osc: FAILED: {e}", file=sys.stderr)
        return 1
    fig["bench_minutes"] = (time.time() - t0) / 60
    fig["trap_retries"] = spice.trap_retries()
    for key, val in fig.items():
        print(f"{key} = {val:.6g}" if isinstance(val, float) else f"{key} = {val}")
    bad = verdict(load_err, div, fastest)
    for msg in bad:
        print(f"osc: FAILED: {msg}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
