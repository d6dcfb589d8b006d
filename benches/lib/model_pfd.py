"""The PFD's reset timing and the lock sense's thresholds, measured on the transistors and set on
model/pfd.va (the loop model's gated PFD with the lock-sense flags).

measure(work, header, netlist, vdd, log) -> figures; model_params(figs, work, vdd, log) -> pfd.va's
parameters; model_line(p) -> its .model line. Figures (seconds), on the transistors (measure) and
on the model (model_figures), by one procedure (sweep):
  on_up, on_dn   UP's and DN's on-time: the PFD's `up` and `dn` outputs (the nets that lock_sense
                 takes and that drive the pump's DN switch and, through upb, its UP switch; upb
                 and dnb are not read), rising to falling crossing at vdd/2, at coincident inputs
                 (refc and fb at vdd/2 together)
  rise_skew      dn's rising crossing after up's, at coincident inputs
  fall_skew      dn's falling crossing after up's, at coincident inputs (= rise_skew - on_up +
                 on_dn: reported, not solved for)
  thr_up         the lead dt = t(fb) - t(refc) > 0 (both at vdd/2 at the PFD's inputs) above which
                 ld_up reads 1 after the comparison
  thr_dn         the lag (dt < 0, given as a positive number) above which ld_dn reads 1
  also thr_up_bracket, thr_dn_bracket (the last brackets), dt0 (the measured input dt at target
  0), cycles (comparisons read), slow_flags (flags not yet on a rail at READ_EARLY).

Transistor deck (one per run, in WORK/pfd_runNN/): circuits/pfd.sp and circuits/lock_sense.sp
wired as circuits/rotrak_core.sp wires them (pfd: refc fb sel up upb dn dnb; lock_sense: refs fb
sel up dn ld_up ld_dn ld_cmp); the real pump (circuits/cpump.sp, code CODE through the bit
driver, the real bias block, its output held at the filter's forced mid level VC_FRAC vdd by a
source) as the load of up/upb/dn/dnb; the core's {cwire} on every net of the core that the deck
has (the ref pin, fb, sel, up, upb, dn, dnb, ld_up, ld_dn, ld_cmp, vbn, vbp, iin) and 1 fF on each
flag (the logic's input). ref: an ideal PWL (T_EDGE edges) through the clock buffer's measured
output resistance (benches/lib/bitdrive.py, CLOCK_CELL) onto the pin with {cwire}, then
circuits/refbuf.sp (refc to the PFD, refs to lock_sense). fb: a second refbuf copy driven the same
way (its own pin `fbp` with {cwire}), its refc output on fb: matched edges, so that the figures
are the PFD's and the lock sense's own asymmetry. The whole deck has no operating point that
ngspice finds, so the transient starts (uic) from the operating point of the bias, the idle pump
and both refbufs (op_deck, as benches/mismatch.py's op_deck); the PFD's and lock sense's nodes
start at 0 and settle with sel low before the first comparison.
sel: a PWL through the bit driver's resistance (bitdrive.source) with {cwire}, high from
SEL_BEFORE before each comparison's reference edge to SEL_AFTER after it, as the select gate
holds it in lock around the comparison. The real select gate (circuits/sel_gate.sp) is left out:
it makes sel from the ring's y, out and fb and the divider's `last`, so it needs the ring's fb
stage and mux in the deck (the lock_sense bench's deck), which would cost several times this
measurement's 45 s; what the figures need from sel is that it is high over the comparison and the
lock sense's sample (checked in every cycle from the earlier input to the last output fall and
sampling-clock rise) and low between comparisons (lock_sense precharges while sel is low and
samples before its precharge by construction, circuits/lock_sense.sp).

How these thresholds differ from the lock_sense bench (benches/blocks/lock_sense.py): that bench
makes fb with the ring's own fb stage (the starved inverter, its bank and keeper, opened at it and
driven from an ideal outd) and the mux, and sel and selm with the real select gate, so fb's edge
has the ring's slope and the PFD's front end answers it as in the core; here fb is a refbuf copy's
sharp edge, the same as refc's, and sel an ideal-timed PWL. Both read dt at the PFD's inputs (refc
and fb at vdd/2) and bisect each flag from 0. So these are the PFD and lock sense's figures for
matched edges (what the model block, which sees the model ring's own fb edge, stands for), not the
loop's view of them with the ring's slow fb edge.

Comparisons: cycles PERIOD apart, one comparison each (ref rises at T, fb at T + dt, both WP
wide). The flags are read READ_LATE after the cycle's reference edge (after the comparison's
sample, before the next cycle's), and once before at READ_EARLY: on the transistors a flag off the
rails at the late read, or on the other rail at the early read, fails the run (not settled
between comparisons); the model's flip-flops do not regenerate, so a model flag sampled at its
threshold is read at vdd/2, as the logic's input reads it. Every run starts with a warm-up cycle
(WARMUP, not read). The first run's premise cycles: dt = +FAR (ld_up must read 1, ld_dn 0), -FAR
(ld_dn 1, ld_up 0) and 0 (both 0: inside both thresholds; its measured dt is the offset dt0).
Each later run starts with the coincident pair (zero_pair: targets -dt0 -+ ZERO_HALF, both flags
must read 0), whose cycles give the on-times and skews at measured dt = 0 by linear
interpolation; the two later runs' figures must agree within REPEAT_TOL, and their mean is the
figure. Then the threshold tests, alternating: a lead for ld_up, then a lag for ld_dn. A lead
leaves ld_dn at 0 and a lag leaves ld_up at 0, so every test starts from the flag at 0 (the
lock_sense bench's bisections "from 0"). The three runs: COARSE targets (3 ps apart), then three
points inside each flag's bracket (0.75 ps apart), then two inside that (0.25 ps apart); the
threshold is the middle of the last bracket between the largest measured dt that read 0 and the
smallest that read 1 (a flag must be monotonic in dt over all its tests, and the last bracket no
wider than RES + DT_SLACK; a bracket still wider in measured dt after the three runs, since the
cycles' offsets spread its target width, is halved by up to EXTRA_HALVINGS runs more). Every
cycle's measured dt must lie within DT_TOL of its target, up and dn must each rise and fall once
in every comparison, sel must be high over it.

Model (model_params): pfd.va alone (model_deck), driven by ideal PWL sources of the same times
(its inputs have the target dt exactly), instances side by side where a run tries several
parameter sets, max step TMAX_MODEL. Solved in three steps (fixed counts):
  1. trst, dck, tdo: a scan of trst (TRST_SCAN, dck = tdo = 0) for the mean on-time, then Newton
     on on_dn, on_up - on_dn and fall_skew (= rise_skew - (on_up - on_dn)) with a
     finite-difference Jacobian at each step (ITER_ON steps at most, MAX_STEP_ON a parameter);
     dlsu and dlsd do not act on them.
  2. dlsu, dlsd: one cycle at +thr_up and one at -thr_dn, with a grid of delays (DLS_GRID, then
     DLS_FINE points in its bracket): the flag reads 1 below the delay that puts the model's
     threshold at the transistor's and 0 above it; the middle of the fine bracket.
  3. the model measured by the transistor's procedure (sweep); while a threshold is off by more
     than half TOL_THR, a secant step on its delay (ITER_THR at most).
A figure outside TOL_ON (on_up, on_dn, rise_skew) or TOL_THR (thr_up, thr_dn) raises MeasError.
The model's timing depends on the integrator's step (its latch and lag nodes are first-order):
with the parameters solved at tt at TMAX_MODEL = 0.25 ps, the model's figures at a 1 ps max step
lay within 0.12 ps of them, at 2.5 ps on_dn was 0.63 ps longer and thr_up 0.75 ps lower, at 5 ps
the on-times 1.1 to 1.7 ps longer and the thresholds 1.8 and 2.8 ps lower; so a loop model that
runs at a coarser step bound should have them solved at that step (model_params' tmax).
Cost (one thread, 2026-12-22): at tt measure 28.8 s (an operating point and three transient runs,
40 cycles, 11.2 k time points) and model_params 6.2 s (11 model runs), 35.0 s together; at ff,
ss, ss_cold and tt at 0.30 fF 29.6 to 33.6 s together, two such runs at a time.
"""
from __future__ import annotations

