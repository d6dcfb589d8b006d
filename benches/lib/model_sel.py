"""The select gate's timing for the loop model: the transistor gate's delays at the corner and
model/selgate.va's parameters that reproduce them.

measure(work, header, netlist, vdd, log) -> figures (seconds):
  t_set_sel, t_set_selm   y's rise (the ring's mux output, the gate's clk) to sel's / selm's rise
  t_rel_sel               the later of refs' and out's rises to sel's fall (comparison A, the
                          order of lock: out later)
  t_rel_selm              the later of refs' and fb's rises to selm's fall (A: refs later)
  t_rel_sel_ref           the same as t_rel_sel with refs the later input (comparison B)
  t_rel_selm_ref_b        the same as t_rel_selm in B (refs later than fb, as in A)
  t_rel_selm_fb           the same as t_rel_selm with fb the later input (comparison C)
  t_rel_sel_c             t_rel_sel in C (out later, as in A)
  t_set_sel_b, t_set_selm_b, t_set_sel_c, t_set_selm_c   the set delays in B and C
  gap_a_sel, gap_a_selm, gap_b_sel, gap_b_selm, gap_c_sel, gap_c_selm
                          later minus earlier input's mid-supply crossing of each release (s, > 0
                          by the premise check: the input named as the later one is later)
  ring_*                  the ring's edges that the stimulus copies (below)
  and "stim": the input nodes' edges as the gate saw them (mid-supply times, 10-90 % times,
  levels), from which model_params drives the model with the same edges.
All times at vdd/2. Every input edge is built from the ring's own (ring_edges, below).

Deck (gate_deck): circuits/sel_gate.sp with its core loads: sel into the PFD's and lock_sense's sel
inputs (circuits/pfd.sp with refc and fb, circuits/lock_sense.sp with refs, fb and the PFD's up and
dn, as circuits/rotrak_core.sp wires them; the pump that the PFD's outputs drive does not load sel
and is left out, {cwire} on up, upb, dn, dnb and the flags), selm into circuits/inj_mux.sp's sel
input (its a input on fb, its ref input on refc, its output on a node of its own with y's {cwire}:
the mux's output is not the driven y), refs also into circuits/rc_cal.sp (idle: cal_en = 0, trim 0,
its vbn tied low, as no device of it takes vbn), {cwire} on every net as the core has it. The
reference pin from an ideal PWL (10 ps edges, as the hand-back bench's) through the clock buffer's
resistance (bitdrive.CLOCK_CELL) into circuits/refbuf.sp; last and inj_en through the bit driver
(bitdrive.source); y, out and fb, the ring's nodes, from PWL sources through the bit driver's
resistance, with the ring's edges.

Ring edges (ring_edges): one free-running transient of circuits/ring.sp with the loads that
benches/lib/model_meas.py's ring_meas puts on it (divider, select gate, PFD, lock sense, output
buffer into 20 fF, {cwire} on out and fb), at band RING_BAND and an ideal control of vdd/2, sel
low; from its last whole period: each node's low and high levels, each edge's 10-90 % time of its
own swing, and the delays between the ring's successive edges (y rise -> out fall -> fb rise ->
y fall -> out rise -> fb fall -> y rise). Band 8 at vdd/2 runs near 5 GHz at tt, between the two
targets (4 and 6 GHz); the same band and control at every corner, so at ss the edges are slower and
at ff faster than the band search's pick would give (the corner's band is not searched here: that
would take the filter's levels and several ring runs).

Stimulus (plan): three comparisons, each a lock-like cycle of the ring after an arming phase (y
low with last high, as in cycle N - 2, then y's rise in cycle N - 1: the set):
  A (lock): fb rises, refs rises WAIT_A later (a fast ring waits), y falls the ring's fb-rise to
    y-fall delay after refs (the mux passes the reference), out and fb follow with the ring's
    delays: refs later than fb (selm), out later than refs (sel).
  B: the ring runs on (y falls the ring's delay after fb's rise), refs rises LATE_B after out's
    rise, fb is held high until HOLD_B after refs: refs later than out and than fb.
  C: refs rises EARLY_C before fb's rise, y falls after refs as in A: fb later than refs (selm),
    out later than fb (sel).
last rises LAST_LEAD before the arming y fall and falls LAST_AFTER after out's fall in the set
cycle (the divider's `last` falls just after that edge); refs is low at every set. The reference
pin's edge is placed REFBUF_LEAD before the refs time that the plan wants; the measured refs edge
is the one the figures use, and the premise checks hold the order and a margin (MIN_GAP).

Premises (gate_figures): sel and selm low before each set and exactly one rise of each in the set
window, starting after y's rise (the edge meant, not y's fall); the input named as the later one
crossed vdd/2 at least MIN_GAP after the other, and sel (selm) still above 0.8 vdd when the later
input reached 20 % of its swing (the release waited for it); exactly one fall of each output in
the release window. Any miss raises MeasError.

model_params(figs, work, vdd, log) -> {tset, tsetm, trel, trelm}: the VA block alone in a deck
of ideal PWL sources with the gate's input edges (figs["stim"]: same mid-supply times, 10-90 %
times and levels), measured by the same gate_figures; a secant on each of the four lags (each
figure depends on its own lag), at most N_ITER runs, until t_set_sel, t_set_selm, t_rel_sel and
t_rel_selm are each within TOL of the transistor's; else MeasError. The B and C figures are logged
as checks, not fitted: one lag an output makes the model's release the same from either input,
and it misses the transistor's there by up to 10 ps (docs/failures/model-select-gate-order.md).
model_line(p) -> ".model sel_m rotrak_selgate tset=... tsetm=... trel=... trelm=...".
Instance line of the model (node order of model/selgate.va):
  Nsel vdd 0 last y ref inj_en sel out fb selm sel_m
"""
from __future__ import annotations

