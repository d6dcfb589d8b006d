"""handback bench: the injection hand-back pattern of the rotrak ring without the loop.

Run by signoff as the command bench `handback` (signoff sim benches/design.toml handback --corner
tt --at ndiv=24), from the project's root, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST set. The deck
holds the reference buffer (circuits/refbuf.sp), the ring (circuits/ring.sp with its banks), the divider, the select gate, the PFD (as a load
on fb, ref and sel, its outputs on 1 fF each) and the output buffer into 20 fF, wired as
circuits/rotrak_core.sp wires them, with the core's wire loads on their nets. The control voltage
comes from an ideal source, the reference is a 250 MHz pulse (10 ps edges) through the clock
buffer's resistance onto refbuf (as in the core), so nothing of
the pump and filter (no ripple on vctrl) is in it: what is left in the pattern is the ring's own
response to the injection and the hand-back.

1. Band: free runs (inj_en = 0) at the forced mid control 4/7 vdd, the slowest band not slower
   than the target N x 250 MHz (as benches/lib/coredeck.py picks it), by an interpolating search.
2. Free runs of that band at mid -+ 25 mV: the controls at which the free ring runs at the target,
   FAST_PCT fast and SLOW_PCT slow (a parabola through the three).
3. Injected runs, each: PULL_CYCLES reference cycles at the fast control (a fast ring waits for the
   reference, so the first injections pull it into phase whatever its start), then the measuring
   control; after SETTLE_CYCLES, MEAS_CYCLES whole reference cycles at FINE_STEPS time steps an
   output cycle (an isolated sine pacer, as in benches/loop.py), then the slow control for
   SLOW_CYCLES. The measuring control starts at the free ring's target value and is corrected
   (secant on the mean e_k of the measured cycles) until |e_k| < E_TOL, MAX_RUNS runs at most.
4. From the last run: the hand-back pattern over the measured cycles (handback.period_pattern:
   mean output period by position in the reference cycle, position 0 the first after the
   injected edge; with a fixed control and an ideal reference the cycles repeat, settle_ps says
   by how much they still differ); the spur (lockmeas.spur_dbc) of a record made of the measured
   cycles repeated to SPUR_CYCLES cycles; the window's slack (the rising edge of refc, the reference as
   the mux's gate sees it behind refbuf, after that of selm, the mux's own select line,
   mid-supply; refc_delay_ps is refc's delay after the pin) in lock and in the cycle wholly at
   the slow control, and whether that cycle's injection was caught (refc's edge after selm's,
   N periods of out in the cycle; a reference edge that comes before selm gives an injected edge
   that follows selm, and the injected edge's delay after the pin's reference edge is printed
   beside it); slack_margin_ps is the slack in lock less the lag that a ring SLOW_PCT slow
   gathers over N - 1 periods.
   The DN cell's arming (handback.dn_arming), in the measured cycles (the worst of them) and in
   the slow cycle: fi's fall through Vt (the cell's NMOS threshold at the corner, nmos_vth) less
   sel's rise through Vt, v(da) at sel's rise (a race needs da high) and at the compared fi
   edge (the arming's precharge must be done by then), and dbi's droop from sel's
   rise to the compared fi edge. The select gate's xb (handback.xb_hold): how long xb stays low
   after y falls (held by its keeper, circuits/sel_gate.sp, until an falls). The slow cycle's
   edges and levels of these nodes are in handback.txt.

5. Kick runs (the injection's memory), at the search's control: PULL_CYCLES at the fast control,
   SETTLE_CYCLES and KICK_PRE whole cycles at the measuring control, then every reference edge
   from the next on late by a phase step (KICK_SMALL, 2 ps, in one run, KICK_LARGE, 20 ps, in
   another), KICK_CYCLES cycles from the kicked one, KICK_STEPS time steps an output cycle from
   the KICK_PRE cycles on; and a base run, the same with no step. The response is the kicked
   run's e_k less the base run's, cycle by cycle (so a pair that still alternates, or a ring
   that does not settle at all, is measured too); the memory m is the least-squares fit of
   x_{k+1} = -m x_k to it (handback.fit_memory), with its residual. m near 0: the injection
   resets the ring's phase; m near 1 or above: the period-2 mode of the injected ring
   (docs/failures/handback-period-two-memory.md). When the control search fails (e.g. a measured
   cycle that does not hold N periods), the kick runs are made at the control of the search's
   run with the smallest |mean e_k|, their figures printed, and the bench then fails.

Prints (name = number): band, vctrl_v, e_ps (mean e_k of the measured cycles), handback_pp_ps,
handback_first_ps, handback_second_ps, handback_injected_ps, settle_ps, spur_dbc, slack_ps,
slack_margin_ps, slow_slack_ps, slow_caught, refc_delay_ps, inj_delay_ps, pfd_dn_after_up_ps (the
PFD's dn rising edge after up's in the measured cycles), nmos_vth_v, pfd_fi_after_sel_ps,
pfd_da_at_sel_v, pfd_da_at_edge_v, pfd_dbi_droop_mv, slow_pfd_fi_after_sel_ps, slow_pfd_da_at_sel_v,
slow_pfd_dbi_droop_mv, xb_low_after_y_ps, slow_xb_low_after_y_ps, slow_y_high_ps, memory_small, memory_small_residual,
memory_small_cycles, memory_20ps, memory_20ps_residual, memory_20ps_cycles (the cycles of the
response that the fit used), memory_base_pp_ps (the base run's e_k peak-to-peak over those cycles:
the fit is a small-signal memory only while it is small), sim_runs, sim_minutes, run_minutes;
the search, the pattern and the edge timing of the last injection in handback.txt.
Exits non-zero when ngspice fails or stops short, or a measure fails.
"""
from __future__ import annotations