import os
import time

import numpy as np

from . import bitdrive, spice
from .model_meas import MeasError

CODE = 17                 # pump code: a mid code (the loop bench's at tt in both modes)
VC_FRAC = 4.0 / 7.0       # pump output: the filter's forced mid level (circuits/lpf.sp)
T_EDGE = 10e-12           # the ideal sources' edges (as the loop's reference source)
SEL_EDGE = 10e-12         # sel's source edges (its edge at the pins is the driver's RC)
LEAD = 0.5e-9             # first reference edge: the PFD's and lock sense's nodes, started at 0,
                          # settle with sel low before it
PERIOD = 0.45e-9          # between comparisons (nothing in this deck needs the 4 ns period); at tt
                          # a comparison's last change (ld_cmp's toggle) comes 320 ps after its
                          # reference edge, the flags' about 100 ps
WP = 200e-12              # ref and fb pulse width: both low for PERIOD - WP, so that each cell's
                          # precharge node recovers before the next edge
SEL_BEFORE = 100e-12      # sel rises this long before the reference edge (mid-edge; the earliest
                          # fb comes FAR before it) ...
SEL_AFTER = 220e-12       # ... and falls this long after it: past the latest fb (FAR), its reset
                          # pulse and the lock sense's sample (checked: sel_window)
READ_EARLY = 300e-12      # the flags read this long after the reference edge (after sel's fall)
READ_LATE = PERIOD - 20e-12   # and here, before the next cycle's edges: the reading
FLAG_LEVEL = 0.15         # a flag (or sel) read within this share of vdd of a rail
FAR = 40e-12              # premise cycles' |dt|: beyond both thresholds at every corner
ZERO_HALF = 0.4e-12       # the later runs' coincident pair: targets -off -+ this, off the first
                          # run's measured dt at target 0 (fb's net carries the core's wire load
                          # besides refbuf's own: 0.3 to 0.5 ps at 0.15 fF); the pair brackets
                          # dt = 0 at the inputs, where the on-times and skews are interpolated
                          # (linearly: near 0 they move by 0.5 to 0.7 ps per ps of dt, both, not
                          # as a shift of one input's edges, and the measured dt itself moves
                          # from 0.38 to 0.29 ps above target between targets 0 and -1 ps, tt)
PREMISE = ((FAR, "up"), (-FAR, "dn"), (0.0, "inside"))   # the first run's first cycles and what
                          # they must read: ld_up only, ld_dn only, neither
FLAGS_OF = {"up": (1, 0), "dn": (0, 1), "inside": (0, 0), "zero": (0, 0)}
WARMUP = 0.0              # every run's first cycle, not read: the first comparison after the start
                          # gave UP and DN on-times 1.5 and 1.7 ps longer than every later one at
                          # tt (the start's node voltages), whatever the lead
COARSE = tuple(float(x) * 1e-12 for x in np.arange(2.0, 30.0, 3.0))   # targets 2 .. 29 ps
SUBDIV = (4, 3)           # the later runs split each bracket into this many parts: 3 ps / 4 /
                          # 3 = 0.25 ps, the resolution asked for
RES = 0.25e-12            # the last bracket's width at most (measured dt), plus DT_SLACK
EXTRA_HALVINGS = 2        # runs after SUBDIV's that halve a flag's bracket still wider than that
                          # in measured dt (the loop bench at ff, N = 16 with the steering pump:
                          # ld_dn's last bracket 8.703 .. 9.056 ps after SUBDIV's runs)
