"""lock_sense block bench (rotrak): where each lock-sense flag flips against the time between the
PFD's inputs, with the PFD driven from real edges and loaded by the real pump; that the flags and
the comparison sign ld_cmp hold between injections and change soon after the reference edge; that
ld_cmp changes level in every window and only in one.

Run by signoff as the command bench `lock_sense` of benches/design.toml (not a sign-off bench: no
row reads it):
    signoff sim benches/design.toml lock_sense --corner tt --out build/ls
    (add -D wire_ff=0.30 for the doubled wire loads)

The deck (written here, from the cells of $SIGNOFF_NETLIST):
  - ref: an ideal PWL (10 ps edges, as the loop's reference source) behind the output resistance
    of the kit's clock buffer (benches/lib/bitdrive.py, CLOCK_CELL, measured at the corner in this
    run), the pin's wire load, then refbuf as the core has it: refc to the PFD and to the ring's
    mux, refs to the select gate and lock_sense (rc_cal, its other load in the core, is left out:
    refs is a little faster here, so sel falls a little earlier than in the core).
  - the ring as the mismatch slice builds it (benches/mismatch.py, RING_A, RING_L, ring_lines):
    circuits/ring.sp opened at its fb stage (benches/lib/mismatch.py, open_ring), band BAND, the
    control at the forced mid (4/7 vdd, circuits/lpf.sp), ref = refc, sel = selm: the fb stage
    (starved inverter, its bank, the fb keeper) makes fb's edges from an ideal `outd` (15 ps
    edges), the mux makes y from fb or refc, and the first stage makes out from y; a second opened
    copy, its fb stage driven by out, puts that stage's load on out. The divider and the output
    buffer (out's other loads in the core) are left out.
  - the select gate (circuits/sel_gate.sp) wired as in the core: clk = y, out, fb, ref = refs,
    inj_en high (through the bit driver), and `last` a source timed from the ring's own edges (as
    the divider marks the last cycle: high from the middle of out's low time before the window's
    set to the measured edge). So sel rises at y's rise and falls once refs and out are high, and
    selm, the mux's line, falls once refs and fb are high: both from the design in this run.
  - the PFD, its outputs loading the real pump (circuits/cpump.sp at code CODE, the real bias
    block, output an ideal source at 4/7 vdd, started from their operating point as the mismatch
    bench starts them: benches/mismatch.py, op_deck), lock_sense, the core's wire loads on the
    deck's nets and 1 fF on each output (the logic's input, as benches/lib/coredeck.py loads them).
outd, per injection cycle: idle high (fb low); low for out's low time LOW, high for its high time
HALF (the select gate sets sel at the y rise that this rise of outd makes), then low from the
measured edge for WP. HALF, LOW and fb's delay after outd's fall are the ring's own at this band
and control: the pilots (PILOT_DT cycles) measure them (HALF: outd's rise to fb's fall plus fb's
fall to out's fall; LOW: outd's fall to fb's rise plus fb's rise to out's rise, in the period
before the window, the mux passing fb) and refc's delay after the source edge, each pilot placing
outd from the one before, until one lands within DT_TOL of its targets with HALF and LOW within
PILOT_TOL of those it was placed with (PILOTS at most, or the bench fails); the last pilot's
charges give a first zero-charge point, about which the bisection ranges lie (UP_SPAN, DN_SPAN).
The time difference dt is the PFD's own: fb's rising crossing minus refc's, both at vdd/2,
measured in every cycle of every run (dt > 0: ref first, the ring is late); the figures use it,
and a cycle more than RUN_TOL from its target fails the bench (fb's rise carries some of the
cycle before it at ss: a cycle after one with the ring late came up to 17.5 ps late).

Premises checked in every window (check_window): sel (the gate's own) rises before the earlier of
refc and fb and falls once after them; for each channel whose clock (lock_sense's cku, ckd) rose
in the window with the other channel's latch node (gd, gu) low, that node's precharge (its rise
past PRE_LEVEL of vdd) began after the clock's mid-supply rise: premise_ps is the least of these
margins over all windows (positive, or the bench fails), premise_samples their number; and sel's
fall after refc's edge, and after the later of up and dn at the block.

Runs (each one transient, cycles GAP apart after LEAD):
  - bisection runs, 8 cycles each, target dt -70, A, -70, D1, +70, B, +70, D0 ps: A the ld_up
    bisection from 0 (after a -70 ps cycle: ld_up = 0), D1 ld_dn from 1, B ld_up from 1 (after
    +70 ps), D0 ld_dn from 0. First the range ends (each flag must read its end's value from both
    states), then BISECT steps, all four bisections in each run.
  - the hold run: cycles -70, +60 ps, 4 ns with sel low (outd toggling at the ring's own period
    with last low, one more ref pulse), -60 ps, 4 ns as before, +60 ps: each flag must hold
    through each 4 ns and change at the next cycle; the change times after refc's edge are
    printed (the interface asks for 200 ps at most).
  - in every cycle of every run ld_cmp must change level (read 50 ps before refc's edge and
    CMP_AT after it), and it must hold from CMP_AT after a window to 50 ps before the next and
    through the hold run's idle stretches (no sample further than 0.25 vdd from its level).
Printed lines
  up_threshold_ps = <t>   dt above which ld_up = 1 (mean of the two bisections)
  up_hysteresis_ps = <t>  difference of the two bisections
  dn_threshold_ps = <t>   dt below which ld_dn = 1 (negative: ref lagged)
  dn_hysteresis_ps = <t>
  bracket_ps = <t>        the widest final bracket (measured dt)
  zero_charge_ps = <t>    dt at which the pump's charge per comparison is zero (where
                                     the loop settles; from the charges of the bisection cycles,
                                     each over Q_WIN, linearly between the two about the sign change)
  up_from_zero_ps / dn_from_zero_ps = <t>   each threshold minus zero_charge_ps: the
                                     flags' window about the loop's lock point
  up_rise_ps / up_fall_ps / dn_rise_ps / dn_fall_ps = <t>   refc's edge to the flag's
                                     mid-supply crossing (hold run)
  cmp_change_ps = <t>     the latest change of ld_cmp after refc's edge, any run
  cmp_windows = <n>       windows in which ld_cmp changed (all of them, or the bench fails)
  slow_flags = <n>        cycles in which a flag was off the rails READ_AT after the
                                     edge (each logged; the flags are read for the bisection at
                                     FLAG_LATE, where they must be at a rail)
  unresolved_flags = <n>  of those, still off the rails at FLAG_LATE (each logged; read
                                     by mid-supply for the bisection: the flop sampled at its
                                     threshold and its keeper latch had not resolved)
  premise_ps = <t>        the least margin from a clock's edge to the precharge of the node
                                     it sampled (a low one), over every window; premise_samples
  sel_fall_min_ps / sel_fall_max_ps = <t>   the select gate's sel falling after refc's edge
  skew_at_zero_ps = <t>   dn's rise minus up's at the block (mid-supply), fitted over the cycles
                                     within SKEW_SPAN of the zero-charge point, at that point;
                                     up_rise_time_ps, dn_rise_time_ps: their 20-80 % rise times there
  latch_skew_at_zero_ps = <t>   gd's fall minus gu's (lock_sense's latch nodes, mid-supply), fitted
                                     the same way: the window's centre lies about minus this from
                                     the zero-charge point (the channels are one circuit after them)
  centre_from_zero_ps = <t>     (up_from_zero_ps + dn_from_zero_ps) / 2, the window's centre
  half_width_ps = <t>           (up_from_zero_ps - dn_from_zero_ps) / 2
  late_open = <n>         set-up and hold cycles (the ring HOLD_DT late or more) in which sel
                                     rose after the reference edge (each logged)
  sel_after_input_min_ps = <t>   the least time from the later of up and dn (at the block) to
                                     sel's fall
  hold_ok = 1             every flag and ld_cmp held, and changed where it must
Exits non-zero when a transient stops short, a crossing or a level is missing, a range end reads
wrong, a cycle's dt is off its target, a window's premise fails, the pilots do not converge, or a
flag or ld_cmp does not hold or change.
"""
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import mismatch as mb  # noqa: E402
from lib import bitdrive, coredeck, lockmeas, spice  # noqa: E402
from lib import mismatch as mm  # noqa: E402