import math
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import bitdrive  # noqa: E402
from lib import handback  # noqa: E402
from lib import lockmeas  # noqa: E402
from lib import spice  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RING = os.path.join(ROOT, "circuits", "ring.sp")

TREF = 4e-9
T_EDGE = 10e-12
T_REF0 = 3e-9           # first reference rising edge
T_RSTB = 1.5e-9         # divider reset released here
RAMP = "PWL(0 0 100p {vdd})"
FREE_T0 = 1.0e-9        # free runs: periods counted from here ...
FREE_SPAN = 2.5e-9      # ... for this long
FREE_TMAX = 2e-12
COARSE_TMAX = 3.3e-12   # injected runs outside the fine part (the loop bench's coarse step)
FINE_STEPS = 200        # steps an output cycle in the fine part
PACE_RATIO = 7.5        # trap takes about 7.5 steps a cycle of the isolated sine pacer
PULL_CYCLES = 3         # reference cycles at the fast control (the first catch: the second edge)
SETTLE_CYCLES = 5       # whole reference cycles at the measuring control before the fine part:
                        # the wide ring carries a phase error into the next cycle with the
                        # opposite sign (docs/failures/handback-early-release-alternation.md),
                        # about -0.65 a cycle with the sharp hand-back, so one cycle left an
                        # alternation of +-6 ps in the measured pair; five leave about 0.1 of it
MEAS_CYCLES = 2         # whole reference cycles of the fine part
SLOW_PCT = 1.3          # the slow-side check: the free ring this much slow
SLOW_CYCLES = 2         # reference cycles at the slow control (the second is wholly slow)
FAST_PCT = 3.0          # the pull-in part: the free ring this much fast
E_TOL = 0.5e-12         # the control's search ends when |mean e_k| is below this
MAX_RUNS = 4            # injected runs of the search at most
SPUR_CYCLES = 16        # the spur's record: the last measured cycle repeated this many times
KICK_SMALL = 2e-12      # the kick runs: a phase step of the whole reference by this much ...
KICK_LARGE = 20e-12     # ... and, in a second run, by this much
KICK_PRE = 2            # whole cycles at the measuring control before the step (their mean: e0)
KICK_CYCLES = 8         # cycles from the one that takes the step (its reference edge is late)
KICK_STEPS = 100        # steps an output cycle from the first of the KICK_PRE cycles on
REFC_MAX = 100e-12      # refbuf's refc edge lies within this after the pin's (about 15 to 25 ps)