DT_SLACK = 0.05e-12       # measured brackets differ from target ones by the cycles' offsets
DT_TOL = 1.5e-12          # a cycle's measured dt within this of its target (0.4 ps at 0.15 fF)
REPEAT_TOL = 0.1e-12      # the runs' coincident figures agree within this
EDGE_WIN = (-30e-12, 120e-12)   # up's and dn's rise looked for in this span about the cycle's
FALL_WIN = 150e-12        # earlier input edge; their fall within this after the rise
TMAX = 2e-12              # transistor max step (a trap is made again at TMAX / 2); at tt the
                          # figures at 1 ps lay within 0.09 ps of those at 2 ps (on_dn 0.09, the
                          # rest 0.04 or less), for 1.6 times the time
SAVE = "v(refc) v(fb) v(up) v(dn) v(ld_up) v(ld_dn) v(sel) v(xls.cku) v(xls.ckd)"
SAMPLE_CLOCKS = ("v(xls.cku)", "v(xls.ckd)")   # lock sense's sampling clocks (sel_window)
WIRE_NETS = ("ref", "fbp", "fb", "sel", "up", "upb", "dn", "dnb", "ld_up", "ld_dn", "ld_cmp",
             "vbn", "vbp", "iin")
TMAX_MODEL = 0.25e-12     # the model deck's max step: at 1 ps the on-times moved by up to 0.1 ps
                          # from one trst to the next 0.25 ps away (the steps' placement), at
                          # 0.25 ps they lie within 0.01 ps of a line (and of those at 0.1 ps)
TOL_ON = 0.2e-12          # model against transistor: on_up, on_dn, rise_skew
TOL_THR = 0.3e-12         # thr_up, thr_dn
ITER_ON = 8               # Newton steps on (trst, dck, tdo) at most
ITER_THR = 3              # secant steps on (dlsu, dlsd) at most, after the grids
STEP_ON = 0.5e-12         # the finite-difference steps of the on-time Jacobian
MAX_STEP_ON = 5e-12       # a Newton step's largest change of a parameter
DLS_GRID = tuple(x * 1e-12 for x in np.arange(4.0, 120.1, 4.0))   # the lock-sense delays' grid
DLS_FINE = 21             # the finer grid's points inside the first one's bracket (0.2 ps apart)
TRST_SCAN = tuple(x * 1e-12 for x in (2, 5, 10, 20, 40, 80, 160))   # the first scan of trst
MODEL_KEYS = ("trst", "dck", "tdo", "dlsu", "dlsd")
FIG_KEYS = ("on_up", "on_dn", "rise_skew", "fall_skew", "thr_up", "thr_dn")


# ---------------------------------------------------------------- stimulus
def cycle_times(n):
    return [LEAD + k * PERIOD for k in range(n)]


def pwl(points):
    pts = sorted(points)
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if not b > a:
            raise MeasError(f"PWL points out of order at {a:.6e} s")
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def pulses(vhi, spans, edge):
    """PWL of a pulse train: 0, and vhi in each (start, stop) span (mid-edge times)."""
    pts = [(0.0, 0.0)]
    for a, b in sorted(spans):
        pts += [(a - edge / 2, 0.0), (a + edge / 2, vhi), (b - edge / 2, vhi), (b + edge / 2, 0.0)]
    return pwl(pts)


def stimulus(dts, vdd):
    """(cycles [(T, dt)], ref, fb and sel PWL specs) for the targets dts."""
    cyc = list(zip(cycle_times(len(dts)), dts))
    ref = pulses(vdd, [(T, T + WP) for T, _ in cyc], T_EDGE)
    fb = pulses(vdd, [(T + dt, T + dt + WP) for T, dt in cyc], T_EDGE)
    sel = pulses(vdd, [(T - SEL_BEFORE, T + SEL_AFTER) for T, _ in cyc], SEL_EDGE)
    return cyc, ref, fb, sel


def tstop_of(cyc):
    return cyc[-1][0] + PERIOD


def run_targets(first, tests):
    """A run's plan [(target dt, role)]: the warm-up cycle, the cycles `first` ([(dt, role)]),
    then the up tests (leads, > 0) and the dn tests (lags, < 0) alternating, up first (role
    "test")."""
    ups = [t for t in tests if t > 0]
    dns = [t for t in tests if t < 0]
    out = [(WARMUP, "warm")] + list(first)
    for k in range(max(len(ups), len(dns))):
        out += [(x, "test") for x in ups[k:k + 1] + dns[k:k + 1]]
    return out


def zero_pair(off):
    """The coincident pair's plan entries about measured dt = 0, for an offset off of the
    measured dt over the target."""
    return [(-off - ZERO_HALF, "zero"), (-off + ZERO_HALF, "zero")]


def run_plan(run, plan, tag):
    """run(targets, tag) for a plan; the rows (the warm-up's dropped) with their roles."""
    rows = run([dt for dt, _ in plan], tag)
    if len(rows) != len(plan):
        raise MeasError(f"{tag}: {len(rows)} cycles read of {len(plan)}")
    for r, (_, role) in zip(rows, plan):
        r["role"] = role
    return [r for r in rows if r["role"] != "warm"]


# ---------------------------------------------------------------- analysis
def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), linear between samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not rising:
        v, level = -v, -level
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def one_in(x, lo, hi, what):
    s = x[(x > lo) & (x < hi)]
    if s.size != 1:
        raise MeasError(f"{s.size} {what} in {lo * 1e9:.4f} .. {hi * 1e9:.4f} ns (one expected)")
    return float(s[0])


def level_at(t, v, at, vdd):
    """1 or 0 when v at time `at` lies within FLAG_LEVEL vdd of a rail, else None."""
    x = float(np.interp(at, t, v))
    if x > (1 - FLAG_LEVEL) * vdd:
        return 1
    if x < FLAG_LEVEL * vdd:
        return 0
    return None


