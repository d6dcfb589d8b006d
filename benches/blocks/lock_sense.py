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
    mux, refs to lock_sense (refs carries only its wire: the select gate and rc_cal, its other
    loads in the core, are left out).
  - fb: the ring itself (circuits/ring.sp opened at its fb stage, as the mismatch bench opens it:
    benches/lib/mismatch.py, open_ring), band BAND, the control at the forced mid (4/7 vdd,
    circuits/lpf.sp), ref = refc: the fb stage (starved inverter, its bank, the fb keeper) makes
    fb's edge from an ideal `outd` (15 ps edges), and the mux loads fb and refc as in the core.
  - the PFD, its outputs loading the real pump (circuits/cpump.sp at code CODE, the real bias
    block, output an ideal source at 4/7 vdd, started from their operating point as the mismatch
    bench starts them: benches/mismatch.py, op_deck), lock_sense, the core's wire loads on every
    net and 1 fF on each output (the logic's input, as benches/lib/coredeck.py loads the core's).
  - sel: ideal, low between windows; it rises at outd's falling edge or SON before refc's edge,
    whichever comes first, and falls SOFF after refc's edge. In the core the select gate sets sel
    on the mux output's rising edge, a stage before out falls, so sel is high before fb's slow
    rise begins, and releases it once ref and out are high (SON, SOFF: its timing in lock at
    N = 24, where sel falls soonest). A sel fixed to refc alone would gate fb's ramp part-way
    for dt below about -35 ps and move the DN threshold with it.
The time difference dt is the PFD's own: fb's rising crossing minus refc's, both at vdd/2,
measured in every cycle of every run (dt > 0: ref first, the ring is late). A pilot run measures
refc's delay from the source and fb's from outd; every later run places outd and sel from them,
and fails when a cycle's measured dt is more than DT_TOL from its target.

Runs (each one transient, cycles GAP apart after LEAD):
  - bisection runs, 8 cycles each, target dt -70, A, -70, D1, +70, B, +70, D0 ps: A the ld_up
    bisection from 0 (after a -70 ps cycle: ld_up = 0), D1 ld_dn from 1, B ld_up from 1 (after
    +70 ps), D0 ld_dn from 0. First the range ends (A = B = -40, D = -60 ps; A = B = +40, D = 0:
    each flag must read its end's value from both states), then BISECT steps, all four bisections
    in each run.
  - the hold run: cycles -70, +60 ps, 4 ns with sel low (outd toggling at 6 GHz, one more ref
    pulse), -60 ps, 4 ns as before, +60 ps: each flag must hold through each 4 ns and change at
    the next cycle; the change times after refc's edge are printed (the interface asks for 200 ps
    at most).
  - in every cycle of every run ld_cmp must change level (read 50 ps before refc's edge and
    READ_AT after it), and it must hold from READ_AT after a window to 50 ps before the next and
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
  hold_ok = 1             every flag and ld_cmp held, and changed where it must
Exits non-zero when a transient stops short, a crossing or a level is missing, a range end reads
wrong, a cycle's dt is off its target, or a flag or ld_cmp does not hold or change.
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

CELLS = ["inj_mux", "starved_inv", "cap_bank", "pfd", "cpump", "bias", "refbuf", "lock_sense"]
RING = "ring_ls"          # ring.sp opened at its fb stage (port outd last)
BAND = 16                 # the ring's band: the middle of the bank (fb's edge is the bank's)
CODE = 17                 # pump code: the one the loop bench picks at tt in both modes
VC_FRAC = 4.0 / 7.0       # control and pump output: the filter's forced mid (circuits/lpf.sp)
LEAD = 1.5e-9             # first reference edge (the stages' bias nodes settle before it)
GAP = 1.0e-9              # between injection cycles
IDLE = 4.0e-9             # sel low this long between hold-run cycles (as at N = 24)
TR = coredeck.T_EDGE      # reference source edge
TR_OUTD = 15e-12          # outd's edges (as the mismatch slice's)
WP = 400e-12              # ref and fb pulse width in an injection cycle
SON, SOFF = 35e-12, 70e-12
SEL_EDGE = 10e-12
READ_AT = 250e-12         # flags and ld_cmp read this long after refc's edge
FLAG_LATE = 800e-12       # ... and the flags once more this long after it: at the threshold a
                          # flop resolves slowly (its stage 3 against the keeper), so the bisection
                          # reads the flag here; a flag off the rails at READ_AT is counted, one
                          # still off them here too