def nmos_vth(work, log):
    """The threshold of the PFD cells' NMOS (nmos_rvt, 3 fins, as N(fi) and N(sel) of the DN
    cell's stack) at the corner: BSIM-CMG's vth at an operating point with the drain at vdd and
    the gate at vdd / 2 (drain-induced lowering included: the lower figure, which makes both
    the race between sel and fi and the droop look worse). One .op deck in the run folder."""
    folder = os.path.join(work, "vth")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "vth.sp")
    with open(path, "w") as f:
        f.write(f"""* handback bench: nmos_rvt threshold (generated by benches/handback.py)
.include {os.environ['SIGNOFF_HEADER']}
Vd d 0 {{vdd}}
Vg g 0 {{vdd/2}}
N1 d g 0 0 nmos_rvt l=20n nfin=3
.control
set num_threads=1
op
print @n1[vth]
.endc
.end
""")
    text = spice.run(path)
    m = re.search(r"@n1\[vth\]\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise spice.SimError(f"{path}: no vth printed")
    vt = float(m.group(1))
    if not 0.05 < vt < 0.6:
        raise spice.SimError(f"{path}: vth {vt} V out of range")
    log(f"nmos_rvt threshold at the corner: {vt:.4f} V (drain at vdd, gate at vdd / 2)")
    return vt


def ref_pwl(tstop, k_step=None, step=0.0):
    """The reference as a PWL: the PULSE of deck() (rising edges centred on T_REF0 + k TREF, 10 ps
    edges, half-period high), with every edge from the rising edge k_step on delayed by step
    (a phase step of the whole reference; the low phase before that edge is step longer)."""
    pts = [(0.0, "0")]
    k = 0
    while T_REF0 + k * TREF - T_EDGE / 2 < tstop:
        d = step if (k_step is not None and k >= k_step) else 0.0
        r = T_REF0 + k * TREF + d
        f = r + TREF / 2
        pts += [(r - T_EDGE / 2, "0"), (r + T_EDGE / 2, "{vdd}"),
                (f - T_EDGE / 2, "{vdd}"), (f + T_EDGE / 2, "0")]
        k += 1
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")"


def deck(name, band, ndiv, vctrl, tstop, tmax, rdrv, inj_en=True, extra="", save=None, ref=None,
         *, rref):
    """The block deck. vctrl: a SPICE source spec for the control voltage; ref: one for the
    reference source (default the 250 MHz pulse), driven onto the pin `ref` through rref ohm (the
    clock buffer's resistance, bitdrive.CLOCK_CELL) and into refbuf as in the core; rdrv: the
    bits' source resistance (bitdrive)."""
    if not rref > 0:
        raise spice.SimError(f"handback deck: no reference source resistance ({rref!r})")
    nsel = RAMP if ndiv == 24 else "0"
    b = bitdrive.bus(band, 5, "b", rdrv, RAMP)
    bitsrc = "\n".join([bitdrive.source("nsel", nsel, rdrv),
                        bitdrive.source("inj_en", RAMP if inj_en else "0", rdrv),
                        bitdrive.source("rstb", f"PWL(0 0 {T_RSTB:.4e} 0 {T_RSTB + 10e-12:.4e} {{vdd}})",
                                        rdrv)])
    if ref is None:
        ref = (f"PULSE(0 {{vdd}} {T_REF0 - T_EDGE / 2:.4e} {T_EDGE:.3e} {T_EDGE:.3e} "
               f"{TREF / 2 - T_EDGE:.4e} {TREF:.4e})") if inj_en else "0"
    save = save or "v(clk_out) v(ref) v(sel)"
    return f"""* handback bench: {name} (generated by benches/handback.py)
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {RING}
Vdd vdd 0 {RAMP}
Vctrl vctrl 0 {vctrl}
Vref ref_drv 0 {ref}
Rref_drv ref_drv ref {rref:.1f}
Xrb   vdd 0 ref refc refs refbuf
{b}
{bitsrc}
Xring vdd 0 vctrl refc selm b0 b1 b2 b3 b4 out fb y ring
Xdiv  vdd 0 out nsel rstb div last divider
Xsel  vdd 0 last y refs inj_en sel out fb selm sel_gate
Xpfd  vdd 0 refc fb sel up upb dn dnb pfd
Xbuf  vdd 0 out clk_out outbuf
Cload clk_out 0 20f
Cdiv div 0 1f
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
* the core's wire loads on these nets (rotrak_core.sp)
Cw_ref ref 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cw_sel sel 0 {{cwire}}
Cw_selm selm 0 {{cwire}}
Cw_out out 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_last last 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
{extra}
.option method=trap
.control
set num_threads=1
set filetype=binary
save {save}
tran 1p {tstop:.10e} 0 {tmax:.4e} uic
write out.raw
.endc
.end
"""


class Bench:
    def __init__(self, work, ndiv, vdd, log):
        self.work, self.ndiv, self.vdd, self.log = work, ndiv, vdd, log
        self.target = ndiv / TREF
        self.runs = 0
        self.sim_s = 0.0

    def run(self, name, tstop, **kw):
        folder = os.path.join(self.work, name)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, name + ".sp")
        raw = os.path.join(folder, "out.raw")
        rdrv = bitdrive.resistance(self.work, log=self.log)
        rref = bitdrive.resistance(self.work, log=self.log, cell=bitdrive.CLOCK_CELL)

        def write(tmax):
            if os.path.exists(raw):
                os.remove(raw)
            with open(path, "w") as f:
                f.write(deck(name, ndiv=self.ndiv, tstop=tstop, rdrv=rdrv, rref=rref,
                             **dict(kw, tmax=tmax)))
            return path

        t0 = time.time()
        # the kit's step trap: once more at half the step (spice.run_trap_retry)
        spice.run_trap_retry(write, kw["tmax"], kw["tmax"] / 2, log=self.log)
        self.sim_s += time.time() - t0
        self.runs += 1
        raw = os.path.join(folder, "out.raw")
        if not os.path.exists(raw):
            raise spice.SimError(f"{name}: no raw file written")
        data = spice.read_raw(raw)
        spice.check_reached(data["time"], tstop, name)
        os.remove(raw)
        return data

    def free(self, band, v):
        """Free-running frequency of a band at a fixed control voltage (a slow band that gives
        fewer than 6 edges in FREE_SPAN, e.g. band 24 at ss, is run once more over 3 x FREE_SPAN)."""
        for span in (FREE_SPAN, 3 * FREE_SPAN):
            tag = "" if span == FREE_SPAN else "_long"
            d = self.run(f"free_b{band}_{v * 1e3:.1f}mV{tag}", FREE_T0 + span, band=band,
                         vctrl=f"{v:.5f}", tmax=FREE_TMAX, inj_en=False, save="v(clk_out)")
            ups = lockmeas.rising_crossings(d["time"], d["v(clk_out)"], self.vdd / 2)
            ups = ups[ups > FREE_T0]
            if len(ups) >= 6:
                return (len(ups) - 1) / (ups[-1] - ups[0])
        raise spice.SimError(f"free run band {band} at {v:.3f} V: only {len(ups)} edges")

    def pick_band(self, vmid):
        freq = {}

        def measure(c):
            if 0 <= c <= 31 and c not in freq:
                freq[c] = self.free(c, vmid)
                self.log(f"band {c:2d} at {vmid:.3f} V: {freq[c] / 1e9:.4f} GHz")

        for c in (8, 24):
            measure(c)
        p8, p24 = 1 / freq[8], 1 / freq[24]
        cstar = 8 + (1 / self.target - p8) * 16 / (p24 - p8)
        c0 = int(min(max(math.floor(cstar), 0), 30))
        measure(c0)
        measure(c0 + 1)
        for _ in range(32):
            known = sorted(freq)
            pair = [a for a in known if a + 1 in freq and freq[a] >= self.target > freq[a + 1]]
            if pair:
                return pair[0], freq[pair[0]]
            fastest, slowest = known[0], known[-1]
            if freq[slowest] >= self.target:
                if slowest == 31:
                    return 31, freq[31]
                measure(slowest + 1)
            elif freq[fastest] < self.target:
                if fastest == 0:
                    raise spice.SimError("target above band 0 at mid")
                measure(fastest - 1)
            else:
                a = max(c for c in known if freq[c] >= self.target)
                measure(a + 1)
        raise spice.SimError("band search did not end")

    def ctrl_pwl(self, steps):
        """PWL of the control: steps = [(t, v)], each value held from t (10 ps ramps)."""
        pts = [(0.0, steps[0][1])]
        for t, v in steps[1:]:
            pts += [(t, pts[-1][1]), (t + 10e-12, v)]
        return "PWL(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in pts) + ")"

    def injected(self, name, band, v_fast, v_meas, v_slow):
        """Injected run (module docstring): pull-in at v_fast, the control steps to v_meas, then
        SETTLE_CYCLES, the fine part of MEAS_CYCLES whole cycles, then v_slow. Returns (data,
        times)."""
        t_meas = T_REF0 + (PULL_CYCLES - 1) * TREF + 0.75 * TREF   # in a low phase of ref
        t_m0 = T_REF0 + (PULL_CYCLES + SETTLE_CYCLES) * TREF    # ref edge: start of the part
        t_m1 = t_m0 + MEAS_CYCLES * TREF                        # ref edge: end of the part
        t_slow = t_m1 + 0.75 * TREF
        tstop = t_slow + (SLOW_CYCLES - 0.65) * TREF
        steps = [(0.0, v_fast), (t_meas, v_meas), (t_slow, v_slow)]
        # the step pacer (benches/loop.py): two isolated sines in series, the second cancelling
        # the first a whole number of periods later; from half a cycle before t_m0 (the first
        # measured cycle begins at the injected edge after t_m0) to half a cycle after t_m1
        t_f0 = t_m0 - 0.5 * TREF
        fpace = FINE_STEPS / PACE_RATIO * self.target
        n_pace = int(np.ceil((t_m1 + 0.25 * TREF - t_f0) * fpace))
        t_f1 = t_f0 + n_pace / fpace
        extra = (f"Vpace1 pace pmid SIN(0 1 {fpace:.6e} {t_f0:.6e})\n"
                 f"Vpace2 pmid 0 SIN(0 -1 {fpace:.6e} {t_f1:.6e})\n"
                 "Rpace pace pacen 1\nCpace pacen 0 1p")
        d = self.run(name, tstop, band=band, vctrl=self.ctrl_pwl(steps), tmax=COARSE_TMAX,
                     extra=extra,
                     save="v(clk_out) v(ref) v(sel) v(selm) v(out) v(fb) v(y) v(up) v(dn) v(refc) "
                          "v(xpfd.fi) v(xpfd.da) v(xpfd.dbi) v(xsel.xb) v(xsel.an)")
        return d, dict(t_m0=t_m0, t_m1=t_m1, t_slow=t_slow, tstop=tstop, t_f0=t_f0, t_f1=t_f1)

    def kick(self, name, band, v_fast, v_meas, step):
        """Kick run: pull-in at v_fast as in injected(), the control steps to v_meas; after
        SETTLE_CYCLES and KICK_PRE more whole cycles the reference's phase steps by `step` (every
        edge from then on late by it) and the run goes on for KICK_CYCLES cycles, at KICK_STEPS
        time steps an output cycle from the first of the KICK_PRE cycles. Returns (data, times):
        t_k the stepped reference edge (the end of the first kicked cycle), t_p0 the edge before
        the first of the KICK_PRE cycles."""
        t_meas = T_REF0 + (PULL_CYCLES - 1) * TREF + 0.75 * TREF
        k_step = PULL_CYCLES + SETTLE_CYCLES + KICK_PRE
        t_p0 = T_REF0 + (PULL_CYCLES + SETTLE_CYCLES - 1) * TREF
        t_k = T_REF0 + k_step * TREF + step
        tstop = t_k + (KICK_CYCLES - 1) * TREF + 0.35 * TREF
        t_f0 = t_p0 + 0.5 * TREF
        fpace = KICK_STEPS / PACE_RATIO * self.target
        n_pace = int(np.ceil((tstop - t_f0) * fpace)) + 1
        t_f1 = t_f0 + n_pace / fpace
        extra = (f"Vpace1 pace pmid SIN(0 1 {fpace:.6e} {t_f0:.6e})\n"
                 f"Vpace2 pmid 0 SIN(0 -1 {fpace:.6e} {t_f1:.6e})\n"
                 "Rpace pace pacen 1\nCpace pacen 0 1p")
        d = self.run(name, tstop, band=band, vctrl=self.ctrl_pwl([(0.0, v_fast), (t_meas, v_meas)]),
                     tmax=COARSE_TMAX, extra=extra, ref=ref_pwl(tstop, k_step, step),
                     save="v(clk_out) v(ref) v(sel) v(out) v(fb) v(y)")
        return d, dict(t_p0=t_p0, t_k=t_k, tstop=tstop, t_f0=t_f0, k_step=k_step)

    def cycles(self, d):
        t = d["time"]
        t_out = lockmeas.rising_crossings(t, d["v(clk_out)"], self.vdd / 2)
        t_ref = lockmeas.rising_crossings(t, d["v(ref)"], self.vdd / 2)
        return t_out, t_ref, lockmeas.cycle_errors(t_out, t_ref, self.ndiv)