def sel_window(t, sel, lo, hi, vdd, what):
    """sel high (within FLAG_LEVEL vdd of vdd) over every sample in [lo, hi]."""
    w = (t >= lo) & (t <= hi)
    if not np.any(w) or float(np.min(sel[w])) < (1 - FLAG_LEVEL) * vdd:
        raise MeasError(f"{what}: sel not high from {lo * 1e9:.4f} to {hi * 1e9:.4f} ns")


def analyse(t, d, cyc, vdd, what, ref="v(refc)", fb="v(fb)", clocks=SAMPLE_CLOCKS, strict=True):
    """Per cycle: the measured input dt, up's and dn's rise and fall, the flags at READ_LATE.
    Premises: the transient reached its end; one crossing of each kind in its window; dt within
    DT_TOL of its target; sel high from the earlier input to the last output fall and sampling
    clock rise (`clocks`, vectors in d; none in the model); the flags settled: on a rail at the
    late read (strict; else read at vdd/2: the model's) and, if on a rail at the early read, at
    the same level there."""
    spice.check_reached(t, tstop_of(cyc), what)
    h = vdd / 2
    x = {n: (crossings(t, d[n], h), crossings(t, d[n], h, rising=False))
         for n in (ref, fb, "v(up)", "v(dn)") + tuple(clocks)}
    rows = []
    for k, (T, dt) in enumerate(cyc):
        c = f"{what}, cycle {k + 1} (dt {dt * 1e12:+.2f} ps)"
        tr = one_in(x[ref][0], T - 20e-12, T + 60e-12, f"reference rises ({c})")
        tf = one_in(x[fb][0], T + dt - 20e-12, T + dt + 60e-12, f"fb rises ({c})")
        dm = tf - tr
        if abs(dm - dt) > DT_TOL:
            raise MeasError(f"{c}: measured dt {dm * 1e12:+.3f} ps, more than "
                            f"{DT_TOL * 1e12:.2f} ps off its target")
        t0 = min(tr, tf)
        e = {}
        for n in ("up", "dn"):
            r = one_in(x[f"v({n})"][0], t0 + EDGE_WIN[0], t0 + EDGE_WIN[1], f"{n} rises ({c})")
            f = one_in(x[f"v({n})"][1], r, r + FALL_WIN, f"{n} falls ({c})")
            e[n] = (r, f)
        last = max(e["up"][1], e["dn"][1])
        for n in clocks:
            last = max(last, one_in(x[n][0], t0, t0 + READ_EARLY, f"{n} rises ({c})"))
        sel_window(t, d["v(sel)"], t0 - 20e-12, last + 10e-12, vdd, c)
        fl = {}
        for n in ("ld_up", "ld_dn"):
            late = level_at(t, d[f"v({n})"], tr + READ_LATE, vdd)
            early = level_at(t, d[f"v({n})"], tr + READ_EARLY, vdd)
            if late is None and strict:
                raise MeasError(f"{c}: {n} off the rails {READ_LATE * 1e12:.0f} ps after the "
                                "reference edge (not settled before the next comparison)")
            if late is None:
                # the model's flip-flop has no regeneration: sampled at its threshold it holds a
                # level between the rails, which the logic's input reads at vdd/2
                late = int(float(np.interp(tr + READ_LATE, t, d[f"v({n})"])) > h)
            if early is not None and early != late:
                raise MeasError(f"{c}: {n} read {early} at {READ_EARLY * 1e12:.0f} ps and {late} "
                                f"at {READ_LATE * 1e12:.0f} ps after the reference edge")
            fl[n] = late
        rows.append({"dt": dt, "dt_meas": dm, "up": e["up"], "dn": e["dn"],
                     "ld_up": fl["ld_up"], "ld_dn": fl["ld_dn"], "slow": any(
                         level_at(t, d[f"v({n})"], tr + READ_EARLY, vdd) is None
                         for n in ("ld_up", "ld_dn"))})
    return rows


def check_flags(rows, what):
    """Premise cycles (FLAGS_OF their role): +FAR sets ld_up only, -FAR ld_dn only, the
    coincident ones neither."""
    for r in rows:
        want = FLAGS_OF.get(r["role"])
        if want is not None and (r["ld_up"], r["ld_dn"]) != want:
            raise MeasError(f"{what}: at dt {r['dt_meas'] * 1e12:+.2f} ps ({r['role']}) ld_up, "
                            f"ld_dn read {(r['ld_up'], r['ld_dn'])}, not {want}")


def timing_at_zero(rows, what):
    """on_up, on_dn, rise_skew, fall_skew at coincident inputs: linear between the two cycles
    of role "zero", whose measured dt must bracket 0."""
    zs = sorted((r for r in rows if r["role"] == "zero"), key=lambda r: r["dt_meas"])
    if len(zs) != 2:
        raise MeasError(f"{what}: {len(zs)} coincident cycles, not 2")
    a, b = zs[0], zs[-1]
    if not (a["dt_meas"] <= 0 <= b["dt_meas"]) or not b["dt_meas"] > a["dt_meas"]:
        raise MeasError(f"{what}: the coincident cycles' dt {a['dt_meas'] * 1e12:+.3f}, "
                        f"{b['dt_meas'] * 1e12:+.3f} ps do not bracket 0")

    def figs(r):
        (ur, uf), (dr, df) = r["up"], r["dn"]
        return np.array([uf - ur, df - dr, dr - ur, df - uf])

    w = -a["dt_meas"] / (b["dt_meas"] - a["dt_meas"])
    v = (1 - w) * figs(a) + w * figs(b)
    return dict(zip(("on_up", "on_dn", "rise_skew", "fall_skew"), map(float, v)))