CELLS = ["inj_mux", "starved_inv", "cap_bank", "sel_gate", "pfd", "cpump", "bias", "refbuf",
         "lock_sense"]
BAND = 16                 # the ring's band: the middle of the bank (fb's edge is the bank's)
CODE = 17                 # pump code: the one the loop bench picks at tt in both modes
VC_FRAC = 4.0 / 7.0       # control and pump output: the filter's forced mid (circuits/lpf.sp)
LEAD = 1.5e-9             # first reference edge (the stages' bias nodes settle before it)
GAP = 1.0e-9              # between injection cycles
IDLE = 4.0e-9             # sel low this long between hold-run cycles (as at N = 24)
IDLE_END = 100e-12        # the hold run's idle toggling ends this long before a cycle's period
                          # of out (at ss_cold out's high and low times add up to 406 ps)
TR = coredeck.T_EDGE      # reference source edge
TR_OUTD = 15e-12          # outd's edges (as the mismatch slice's)
WP = 400e-12              # ref and fb pulse width in an injection cycle
SEL_EDGE = 10e-12         # the edges of `last` (the divider's output stands in as a source)
GUESS_HALF, GUESS_LOW = 110e-12, 300e-12   # out's high and low time: the first pilot's only (then
                          # measured: the ring's own delays at this band and control)
PRE_LEVEL = 0.2           # a sampled latch node's precharge has begun once it rises past this
                          # share of vdd (below the flop's nmos threshold)
WINDOW_BEFORE, WINDOW_AFTER = 500e-12, 400e-12   # sel's rise and fall looked for in this span
                          # about refc's edge (cycles are GAP apart)
SKEW_SPAN = 20e-12        # up/dn skew at the block: fitted over the cycles this close to zero charge
WIRE_NETS = ("ref", "vbn", "vbp", "sel", "selm", "out", "fb", "up", "upb", "dn", "dnb", "ld_up",
             "ld_dn", "ld_cmp")   # rotrak_core.sp's wire loads on the nets of this deck
SAVE = ("v(refc) v(fb) v(outd) v(out) v(sel) v(up) v(dn) v(ld_up) v(ld_dn) v(ld_cmp) i(vout) "
        "v(xls.gu) v(xls.gd) v(xls.cku) v(xls.ckd)").split()
READ_AT = 250e-12         # flags read this long after refc's edge
CMP_AT = 500e-12          # ld_cmp read this long after it (it changes at cku's fall, after the
                          # window's precharge; the logic samples it half a reference period on)
FLAG_LATE = 800e-12       # ... and the flags once more this long after it: at the threshold a
                          # flop resolves slowly (its stage 3 against the keeper), so the bisection
                          # reads the flag here; a flag off the rails at READ_AT is counted, one
                          # still off them here too
BEFORE = 50e-12           # ld_cmp's level before a window, read this long before refc's edge
SETUP_DT = 70e-12          # the bisection runs' set-up cycles: -70 ps sets ld_dn, +70 ps ld_up
HOLD_DT = 60e-12           # the hold run's cycles: +-60 ps, beyond both thresholds at every corner
UP_SPAN = (-20e-12, 30e-12)    # bisection ranges (targets) about the pilots' zero-charge point:
DN_SPAN = (-40e-12, 20e-12)    # the aim is +-10 +- 3 ps, a threshold outside fails the bench;
                               # 20 ps on the inner side: a cycle after a set-up cycle with the
                               # ring late lands up to 17.5 ps after its target (RUN_TOL). UP's
                               # outer side 30 ps, 17 ps beyond the aim: at +40 ps the ring is so
                               # late at ff, 0.15 fF that the select gate opened the window 1.5 ps
                               # after refc's edge (the window premise, which the range ends are
                               # held to as every bisection cycle). DN's outer side 40 ps: the
                               # from-0 DN cycle follows a ring-late set-up cycle and lands up to
                               # 19.4 ps late (ss, 0.30 fF), so at 30 ps its end lay at -11 ps
                               # and did not reach a threshold of -12.4 ps
BISECT = 7                # steps: brackets 50 ps (UP) and 60 ps (DN) / 2^7 = 0.39 and 0.47 ps
PILOT_DT = (-70e-12, 0.0, 70e-12)   # the pilots' cycles
PILOTS = 5                # at most; outd placed from the run before, until a pilot's dt lie
PILOT_WIN = 250e-12       # out's fall looked for this long after fb's (one fall: out rises next
                          # at the injected edge)