def window(cyc, t0, t1):
    """Indices of the cycles whose reference edge lies in (t0, t1] (the cycle at r_k ends at the
    injected edge after r_k and begins at the one after r_{k-1})."""
    return np.nonzero((cyc.t_ref > t0 + 1e-12) & (cyc.t_ref <= t1 + 1e-12))[0]


def tiled_spur(t, v, r0, r1, ndiv):
    """lockmeas.spur_dbc on the waveform from the reference edge r0 to a later one r1 (a whole
    number m of reference cycles), repeated SPUR_CYCLES / m times: with an ideal reference and a
    fixed control the injected ring repeats (the measured cycles may alternate, so r0 to r1 holds
    both of a pair), so this is the record that SPUR_CYCLES such cycles give, without simulating
    them (it leaves out whatever does not repeat)."""
    seg = (t > r0) & (t < r1)
    ts = np.concatenate([[0.0], t[seg] - r0])
    vs = np.concatenate([[np.interp(r0, t, v)], v[seg]])
    m = int(round((r1 - r0) / TREF))
    if m < 1 or SPUR_CYCLES % m:
        raise spice.SimError(f"spur record: {m} cycles do not divide {SPUR_CYCLES}")
    reps = SPUR_CYCLES // m
    per = r1 - r0
    tt = np.concatenate([ts + k * per for k in range(reps)] + [[reps * per]])
    vv = np.concatenate([vs] * reps + [vs[:1]])
    t_ref = np.arange(SPUR_CYCLES + 1) * per / m
    return lockmeas.spur_dbc(tt, vv, t_ref, ndiv, 0.0, n_cycles=SPUR_CYCLES)