def bracket(rows, flag):
    """(largest measured |dt| of the flag's tests that read 0, smallest that read 1, and the
    targets of both); the tests are the leads for ld_up, the lags for ld_dn, as positive numbers.
    Raises MeasError when the flag is not monotonic in dt or either side is missing."""
    sign = 1 if flag == "ld_up" else -1
    pts = sorted((sign * r["dt_meas"], r[flag], sign * r["dt"]) for r in rows
                 if sign * r["dt"] > 0 and r["role"] == "test")
    zeros = [p for p in pts if p[1] == 0]
    ones = [p for p in pts if p[1] == 1]
    if not zeros or not ones:
        raise MeasError(f"{flag}: no bracket (reads {[p[1] for p in pts]} at "
                        f"{[round(p[0] * 1e12, 2) for p in pts]} ps)")
    lo, hi = zeros[-1], ones[0]
    if not lo[0] < hi[0]:
        raise MeasError(f"{flag}: not monotonic in dt (0 at {lo[0] * 1e12:.3f} ps, 1 at "
                        f"{hi[0] * 1e12:.3f} ps)")
    return lo[0], hi[0], lo[2], hi[2]


def interior(lo, hi, n):
    """The n - 1 points that split (lo, hi) into n equal parts."""
    return [lo + (hi - lo) * k / n for k in range(1, n)]


def sweep(run, log, what, timing=True):
    """The search of the module docstring: run(targets, tag) -> rows of analyse. Returns the
    figures (thresholds, and with timing the on-times and skews, averaged over the runs)."""
    allrows, tim = [], []
    tests = list(COARSE) + [-x for x in COARSE]
    first = list(PREMISE)
    for level in range(len(SUBDIV) + 1):
        tag = f"{what} {level + 1}"
        rows = run_plan(run, run_targets(first, tests), tag)
        check_flags(rows, tag)
        if level == 0:
            off = [r["dt_meas"] - r["dt"] for r in rows if r["role"] == "inside"][0]
            first = zero_pair(off)
        elif timing:
            tim.append(timing_at_zero(rows, tag))
        allrows += rows
        bu = bracket(allrows, "ld_up")
        bd = bracket(allrows, "ld_dn")
        if level < len(SUBDIV):
            n = SUBDIV[level]
            tests = interior(bu[2], bu[3], n) + [-x for x in interior(bd[2], bd[3], n)]
    for extra in range(EXTRA_HALVINGS):
        # a bracket still wider than RES + DT_SLACK in measured dt (the cycles' offsets spread
        # its target width): halve that flag's target bracket, one more run, a fixed count
        wide = [(b, sign) for b, sign in ((bu, 1), (bd, -1)) if b[1] - b[0] > RES + DT_SLACK]
        if not wide:
            break
        tests = [sign * x for b, sign in wide for x in interior(b[2], b[3], 2)]
        tag = f"{what} {len(SUBDIV) + 2 + extra}"
        rows = run_plan(run, run_targets(first, tests), tag)
        check_flags(rows, tag)
        if timing:
            tim.append(timing_at_zero(rows, tag))
        allrows += rows
        bu = bracket(allrows, "ld_up")
        bd = bracket(allrows, "ld_dn")
    for b, flag in ((bu, "ld_up"), (bd, "ld_dn")):
        if b[1] - b[0] > RES + DT_SLACK:
            raise MeasError(f"{what}: {flag}'s last bracket {b[0] * 1e12:.3f} .. "
                            f"{b[1] * 1e12:.3f} ps, wider than {RES * 1e12:.2f} ps")
    figs = {"thr_up": 0.5 * (bu[0] + bu[1]), "thr_dn": 0.5 * (bd[0] + bd[1]),
            "thr_up_bracket": (bu[0], bu[1]), "thr_dn_bracket": (bd[0], bd[1]),
            "cycles": len(allrows), "slow_flags": sum(r["slow"] for r in allrows)}
    if timing:
        for k in tim[0]:
            vals = [x[k] for x in tim]
            if max(vals) - min(vals) > REPEAT_TOL:
                raise MeasError(f"{what}: {k} differs by {(max(vals) - min(vals)) * 1e12:.3f} ps "
                                "between the runs")
            figs[k] = float(np.mean(vals))
        figs["dt0"] = off
    log(f"{what}: " + describe(figs))
    return figs


def describe(f):
    out = []
    if "on_up" in f:
        out.append(f"on_up {f['on_up'] * 1e12:.3f} ps, on_dn {f['on_dn'] * 1e12:.3f} ps, rise "
                   f"skew {f['rise_skew'] * 1e12:+.3f} ps, fall skew {f['fall_skew'] * 1e12:+.3f}"
                   " ps")
    if "thr_up" in f:
        bu, bd = f["thr_up_bracket"], f["thr_dn_bracket"]
        out.append(f"thr_up {f['thr_up'] * 1e12:.3f} ps ({bu[0] * 1e12:.3f} .. "
                   f"{bu[1] * 1e12:.3f}), thr_dn {f['thr_dn'] * 1e12:.3f} ps ({bd[0] * 1e12:.3f} "
                   f".. {bd[1] * 1e12:.3f}); {f['cycles']} comparisons")
    return "; ".join(out)


# ---------------------------------------------------------------- transistor deck
OP_NODES = ("vbn", "vbp", "refc", "refs", "fb", "fbs")
OP_PREFIXES = ("xbias.", "xcp.", "xrb.", "xfb.")


def op_deck(header, netlist, vdd, rdrv):
    """The operating point of the bias, the idle pump (switches off, output at VC_FRAC vdd, code
    CODE) and both reference buffers with their pins low, as benches/mismatch.py's op_deck: the
    whole deck has none that ngspice finds (its transient's operating point fails), so its
    transient starts from these node voltages (uic; the PFD's and lock sense's nodes start at 0
    and settle while sel is low before the first comparison; the first cycles set the flags)."""
    return "\n".join([
        "* operating point of bias, pump and the refbufs (written by benches/lib/model_pfd.py)",
        f".include {header}", f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vbn vbp bias",
        bitdrive.bus(CODE, 6, "c", rdrv, "{vdd}"),
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
        f"Vout iin 0 {VC_FRAC * vdd:.6f}",
        "Vref ref 0 0", "Xrb vdd 0 ref refc refs refbuf",
        "Vfbp fbp 0 0", "Xfb vdd 0 fbp fb fbs refbuf",
        "Cw_vbn vbn 0 {cwire}", "Cw_vbp vbp 0 {cwire}",
        ".nodeset v(xbias.ng)=0.31 v(xbias.pg)=0.35",
        ".control", "set num_threads=1", "set filetype=binary", "op", "write op.raw", ".endc",
        ".end", ""])