import math
import os

import numpy as np

from . import bitdrive, spice
from .model_meas import MeasError, subckt_ports

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CIRC = os.path.join(ROOT, "circuits")

RING_BAND = 8            # the ring's band for its edges (near 5 GHz at tt at vdd/2)
RING_TSTOP = 1.1e-9      # the free run: start-up and about four periods at the slowest corner
RING_TMAX = 2e-12        # the ring's max step (the step trap's limit, tool notes)
GATE_TMAX = 1e-12        # the gate deck's max step: 0.3 ps figures from interpolated crossings
MODEL_TMAX = 0.25e-12    # the model deck's max step (its lags are a few ps)
REF_EDGE = 10e-12        # the reference pin's PWL edge (the hand-back bench's T_EDGE)
BIT_EDGE = 20e-12        # last's PWL edge (a logic cell's output, as the bits' ramps)
REFBUF_LEAD = 12e-12     # the pin's edge this much before the plan's refs time (refbuf's delay)
WAIT_A = 30e-12          # A: refs after fb's rise (a fast ring waits for the reference)
LATE_B = 30e-12          # B: refs after out's rise
HOLD_B = 60e-12          # B: fb held high this long after refs (past both releases)
EARLY_C = 20e-12         # C: refs before fb's rise
LAST_LEAD = 30e-12       # last rises this long before the arming fall of y
LAST_AFTER = 20e-12      # last falls this long after out's fall in the set cycle
REF_HIGH = 150e-12       # the reference pin high this long after the release's last input
T_UP = 20e-12            # the supply and every source ramp up from 0 over this (no operating
                         # point of the loaded gate at full supply converged)
START = 60e-12           # reset phase: ref and out high from T_UP (sel and selm cleared)
NEAR = 20e-12            # a run's input edge lies this near the plan's time (the drive's RC)
MIN_GAP = 8e-12          # the later input at least this much after the other
TOL = 0.3e-12            # the model's figures within this of the transistor's
N_ITER = 8               # model runs at most (the first at the neutral lags)
LN2 = math.log(2.0)
FIT_KEYS = (("t_set_sel", "tset"), ("t_set_selm", "tsetm"), ("t_rel_sel", "trel"),
            ("t_rel_selm", "trelm"))
MODEL_KEYS = ("tset", "tsetm", "trel", "trelm")
RING_SEQ = (("y", True), ("out", False), ("fb", True), ("y", False), ("out", True),
            ("fb", False), ("y", True))   # the ring's edges in order from a rise of y


def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level (rising or falling)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if rising:
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        i = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _first_after(c, t0, what):
    k = c[c > t0]
    if k.size == 0:
        raise MeasError(f"{what}: no crossing after {t0 * 1e12:.2f} ps")
    return float(k[0])