PILOT_TOL = 2e-12         # within DT_TOL of their targets and its out high and low times within
                          # this of those it was placed with (fb's rise depends on out's high time)
Q_WIN = (-100e-12, GAP - 100e-12)   # the pump's charge of a cycle: integrated over this window
Q_TIE = 0.1e-12           # cycles this close in measured dt are one point of the charge line
DT_TOL = 5e-12            # the last pilot's cycles within this of their targets
RUN_TOL = 25e-12          # every later cycle's measured dt within this of its target: the figures
                          # use the measured dt; at ss a cycle after one with the ring late came
                          # up to 17.5 ps late (fb's rise carries the cycle before it), a fixed
                          # offset for each cycle of the pattern, so the bisection stays monotonic
GUESS_DREF, GUESS_DFB = 20e-12, 100e-12  # the pilot's starting values only (then measured)
TMAX = 2e-12              # max step (a run in the step trap is made again at TMAX / 2); at tt the
                          # clock-to-latch margins lay within 0.3 ps of those at 1 ps
FLAG_LEVEL = 0.15         # a flag or ld_cmp read within this share of vdd of a rail
HOLD_DEV = 0.25           # a held level moves by less than this share of vdd


class LsError(spice.SimError):
    pass


def pwl(points):
    pts = sorted(points)
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if not b > a:
            raise LsError(f"PWL points out of order at {a:.6e} s")
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")"


def pulses(level_idle, level_on, spans, edge):
    """PWL points: level_idle, and level_on in each (start, stop) span (mid-edge times)."""
    pts = [(0.0, level_idle)]
    spans = sorted(spans)
    for (a0, b0), (a1, b1) in zip(spans, spans[1:]):
        if not a1 - b0 > edge:
            raise LsError(f"pulses at {a0:.6e} and {a1:.6e} s overlap")
    for a, b in spans:
        pts += [(a - edge / 2, level_idle), (a + edge / 2, level_on),
                (b - edge / 2, level_on), (b + edge / 2, level_idle)]
    return pwl(pts)