def ic_lines(op, vdd):
    """.ic lines from the operating point (dict name -> 1-point array): OP_NODES and every node
    under OP_PREFIXES; the supply and the pump's high code bits at vdd."""
    out = []
    for name, v in sorted(op.items()):
        n = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in n or n == "time":
            continue
        if n in OP_NODES or n.startswith(OP_PREFIXES):
            out.append(f".ic v({n})={float(v[0]):.6g}")
    for n in OP_NODES + ("xbias.ng", "xbias.pg"):
        if not any(ln.startswith(f".ic v({n})=") for ln in out):
            raise MeasError(f"the operating point holds no {n}")
    out += [f".ic v({n})={vdd:.6g}" for n in
            ["vdd"] + [f"c{i}" for i in range(6) if (CODE >> i) & 1]]
    return out


def transistor_deck(header, netlist, dts, vdd, rref, rdrv, tmax, ics):
    cyc, ref, fb, sel = stimulus(dts, vdd)
    L = ["* PFD + lock sense timing (written by benches/lib/model_pfd.py)",
         f".include {header}", f".include {netlist}",
         "Vdd vdd 0 {vdd}",
         "* ref: the clock buffer's resistance onto the pin, then refbuf",
         bitdrive.source("ref", ref, rref),
         "Xrb vdd 0 ref refc refs refbuf",
         "* fb: a second refbuf copy driven the same way (its refc output is fb)",
         bitdrive.source("fbp", fb, rref),
         "Xfb vdd 0 fbp fb fbs refbuf",
         "* sel as the select gate holds it around each comparison, through the bit driver",
         bitdrive.source("sel", sel, rdrv),
         "Xpfd vdd 0 refc fb sel up upb dn dnb pfd",
         "Xls vdd 0 refs fb sel up dn ld_up ld_dn ld_cmp lock_sense",
         "* the load: the real pump at a mid code, its output at the forced mid level",
         "Xbias vdd 0 vdd vbn vbp bias",
         bitdrive.bus(CODE, 6, "c", rdrv, "{vdd}"),
         "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
         f"Vout iin 0 {VC_FRAC * vdd:.6f}",
         "* the core's wire loads and the logic's inputs"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in WIRE_NETS]
    L += [f"Cl_{n} {n} 0 1f" for n in ("ld_up", "ld_dn", "ld_cmp")]
    L += list(ics)
    L += [".option method=trap", ".control", "set num_threads=1", "set filetype=binary",
          f"save {SAVE}", f"tran 0.5p {tstop_of(cyc):.6e} 0 {tmax:.4e} uic", "write out.raw",
          ".endc", ".end", ""]
    return cyc, "\n".join(L)


class _Transistor:
    def __init__(self, work, header, netlist, vdd, log):
        self.work, self.header, self.netlist, self.vdd, self.log = work, header, netlist, vdd, log
        self.rref = bitdrive.resistance(work, header, log, cell=bitdrive.CLOCK_CELL)
        self.rdrv = bitdrive.resistance(work, header, log)
        self.n = 0
        self.points = 0
        folder = os.path.join(work, "pfd_op")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "op.sp")
        with open(path, "w") as f:
            f.write(op_deck(header, netlist, vdd, self.rdrv))
        # an operating point only: a singular matrix that gmin stepping resolves is not a failure
        spice.run(path, op_singular_ok=True)
        self.ics = ic_lines(spice.read_raw(os.path.join(folder, "op.raw")), vdd)

    def run(self, dts, what):
        self.n += 1
        folder = os.path.join(self.work, f"pfd_run{self.n:02d}")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "pfd.sp")
        raw = os.path.join(folder, "out.raw")
        cyc = []

        def write(step):
            if os.path.exists(raw):
                os.remove(raw)
            c, text = transistor_deck(self.header, self.netlist, dts, self.vdd, self.rref,
                                      self.rdrv, step, self.ics)
            cyc[:] = c
            with open(path, "w") as f:
                f.write(text)
            return path

        t0 = time.time()
        spice.run_trap_retry(write, TMAX, TMAX / 2, log=self.log)
        if not os.path.exists(raw):
            raise MeasError(f"{what}: no raw file written")
        d = spice.read_raw(raw)
        os.remove(raw)
        self.points += len(d["time"])
        rows = analyse(d["time"], d, cyc, self.vdd, what)
        self.log(f"{what}: {len(rows)} cycles, {len(d['time'])} points, "
                 f"{time.time() - t0:.1f} s; dt:ld_up ld_dn " + ", ".join(
                     f"{r['dt_meas'] * 1e12:+.2f}:{r['ld_up']}{r['ld_dn']}" for r in rows))
        return rows


def measure(work, header, netlist, vdd, log=print):
    """The transistor figures (module docstring) at the corner of header, from decks in work:
    {on_up, on_dn, rise_skew, fall_skew, thr_up, thr_dn} (s), with thr_up_bracket,
    thr_dn_bracket (the last brackets, s), dt0 (the measured input dt of the dt = 0 cycles),
    cycles, slow_flags (flags still off the rails at READ_EARLY), runs, points, seconds."""
    os.makedirs(work, exist_ok=True)
    t0 = time.time()
    tr = _Transistor(work, header, netlist, vdd, log)
    figs = sweep(tr.run, log, "transistor PFD")
    figs.update(runs=tr.n, points=tr.points, seconds=time.time() - t0)
    return figs