def edge_width(t, v, t50, lo, hi, rising):
    """The 10-90 % time (of the swing lo..hi) of the edge whose mid-supply crossing is t50: the
    last 10 % (90 % falling) crossing before t50 to the first 90 % (10 %) one after it."""
    a, b = (lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo))
    if not rising:
        a, b = b, a
    ca = crossings(t, v, a, rising)
    cb = crossings(t, v, b, rising)
    ca, cb = ca[ca <= t50], cb[cb >= t50]
    if ca.size == 0 or cb.size == 0:
        raise MeasError(f"edge at {t50 * 1e12:.2f} ps: no 10/90 % crossing around it")
    return float(cb[0] - ca[-1])


def ring_edge_figures(t, y, out, fb, vdd):
    """The ring's edges from a free run: the last whole period that starts at a rise of y with a
    whole period before it. Returns {'delay': [six delays of RING_SEQ's steps], 'period',
    'levels': {node: (lo, hi)}, 'width': {(node, rising): 10-90 % time}}; the period must agree
    with the one before within 0.5 % (the run has settled)."""
    t = np.asarray(t, float)
    wav = {"y": np.asarray(y, float), "out": np.asarray(out, float), "fb": np.asarray(fb, float)}
    half = vdd / 2
    cr = {(n, r): crossings(t, wav[n], half, r) for n in wav for r in (True, False)}
    yr = cr[("y", True)]
    if yr.size < 4:
        raise MeasError(f"ring free run: {yr.size} rises of y, fewer than 4")
    t0 = float(yr[-2])
    p_last, p_prev = yr[-1] - yr[-2], yr[-2] - yr[-3]
    if abs(p_last / p_prev - 1) > 5e-3:
        raise MeasError(f"ring free run not settled: periods {p_prev * 1e12:.2f} and "
                        f"{p_last * 1e12:.2f} ps")
    times = [t0]
    for n, r in RING_SEQ[1:]:
        times.append(_first_after(cr[(n, r)], times[-1], f"ring {n} {'rise' if r else 'fall'}"))
    if abs(times[-1] - yr[-1]) > 1e-13:
        raise MeasError("ring free run: the edges after a rise of y are not in the ring's order")
    sel = (t >= t0) & (t <= times[-1])
    levels = {n: (float(wav[n][sel].min()), float(wav[n][sel].max())) for n in wav}
    width = {}
    for (n, r), tk in zip(RING_SEQ[1:], times[1:]):
        lo, hi = levels[n]
        if hi - lo < 0.5 * vdd:
            raise MeasError(f"ring free run: {n} swings {lo:.3f} to {hi:.3f} V, under vdd/2")
        width[(n, r)] = edge_width(t, wav[n], tk, lo, hi, r)
    return {"delay": list(np.diff(times)), "period": float(times[-1] - t0), "levels": levels,
            "width": width}


def ring_deck(header, netlist, tmax, rdrv):
    """The free-running ring with ring_meas's loads, band RING_BAND, vctrl = vdd/2."""
    bits = bitdrive.bus(RING_BAND, 5, "b", rdrv, "{vdd}")
    return f"""* select gate timing: the ring's edges (written by benches/lib/model_sel.py)
.include {header}
.include {netlist}
.include {os.path.join(CIRC, 'ring.sp')}
* the supply ramped from 0 (as ring_meas's deck: no operating point of a running ring)
Vdd vdd 0 PWL(0 0 20p {{vdd}})
Vc vctrl 0 {{vdd/2}}
{bits}
* free run: the reference and the mux's select low; the loads as ring_meas's
Vref ref 0 0
Vsel sel 0 0
Xring vdd 0 vctrl ref sel b0 b1 b2 b3 b4 out fb y ring
Xdiv vdd 0 out 0 vdd div last divider
Xsel vdd 0 last y ref 0 selx out fb selmx sel_gate
Xpfd vdd 0 ref fb 0 up upb dn dnb pfd
Xls vdd 0 ref fb 0 up dn ld_up ld_dn ld_cmp lock_sense
Xbuf vdd 0 out clk_out outbuf
Cload clk_out 0 20f
Cw_out out 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
.option method=trap
.control
set num_threads=1
set filetype=binary
save v(y) v(out) v(fb)
tran 1p {RING_TSTOP:.6e} 0 {tmax:.3e}
write ring.raw
.endc
.end
"""