def kick_cycles(b, d, tm):
    """e_k and counts of a kick run by reference-edge index (0 the edge at T_REF0), from the first
    of the KICK_PRE cycles to the last kicked one."""
    _, _, cyc = b.cycles(d)
    k = window(cyc, tm["t_p0"], tm["tstop"])
    idx = np.round((cyc.t_ref[k] - T_REF0) / TREF).astype(int)
    want = np.arange(tm["k_step"] - KICK_PRE, tm["k_step"] + KICK_CYCLES)
    if not np.array_equal(idx, want):
        raise spice.SimError(f"kick run: cycles at reference edges {list(idx)}, not {list(want)}")
    return cyc.e[k], cyc.count[k]


def kick_memory(b, band, v_fast, v_meas, log):
    """The kick runs (Bench.kick): one with no step (the base) and one with each of KICK_SMALL and
    KICK_LARGE, all at the control v_meas. The response to a kick is the kicked run's e_k less the
    base run's, cycle by cycle (so a ring that has not settled, or alternates on its own, is still
    measured, as long as it responds linearly); before the step the two runs are the same circuit
    with the same input, and their e_k must agree within KICK_SMALL / 4. The memory is
    handback.fit_memory of the response from the kicked cycle on, up to the first cycle that does
    not hold N periods in either run (a dropped or doubled injection ends it). Returns
    {tag: dict(m, res, n, x)} for the tags 'small' and '20ps', and 'base_pp' (the base run's e_k
    peak-to-peak over the cycles of the shorter response, KICK_PRE before the step included)."""
    runs = {}
    for tag, step in (("base", 0.0), ("small", KICK_SMALL), ("20ps", KICK_LARGE)):
        d, tm = b.kick(f"kick_{tag}", band, v_fast, v_meas, step)
        runs[tag] = kick_cycles(b, d, tm)
    e_b, n_b = runs["base"]
    log(f"kick base run at {v_meas:.5f} V: e_k " + " ".join(f"{x * 1e12:+.3f}" for x in e_b)
        + " ps (the first " f"{KICK_PRE} before the step), counts "
        + " ".join(f"{c:.0f}" for c in n_b))
    out = {}
    for tag, step in (("small", KICK_SMALL), ("20ps", KICK_LARGE)):
        e_k, n_k = runs[tag]
        x = e_k - e_b
        pre = float(np.max(np.abs(x[:KICK_PRE])))
        if pre > KICK_SMALL / 4:
            raise spice.SimError(f"kick {tag}: e_k differs from the base run's by {pre * 1e12:.3f}"
                                 " ps before the step")
        ok = (n_k[KICK_PRE:] == b.ndiv) & (n_b[KICK_PRE:] == b.ndiv)
        n_ok = int(np.argmin(ok)) if not np.all(ok) else ok.size
        xs = x[KICK_PRE:KICK_PRE + n_ok]
        log(f"kick {tag} ({step * 1e12:.1f} ps step of the reference): response (e_k less the base"
            f" run's) " + " ".join(f"{v * 1e12:+.3f}" for v in x[KICK_PRE:]) + " ps, counts "
            + " ".join(f"{c:.0f}" for c in n_k[KICK_PRE:]) + f"; before the step {pre * 1e12:.3f} ps")
        m, res = handback.fit_memory(xs, 0.0)
        log(f"kick {tag}: memory {m:+.4f} (fit residual {res:.3f}) over {n_ok} cycles")
        out[tag] = dict(m=m, res=res, n=n_ok, x=xs)
    # the base run's own swing from cycle to cycle over the cycles of the response: the fit is a
    # small-signal memory only while this is small (at ff, N = 16 the base run sits in a period-2
    # limit cycle of about +-90 ps and the fitted figures are not a memory)
    nb = KICK_PRE + min(out["small"]["n"], out["20ps"]["n"])
    out["base_pp"] = float(np.ptp(e_b[:nb]))
    return out