# ---------------------------------------------------------------- model
def model_line(p, name="pfd_m"):
    """The .model line of model/pfd.va from p = {trst, dck, tdo, dlsu, dlsd} (s; every key
    required: a missing one raises model_deck.ModelError)."""
    from .model_deck import ModelError
    missing = [k for k in MODEL_KEYS if k not in p]
    if missing:
        raise ModelError(f"the model PFD's parameters lack {', '.join(missing)}")
    if not (p["trst"] > 0 and p["dlsu"] > 0 and p["dlsd"] > 0):
        raise ModelError(f"the model PFD's trst, dlsu, dlsd must be positive: {p}")
    return (f".model {name} rotrak_pfd " + " ".join(f"{k}={p[k]:.6e}" for k in MODEL_KEYS))


def model_deck(osdi, params, dts, vdd, tmax=None):
    """pfd.va alone, driven by ideal PWL sources of the stimulus's times; params: one dict, or a
    list of dicts for as many instances side by side (outputs up_k, dn_k, ld_up_k, ...)."""
    from . import model_deck as md
    cyc, ref, fb, sel = stimulus(dts, vdd)
    plist = params if isinstance(params, list) else [params]
    L = ["* model/pfd.va alone (written by benches/lib/model_pfd.py)",
         f".param vdd={vdd:.6f}", "Vdd vdd 0 {vdd}",
         f"Vref ref 0 {ref}", f"Vfb fb 0 {fb}", f"Vsel sel 0 {sel}"]
    save = ["v(ref)", "v(fb)", "v(sel)"]
    for k, p in enumerate(plist):
        nodes = [f"{n}_{k}" for n in ("up", "dn", "ld_up", "ld_dn", "ld_cmp")]
        L += [f"Npfd{k} vdd 0 ref fb sel {' '.join(nodes)} pfd_m{k}", model_line(p, f"pfd_m{k}")]
        L += [f"Cl_{n} {n} 0 1f" for n in nodes]
        save += [f"v({n})" for n in nodes[:4]]
    L.append(md.control_block({"pfd": osdi}, tstop_of(cyc), tmax or TMAX_MODEL, " ".join(save)))
    return cyc, "\n".join(L)


class _Model:
    def __init__(self, work, vdd, osdi, log, tmax=None):
        self.work, self.vdd, self.osdi, self.log = work, vdd, osdi, log
        self.tmax = tmax or TMAX_MODEL
        self.n = 0
        self.seconds = 0.0

    def run(self, params, dts, what):
        """Rows of analyse for each instance (a list of rows per params in the list, or the
        rows of the one instance)."""
        from . import model_deck as md
        self.n += 1
        folder = os.path.join(self.work, "pfd_model")
        t0 = time.time()
        cyc, text = model_deck(self.osdi, params, dts, self.vdd, self.tmax)
        try:
            d, _ = md.run_deck(text, folder, "pfd_model")
        except (md.ModelError, spice.SimError) as e:
            raise MeasError(f"{what}: the model run failed: {e}") from e
        self.seconds += time.time() - t0
        out = []
        for k in range(len(params) if isinstance(params, list) else 1):
            dk = {"v(refc)": d["v(ref)"], "v(fb)": d["v(fb)"], "v(sel)": d["v(sel)"]}
            dk.update({f"v({n})": d[f"v({n}_{k})"] for n in ("up", "dn", "ld_up", "ld_dn")})
            out.append(analyse(d["time"], dk, cyc, self.vdd, f"{what} [{k}]", clocks=(),
                               strict=False))
        return out if isinstance(params, list) else out[0]


def model_figures(params, work, vdd, osdi, log=print, what="model PFD", tmax=None):
    """The model's figures measured as the transistor's (sweep) with parameters params (osdi:
    pfd.va's compiled path; tmax: the max step, TMAX_MODEL by default)."""
    m = _Model(work, vdd, osdi, log, tmax)
    return sweep(lambda dts, tag: m.run(params, dts, tag), log, what)


def _on_targets(f):
    """The three figures the on-time parameters solve for: on_dn (trst), on_up - on_dn (dck),
    fall_skew = rise_skew - (on_up - on_dn) (tdo)."""
    d = f["on_up"] - f["on_dn"]
    return np.array([f["on_dn"], d, f["rise_skew"] - d])