def ring_edges(work, header, netlist, vdd, rdrv, log=print):
    """Run the free ring (ring_deck) and return ring_edge_figures of it."""
    deck = os.path.join(work, "sel_ring.sp")
    raw = os.path.join(work, "ring.raw")

    def write(step):
        with open(deck, "w") as f:
            f.write(ring_deck(header, netlist, step, rdrv))
        return deck

    spice.run_trap_retry(write, RING_TMAX, RING_TMAX / 2, log=log)
    d = spice.read_raw(raw)
    spice.check_reached(d["time"], RING_TSTOP, "select gate: the ring's free run")
    return ring_edge_figures(d["time"], d["v(y)"], d["v(out)"], d["v(fb)"], vdd)


def plan(ring, vdd):
    """The stimulus: {'edges': {node: [(t50, rising, width, lo, hi)]}, 'init': {node: level},
    'cmp': [per comparison {'name', 't_set', 't_ref' (the plan's refs time), 'win' (set and
    release windows), 'later_sel', 'later_selm'}], 'tstop'}. Nodes y, out, fb (the ring's
    edges), last (BIT_EDGE), refp (the reference pin, REF_EDGE; times already REFBUF_LEAD early).
    Pure: the ring's delays and edges in, times out."""
    d_yr_of, d_of_fr, d_fr_yf, d_yf_or, d_or_ff, d_ff_yr = ring["delay"]
    lv, wd = ring["levels"], ring["width"]
    ed = {n: [] for n in ("y", "out", "fb", "last", "refp")}

    def edge(n, t, r):
        if n in ("y", "out", "fb"):
            lo, hi = lv[n]
            ed[n].append((t, r, wd[(n, r)], lo, hi))
        elif n == "last":
            ed[n].append((t, r, BIT_EDGE / 0.8, 0.0, vdd))
        else:
            ed[n].append((t - REFBUF_LEAD, r, REF_EDGE / 0.8, 0.0, vdd))

    # reset phase: ref, out and fb high (both resets) until START; y high
    init = {"y": lv["y"][1], "out": lv["out"][1], "fb": lv["fb"][1], "last": 0.0, "refp": vdd}
    edge("refp", START + REFBUF_LEAD, False)
    edge("out", START, False)
    t = START + 2 * d_or_ff       # the first arming fall of y
    cmps = []
    for name in ("A", "B", "C"):
        # arming: y falls (ck rises, `a` falls with last high), out rises, fb falls, y rises
        edge("last", t - LAST_LEAD, True)
        edge("y", t, False)
        edge("out", t + d_yf_or, True)
        edge("fb", t + d_yf_or + d_or_ff, False)
        ts = t + d_yf_or + d_or_ff + d_ff_yr
        edge("y", ts, True)                       # the set
        tof = ts + d_yr_of
        edge("out", tof, False)
        edge("last", tof + LAST_AFTER, False)
        tfr = tof + d_of_fr
        if name == "A":
            edge("fb", tfr, True)
            tr = tfr + WAIT_A
            tyf = tr + d_fr_yf
            tor = tyf + d_yf_or
            tff = tor + d_or_ff
            later = ("out", "refs")
        elif name == "B":
            edge("fb", tfr, True)
            tyf = tfr + d_fr_yf
            tor = tyf + d_yf_or
            tr = tor + LATE_B
            tff = tr + HOLD_B
            later = ("refs", "refs")
        else:
            tr = tfr - EARLY_C
            edge("fb", tfr, True)
            tyf = tr + d_fr_yf
            tor = tyf + d_yf_or
            tff = tor + d_or_ff
            later = ("out", "fb")
        edge("refp", tr, True)
        edge("y", tyf, False)
        edge("out", tor, True)
        edge("fb", tff, False)
        tyr = tff + d_ff_yr
        edge("y", tyr, True)
        trf = max(tor, tr) + REF_HIGH
        edge("refp", trf, False)
        cmps.append({"name": name, "t_set": ts, "t_ref": tr, "win_set": (t, tof + d_of_fr * 0.5),
                     "win_rel": (min(tr, tfr) - 5e-12, trf), "t_in": {"refs": tr, "out": tor,
                                                                     "fb": tfr},
                     "later_sel": later[0],
                     "later_selm": later[1]})
        # out falls after y's rise; the next arming fall of y after the reference's fall
        edge("out", tyr + d_yr_of, False)
        t = max(trf + 2 * REF_EDGE, tyr + d_yr_of + d_of_fr + d_fr_yf)
        edge("fb", t - d_fr_yf, True)
    tstop = t + 20e-12
    for n in ed:
        ed[n].sort()
    return {"edges": ed, "init": init, "cmp": cmps, "tstop": tstop}