def window_timing(d, cyc, kf, k_s, vt, vdd, target):
    """The select window and the PFD's arming in an injected run's data d (v(selm), v(refc),
    v(sel), v(y), the PFD's fi, da, dbi and the select gate's xb, an): for the measured cycles kf
    and the slow cycle k_s of cyc (lockmeas.Cycles on the pin's reference). The window is the
    mux's: its own select line selm (circuits/sel_gate.sp) against the reference that the mux's
    gate sees, refbuf's refc: the one refc edge within REFC_MAX after each pin edge
    (handback.matched_edges), less the one selm rise (mid-supply) from half a reference period
    before it to half an output period after it (this cycle's injection, whether the reference
    comes before it or after). The DN cell's arming (handback.dn_arming at vt) and xb's hold
    (handback.xb_hold) in a window of a quarter reference period about refc's edge. Returns a
    dict: t_refc, slack_f (mean over kf), slack_s, refc_delay (mean over kf), arm_f (a list of
    (arming, hold) over kf), arm_s, xb_s, vt."""
    t = d["time"]
    t_sel = lockmeas.rising_crossings(t, d["v(selm)"], vdd / 2)
    t_refc = handback.matched_edges(cyc.t_ref, lockmeas.rising_crossings(t, d["v(refc)"], vdd / 2),
                                    REFC_MAX)

    def slack(k):
        r = t_refc[k]
        near = t_sel[(t_sel < r + 0.5 / target) & (t_sel > r - TREF / 2)]
        if near.size != 1:
            raise spice.SimError(f"cycle at {r * 1e9:.2f} ns: {near.size} selm edges near refc's")
        return r - near[0]

    def arming(k):
        r = t_refc[k]
        a_ = handback.dn_arming(t, d["v(sel)"], d["v(xpfd.fi)"], d["v(xpfd.dbi)"],
                                d["v(xpfd.da)"], vt, vdd, r - TREF / 4, r + TREF / 4)
        x_ = handback.xb_hold(t, d["v(y)"], d["v(xsel.xb)"], d["v(xsel.an)"], vdd, a_["t_sel"],
                              r + TREF / 4)
        return a_, x_

    arm_f = [arming(k) for k in kf]
    if not all(a_["evaluated"] for a_, _ in arm_f):
        raise spice.SimError("a measured cycle's fi does not rise while sel is high")
    arm_s, xb_s = arming(k_s)
    return dict(t_refc=t_refc, slack_f=float(np.mean([slack(k) for k in kf])),
                slack_s=slack(k_s), refc_delay=float(np.mean(t_refc[kf] - cyc.t_ref[kf])),
                arm_f=arm_f, arm_s=arm_s, xb_s=xb_s, vt=vt)


def timing_figures(wt):
    """The printed figures of window_timing's dict (the worst of the measured cycles)."""
    arm_f, arm_s, xb_s = wt["arm_f"], wt["arm_s"], wt["xb_s"]
    return {
        "refc_delay_ps": wt["refc_delay"] * 1e12, "nmos_vth_v": wt["vt"],
        "pfd_fi_after_sel_ps": max(a_["race"] for a_, _ in arm_f) * 1e12,
        "pfd_da_at_sel_v": max(a_["da"] for a_, _ in arm_f),
        "pfd_da_at_edge_v": min(a_["da_ev"] for a_, _ in arm_f),
        "pfd_dbi_droop_mv": max(a_["droop"] for a_, _ in arm_f) * 1e3,
        "slow_pfd_fi_after_sel_ps": arm_s["race"] * 1e12, "slow_pfd_da_at_sel_v": arm_s["da"],
        "slow_pfd_dbi_droop_mv": arm_s["droop"] * 1e3,
        "xb_low_after_y_ps": max(x_["low_after_y"] for _, x_ in arm_f) * 1e12,
        "slow_xb_low_after_y_ps": xb_s["low_after_y"] * 1e12,
        "slow_y_high_ps": xb_s["y_high"] * 1e12}