class Bench:
    def __init__(self, work, header, netlist, vdd, cwire, log):
        self.work, self.header, self.netlist, self.vdd, self.log = work, header, netlist, vdd, log
        self.cwire = cwire
        self.rref = bitdrive.resistance(work, header, log, cell=bitdrive.CLOCK_CELL)
        self.rdrv = bitdrive.resistance(work, header, log)
        # the mismatch slice's two opened rings (benches/mismatch.py, ring_lines): RING_A opened
        # at its fb stage (outd in place of out), RING_L its copy whose fb stage loads out
        text = open(coredeck.RING).read()
        ring_a, self.ports, rewired, _ = mm.open_ring(text, mb.RING_A)
        ring_l = mm.open_ring(text, mb.RING_L)[0]
        self.ringfile = os.path.join(work, "ring_ls.sp")
        with open(self.ringfile, "w") as f:
            f.write("* generated by benches/blocks/lock_sense.py: circuits/ring.sp opened at its fb"
                    " stage, and its load copy\n" + ring_a + ring_l)
        log(f"ring opened at {', '.join(rewired)} (outd in place of out)")
        mb.CODE, mb.VPUMP = CODE, VC_FRAC * vdd
        opfolder = os.path.join(work, "op")
        os.makedirs(opfolder, exist_ok=True)
        opp = os.path.join(opfolder, "op.sp")
        with open(opp, "w") as f:
            f.write(mb.op_deck(header, netlist, self.rdrv, rc_cal=False))  # no rc_cal here
        spice.run(opp, op_singular_ok=True)  # a singular matrix that gmin stepping resolves, as mismatch.py
        self.ics = mb.ic_lines(spice.read_raw(os.path.join(opfolder, "op.raw")))
        self.dref = GUESS_DREF
        self.dfb_pts = [(0.0, GUESS_DFB)]   # (target dt, fb's rise after outd's fall)
        self.z_pilot = None
        self.half, self.low = GUESS_HALF, GUESS_LOW
        self.nrun = 0
        self.cmp_windows = 0
        self.slow = []            # (run, cycle, flag) read off the rails at READ_AT
        self.unresolved = []      # (run, cycle, flag, level) still off the rails at FLAG_LATE
        self.cmp_change = 0.0
        self.premise = []         # (run, cycle, channel, precharge of the sampled node - clock)
        self.sel_after = []       # (run, cycle, sel's fall - the later input's rise at the block)
        self.sel_fall = []        # sel's fall after refc's edge, every cycle
        self.skew = []            # (dt, dn's rise - up's at the block, up's and dn's rise times)
        self.late_open = []       # (run, cycle, sel's rise after the earlier edge): set-up cycles

    def dfb_at(self, dt):
        """fb's rise after outd's fall at target dt (the pilots' figures, linearly between them:
        fb's ramp depends on out's state, which the reference sets, and on its own low time)."""
        x, y = zip(*sorted(self.dfb_pts))
        return float(np.interp(dt, x, y))

    # ---- the deck
    def outd_low(self, cycles):
        """outd's low spans (fb high) of the injection cycles: one ring period of out before the
        measured edge (low LOW, high HALF: the ring's own, measured in the pilot), then low from
        the measured fall for WP."""
        spans = []
        for T, dt in cycles:
            tf = T + self.dref + dt - self.dfb_at(dt)
            spans += [(tf - self.half - self.low, tf - self.half), (tf, tf + WP)]
        return spans

    def deck(self, title, cycles, idles, extra_ref, tstop):
        """cycles: [(T, dt)] source reference edges and fb-minus-refc targets (injection: `last`
        high over the y rise that sets sel); idles: [(t0, t1)] spans where outd toggles at 6 GHz
        with last low; extra_ref: reference pulses with sel low."""
        vdd = "{vdd}"
        ref = pulses(0, vdd, [(T, T + WP) for T, _ in cycles] + [(t, t + WP) for t in extra_ref], TR)
        low = self.outd_low(cycles)
        # last: high from the middle of out's low time before the set to the measured fall, so
        # that the select gate's stage 1 sees it while y is low and sets sel at y's rise (outd's
        # rise HALF before the measured fall), as the divider marks the last cycle
        lasts = []
        for T, dt in cycles:
            tf = T + self.dref + dt - self.dfb_at(dt)
            lasts.append((tf - self.half - self.low / 2, tf))
        last = pulses(0, vdd, lasts, SEL_EDGE)
        for t0, t1 in idles:           # the ring's own period, sel low (last low)
            t = t0
            while t + self.low < t1:
                low.append((t, t + self.low))
                t += self.low + self.half
        outd = pulses(vdd, 0, low, TR_OUTD)
        vc = VC_FRAC * self.vdd
        L = [f"* {title}", "* generated by benches/blocks/lock_sense.py; do not edit",
             f".include {self.header}", f".include {self.netlist}", f".include {self.ringfile}",
             "Vdd vdd 0 {vdd}",
             f"Vref ref_drv 0 {ref}", f"Rref_drv ref_drv ref {self.rref:.1f}",
             "Xrb vdd 0 ref refc refs refbuf",
             f"Vvc vctrl 0 {vc:.6f}",
             bitdrive.bus(BAND, 5, "b", self.rdrv, "{vdd}"),
             f"Voutd outd 0 {outd}",
             "* the ring opened at its fb stage and its load copy (benches/mismatch.py, ring_lines)",
             ] + mb.ring_lines(self.ports) + [
             "Cw_fb_l fb_l 0 {cwire}",
             "* the select gate as in the core: clk the ring's y, out, fb, ref from refs",
             f"Vlast last 0 {last}",
             bitdrive.source("inj_en", "{vdd}", self.rdrv),
             "Xsg vdd 0 last y refs inj_en sel out fb selm sel_gate",
             "Xpfd vdd 0 refc fb sel up upb dn dnb pfd",
             "Xbias vdd 0 vdd vbn vbp bias",
             bitdrive.bus(CODE, 6, "c", self.rdrv, "{vdd}"),
             "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
             f"Vout iin 0 {vc:.6f}",
             "Xls vdd 0 refs fb sel up dn ld_up ld_dn ld_cmp lock_sense",
             "* the core's wire loads (rotrak_core.sp) and the logic's inputs (1 fF, coredeck.py)"]
        L += [f"Cw_{n} {n} 0 {{cwire}}" for n in WIRE_NETS]
        L += [f"Cl_{n} {n} 0 1f" for n in ("ld_up", "ld_dn", "ld_cmp")]
        L += list(self.ics)
        L += [f".ic v({n})={self.vdd:.6g}" for n in
              ["vdd", "outd", "inj_en"] + [f"b{i}" for i in range(5) if (BAND >> i) & 1]
              + [f"c{i}" for i in range(6) if (CODE >> i) & 1]]
        L += [f".ic v(vctrl)={vc:.6f} v(iin)={vc:.6f}",
              ".option method=trap",
              ".control", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(SAVE),
              f"tran 0.5p {tstop:.6e} 0 {TMAX:.4e} uic", "write out.raw", ".endc", ".end", ""]
        return "\n".join(L)

    def run(self, title, cycles, idles=(), extra_ref=(), check_dt=True, win=30e-12, premises=True):
        self.nrun += 1
        folder = os.path.join(self.work, f"run{self.nrun:02d}")
        os.makedirs(folder, exist_ok=True)
        tstop = max([T for T, _ in cycles] + [t for t in extra_ref]) + FLAG_LATE + 0.1e-9
        text = self.deck(title, cycles, idles, extra_ref, tstop)
        path = os.path.join(folder, "ls.sp")
        tran = f"tran 0.5p {tstop:.6e} 0 {TMAX:.4e} uic"

        def write(step):
            with open(path, "w") as f:
                f.write(text.replace(tran, f"tran 0.5p {tstop:.6e} 0 {step:.4e} uic"))
            return path

        t0 = time.time()
        spice.run_trap_retry(write, TMAX, TMAX / 2, log=self.log)
        d = spice.read_raw(os.path.join(folder, "out.raw"))
        os.remove(os.path.join(folder, "out.raw"))
        t = d["time"]
        spice.check_reached(t, tstop, title)
        h = self.vdd / 2
        refc_up = lockmeas.rising_crossings(t, d["v(refc)"], h)
        fb_up = lockmeas.rising_crossings(t, d["v(fb)"], h)
        rows, off = [], []
        for k, (T, dt) in enumerate(cycles):
            tr = near(refc_up, T, 0, 100e-12, f"{title}: refc edge of cycle {k + 1}")
            tf = near(fb_up, tr + dt, -win, win, f"{title}: fb edge of cycle {k + 1}")
            ra = tr + READ_AT
            late = tr + FLAG_LATE
            for n in ("v(ld_up)", "v(ld_dn)"):
                if self.level(t, d[n], ra, title, strict=False) is None:
                    self.slow.append((title, k + 1, n))
            fl = {}
            for n, key in (("v(ld_up)", "up"), ("v(ld_dn)", "dn")):
                fl[key] = self.level(t, d[n], late, title, strict=False)
                if fl[key] is None:
                    # still between the rails: the flop sampled at its threshold and its keeper
                    # latch has not resolved; read by mid-supply, and counted
                    x = float(np.interp(late, t, d[n]))
                    self.unresolved.append((title, k + 1, n, x))
                    fl[key] = int(x > self.vdd / 2)
            row = {"T": T, "dt": dt, "dt_meas": tf - tr, "t_refc": tr,
                   "t_fb": tf, "up": fl["up"], "dn": fl["dn"],
                   "cmp_before": self.level(t, d["v(ld_cmp)"], tr - BEFORE, title),
                   "cmp_after": self.level(t, d["v(ld_cmp)"], tr + CMP_AT, title)}
            w = (t >= tr + Q_WIN[0]) & (t <= tr + Q_WIN[1])
            if np.count_nonzero(w) < 20:
                raise LsError(f"{title}: too few points in cycle {k + 1}'s charge window")
            row["q"] = float(np.trapezoid(d["i(vout)"][w], t[w]))
            if check_dt and abs(row["dt_meas"] - dt) > RUN_TOL:
                off.append(f"{title}: cycle {k + 1} dt {row['dt_meas'] * 1e12:.2f} ps, target "
                           f"{dt * 1e12:.2f} ps")
            if premises:
                self.check_window(t, d, tr, tf, title, k + 1, open_first=dt < HOLD_DT)
            rows.append(row)
        self.log(f"{title}: {len(t)} points, {time.time() - t0:.1f} s; "
                 + "; ".join(f"dt {r['dt_meas'] * 1e12:+.2f} up {r['up']} dn {r['dn']} cmp "
                             f"{r['cmp_before']}>{r['cmp_after']} q_fc {r['q'] * 1e15:+.4f}"
                             for r in rows))
        if off:
            raise LsError("; ".join(off))
        if premises:
            self.check_cmp(t, d["v(ld_cmp)"], rows, title)
        return rows, t, d

    def pilot(self, k):
        """Two injection cycles at dt = 0 with outd placed from the figures so far; measures
        refc's delay after the source edge (dref), fb's rise after outd's fall (dfb), and from the
        period of out before the measured edge (sel low, the mux passing fb) out's high time
        (outd's rise to fb's fall, then fb's fall to out's fall) and low time (outd's fall to
        fb's rise, then fb's rise to out's rise): HALF and LOW, the ring's own at this band and
        control, which place outd from then on."""
        cycles = list(zip(times(len(PILOT_DT)), PILOT_DT))
        placed = [(T + self.dref + dt - self.dfb_at(dt), self.half, self.low) for T, dt in cycles]
        # fb's crossing looked for within less than half a ring period of its target (the
        # early rise of the period before lies HALF + LOW earlier)
        win = min(PILOT_WIN, 0.45 * (self.half + self.low))
        rows, t, d = self.run(f"pilot {k}", cycles, check_dt=False, win=win, premises=False)
        h = self.vdd / 2
        fb_up = lockmeas.rising_crossings(t, d["v(fb)"], h)
        fb_dn = lockmeas.rising_crossings(t, -d["v(fb)"], -h)
        out_up = lockmeas.rising_crossings(t, d["v(out)"], h)
        out_dn = lockmeas.rising_crossings(t, -d["v(out)"], -h)
        dref, dfb, half, low, err = [], [], [], [], []
        for r, (tf, hh, ll) in zip(rows, placed):
            what = f"pilot {k}, cycle at {r['T']:.3e} s"
            t_pre = tf - hh - ll
            fr = near(fb_up, t_pre, 0, ll, f"{what}: fb's rise after outd's early fall")
            orr = near(out_up, fr, 0, ll, f"{what}: out's rise after it")
            ff = near(fb_dn, tf - hh, 0, hh, f"{what}: fb's fall after outd's rise")
            of = near(out_dn, ff, 0, PILOT_WIN, f"{what}: out's fall after it")
            dref.append(r["t_refc"] - r["T"])
            dfb.append((r["dt"], r["t_fb"] - tf))
            low.append((fr - t_pre) + (orr - fr))
            half.append((ff - (tf - hh)) + (of - ff))
            err.append(abs(r["dt_meas"] - r["dt"]))
        self.dref = float(np.mean(dref))
        self.dfb_pts = dfb
        self.half, self.low = float(np.mean(half)), float(np.mean(low))
        self.z_pilot = zero_charge([(r["dt_meas"], r["q"]) for r in rows], least=len(PILOT_DT))
        self.log(f"pilot {k}: refc {self.dref * 1e12:.2f} ps after the source edge; fb after outd's "
                 "fall " + ", ".join(f"{y * 1e12:.2f}" for _, y in dfb) + " ps at dt "
                 + ", ".join(f"{x * 1e12:+.0f}" for x, _ in dfb) + f" ps; out high "
                 f"{self.half * 1e12:.2f} ps, low {self.low * 1e12:.2f} ps; zero charge near "
                 f"{self.z_pilot * 1e12:+.2f} ps; worst dt off target {max(err) * 1e12:.2f} ps")
        return max(err)

    def check_window(self, t, d, tr, tf, title, k, open_first=True):
        """The premises of one window, from the select gate's own sel and lock_sense's nodes:
        sel is high at refc's and fb's crossings (open_first; in the set-up and hold cycles with
        the ring HOLD_DT late or more the select gate may set sel after the reference edge, the
        core's slow-cycle case: counted in late_open) and falls once after them; each channel whose
        clock rose sampled the other's latch node before that node's precharge began (the node,
        if it was low at the clock's edge, has not risen past PRE_LEVEL of vdd by then); the
        later of up and dn that rose at the block rose before sel fell (premise_ps, sel_after)."""
        h = self.vdd / 2
        where = f"{title}: cycle {k}"
        ts = window_edges(t, d["v(sel)"], h, tr - WINDOW_BEFORE, tr + WINDOW_AFTER, where, "sel")
        ton, toff = ts
        if not (ton < min(tr, tf)) and not open_first:
            self.late_open.append((title, k, ton - min(tr, tf)))
        elif not (ton < min(tr, tf)):
            raise LsError(f"{where}: sel rose {(ton - min(tr, tf)) * 1e12:+.1f} ps after the "
                          "earlier of refc and fb (the window must be open at both)")
        self.sel_fall.append(toff - tr)
        inputs = []
        for ch, ck, other, inp in (("up", "v(xls.cku)", "v(xls.gd)", "v(up)"),
                                   ("dn", "v(xls.ckd)", "v(xls.gu)", "v(dn)")):
            a, b = ton, tr + WINDOW_AFTER
            ups = [x for x in crossings(t, d[ck], h) if a <= x <= b]
            ins = [x for x in crossings(t, d[inp], h) if a <= x <= b]
            if len(ups) > 1 or len(ins) > 1:
                raise LsError(f"{where}: {len(ups)} rises of {ck}, {len(ins)} of {inp} in the window")
            if ins:
                inputs.append(ins[0])
            if not ups:
                continue
            tc = ups[0]
            lev = PRE_LEVEL * self.vdd
            v_at = float(np.interp(tc, t, d[other]))
            if v_at > lev:
                # high at the edge: never fell in the window (not seen: nothing to race), or fell
                # and was precharged before the edge (a negative margin)
                w = (t >= ton) & (t <= tc)
                back = crossings(t[w], d[other][w], lev)
                if len(crossings(t[w], -d[other][w], -lev)) and len(back):
                    self.premise.append((title, k, ch, float(back[-1] - tc)))
                continue
            w = (t >= tc)
            rise = crossings(t[w], d[other][w], lev)
            if len(rise) == 0:
                raise LsError(f"{where}: {other} never precharged after {ck}'s edge")
            self.premise.append((title, k, ch, float(rise[0] - tc)))
        if inputs:
            self.sel_after.append((title, k, float(toff - max(inputs))))
        if len(inputs) == 2:
            # dn's rise after up's at the block, and each one's 20-80 % rise time
            rt = []
            for inp in ("v(up)", "v(dn)"):
                x20 = [x for x in crossings(t, d[inp], 0.2 * self.vdd)
                       if ton <= x <= tr + WINDOW_AFTER]
                x80 = [x for x in crossings(t, d[inp], 0.8 * self.vdd)
                       if ton <= x <= tr + WINDOW_AFTER]
                rt.append(x80[0] - x20[0] if x20 and x80 and x80[0] > x20[0] else float("nan"))
            # the latch nodes' falls (mid-supply): gd's minus gu's, the skew that the window's
            # centre follows (both channels are one circuit after their latch nodes)
            falls = []
            for g in ("v(xls.gu)", "v(xls.gd)"):
                x = [x for x in crossings(t, -d[g], -h) if ton <= x <= tr + WINDOW_AFTER]
                falls.append(x[0] if x else float("nan"))
            self.skew.append((tf - tr, inputs[1] - inputs[0], rt[0], rt[1], falls[1] - falls[0]))

    def level(self, t, v, at, what, strict=True):
        x = float(np.interp(at, t, v))
        if x > (1 - FLAG_LEVEL) * self.vdd:
            return 1
        if x < FLAG_LEVEL * self.vdd:
            return 0
        if not strict:
            return None
        raise LsError(f"{what}: a logic output at {x:.3f} V at {at:.4e} s (not at a rail)")

    def check_cmp(self, t, v, rows, title):
        """ld_cmp changes in every window and holds from CMP_AT after one to BEFORE the next."""
        h = self.vdd / 2
        for k, r in enumerate(rows):
            if r["cmp_after"] == r["cmp_before"]:
                raise LsError(f"{title}: ld_cmp did not change in cycle {k + 1}")
            self.cmp_windows += 1
            w = (t >= r["t_refc"] - BEFORE) & (t <= r["t_refc"] + CMP_AT)
            tw, vw = t[w], v[w]
            s = np.nonzero(np.diff(np.sign(vw - h)) != 0)[0]
            if s.size != 1:
                raise LsError(f"{title}: ld_cmp crossed mid-supply {s.size} times in cycle {k + 1}")
            tc = tw[s[0]] + (h - vw[s[0]]) * (tw[s[0] + 1] - tw[s[0]]) / (vw[s[0] + 1] - vw[s[0]])
            self.cmp_change = max(self.cmp_change, tc - r["t_refc"])
            t_next = rows[k + 1]["t_refc"] - BEFORE if k + 1 < len(rows) else t[-1]
            hold = (t >= r["t_refc"] + CMP_AT) & (t <= t_next)
            lev = r["cmp_after"] * self.vdd
            dev = float(np.max(np.abs(v[hold] - lev))) if np.any(hold) else 0.0
            if dev > HOLD_DEV * self.vdd:
                raise LsError(f"{title}: ld_cmp moved {dev:.3f} V from its level after cycle {k + 1}")