def pwl(init, edges, tstop, vdd):
    """A PWL spec from a starting level and (t50, rising, ramp, lo, hi) edges: each a linear ramp
    of length `ramp` (so 10-90 % is 0.8 ramp) from the level before it to its own end level (hi
    rising, lo falling), placed so that it crosses vdd/2 at t50. It starts at 0 and reaches
    `init` at T_UP, with the supply."""
    pts = [(0.0, 0.0), (T_UP, init)]
    level = init
    for t50, rising, ramp, lo, hi in edges:
        end = hi if rising else lo
        frac = (vdd / 2 - level) / (end - level) if end != level else -1.0
        if not 0 < frac < 1:
            raise MeasError(f"PWL edge at {t50 * 1e12:.2f} ps: {level:.3f} to {end:.3f} V does "
                            "not cross vdd/2")
        a = t50 - frac * ramp
        if a <= pts[-1][0]:
            raise MeasError(f"PWL edge at {t50 * 1e12:.2f} ps overlaps the one before")
        pts.append((a, level))
        level = end
        pts.append((a + ramp, level))
    if pts[-1][0] < tstop:
        pts.append((tstop, level))
    return "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in pts) + ")"


def gate_deck(header, netlist, pl, tmax, rdrv, rref, vdd):
    """The transistor gate with its core loads (module docstring)."""
    ed, ini, tstop = pl["edges"], pl["init"], pl["tstop"]
    src = "\n".join([
        bitdrive.source("ref", pwl(ini["refp"], ed["refp"], tstop, vdd), rref),
        bitdrive.source("y", pwl(ini["y"], ed["y"], tstop, vdd), rdrv),
        bitdrive.source("out", pwl(ini["out"], ed["out"], tstop, vdd), rdrv),
        bitdrive.source("fb", pwl(ini["fb"], ed["fb"], tstop, vdd), rdrv),
        bitdrive.source("last", pwl(ini["last"], ed["last"], tstop, vdd), rdrv),
        bitdrive.source("inj_en", f"PWL(0 0 {T_UP:.3e} {{vdd}})", rdrv),
        bitdrive.source("cal_en", "0", rdrv),
        bitdrive.bus(0, 5, "r", rdrv, "{vdd}")])
    return f"""* select gate timing: the transistor gate with its core loads (written by benches/lib/model_sel.py)
.include {header}
.include {netlist}
Vdd vdd 0 PWL(0 0 {T_UP:.3e} {{vdd}})
{src}
Xrb  vdd 0 ref refc refs refbuf
Xsel vdd 0 last y refs inj_en sel out fb selm sel_gate
Xpfd vdd 0 refc fb sel up upb dn dnb pfd
Xls  vdd 0 refs fb sel up dn ld_up ld_dn ld_cmp lock_sense
Xcal vdd 0 0 cal_en refs r0 r1 r2 r3 r4 cal_q rc_cal
* the mux's select line (the ring's inj_mux); its output on a node of its own
Xmux vdd 0 fb refc selm ymux inj_mux
Cw_ymux ymux 0 {{cwire}}
Cw_y y 0 {{cwire}}
Cw_sel sel 0 {{cwire}}
Cw_selm selm 0 {{cwire}}
Cw_out out 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_last last 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
Cw_ldup ld_up 0 {{cwire}}
Cw_lddn ld_dn 0 {{cwire}}
Cw_ldcmp ld_cmp 0 {{cwire}}
Cw_calq cal_q 0 {{cwire}}
Cw_p_ref ref 0 {{cwire}}
Cw_p_inj_en inj_en 0 {{cwire}}
Cw_p_cal_en cal_en 0 {{cwire}}
Cw_p_r0 r0 0 {{cwire}}
Cw_p_r1 r1 0 {{cwire}}
Cw_p_r2 r2 0 {{cwire}}
Cw_p_r3 r3 0 {{cwire}}
Cw_p_r4 r4 0 {{cwire}}
.option method=trap
.control
set num_threads=1
set filetype=binary
save v(y) v(out) v(fb) v(refs) v(last) v(sel) v(selm)
tran 0.5p {tstop:.6e} 0 {tmax:.3e}
write gate.raw
.endc
.end
"""