def start(txt):
    """signoff's settings for a bench on this deck: returns (Bench, log, corner); log prints a
    line and writes it to txt in the run folder."""
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    logf = open(os.path.join(work, txt), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    return Bench(work, ndiv, vdd, log), log, os.environ["SIGNOFF_CORNER"]


def free_controls(b, log):
    """Steps 1 and 2 of the module's docstring: the band, and from three free runs of it the
    controls at which the free ring runs at the target (v0), FAST_PCT fast (v_fast) and
    SLOW_PCT slow (v_slow_off, from v0). Returns a dict with band, kd (s/V) and those."""
    vmid = 4.0 / 7.0 * b.vdd
    band, fband = b.pick_band(vmid)
    dv = 0.025
    f_lo, f_hi = b.free(band, vmid - dv), b.free(band, vmid + dv)
    kd = (1 / f_hi - 1 / f_lo) / (2 * dv)                 # s/V (negative)
    vs = np.array([vmid - dv, vmid, vmid + dv])
    ps = 1 / np.array([f_lo, fband, f_hi])
    cpar = np.polyfit(vs, ps, 2)

    def v_at(period):
        """The control at which the free ring has this period (the parabola through the three
        free runs)."""
        roots = np.roots(cpar - np.array([0, 0, period]))
        roots = roots[np.isreal(roots)].real
        if roots.size == 0:
            return vmid + (period - ps[1]) / kd
        return float(roots[np.argmin(np.abs(roots - vmid))])

    v0 = v_at(1 / b.target)
    v_fast = v_at(1 / b.target / (1 + FAST_PCT / 100))
    v_slow_off = v_at(1 / b.target * (1 + SLOW_PCT / 100)) - v0
    log(f"band {band} ({fband / 1e9:.4f} GHz at {vmid:.3f} V, {100 * (fband / b.target - 1):+.2f} %),"
        f" Kd {kd * 1e12:.1f} ps/V; free ring at the target at {v0:.4f} V, {SLOW_PCT} % slow "
        f"{v_slow_off * 1e3:+.2f} mV from it")
    return dict(band=band, kd=kd, v0=v0, v_fast=v_fast, v_slow_off=v_slow_off)


def main():
    t_begin = time.time()
    b, log, corner = start("handback.txt")
    ndiv, vdd, work = b.ndiv, b.vdd, b.work
    log(f"handback bench, corner {corner}, N {ndiv}, target {b.target / 1e9:.3f} GHz")
    fc = free_controls(b, log)
    band, kd, v0, v_fast, v_slow_off = fc["band"], fc["kd"], fc["v0"], fc["v_fast"], fc["v_slow_off"]

    v = v0
    slope = ndiv * kd
    hist = []
    search_err = None
    try:
        for it in range(MAX_RUNS):
            d, tm = b.injected(f"inj{it}", band, v_fast, v, v + v_slow_off)
            t = d["time"]
            t_out, t_ref, cyc = b.cycles(d)
            kf = window(cyc, tm["t_m0"], tm["t_m1"])
            if kf.size != MEAS_CYCLES or np.any(cyc.count[kf] != ndiv):
                # a measured cycle that does not hold N periods: the injection dropped or held a
                # reference cycle (at ff, N = 16 the alternation grows at a fixed control and a
                # reference edge comes before sel; docs/failures/handback-period-two-memory.md)
                raise spice.SimError(f"run {it} at {v:.5f} V: {kf.size} measured cycles, counts "
                                     f"{cyc.count[kf]} (not {ndiv} each)")
            e = float(np.mean(cyc.e[kf]))
            log(f"run {it}: vctrl {v:.5f} V, mean e_k {e * 1e12:+.3f} ps "
                f"({' '.join(f'{x * 1e12:+.3f}' for x in cyc.e[kf])})")
            hist.append((v, e))
            if abs(e) < E_TOL or it == MAX_RUNS - 1:
                break
            if len(hist) >= 2 and hist[-1][0] != hist[-2][0]:
                slope = (hist[-1][1] - hist[-2][1]) / (hist[-1][0] - hist[-2][0])
            v = v - e / slope
        if abs(e) >= 3 * E_TOL:
            raise spice.SimError(f"the control search ended at e_k {e * 1e12:+.3f} ps")
    except spice.SimError as ex:
        if not hist:
            raise
        search_err = str(ex)
        log(f"control search failed: {search_err}")
    # the kick runs (memory figures) at the search's control, or, when the search failed, at the
    # control of its run with the smallest |mean e_k|; then the search's failure, if any, stands
    v_kick = v if search_err is None else min(hist, key=lambda h: abs(h[1]))[0]
    km = kick_memory(b, band, v_fast, v_kick, log)
    ks_, kl_ = km["small"], km["20ps"]
    mem = {"memory_small": ks_["m"], "memory_small_residual": ks_["res"],
           "memory_small_cycles": ks_["n"], "memory_20ps": kl_["m"],
           "memory_20ps_residual": kl_["res"], "memory_20ps_cycles": kl_["n"],
           "memory_base_pp_ps": km["base_pp"] * 1e12}
    if search_err is not None:
        for k_, v_ in mem.items():
            print(f"{k_} = {v_:.6g}")
        raise spice.SimError(search_err + " (memory figures above and in handback.txt)")
    v_meas = v

    fine = (t >= tm["t_f0"]) & (t <= tm["t_f1"])
    spc = (np.count_nonzero(fine) - 1) / ((tm["t_f1"] - tm["t_f0"]) * b.target)
    if spc < 0.98 * FINE_STEPS:
        raise spice.SimError(f"only {spc:.0f} steps a cycle in the fine part")
    pp, pattern, m = handback.pattern_pp(t_out, cyc, (tm["t_m0"], tm["t_m1"] + 0.5 * TREF))
    if m != MEAS_CYCLES:
        raise spice.SimError(f"pattern over {m} cycles, not {MEAS_CYCLES}")
    # the two measured cycles differ by what is not yet settled
    per = np.diff(t_out)
    rows = [per[int(np.searchsorted(t_out, cyc.t_begin[k] - 1e-15)):][:ndiv] for k in kf]
    settle = float(np.max(np.abs(rows[1] - rows[0])))
    sp = tiled_spur(t, d["v(clk_out)"], cyc.t_ref[kf[0]] - TREF, cyc.t_ref[kf[-1]], ndiv)
    ks = window(cyc, tm["t_slow"], tm["tstop"])
    if ks.size != SLOW_CYCLES:
        raise spice.SimError(f"slow part: {ks.size} cycles, not {SLOW_CYCLES}")
    k_s = ks[-1]                      # the cycle wholly at the slow control
    wt = window_timing(d, cyc, kf, k_s, nmos_vth(work, log), vdd, b.target)
    t_refc, slack_f, slack_s, refc_delay = wt["t_refc"], wt["slack_f"], wt["slack_s"], wt["refc_delay"]
    arm_f, arm_s, xb_s, vt = wt["arm_f"], wt["arm_s"], wt["xb_s"], wt["vt"]
    # the PFD's view in the measured cycles: dn's rising edge after up's (mid-supply); the loop
    # settles where the pump's net charge is zero, so a change of this figure between two designs
    # at e_k = 0 is about the change of the loop's static phase
    t_up = lockmeas.rising_crossings(t, d["v(up)"], vdd / 2)
    t_dn = lockmeas.rising_crossings(t, d["v(dn)"], vdd / 2)

    def first_after(a, t0):
        x = a[(a > t0) & (a < t0 + 0.5 * TREF)]
        if x.size == 0:
            raise spice.SimError(f"no PFD edge in the window after {t0 * 1e9:.2f} ns")
        return x[0]

    skew = float(np.mean([first_after(t_dn, cyc.t_ref[k] - 0.2e-9)
                          - first_after(t_up, cyc.t_ref[k] - 0.2e-9) for k in kf]))
    delay_f = float(np.mean(cyc.t_inj[kf] - cyc.t_ref[kf]))
    delay_s = cyc.t_inj[k_s] - cyc.t_ref[k_s]
    # the slow cycle's periods are counted on the ring's own out, not on clk_out: the buffer's
    # delay (about 120 ps at N = 24, against 166.7 ps periods) puts the last free clk_out edge
    # after the reference edge in a ring 1.3 % slow, so that clk_out counts N - 1 whatever the
    # injection does (docs/failures/handback-sharp-release.md, "The bench's slow_caught")
    cyc_ring = lockmeas.cycle_errors(lockmeas.rising_crossings(t, d["v(out)"], vdd / 2),
                                     cyc.t_ref, ndiv)
    k_r = np.nonzero(np.abs(cyc_ring.t_ref - cyc.t_ref[k_s]) < 1e-12)[0]
    if k_r.size != 1:
        raise spice.SimError("the slow cycle has no count on out")
    caught = int(slack_s > 0 and cyc_ring.count[k_r[0]] == ndiv)
    lag = SLOW_PCT / 100 * (ndiv - 1) / b.target


    # one injection's edge timing (the last measured cycle), mid-supply crossings
    r = cyc.t_ref[kf[-1]]
    rows = []
    for node in ("ref", "sel", "selm", "fb", "y", "out", "clk_out"):
        v_ = d[f"v({node})"]
        w_ = (t > r - 0.4e-9) & (t < r + 0.5e-9)

        def cr(x, lvl):
            try:
                a_ = lockmeas.rising_crossings(t[w_], x[w_], lvl)
            except lockmeas.LockMeasError:
                return np.array([])
            return a_[(a_ > r - 0.35e-9) & (a_ < r + 0.45e-9)] - r
        rows.append(f"  {node:13s} rise " + " ".join(f"{x * 1e12:+7.1f}" for x in cr(v_, vdd / 2))
                    + " | fall " + " ".join(f"{x * 1e12:+7.1f}" for x in cr(-v_, -vdd / 2)))
    log(f"edges around the reference edge at {r * 1e9:.3f} ns (ps from it):\n" + "\n".join(rows))
    r = cyc.t_ref[k_s]
    rows = []
    for node in ("ref", "refc", "sel", "selm", "y", "xsel.an", "xsel.xb", "out", "fb", "xpfd.fi",
                 "xpfd.da", "xpfd.dbi", "up", "dn"):
        v_ = d[f"v({node})"]
        w_ = (t > r - 0.4e-9) & (t < r + 0.5e-9)
        rows.append(f"  {node:13s} rise " + " ".join(f"{x * 1e12:+7.1f}" for x in cr(v_, vdd / 2))
                    + " | fall " + " ".join(f"{x * 1e12:+7.1f}" for x in cr(-v_, -vdd / 2))
                    + f" | min {np.min(v_[w_]):.3f} max {np.max(v_[w_]):.3f} V")
    log(f"the slow cycle: edges around its reference edge at {r * 1e9:.3f} ns (ps from the pin's "
        f"edge, mid-supply; min and max over the span):\n" + "\n".join(rows))
    for tag, (a_, x_), r in [("lock", arm_f[-1], cyc.t_ref[kf[-1]]),
                             ("slow", (arm_s, xb_s), cyc.t_ref[k_s])]:
        log(f"{tag}: DN cell (Vt {vt:.3f} V): sel > Vt at {(a_['t_sel'] - r) * 1e12:+.1f} ps, fi < Vt "
            f"{a_['race'] * 1e12:+.1f} ps after it, v(da) there {a_['da']:.3f} V, dbi droop "
            f"{a_['droop'] * 1e3:.1f} mV (min {a_['dbi_min']:.3f} V) until fi > Vt "
            f"({'in' if a_['evaluated'] else 'not in'} the window); xb: y high {x_['y_high'] * 1e12:.1f}"
            f" ps, xb rises {x_['low_after_y'] * 1e12:+.1f} ps after y falls, an falls "
            f"{x_['an_fall'] * 1e12:+.1f} ps after it, v(xb) at most {x_['xb_max_low']:.3f} V between"
            f" (times from the pin's edge at {r * 1e9:.3f} ns)")
    log(f"measured part: {m} cycles ({spc:.0f} steps a cycle), mean e_k {e * 1e12:+.3f} ps, "
        f"cycle-to-cycle difference of the periods at most {settle * 1e12:.3f} ps; spur (record of "
        f"the measured cycles repeated to {SPUR_CYCLES} cycles) {sp['lower_dbc']:.2f} / {sp['upper_dbc']:.2f}"
        f" dBc; hand-back pattern (ps, position 0 first after the injected edge): "
        + " ".join(f"{x * 1e12:+.2f}" for x in pattern))
    log(f"window: refc {slack_f * 1e12:.1f} ps after selm in lock (refc {refc_delay * 1e12:.1f} ps "
        f"after the pin); a ring {SLOW_PCT} % slow "
        f"lags {lag * 1e12:.1f} ps over the N - 1 free periods; at the slow control refc "
        f"came {slack_s * 1e12:.1f} ps after selm, injected edge {delay_s * 1e12:.1f} ps after it "
        f"(in lock {delay_f * 1e12:.1f} ps): {'caught' if caught else 'missed'}")
    figures = {
        "band": band, "vctrl_v": v_meas, "e_ps": e * 1e12, "handback_pp_ps": pp * 1e12,
        "handback_first_ps": pattern[0] * 1e12, "handback_second_ps": pattern[1] * 1e12,
        "handback_injected_ps": pattern[-1] * 1e12, "settle_ps": settle * 1e12,
        "spur_dbc": sp["spur_dbc"], "slack_ps": slack_f * 1e12,
        "slack_margin_ps": (slack_f - lag) * 1e12, "slow_slack_ps": slack_s * 1e12,
        "slow_caught": caught, "inj_delay_ps": delay_f * 1e12, "pfd_dn_after_up_ps": skew * 1e12,
        **timing_figures(wt),
        **mem, "sim_runs": b.runs, "sim_minutes": b.sim_s / 60,
        "run_minutes": (time.time() - t_begin) / 60}
    for k_, v_ in figures.items():
        print(f"{k_} = {v_:.6g}")
    print(f"trap_retries = {spice.trap_retries()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lockmeas.LockMeasError) as e:
        print(f"handback bench failed: {e}", file=sys.stderr)
        sys.exit(1)