BEFORE = 50e-12           # ld_cmp's level before a window, read this long before refc's edge
PERIOD6 = 1 / 6e9         # the idle toggling of outd
SETUP_DT = 70e-12          # the bisection runs' set-up cycles: -70 ps sets ld_dn, +70 ps ld_up
HOLD_DT = 60e-12           # the hold run's cycles: +-60 ps, beyond both thresholds at every corner
UP_RANGE = (-40e-12, 40e-12)   # the slow fb edge puts the thresholds some 20 ps to the DN side
DN_RANGE = (-60e-12, 0.0)      # (at ss_cold the DN threshold lies near -40 ps)
BISECT = 8                # steps: brackets 80 ps / 2^8 = 0.31 ps and 60 ps / 2^8 = 0.23 ps
Q_WIN = (-100e-12, GAP - 100e-12)   # the pump's charge of a cycle: integrated over this window
DT_TOL = 5e-12            # a cycle's measured dt within this of its target (the figures use the measured dt)
GUESS_DREF, GUESS_DFB = 20e-12, 100e-12  # the pilot's starting values only (then measured)
TMAX = 1e-12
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
        ring_text, self.ports, rewired, _ = mm.open_ring(open(coredeck.RING).read(), RING)
        self.ringfile = os.path.join(work, "ring_ls.sp")
        with open(self.ringfile, "w") as f:
            f.write("* generated by benches/blocks/lock_sense.py: circuits/ring.sp opened at its fb"
                    " stage\n" + ring_text)
        log(f"ring opened at {', '.join(rewired)} (outd in place of out)")
        mb.CODE, mb.VPUMP = CODE, VC_FRAC * vdd
        opfolder = os.path.join(work, "op")
        os.makedirs(opfolder, exist_ok=True)
        opp = os.path.join(opfolder, "op.sp")
        with open(opp, "w") as f:
            f.write(mb.op_deck(header, netlist, self.rdrv, rc_cal=False))  # no rc_cal here
        spice.run(opp, op_singular_ok=True)  # a singular matrix that gmin stepping resolves, as mismatch.py
        self.ics = mb.ic_lines(spice.read_raw(os.path.join(opfolder, "op.raw")))
        self.dref, self.dfb = GUESS_DREF, GUESS_DFB
        self.nrun = 0
        self.cmp_windows = 0
        self.slow = []            # (run, cycle, flag) read off the rails at READ_AT
        self.unresolved = []      # (run, cycle, flag, level) still off the rails at FLAG_LATE
        self.cmp_change = 0.0

    # ---- the deck
    def deck(self, title, cycles, idles, extra_ref, tstop):
        """cycles: [(T, dt)] source reference edges and fb-minus-refc targets (injection: sel
        high); idles: [(t0, t1)] spans where outd toggles at 6 GHz; extra_ref: reference pulses
        with sel low."""
        vdd = "{vdd}"
        ref = pulses(0, vdd, [(T, T + WP) for T, _ in cycles] + [(t, t + WP) for t in extra_ref], TR)
        low = [(T + self.dref + dt - self.dfb, T + self.dref + dt - self.dfb + WP)
               for T, dt in cycles]
        sel = pulses(0, vdd, [(min(T + self.dref - SON, f), T + self.dref + SOFF)
                              for (T, _), (f, _) in zip(cycles, low)], SEL_EDGE)
        for t0, t1 in idles:
            t = t0
            while t + PERIOD6 / 2 < t1:
                low.append((t, t + PERIOD6 / 2))
                t += PERIOD6
        outd = pulses(vdd, 0, low, TR_OUTD)
        node = {"vss": "0", "ref": "refc", "outd": "outd"}
        vc = VC_FRAC * self.vdd
        L = [f"* {title}", "* generated by benches/blocks/lock_sense.py; do not edit",
             f".include {self.header}", f".include {self.netlist}", f".include {self.ringfile}",
             "Vdd vdd 0 {vdd}",
             f"Vref ref_drv 0 {ref}", f"Rref_drv ref_drv ref {self.rref:.1f}",
             "Xrb vdd 0 ref refc refs refbuf",
             f"Vsel sel 0 {sel}",
             f"Vvc vctrl 0 {vc:.6f}",
             bitdrive.bus(BAND, 5, "b", self.rdrv, "{vdd}"),
             f"Voutd outd 0 {outd}",
             "Xring " + " ".join(node.get(p, p) for p in self.ports) + f" {RING}",
             "Xpfd vdd 0 refc fb sel up upb dn dnb pfd",
             "Xbias vdd 0 vdd vbn vbp bias",
             bitdrive.bus(CODE, 6, "c", self.rdrv, "{vdd}"),
             "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
             f"Vout iin 0 {vc:.6f}",
             "Xls vdd 0 refs fb sel up dn ld_up ld_dn ld_cmp lock_sense",
             "* the core's wire loads (rotrak_core.sp) and the logic's inputs (1 fF, coredeck.py)"]
        L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ("ref", "vbn", "vbp", "sel", "out", "fb", "up",
                                                    "upb", "dn", "dnb", "ld_up", "ld_dn", "ld_cmp")]
        L += [f"Cl_{n} {n} 0 1f" for n in ("ld_up", "ld_dn", "ld_cmp")]
        L += list(self.ics)
        L += [f".ic v({n})={self.vdd:.6g}" for n in
              ["vdd", "outd"] + [f"b{i}" for i in range(5) if (BAND >> i) & 1]
              + [f"c{i}" for i in range(6) if (CODE >> i) & 1]]
        L += [f".ic v(vctrl)={vc:.6f} v(iin)={vc:.6f}",
              ".option method=trap",
              ".control", "set num_threads=1", "set filetype=binary",
              "save v(refc) v(fb) v(outd) v(sel) v(ld_up) v(ld_dn) v(ld_cmp) i(vout)",
              f"tran 0.5p {tstop:.6e} 0 {TMAX:.4e} uic", "write out.raw", ".endc", ".end", ""]
        return "\n".join(L)

    def run(self, title, cycles, idles=(), extra_ref=(), check_dt=True, win=30e-12):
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
        rows = []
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
                   "cmp_after": self.level(t, d["v(ld_cmp)"], ra, title)}
            w = (t >= tr + Q_WIN[0]) & (t <= tr + Q_WIN[1])
            if np.count_nonzero(w) < 20:
                raise LsError(f"{title}: too few points in cycle {k + 1}'s charge window")
            row["q"] = float(np.trapezoid(d["i(vout)"][w], t[w]))
            if check_dt and abs(row["dt_meas"] - dt) > DT_TOL:
                raise LsError(f"{title}: cycle {k + 1} dt {row['dt_meas'] * 1e12:.2f} ps, target "
                              f"{dt * 1e12:.2f} ps")
            rows.append(row)
        self.check_cmp(t, d["v(ld_cmp)"], rows, title)
        self.log(f"{title}: {len(t)} points, {time.time() - t0:.1f} s; "
                 + "; ".join(f"dt {r['dt_meas'] * 1e12:+.2f} up {r['up']} dn {r['dn']} cmp "
                             f"{r['cmp_before']}>{r['cmp_after']} q_fc {r['q'] * 1e15:+.4f}"
                             for r in rows))
        return rows, t, d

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
        """ld_cmp changes in every window and holds from READ_AT after one to BEFORE the next."""
        h = self.vdd / 2
        for k, r in enumerate(rows):
            if r["cmp_after"] == r["cmp_before"]:
                raise LsError(f"{title}: ld_cmp did not change in cycle {k + 1}")
            self.cmp_windows += 1
            w = (t >= r["t_refc"] - BEFORE) & (t <= r["t_refc"] + READ_AT)
            tw, vw = t[w], v[w]
            s = np.nonzero(np.diff(np.sign(vw - h)) != 0)[0]
            if s.size != 1:
                raise LsError(f"{title}: ld_cmp crossed mid-supply {s.size} times in cycle {k + 1}")
            tc = tw[s[0]] + (h - vw[s[0]]) * (tw[s[0] + 1] - tw[s[0]]) / (vw[s[0] + 1] - vw[s[0]])
            self.cmp_change = max(self.cmp_change, tc - r["t_refc"])
            t_next = rows[k + 1]["t_refc"] - BEFORE if k + 1 < len(rows) else t[-1]
            hold = (t >= r["t_refc"] + READ_AT) & (t <= t_next)
            lev = r["cmp_after"] * self.vdd
            dev = float(np.max(np.abs(v[hold] - lev))) if np.any(hold) else 0.0
            if dev > HOLD_DEV * self.vdd:
                raise LsError(f"{title}: ld_cmp moved {dev:.3f} V from its level after cycle {k + 1}")