def _one(c, lo, hi, what):
    k = c[(c > lo) & (c < hi)]
    if k.size != 1:
        raise MeasError(f"{what}: {k.size} crossings in {lo * 1e12:.1f} .. {hi * 1e12:.1f} ps, "
                        "not one")
    return float(k[0])


def _level_at(t, v, t0):
    return float(np.interp(t0, t, v))


def gate_figures(t, w, pl, vdd):
    """The figures of one run (the gate's or the model's) from its waveforms w (keys y, out, fb,
    refs, sel, selm) and the plan: per comparison the set delays and the release delays from the
    later input, the gaps, with the premises of the module docstring. Also returns 'stim': the
    input edges as run (for the model's deck)."""
    t = np.asarray(t, float)
    half = vdd / 2
    cr = {(n, r): crossings(t, w[n], half, r) for n in ("y", "out", "fb", "refs", "sel", "selm")
          for r in (True, False)}
    figs = {}
    for c in pl["cmp"]:
        nm = c["name"]
        s0, s1 = c["win_set"]
        tyr = _one(cr[("y", True)], c["t_set"] - 15e-12, c["t_set"] + 15e-12,
                   f"{nm}: y's set rise")
        r0, r1 = c["win_rel"]
        for o in ("sel", "selm"):
            before = _level_at(t, w[o], tyr - 2e-12)
            if before > 0.1 * vdd:
                raise MeasError(f"{nm}: {o} at {before:.3f} V before the set, not low")
            # the set: one rise in the set window, after y's rise (not at y's fall before it)
            up = cr[(o, True)]
            if np.any((up > s0) & (up <= tyr)):
                raise MeasError(f"{nm}: {o} rose before y's set edge (on the arming fall)")
            tor = _one(up, s0, r0, f"{nm}: {o}'s set")
            figs[f"t_set_{o}" + ("" if nm == "A" else "_" + nm.lower())] = tor - tyr
            # the release: the inputs' rises, the later one as the plan means it
            other = "out" if o == "sel" else "fb"
            t_in = {n: _one(cr[(n, True)], c["t_in"][n] - NEAR, c["t_in"][n] + NEAR,
                            f"{nm}: {n}'s rise") for n in ("refs", other)}
            later = c["later_" + o]
            earlier = "refs" if later == other else other
            gap = t_in[later] - t_in[earlier]
            if gap < MIN_GAP:
                raise MeasError(f"{nm}: {later} only {gap * 1e12:.2f} ps after {earlier} for "
                                f"{o} (at least {MIN_GAP * 1e12:.0f} ps meant)")
            # the release waited for the later input: o still high at its 20 % point
            lo_l = float(np.min(w[later][(t > t_in[later] - 40e-12) & (t < t_in[later])]))
            hi_l = float(np.max(w[later][(t > t_in[later]) & (t < r1)]))
            c20 = crossings(t, w[later], lo_l + 0.2 * (hi_l - lo_l), True)
            c20 = c20[c20 <= t_in[later]]
            if c20.size == 0:
                raise MeasError(f"{nm}: {later}'s rise has no 20 % point")
            if _level_at(t, w[o], c20[-1]) < 0.8 * vdd:
                raise MeasError(f"{nm}: {o} fell before {later}'s rise (with {earlier} alone)")
            tof = _one(cr[(o, False)], t_in[earlier], r1, f"{nm}: {o}'s release")
            key = {("sel", "A"): "t_rel_sel", ("selm", "A"): "t_rel_selm",
                   ("sel", "B"): "t_rel_sel_ref", ("selm", "B"): "t_rel_selm_ref_b",
                   ("sel", "C"): "t_rel_sel_c", ("selm", "C"): "t_rel_selm_fb"}[(o, nm)]
            figs[key] = tof - t_in[later]
            figs[f"gap_{nm.lower()}_{o}"] = gap
    return figs