def crossings(t, v, level):
    """Rising crossings of level (lockmeas.rising_crossings), none as an empty list."""
    try:
        return list(lockmeas.rising_crossings(t, v, level))
    except lockmeas.LockMeasError as e:
        if "no rising crossing" in str(e):
            return []
        raise


def window_edges(t, v, level, a, b, where, name):
    """(rise, fall) of a pulse that rises once and falls once within [a, b], rise first."""
    w = (t >= a) & (t <= b)
    r = crossings(t[w], v[w], level)
    f = crossings(t[w], -v[w], -level)
    if len(r) != 1 or len(f) != 1 or not r[0] < f[0]:
        raise LsError(f"{where}: {name} rose {len(r)} and fell {len(f)} times in "
                      f"[{a:.4e}, {b:.4e}] s (once each, rise first)")
    return float(r[0]), float(f[0])


def near(times, t0, lo, hi, what):
    c = [x for x in times if t0 + lo <= x <= t0 + hi]
    if len(c) != 1:
        raise LsError(f"{what}: {len(c)} crossings in [{(t0 + lo):.4e}, {(t0 + hi):.4e}] s")
    return c[0]


def zero_charge(points, least=4, tie=Q_TIE):
    """The dt at which the pump's charge per comparison is zero: the one sign change of the
    charge over the cycles sorted by dt (negative below, positive above), linearly between its
    two points. Cycles whose measured dt lie within `tie` of the first of their group are taken
    as one point, their mean: the from-0 and from-1 bisections put cycles at the same target
    after set-up cycles of either sign, and the charge carries a little of the cycle before
    (0.004 fC, about 0.4 ps of dt at ff), so two such cycles can straddle zero."""
    pts = sorted(points)
    if len(pts) < least:
        raise LsError("too few cycles for the zero-charge point")
    groups = []
    for x, y in pts:
        if groups and x - groups[-1][0][0] <= tie:
            groups[-1].append((x, y))
        else:
            groups.append([(x, y)])
    pts = [(float(np.mean([x for x, _ in g])), float(np.mean([y for _, y in g]))) for g in groups]
    if not (pts[0][1] < 0 < pts[-1][1]):
        raise LsError(f"the pump's charge is {pts[0][1]:.3e} C at dt {pts[0][0] * 1e12:.1f} ps and "
                      f"{pts[-1][1]:.3e} C at {pts[-1][0] * 1e12:.1f} ps: not negative below and "
                      "positive above")
    ch = [i for i in range(len(pts) - 1) if (pts[i][1] < 0) != (pts[i + 1][1] < 0)]
    if len(ch) != 1:
        raise LsError(f"the pump's charge changes sign {len(ch)} times over dt")
    (x0, y0), (x1, y1) = pts[ch[0]], pts[ch[0] + 1]
    return x0 + (0 - y0) * (x1 - x0) / (y1 - y0)