def near(times, t0, lo, hi, what):
    c = [x for x in times if t0 + lo <= x <= t0 + hi]
    if len(c) != 1:
        raise LsError(f"{what}: {len(c)} crossings in [{(t0 + lo):.4e}, {(t0 + hi):.4e}] s")
    return c[0]


def zero_charge(points):
    """The dt at which the pump's charge per comparison is zero: the one sign change of the
    charge over the cycles sorted by dt (negative below, positive above), linearly between its
    two points."""
    pts = sorted(points)
    if len(pts) < 4:
        raise LsError("too few cycles for the zero-charge point")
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
    # pilot: refc's delay from the source and fb's from outd
    rows, _, _ = b.run("pilot", list(zip(times(2), [0.0, 0.0])), check_dt=False, win=150e-12)
    b.dref = float(np.mean([r["t_refc"] - r["T"] for r in rows]))
    b.dfb = float(np.mean([r["t_fb"] - (r["T"] + GUESS_DREF + 0.0 - GUESS_DFB) for r in rows]))
    log(f"pilot: refc {b.dref * 1e12:.2f} ps after the source edge, fb {b.dfb * 1e12:.2f} ps after "
        "outd's")
    fail = []
    qpts = []                 # (measured dt, pump charge) of every measured bisection cycle

    def charges(rows):
        qpts.extend((rows[k]["dt_meas"], rows[k]["q"]) for k in (1, 3, 5, 7))

    # range ends
    ends = (("ends low", (UP_RANGE[0], DN_RANGE[0], UP_RANGE[0], DN_RANGE[0]), (0, 1, 0, 1)),
            ("ends high", (UP_RANGE[1], DN_RANGE[1], UP_RANGE[1], DN_RANGE[1]), (1, 0, 1, 0)))
    for title, (a, d1, bb, d0), want in ends:
        rows, _, _ = b.run(title, bisection_cycles(a, d1, bb, d0))
        charges(rows)
        got = read_bisection(rows, title)
        if got != want:
            fail.append(f"{title}: flags (up0, dn1, up1, dn0) {got}, not {want}")
    # four bisections in each run: [lo, hi] brackets of the target and the measured dt at each end
    br = {k: [list(UP_RANGE if k.startswith("up") else DN_RANGE), [None, None]]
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
    idles = [(hc[1][0] + 0.6e-9, hc[2][0] - 0.4e-9), (hc[2][0] + 0.6e-9, hc[3][0] - 0.4e-9)]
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
        a, z = rows[k]["t_refc"] + READ_AT, rows[k + 1]["t_refc"]
        w = (t >= a) & (t <= z)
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