def input_edges(t, w, pl, vdd):
    """The input nodes' edges as run, for the model's deck: per node {'y'|'out'|'fb'|'ref'|'last':
    (init level, [(t50, rising, ramp, lo, hi)])}: each of the plan's edges (its ramp and levels)
    at the mid-supply time measured at the gate's node; the reference's ramp is refs' own 10-90 %
    time / 0.8 (pwl's linear ramp), 0 to vdd, since the plan's is the pin's."""
    t = np.asarray(t, float)
    out = {}
    names = {"y": "y", "out": "out", "fb": "fb", "ref": "refs", "last": "last"}
    src = {"y": "y", "out": "out", "fb": "fb", "ref": "refp", "last": "last"}
    for n, wn in names.items():
        v = np.asarray(w[wn], float)
        lst = []
        for t50, rising, ramp, lo, hi in pl["edges"][src[n]]:
            c = crossings(t, v, vdd / 2, rising)
            c = c[np.abs(c - t50 - (REFBUF_LEAD if n == "ref" else 0.0)) < NEAR]
            if c.size != 1:
                raise MeasError(f"{n}: {c.size} crossings near the plan's edge at "
                                f"{t50 * 1e12:.1f} ps, not one")
            if n == "ref":
                lo, hi = 0.0, vdd
                ramp = edge_width(t, v, float(c[0]), lo, hi, rising) / 0.8
            lst.append((float(c[0]), rising, ramp, lo, hi))
        ini = pl["init"][src[n]]
        out[n] = (vdd if n == "ref" else ini, lst)
    return out


def measure(work, header, netlist, vdd, log=print):
    """The transistor gate's figures at the corner (module docstring); seconds."""
    os.makedirs(work, exist_ok=True)
    text = open(netlist).read()
    for c in ("sel_gate", "refbuf", "pfd", "lock_sense", "inj_mux", "rc_cal", "starved_inv",
              "cap_bank", "divider", "outbuf"):
        if subckt_ports(text, c) is None:
            raise MeasError(f"the netlist holds no {c}")
    ports = subckt_ports(text, "sel_gate")
    want = ["vdd", "vss", "last", "clk", "ref", "inj_en", "sel", "out", "fb", "selm"]
    if [p.lower() for p in ports] != want:
        raise MeasError(f"sel_gate's ports {ports}, not {want}")
    rdrv = bitdrive.resistance(work, header, log=log)
    rref = bitdrive.resistance(work, header, log=log, cell=bitdrive.CLOCK_CELL)
    ring = ring_edges(work, header, netlist, vdd, rdrv, log)
    dl = ring["delay"]
    log("select gate: ring edges at band %d, vctrl = vdd/2: period %.2f ps; delays y rise > out "
        "fall %.2f, > fb rise %.2f, > y fall %.2f, > out rise %.2f, > fb fall %.2f, > y rise "
        "%.2f ps" % ((RING_BAND, ring["period"] * 1e12) + tuple(x * 1e12 for x in dl)))
    pl = plan(ring, vdd)
    deck = os.path.join(work, "sel_gate.sp")
    raw = os.path.join(work, "gate.raw")

    def write(step):
        with open(deck, "w") as f:
            f.write(gate_deck(header, netlist, pl, step, rdrv, rref, vdd))
        return deck

    spice.run_trap_retry(write, GATE_TMAX, GATE_TMAX / 2, log=log)
    d = spice.read_raw(raw)
    spice.check_reached(d["time"], pl["tstop"], "select gate deck")
    w = {n: d[f"v({n})"] for n in ("y", "out", "fb", "refs", "last", "sel", "selm")}
    figs = gate_figures(d["time"], w, pl, vdd)
    figs["stim"] = input_edges(d["time"], w, pl, vdd)
    figs["tstop"] = pl["tstop"]
    figs["plan_cmp"] = pl["cmp"]
    figs["ring_period"] = ring["period"]
    for k, x in zip(("y_out", "out_fb", "fb_y", "y_out_r", "out_fb_f", "fb_y_r"), dl):
        figs[f"ring_d_{k}"] = x
    for k in sorted(x for x in figs if x.startswith(("t_", "gap_"))):
        log(f"select gate (transistor): {k} = {figs[k] * 1e12:.3f} ps")
    return figs