def model_params(figs, work, vdd, log=print, tmax=None):
    """pfd.va's parameters {trst, dck, tdo, dlsu, dlsd} (s) that reproduce the transistor figures
    figs (measure's dict), with the model's figures under "model", the errors under "error"
    (model minus transistor, s) and "seconds". tmax: the model decks' max step (TMAX_MODEL by
    default; the model's figures move with it, module docstring). Raises MeasError when a figure
    misses its tolerance."""
    from . import model_deck as md
    missing = [k for k in FIG_KEYS if k not in figs]
    if missing:
        raise MeasError(f"model_params: the transistor figures lack {', '.join(missing)}")
    os.makedirs(work, exist_ok=True)
    t0 = time.time()
    osdi = md.compile_va(work)["pfd"]
    m = _Model(work, vdd, osdi, log, tmax)
    zero_run = run_targets(zero_pair(0.0), [])
    # 1. on-times: a scan of trst alone (instances side by side in one run) for the mean on-time,
    # then Newton on (trst, dck, tdo) with a finite-difference Jacobian at every step (the four
    # instances of a step in one run), each step at most MAX_STEP_ON a parameter
    target = _on_targets(figs)

    def on_of(xs):
        ps = [{"trst": v[0], "dck": v[1], "tdo": v[2], "dlsu": 30e-12, "dlsd": 30e-12}
              for v in xs]
        rows = m.run(ps, [dt for dt, _ in zero_run], "model on-times")
        for rr in rows:
            for r, (_, role) in zip(rr, zero_run):
                r["role"] = role
        return [_on_targets(timing_at_zero(rr, "model on-times")) for rr in rows]

    scan = [np.array([tr, 0.0, 0.0]) for tr in TRST_SCAN]
    mean = [y[0] + 0.5 * y[1] for y in on_of(scan)]
    want = target[0] + 0.5 * target[1]
    if not (np.all(np.diff(mean) > 0) and mean[0] < want < mean[-1]):
        raise MeasError(f"model on-times: the mean on-time {want * 1e12:.3f} ps is outside the "
                        f"trst scan's {mean[0] * 1e12:.3f} .. {mean[-1] * 1e12:.3f} ps or the "
                        "scan is not monotonic")
    x = np.array([float(np.interp(want, mean, TRST_SCAN)), target[1], target[2] / np.log(2)])
    for it in range(ITER_ON + 1):
        ys = on_of([x] + [x + STEP_ON * np.eye(3)[i] for i in range(3)])
        y = ys[0]
        err = y - target
        log(f"model on-times, step {it}: trst {x[0] * 1e12:.3f} dck {x[1] * 1e12:+.3f} tdo "
            f"{x[2] * 1e12:+.3f} ps; on_dn, on_up - on_dn, fall skew off by "
            + ", ".join(f"{e * 1e12:+.3f}" for e in err) + " ps")
        if np.all(np.abs(err) < 0.25 * TOL_ON) or it == ITER_ON:
            break
        jac = np.column_stack([(ys[i + 1] - y) / STEP_ON for i in range(3)])
        dx = np.clip(np.linalg.solve(jac, -err), -MAX_STEP_ON, MAX_STEP_ON)
        x = x + dx
    p = {"trst": float(x[0]), "dck": float(x[1]), "tdo": float(x[2])}
    if p["trst"] <= 0:
        raise MeasError(f"model on-times: no positive reset delay ({p['trst']:.3e} s)")
    # 2. thresholds: ld_up's threshold moves with dlsu only, ld_dn's with dlsd only, both up with
    # their delay (a later sample finds the pulse reset). At the transistor's thresholds (one
    # cycle at +thr_up, one at -thr_dn) the flag reads 1 below the delay that puts the model's
    # threshold there and 0 above it: a grid of instances side by side finds that delay, a
    # finer grid inside the first one's bracket refines it; then the search of the transistor
    # (sweep) measures the model's thresholds and a secant step (slope from the last two, 1 at
    # first) corrects what is left, ITER_THR at most.
    goal = np.array([figs["thr_up"], figs["thr_dn"]])
    cyc = [WARMUP, goal[0], -goal[1]]
    lo = np.array([DLS_GRID[0]] * 2)
    hi = np.array([DLS_GRID[-1]] * 2)
    grids = [np.array([np.array(DLS_GRID)] * 2)]
    for g in range(2):
        grid = grids[-1]
        rows = m.run([dict(p, dlsu=float(u), dlsd=float(v)) for u, v in zip(*grid)], cyc,
                     "model lock-sense delays")
        for side, (flag, k) in enumerate((("ld_up", 1), ("ld_dn", 2))):
            reads = [r[k][flag] for r in rows]
            if reads[0] != 1 or reads[-1] != 0 or any(a < b for a, b in zip(reads, reads[1:])):
                raise MeasError(f"model {flag} at the transistor's threshold reads {reads} over "
                                f"delays {grid[side][0] * 1e12:.2f} .. {grid[side][-1] * 1e12:.2f}"
                                " ps (not 1 then 0)")
            j = reads.index(0)
            lo[side], hi[side] = grid[side][j - 1], grid[side][j]
        grids.append(np.array([np.linspace(lo[i], hi[i], DLS_FINE) for i in range(2)]))
    xs = [0.5 * (lo + hi)]

    def figs_at(v):
        q = dict(p, dlsu=float(v[0]), dlsd=float(v[1]))
        return sweep(lambda dts, tag: m.run(q, dts, tag), lambda s: None, "model PFD")

    got = [figs_at(xs[0])]
    for it in range(ITER_THR + 1):
        err = np.array([got[-1]["thr_up"], got[-1]["thr_dn"]]) - goal
        log(f"model thresholds, step {it}: dlsu {xs[-1][0] * 1e12:.3f} dlsd "
            f"{xs[-1][1] * 1e12:.3f} ps; thr_up, thr_dn off by "
            + ", ".join(f"{e * 1e12:+.3f}" for e in err) + " ps")
        if np.all(np.abs(err) < 0.5 * TOL_THR) or it == ITER_THR:
            break
        slope = np.ones(2)
        if len(xs) > 1:
            dxs = xs[-1] - xs[-2]
            dys = np.array([got[-1]["thr_up"] - got[-2]["thr_up"],
                            got[-1]["thr_dn"] - got[-2]["thr_dn"]])
            ok = np.abs(dxs) > 0.05e-12
            slope[ok] = np.clip(dys[ok] / dxs[ok], 0.3, 3.0)
        xs.append(xs[-1] - err / slope)
        got.append(figs_at(xs[-1]))
    p.update(dlsu=float(xs[-1][0]), dlsd=float(xs[-1][1]))
    got = got[-1]
    log("model PFD: " + describe(got))
    # 3. the last evaluation is the whole set measured the transistor's way
    err = {k: got[k] - figs[k] for k in FIG_KEYS}
    for k, e in err.items():
        log(f"pfd {k}: transistor {figs[k] * 1e12:.3f} ps, model {got[k] * 1e12:.3f} ps, error "
            f"{e * 1e12:+.3f} ps")
    bad = [k for k in ("on_up", "on_dn", "rise_skew") if abs(err[k]) > TOL_ON]
    bad += [k for k in ("thr_up", "thr_dn") if abs(err[k]) > TOL_THR]
    log(f"model PFD: {m.n} runs, {time.time() - t0:.1f} s; " + model_line(p))
    if bad:
        raise MeasError("the model PFD misses " + ", ".join(
            f"{k} by {err[k] * 1e12:+.3f} ps" for k in bad))
    p["model"] = got
    p["error"] = err
    p["seconds"] = time.time() - t0
    return p