def times(n):
    return [LEAD + k * GAP for k in range(n)]


def bisection_cycles(a, d1, b, d0):
    dts = [-SETUP_DT, a, -SETUP_DT, d1, SETUP_DT, b, SETUP_DT, d0]
    return list(zip(times(8), dts))


def read_bisection(rows, title):
    """(ld_up from 0, ld_dn from 1, ld_up from 1, ld_dn from 0), after checking the set-up cycles."""
    for k, want in ((0, (0, 1)), (2, (0, 1)), (4, (1, 0)), (6, (1, 0))):
        if (rows[k]["up"], rows[k]["dn"]) != want:
            raise LsError(f"{title}: set-up cycle {k + 1} (dt {rows[k]['dt'] * 1e12:+.0f} ps) gave "
                          f"ld_up {rows[k]['up']} ld_dn {rows[k]['dn']}, not {want}")
    return rows[1]["up"], rows[3]["dn"], rows[5]["up"], rows[7]["dn"]


def main():
    spice.env_corner()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    m = re.search(r"\bcwire\s*=\s*(\S+)", open(header).read())
    if not m:
        raise spice.SimError(f"{header}: no cwire parameter (the wire load)")
    cwire = m.group(1)
    spice.check_cells(netlist, CELLS)
    logf = open(os.path.join(work, "lock_sense_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    t_start = time.time()
    log(f"lock_sense bench, corner {os.environ['SIGNOFF_CORNER']}, vdd {vdd} V, cwire {cwire}")
    b = Bench(work, header, netlist, vdd, cwire, log)
    log(f"reference driven through {b.rref:.0f} ohm; bits through {b.rdrv:.0f} ohm")
    # pilots: refc's delay from the source, fb's from outd and the ring's own out high and low
    # times (outd's timing in every later run), the second pilot from the first's figures
    for k in range(1, PILOTS + 1):
        placed = (b.half, b.low)
        off = b.pilot(k)
        if (off <= DT_TOL and abs(b.half - placed[0]) <= PILOT_TOL
                and abs(b.low - placed[1]) <= PILOT_TOL):
            break
    else:
        raise LsError(f"outd's placement did not converge in {PILOTS} pilots (the last: dt "
                      f"{off * 1e12:.2f} ps off its target)")
    z0 = b.z_pilot
    up_range = (z0 + UP_SPAN[0], z0 + UP_SPAN[1])
    dn_range = (z0 + DN_SPAN[0], z0 + DN_SPAN[1])
    log(f"bisection ranges about the pilots' zero charge: ld_up [{up_range[0] * 1e12:+.2f}, "
        f"{up_range[1] * 1e12:+.2f}] ps, ld_dn [{dn_range[0] * 1e12:+.2f}, {dn_range[1] * 1e12:+.2f}] ps")
    fail = []
    qpts = []                 # (measured dt, pump charge) of every measured bisection cycle

    def charges(rows):
        qpts.extend((rows[k]["dt_meas"], rows[k]["q"]) for k in (1, 3, 5, 7))

    # range ends
    ends = (("ends low", (up_range[0], dn_range[0], up_range[0], dn_range[0]), (0, 1, 0, 1)),
            ("ends high", (up_range[1], dn_range[1], up_range[1], dn_range[1]), (1, 0, 1, 0)))
    for title, (a, d1, bb, d0), want in ends:
        rows, _, _ = b.run(title, bisection_cycles(a, d1, bb, d0))
        charges(rows)
        got = read_bisection(rows, title)
        if got != want:
            fail.append(f"{title}: flags (up0, dn1, up1, dn0) {got}, not {want}")
    # four bisections in each run: [lo, hi] brackets of the target and the measured dt at each end
    br = {k: [list(up_range if k.startswith("up") else dn_range), [None, None]]
          for k in ("up0", "dn1", "up1", "dn0")}
    for step in range(BISECT):
        mid = {k: (v[0][0] + v[0][1]) / 2 for k, v in br.items()}
        rows, _, _ = b.run(f"step {step + 1}", bisection_cycles(mid["up0"], mid["dn1"], mid["up1"],
                                                                 mid["dn0"]))
        charges(rows)
        got = dict(zip(("up0", "dn1", "up1", "dn0"), read_bisection(rows, f"step {step + 1}")))
        meas = {"up0": rows[1]["dt_meas"], "dn1": rows[3]["dt_meas"], "up1": rows[5]["dt_meas"],
                "dn0": rows[7]["dt_meas"]}
        for k, g in got.items():
            # ld_up is set on the high side; ld_dn on the low side
            high_side = g == 1 if k.startswith("up") else g == 0
            j = 1 if high_side else 0
            br[k][0][j] = mid[k]
            br[k][1][j] = meas[k]
    th = {}
    widest = 0.0
    for k, ((lo, hi), (mlo, mhi)) in br.items():
        if mlo is None or mhi is None:
            raise LsError(f"bisection {k}: one end never moved (the threshold is within "
                          f"{(hi - lo) * 1e12:.2f} ps of the range's end)")
        th[k] = (mlo + mhi) / 2
        widest = max(widest, abs(mhi - mlo))
        log(f"bisection {k}: target [{lo * 1e12:.3f}, {hi * 1e12:.3f}] ps, measured "
            f"[{mlo * 1e12:.3f}, {mhi * 1e12:.3f}] ps")
    figs = {"up_threshold_ps": (th["up0"] + th["up1"]) / 2 * 1e12,
            "up_hysteresis_ps": abs(th["up1"] - th["up0"]) * 1e12,
            "dn_threshold_ps": (th["dn0"] + th["dn1"]) / 2 * 1e12,
            "dn_hysteresis_ps": abs(th["dn1"] - th["dn0"]) * 1e12,
            "bracket_ps": widest * 1e12}
    z = zero_charge(qpts)
    figs["zero_charge_ps"] = z * 1e12
    figs["up_from_zero_ps"] = figs["up_threshold_ps"] - z * 1e12
    figs["dn_from_zero_ps"] = figs["dn_threshold_ps"] - z * 1e12
    # hold and change
    t1 = LEAD
    hc = [(t1, -SETUP_DT), (t1 + GAP, HOLD_DT), (t1 + 2 * GAP + IDLE, -HOLD_DT),
          (t1 + 3 * GAP + 2 * IDLE, HOLD_DT)]
    # the idle toggling ends IDLE_END before the next cycle's period of out (outd's first fall)
    pre = [b.outd_low([c])[0][0] for c in hc]
    idles = [(hc[1][0] + 0.6e-9, pre[2] - IDLE_END), (hc[2][0] + 0.6e-9, pre[3] - IDLE_END)]
    extra = [hc[1][0] + GAP + IDLE / 2 - 0.5e-9, hc[2][0] + GAP + IDLE / 2 - 0.5e-9]
    rows, t, d = b.run("hold", hc, idles, extra, check_dt=False, win=60e-12)
    holdok = 1
    want = [(0, 1), (1, 0), (0, 1), (1, 0)]
    for k, r in enumerate(rows):
        if (r["up"], r["dn"]) != want[k]:
            fail.append(f"hold run: cycle {k + 1} ld_up {r['up']} ld_dn {r['dn']}, not {want[k]}")
            holdok = 0
    h = vdd / 2
    for k in (1, 2):
        # each flag held from READ_AT after cycle k to just before cycle k + 1
        a, e = rows[k]["t_refc"] + READ_AT, rows[k + 1]["t_refc"]
        w = (t >= a) & (t <= e)
        for n, key in (("v(ld_up)", "up"), ("v(ld_dn)", "dn")):
            dev = float(np.max(np.abs(d[n][w] - rows[k][key] * vdd)))
            if dev > HOLD_DEV * vdd:
                fail.append(f"hold run: {n} moved {dev:.3f} V after cycle {k + 1}")
                holdok = 0
    for k, names in ((2, ("up_fall_ps", "dn_rise_ps")), (3, ("up_rise_ps", "dn_fall_ps"))):
        tr = rows[k]["t_refc"]
        for n, fig in zip(("v(ld_up)", "v(ld_dn)"), names):
            w = (t >= tr) & (t <= tr + READ_AT)
            v = d[n][w]
            s = np.nonzero(np.diff(np.sign(v - h)) != 0)[0]
            if s.size != 1:
                fail.append(f"hold run: {n} crossed mid-supply {s.size} times after cycle {k + 1}")
                holdok = 0
                continue
            tw = t[w]
            i = s[0]
            tc = tw[i] + (h - v[i]) * (tw[i + 1] - tw[i]) / (v[i + 1] - v[i])
            figs[fig] = (tc - tr) * 1e12
    figs["cmp_change_ps"] = b.cmp_change * 1e12
    figs["cmp_windows"] = b.cmp_windows
    figs["slow_flags"] = len(b.slow)
    figs["unresolved_flags"] = len(b.unresolved)
    for r in b.unresolved:
        log(f"unresolved flag: {r[0]}, cycle {r[1]}, {r[2]} at {r[3]:.3f} V {FLAG_LATE * 1e12:.0f} ps "
            "after refc's edge")
    for r in b.slow:
        log(f"slow flag: {r[0]}, cycle {r[1]}, {r[2]} off the rails {READ_AT * 1e12:.0f} ps after "
            "refc's edge")
    if not b.premise:
        fail.append("no window in which a clock sampled a low latch node: the premise is unmeasured")
    else:
        worst = min(b.premise, key=lambda r: r[3])
        figs["premise_ps"] = worst[3] * 1e12
        figs["premise_samples"] = len(b.premise)
        log(f"premise: the sampled node's precharge began {worst[3] * 1e12:.2f} ps after the "
            f"clock at the latest case ({worst[0]}, cycle {worst[1]}, {worst[2]} channel); "
            f"{len(b.premise)} samples of a low node")
        bad = [r for r in b.premise if not r[3] > 0]
        for r in bad:
            fail.append(f"{r[0]}, cycle {r[1]}: the {r[2]} channel's sampled node was precharged "
                        f"{-r[3] * 1e12:.2f} ps before its clock")
    figs["sel_fall_min_ps"] = min(b.sel_fall) * 1e12
    figs["sel_fall_max_ps"] = max(b.sel_fall) * 1e12
    near_z = [r for r in b.skew if abs(r[0] - z) <= SKEW_SPAN]
    if len(near_z) >= 2:
        x = np.array([r[0] for r in near_z])
        y = np.array([r[1] for r in near_z])
        c = np.polyfit(x, y, 1)
        figs["skew_at_zero_ps"] = float(np.polyval(c, z)) * 1e12
        figs["up_rise_time_ps"] = float(np.nanmean([r[2] for r in near_z])) * 1e12
        figs["dn_rise_time_ps"] = float(np.nanmean([r[3] for r in near_z])) * 1e12
        lz = [r for r in near_z if np.isfinite(r[4])]
        if len(lz) >= 2:
            c = np.polyfit([r[0] for r in lz], [r[4] for r in lz], 1)
            figs["latch_skew_at_zero_ps"] = float(np.polyval(c, z)) * 1e12
        else:
            fail.append(f"{len(lz)} cycles with both latch nodes falling within "
                        f"{SKEW_SPAN * 1e12:.0f} ps of the zero-charge point (their skew is unmeasured)")
    if "up_from_zero_ps" in figs and "dn_from_zero_ps" in figs:
        figs["centre_from_zero_ps"] = (figs["up_from_zero_ps"] + figs["dn_from_zero_ps"]) / 2
        figs["half_width_ps"] = (figs["up_from_zero_ps"] - figs["dn_from_zero_ps"]) / 2
    else:
        fail.append(f"{len(near_z)} cycles with both up and dn within {SKEW_SPAN * 1e12:.0f} ps of "
                    "the zero-charge point (the skew there is unmeasured)")
    figs["late_open"] = len(b.late_open)
    for r in b.late_open:
        log(f"late window: {r[0]}, cycle {r[1]}: sel rose {r[2] * 1e12:.1f} ps after the earlier "
            "of refc and fb (a set-up or hold cycle, the ring late)")
    if b.sel_after:
        figs["sel_after_input_min_ps"] = min(r[2] for r in b.sel_after) * 1e12
    figs["hold_ok"] = holdok
    log(f"{b.nrun} runs, {(time.time() - t_start) / 60:.2f} min")
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if fail:
        for f in fail:
            log("lock_sense: " + f)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, mm.MismatchError, lockmeas.LockMeasError) as e:
        print(f"lock_sense bench failed: {e}", file=sys.stderr)
        sys.exit(1)