def model_deck(osdi, stim, p, tstop, tmax, vdd):
    """The VA gate alone, ideal PWL inputs with the transistor run's edges."""
    src = []
    for n in ("y", "out", "fb", "ref", "last"):
        ini, lst = stim[n]
        src.append(f"V{n} {n} 0 {pwl(ini, lst, tstop, vdd)}")
    return "\n".join([
        "* select gate model alone (written by benches/lib/model_sel.py)",
        f".param vdd={vdd:.6f}",
        f"Vdd vdd 0 PWL(0 0 {T_UP:.3e} {{vdd}})",
        f"Vinj inj_en 0 PWL(0 0 {T_UP:.3e} {{vdd}})",
        *src,
        "Nsel vdd 0 last y ref inj_en sel out fb selm sel_m",
        model_line(p),
        ".option method=trap",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set filetype=binary",
        "save v(y) v(out) v(fb) v(ref) v(last) v(sel) v(selm)",
        f"tran 0.1p {tstop:.6e} 0 {tmax:.3e} uic",
        "write model.raw",
        ".endc",
        ".end", ""])


def model_line(p):
    """.model line of selgate.va from p = {tset, tsetm, trel, trelm} (s; every key required)."""
    from .model_deck import ModelError
    missing = [k for k in MODEL_KEYS if k not in p]
    if missing:
        raise ModelError(f"the model select gate's parameters lack {', '.join(missing)}")
    return ".model sel_m rotrak_selgate " + " ".join(f"{k}={p[k]:.6e}" for k in MODEL_KEYS)


def _model_run(work, osdi, figs, pl, p, vdd, tag, tmax=MODEL_TMAX):
    deck = os.path.join(work, f"sel_model_{tag}.sp")
    with open(deck, "w") as f:
        f.write(model_deck(osdi, figs["stim"], p, figs["tstop"], tmax, vdd))
    spice.run(deck)
    d = spice.read_raw(os.path.join(work, "model.raw"))
    spice.check_reached(d["time"], figs["tstop"], f"select gate model ({tag})")
    w = {n: d[f"v({n})"] for n in ("y", "out", "fb", "sel", "selm")}
    w["refs"] = d["v(ref)"]
    return gate_figures(d["time"], w, pl, vdd)


def model_params(figs, work, vdd, log=print):
    """selgate.va's lags that reproduce the transistor's four figures (module docstring)."""
    from . import model_deck as md
    os.makedirs(work, exist_ok=True)
    osdi = md.compile_va(work)["selgate"]
    pl = stim_plan(figs)
    p = {k: 0.0 for k in MODEL_KEYS}
    hist = {k: [] for k in MODEL_KEYS}
    m = None
    for it in range(N_ITER):
        m = _model_run(work, osdi, figs, pl, p, vdd, f"it{it}")
        err = {fk: m[fk] - figs[fk] for fk, _ in FIT_KEYS}
        log("select gate model, run %d: " % it + ", ".join(
            f"{pk} {p[pk] * 1e12:.3f} ps -> {fk} {m[fk] * 1e12:.3f} ({err[fk] * 1e12:+.3f})"
            for fk, pk in FIT_KEYS))
        if all(abs(e) <= TOL for e in err.values()):
            break
        for fk, pk in FIT_KEYS:
            hist[pk].append((p[pk], m[fk]))
            if abs(err[fk]) <= TOL / 3:
                continue
            if len(hist[pk]) >= 2 and abs(hist[pk][-1][0] - hist[pk][-2][0]) > 1e-16:
                (x0, y0), (x1, y1) = hist[pk][-2], hist[pk][-1]
                slope = (y1 - y0) / (x1 - x0)
                if not slope > 0.1:
                    slope = LN2
            else:
                slope = LN2
            nxt = p[pk] - err[fk] / slope
            if nxt < 0:
                if p[pk] == 0.0:
                    raise MeasError(f"select gate model: {fk} is {m[fk] * 1e12:.3f} ps at a zero "
                                    f"lag, above the transistor's {figs[fk] * 1e12:.3f} ps")
                nxt = 0.0
            p[pk] = nxt
    else:
        bad = [fk for fk, _ in FIT_KEYS if abs(m[fk] - figs[fk]) > TOL]
        raise MeasError(f"select gate model: {', '.join(bad)} not within "
                        f"{TOL * 1e12:.1f} ps after {N_ITER} runs")
    for k in sorted(x for x in figs if x.startswith("t_")):
        log(f"select gate: {k}: transistor {figs[k] * 1e12:.3f} ps, model {m[k] * 1e12:.3f} ps, "
            f"error {(m[k] - figs[k]) * 1e12:+.3f} ps")
    return dict(p)


def stim_plan(figs):
    """The comparisons' plan for gate_figures on the model's run: the transistor plan's windows
    (figs['plan_cmp'])."""
    return {"cmp": figs["plan_cmp"]}
