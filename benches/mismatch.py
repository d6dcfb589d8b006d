"""mismatch bench: static phase error of rotrak under device mismatch, 20 fixed seeds, N = 24, tt.

Run by signoff as the command bench `mismatch` (signoff sim signoff/rotrak.toml mismatch --corner
tt --at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set. The figure is defined at N = 24 only
(specification, row static_phase_mismatch): the bench uses N = 24 and stops with an error when
SIGNOFF_NDIV is set to anything else (the row has no `at`, so signoff sets no SIGNOFF_NDIV for it).
The netlist must hold every block of the core (the presets run the whole core), so the
configuration's bench lists all thirteen cells.

Mismatch: every transistor of the slice gets BSIM-CMG's instance parameter delvtrand drawn from a
normal distribution of sigma 20 mV / sqrt(nfin) (specification, mismatch; the kit has no
statistical models), from numpy's default_rng(seed) for seed = 1..20, by rewriting each device
line in a copy of the netlist (benches/lib/mismatch.py). Each instance of a cell in the slice's
two rings is a copy of its own (CELL_m1, CELL_m2, ...), with its own draws. Seed 0 is the nominal
deck (no shift). The reference's input buffer refbuf takes its draws as every other leaf cell:
the draws follow the netlist's order, refbuf's last of the leaf cells, so every cell before it
keeps the draws it had before refbuf came; the two opened rings' own devices (the keepers of
ring.sp), drawn after the leaf cells, take other draws than before.

Operating point, from this bench's own run, as the loop bench (benches/loop.py) makes its presets,
at N = 24, on the nominal design (one set for all seeds):
  - the filter's trim code from the calibration on the replica rc_cal (benches/lib/rccal.py);
  - the band, the logic's rule (the slowest band whose count at the forced mid control is at least
    85), and the ring at that band with the filter forced to mid, low and high, from one free run
    of the core steered as the sequencer steers the chip (coredeck.steered_presets); the pump code
    from them (coredeck.pump_code, the logic's rule);
  - the control: where the parabola through the three (control, frequency) points of the free
    runs reaches N x 250 MHz (mismatch.control_at), i.e. where the free ring runs at the locked
    frequency. The slice's control is an ideal source there, and the pump's output (the filter's
    integrating node, which the filter's unity-gain follower holds at the control in lock) sits
    at the same voltage.

What it runs: not the whole loop but the blocks that set the static phase error, in one
transient a seed ("ring slice"), with the reference as the core takes it (rotrak_core.sp): the pin
`ref` driven by a PWL source (10 ps edges) through the measured output resistance of the clock
buffer (bitdrive.resistance, CLOCK_CELL) and {cwire}, into refbuf, whose branch refc goes to the
mux (ring.sp's `ref`) and the PFD and whose branch refs goes to the select gate, lock_sense and
the replica rc_cal (idle: cal_en low, its bits at the trim code, as in the closed loop). The
figures' reference instant is the pin's v(ref):
  - the ring: circuits/ring.sp itself, every element and load of it, opened at the input of its
    fb stage (mismatch.open_ring: each element of the ring that connects both out and fb takes a
    new port, outd, where it took out). outd, an ideal source, stands in for out there: two ring
    periods (TREF / N) before each measured edge, high for out's high time, with out's edges.
    A second copy of the opened ring, its outd port on the first's out (ref and sel at 0), puts
    the fb stage's input load on out, so that out carries the ring's own loads. outd's timing is
    calibrated on the nominal slice itself (calibrate(): out's high time and outd's fall to
    fb's rise, each run stepping the deck's values towards what it measured, all the way at
    first, then by the slope seen over the last two runs, mismatch.calibration_step, until both
    lie within 1 ps of it), so that outd's timing and out's agree; its edges stay 15 ps, full
    swing (docs/failures/mismatch-outd-replay.md);
  - the ring closed around each measured edge: outd is a behavioural source that gives the PWL
    or, while the control cl is 1, out itself (outd = PWL + cl (out - PWL)), from CLOSE_AT
    after each reference edge (where out and the PWL are both low, checked: out below 0.1 vdd
    over the 10 ps ramp, so that outd does not jump) to 2 PERIOD + OPEN_AFTER after it (after the
    measured edges, checked; outd may step there: out's phase then depends on the seed's period).
    In the closed ring the fb stage sees out as it is (its load on out is the second copy's, as
    before), and the first period after the cycle's edge, up to the next clk_out edge, is the
    ring's own; once opened the ring comes to rest as before (out high, fb high, outd low);
  - out loaded as in the core (rotrak_core.sp): the divider (held in reset, N = 24), the select
    gate (a load on y, refs and out, and the maker of sel), the output buffer into 20 fF;
  - the PFD, the charge pump at the preset code (the real bias block on vbn) and lock_sense (its
    load on up and dn), with the pump's output an ideal source at the control;
  - `last` an ideal pulse (the divider's timing: high over the y rising edge of cycle N-1), so
    the select gate sets sel on y's rising edge and releases it on refs and out, and the mux's
    line selm on refs and fb, as in the loop.
    The filter is left out: its leakage into the integrating node (under 0.1 nA) is under
    0.05 ps of pump charge per cycle.
  - {cwire} on every net of rotrak_core.sp that carries it there and is a net of the slice, its
    port nets among them (read from the core's Cw_ lines: core_wire_nets; the core's `last` is
    the divider's output, lastd here; vctrl and iin are ideal sources here and fmid, flo and fhi
    go to the filter only), and 1 fF on cal_q, ld_up, ld_dn and ld_cmp as coredeck's decks put them.
Cycles (reference edge times T_k, one reference period apart as in the loop): 1.0 and 5.0 ns
injected (sel from the select gate, ref and fb both rise, fb about dt_A and dt_B after ref), 9.0 ns
natural (last = 0, sel low, only fb rises); in the seeds' and the nominal's runs two more injected
cycles, the flag cycles at 10.0 and 11.0 ns ("Lock-sense flags" below).
Time step: at most TMAX = 20 ps, with chgtol = 1e-17 (tool notes, "Step trap"), so that the
truncation control takes the small steps at the edges itself and the long stretches where nothing
switches (most of each charge window) cost few points; a run in the step trap is made again at
10 ps (spice.run_trap_retry). No breakpoints pace the step: ngspice cuts the step after a
breakpoint to a tenth of the shorter of the last step and the gap to the next breakpoint, and the
order to one, so close breakpoints cost many points.

Per seed:
  (a) PFD + pump: the charge into the pump's output in each injected cycle (a whole reference
      period, T - 0.1 ns to T + 3.9 ns) against the measured fb-minus-ref time of the mid-supply
      crossings; z = the time of zero charge, by the line through the two cycles, when it lies
      between them; else the seed is run again around the estimate (solve_seed). The loop's
      integrating filter drives the net charge per cycle to zero, so in lock t_fb - t_ref = z.
  (b) the paths to the output, at clk_out (the output buffer's output, where the loop bench
      measures e_k): c_ref = clk_out's rising crossing minus ref's in the injected cycles (taken
      at dt = z by the line through the two cycles), c_ring = clk_out's rising crossing minus
      fb's in the natural cycle. The same at out (before the buffer): d_ref, d_ring.
  The static phase error of the seed: from the specification's
      e_k = (mean of the N-1 periods without the injected edge) - (the injected period),
  with the natural edge at t_fb + c_ring and the injected one at t_ref + c_ref, the injected
  period is shorter than a natural one by (t_fb + c_ring) - (t_ref + c_ref), so
      e = z + c_ring - c_ref          (e_out = z + d_ring - d_ref at out).
  This takes the N-1 other periods as equal (the first period after an injection is taken to be a
  natural one).
  (c) the spur: the first period after the edge (clk_out's edge to the next, in the closed ring)
      in the injected cycles (taken at dt = z by the line through the two) less the same in the
      natural cycle is the first period's excess over the ring's own period, F_nat
      (mismatch.first_excess; the slice's control is the nominal's, so a seed's ring does not run
      at N x 250 MHz and only the difference from its own period is the hand-back's). F, the
      excess over the mean period Tref / N as the hand-back pattern takes it, is F_nat + (e -
      F_nat) / N (spurpattern.over_mean), and the seed's spur is spurpattern.spur_of(N, F, e):
      the loop bench's measure (lockmeas.spur_dbc, 16 cycles) on an ideal clock whose periods
      repeat the pattern of F and e (the first period F long, the injected edge e early, the
      others equal; benches/lib/spurpattern.py). The control ripple that the pump puts on vctrl
      in the loop is not in the slice (its control is an ideal source), nor is anything that
      lasts beyond the first period.
  (d) the lock-sense flags at z ("Lock-sense flags" below).
Lock-sense flags: does the die's lock detector read its cycles as good where its loop sits, at
its own zero-charge point z? (lock_sense sees the die's offset as an up/dn skew: circuits/
lock_sense.sp's header.) The rule of a good cycle is the logic's (rtl/rotrak_lockdet.sv, its
header; "rotrak logic: register map, sequencer and start-up timing", "Lock detector"): ld_up = 0
and ld_dn = 0 and ld_cmp changed since the cycle before; any other cycle is bad (benches/lib/
mismatch.py, cycle_good).
  Where: the measured cycles run at z -+ about 12 ps, outside the flags' window (at tt about
  -9.7 to +8.4 ps about the zero-charge point in the lock_sense block bench: "lock_sense: the
  sample came before sel's precharge only by timing; the two channels differed", "On main"), so
  the flags are read in two more injected cycles, the flag cycles (T_FLAGS, 1 ns apart as the lock_sense block
  bench's cycles, after the natural cycle), placed while the run goes on: the run is steered
  through ngspice's shared library (benches/lib/mismatch.py, drive, its __main__ the driver of
  spice.run_driver): it halts at TSTOP, after the two measured cycles' charge windows, takes z
  from them as measure() does (flag_placement) and moves the flag cycles' outd and `last` pulses
  (PULSE sources in series with the deck's PWLs) so that fb rises at z - FLAG_DELTA and z +
  FLAG_DELTA after ref (less the run's placement offset: the seed's measured minus target dt in
  the two cycles), then runs on to TSTOP_FLAGS. A run whose zero does not settle ends at the halt
  (solve_seed runs the seed again). Premises checked: the driver's z is measure()'s, and it
  placed the cycles exactly when measure()'s zero settled.
  The reading (mismatch.read_flags, each flag cycle): the window was open at both edges (sel,
  the select gate's own, rose before the earlier of ref and fb and fell after the later); the
  flops clocked in it (lock_sense's cku and ckd each rose once after sel's rise, and ld_cmp's
  change shows the toggle on cku); ld_up, ld_dn and ld_cmp read FLAG_READ after the edge, at a
  rail (within 15 % of vdd), with no mid-supply crossing from the read to FLAG_NEXT before the
  next flag cycle (or to the run's end): the level read is the one after the sample and holds to
  the next window; ld_cmp_changed compares ld_cmp at the read with its level before sel rose.
  The verdict at z (mismatch.flag_verdict): the two cycles must bracket z, one on each side, each
  within FLAG_NEAR of it; the flags are monotonic in dt (ld_up = 1 above a threshold, ld_dn = 1
  below one), so where the two cycles agree that is the flag's value at z, and where they differ a
  threshold lies inside the bracket (printed x). good = 1 only when both cycles are good by the
  rule: then ld_up(z) <= ld_up(upper) = 0 and ld_dn(z) <= ld_dn(lower) = 0. A failed premise gives
  good 0 with the premise printed, and is counted (lock_flag_premise_failed). The first flag
  cycle follows the natural one, whose flags are those of the cycle at z + 12 ps (ld_up 1 at tt),
  the second the first: the flops' hysteresis (0.4 ps at tt, lock_sense block bench) is well
  inside FLAG_DELTA. What the slice does not show: the logic's sample at clk_ref's falling edge,
  2 ns after the edge (the flag cycles are 1 ns apart; the block bench checks that the flags hold
  over 4 ns), and the jitter of a running loop about z.
  Cost: the flag cycles add about 800 time points (two injected cycles) to a run of about 1950;
  the steered deck's extra sources and its halt change the step sequence before the halt, which
  moves a seed's z and e by some hundredths of a ps and F by some tenths ("mismatch bench: no run
  read the lock-sense flags on a die with mismatch"; "mismatch bench: the first period's excess F
  moves with the step sequence by as much as its spread over the seeds").
Prints the presets, the calibration, per seed `mismatch.seed <s> z_ps .. d_ref_ps .. d_ring_ps ..
e_out_ps .. e_ps .. p_nat_ps .. f_nat_ps .. f_ps .. spur_dbc ..` and `mismatch.flags <s> ld_up ..
ld_dn .. ld_cmp_changed .. good .. (z_ps ..; flag cycles at dt_ps .. / ..: the two cycles' flags;
premise failed: .. when one failed)` (ld_up, ld_dn, ld_cmp_changed at z: 0, 1 or x), the nominal
(seed 0) parts and its `mismatch.flags nominal ..` line, and the figures lock_good_seeds (the
seeds that read good at z: over seeds 1..20, or over the seeds given by --seeds, which the log
names), lock_flag_premise_failed (of those seeds, how many had no verdict), nominal_lock_good
(the nominal's good), static_phase_ps (= |mean| + 3 sigma of e over seeds 1..20), mean_ps, sigma_ps
(sigma of e over the seeds), nominal_ps (e of seed 0), f_mean_ps and f_sigma_ps (F over the
seeds), nominal_f_ps, nominal_spur_dbc, spur_seeds_missing_30 (the seeds whose spur lies above
-30 dBc), spur_worst_dbc and spur_worst_seed (the largest spur and its seed), band, pump_code,
vctrl_v, presets_minutes, sim_minutes, slice_runs (calibration, nominal, seeds and their runs
again), trap_retries. The slice runs one at a time (one ngspice at a time, in CI too). Exits
non-zero when ngspice fails, stops short, or a crossing, charge, period, preset or calibration is
missing, or when the steered run's driver and measure() disagree on z or on its settling.
Design options (sign-off runs none): --seeds S,S (or none: the nominal only; then the figures
are nominal_ps, nominal_f_ps, nominal_spur_dbc and nominal_lock_good), --only CELL,CELL
(only those cells' devices get their shifts, the draws as in the full run), on the command line or
through `signoff sim` in the environment variable MISMATCH_DESIGN_OPTIONS (design_options). The
split by block is one run per set of cells, e.g. --only cpump, --only pfd, --only
inj_mux,starved_inv,cap_bank.
Cost: docs/failures/mismatch-bench-cost.md (what each part takes, and the cheaper slice's error
against the paced one); docs/failures/mismatch-refbuf-and-spur.md (refbuf, rc_cal and the closed
ring: about 1.5 times the cost of a slice run before them); "mismatch bench: no run read the
lock-sense flags on a die with mismatch" (the flag cycles: about 1.4 times a seed's run's time
points; the bench's time against the bench before, within the machine's load swings; the step
sequence's effect on the figures).
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import bitdrive  # noqa: E402
from lib import spice  # noqa: E402
from lib import lockmeas  # noqa: E402
from lib import mismatch as mm  # noqa: E402
from lib import coredeck  # noqa: E402
from lib import rccal  # noqa: E402
from lib import spurpattern  # noqa: E402

NDIV = 24
SEEDS = list(range(1, 21))
# operating point: set in main() from the bench's own presets (docstring), never a constant
BAND = None               # band code (the band search's, coredeck.steered_presets)
CODE = None               # pump code (coredeck.pump_code from the three free runs)
RTRIM = None              # the filter's trim code (the calibration on rc_cal), on the replica's bits
VCTRL = None              # V, control of the ring stages: where the free ring runs at N x f_ref
VPUMP = None              # V, the pump's output (ideal source): the integrating node sits at the
                          # control in lock (the filter's unity-gain follower)
TREF = coredeck.TREF      # reference period: one comparison every TREF, as in the loop
T_EDGES = [1.0e-9, 5.0e-9, 9.0e-9]   # reference edge times of the three cycles
INJECTED = [True, True, False]
TSTOP = 9.6e-9
TMAX = 20e-12             # max step of the slice; the truncation control (chgtol=1e-17) takes
                          # the small steps at the edges itself (docstring, "Time step"); a run in
                          # the kit's step trap is made again at TMAX / 2
PERIOD = TREF / NDIV      # the ring's period in lock
# outd, the ideal `out` that drives the fb stage: its timing is measured on the nominal slice
# itself (calibrate()) until it agrees with out's; these are only the first run's starting values
DS2 = 38e-12              # delay from outd's falling edge to fb's rising crossing (places fb)
HALF = 39e-12             # out's high time in the ring (outd rise -> fb fall -> y rise -> out
                          # fall); each seed's run fails beyond 10 ps from it
TR_OUTD = 15e-12          # outd's edges (an assumption of the slice: out's own rise is the
                          # starved ramp and it peaks below vdd, docs/failures/mismatch-outd-replay.md)
CAL_RUNS = 8              # at most this many calibration runs ...
CAL_TOL = 1e-12           # ... until the deck's timing is within this of the run's own
CAL_FIRST = 1.0           # the first run moves the deck's timing all the way to the measured
                          # one; later runs by the slope seen (mismatch.calibration_step), at
                          # least CAL_LO of the way (a full step alternates where the measured
                          # value falls steeply with the deck's)
CAL_LO = 0.2
TR = 10e-12               # reference edge
FLAG_AT = 0.3e-9          # lock_sense's flags are read this long after each reference edge
# The flag cycles (docstring, "Lock-sense flags"): two more injected cycles after the natural one,
# placed while the run goes on at z -+ FLAG_DELTA (benches/lib/mismatch.py, drive)
T_FLAGS = [10.0e-9, 11.0e-9]   # their reference edges: after the natural cycle's closed ring
                          # (to 9.34 ns) and the halt at TSTOP; 1 ns apart, as the lock_sense block
                          # bench's cycles (its thresholds were measured so)
FLAG_REF_W = 0.4e-9       # their reference pulse (the next edge 1 ns on)
FLAG_DELTA = 1.5e-12      # the two flag cycles aim at z - FLAG_DELTA and z + FLAG_DELTA ...
FLAG_NEAR = 3e-12         # ... and must lie within this of z, one on each side (premise); the
                          # flags' window is about -9.7 to +8.4 ps about z at tt (lock_sense block
                          # bench), so a bracket of a few ps reads the flags at z unless a
                          # threshold lies inside it
FLAG_READ = 0.5e-9        # the flags and ld_cmp are read this long after a flag cycle's edge
                          # (they change up to 183 and 336 ps after it at the four corners: the
                          # register map's "Lock detector"), and must hold from there ...
FLAG_NEXT = 0.3e-9        # ... to this long before the next flag cycle's edge (outd's first
                          # pulse of that cycle starts about 0.27 ns before it), or to the run's end
TSTOP_FLAGS = T_FLAGS[-1] + 0.9e-9   # the steered run's end (the halt is at TSTOP)
Q_WIN = (-0.1e-9, TREF - 0.1e-9)  # charge window: one whole reference period (the loop's
                          # filter integrates the pump's current over all of it: the tails after
                          # the pulses and the leakage count)
OTHER_CELLS = ["refbuf", "divider", "sel_gate", "pfd", "cpump", "bias", "outbuf", "lock_sense",
               "rc_cal"]
RING_A, RING_L = "ring_slice_a", "ring_slice_l"   # the opened ring and its load copy
# The ring closed around each measured edge (outd follows out), for the first period after it:
CLOSE_AT = 15e-12         # closed from this long after each cycle's reference edge T (out and outd
                          # both low there: out fell with outd about DS2 before fb's rise, which
                          # comes within a few ps of T in lock, so out's tail can reach past T + 5
                          # ps; out rises d_ref or d_ring, about 75 ps at tt, after T; checked:
                          # check_closing) ...
OPEN_AFTER = 5e-12        # ... until this long after T + 2 PERIOD: about one period after the
                          # first period's closing edge (at out about T + PERIOD + 75 ps at tt, at
                          # clk_out 25 ps later; the seeds' periods lay 7 ps below to 11 ps above
                          # PERIOD at tt), so that the measured edges all lie in the closed ring
                          # (checked)
CL_EDGE = 10e-12          # the closing's and the opening's ramps
CL_LOW = 0.1              # out must lie below this share of vdd over each closing ramp (outd =
                          # out there)
SPUR_LIMIT = -30.0        # dBc: the spur row's limit at 0.15 fF (specification, row spur); the
                          # seeds whose spur from e and F lies above it are counted
# rotrak_core.sp's nets with a wire load that the slice does not hold as nets of its own; every
# other net of the core's Cw_ lines carries {cwire} in the slice too (core_wire_nets)
WIRE_NOT_IN_SLICE = {
    "vctrl": "the control is an ideal source in the slice",
    "iin": "the pump's output is an ideal source in the slice",
    "fmid": "to the filter only, which the slice leaves out",
    "flo": "to the filter only",
    "fhi": "to the filter only",
}
WIRE_RENAMED = {"last": "lastd"}  # the divider's `last` output is lastd in the slice (last there is
                                  # the ideal pulse that stands in for it at the select gate)


def ring_cells():
    """{cell: instances in ring.sp} (the cells that ring.sp instantiates, from ring.sp itself)."""
    return mm.open_ring(open(coredeck.RING).read(), RING_A)[3]


def slice_cells():
    """The leaf cells the slice needs: ring.sp's and the other blocks of the slice."""
    return sorted(ring_cells()) + OTHER_CELLS


def core_cells():
    """The leaf cells of the whole core (the presets' free runs and the trim calibration)."""
    cells = {c for c in mm.open_ring(open(coredeck.RING).read(), RING_A)[3]}
    _p, body = mm.ring_body(open(coredeck.CORE).read(), "rotrak_core")
    for ln in body:
        cell = mm.element_nodes(ln)[2]
        if cell is not None and cell.lower() != "ring":
            cells.add(cell.lower())
    return sorted(cells)


def core_wire_nets():
    """The nets that carry {cwire} in rotrak_core.sp (its Cw_ lines), in its order, as the slice
    names them (WIRE_RENAMED), without those the slice does not hold (WIRE_NOT_IN_SLICE). Raises
    SimError when the core has no Cw_ line or a Cw_ line that is not a net to vss with {cwire}."""
    _p, body = mm.ring_body(open(coredeck.CORE).read(), "rotrak_core")
    nets = []
    for ln in body:
        name, nodes, _cell = mm.element_nodes(ln)
        if not name.lower().startswith("cw_"):
            continue
        if nodes[1] != "vss" or "{cwire}" not in ln:
            raise spice.SimError(f"rotrak_core.sp: a wire load the slice cannot read: {ln}")
        if nodes[0] not in WIRE_NOT_IN_SLICE:
            nets.append(WIRE_RENAMED.get(nodes[0], nodes[0]))
    if not nets:
        raise spice.SimError("rotrak_core.sp holds no wire load (Cw_ line)")
    return nets


def copies():
    """Copies of each ring cell for mismatch_netlist: one per instance in each of the two rings."""
    return {c: 2 * k for c, k in ring_cells().items()}


def ring_subckts():
    """The two rings of the slice as subcircuit text, from ring.sp: RING_A, the ring opened at its
    fb stage's input (port outd), and RING_L, the same opened ring whose fb stage, driven by
    RING_A's out, is the load that the fb stage puts on out in the ring. Each instance of a cell
    takes its own copy (CELL_m1, CELL_m2, ... as mismatch_netlist writes them). Returns (text,
    ports of the opened ring, rewired elements)."""
    text = open(coredeck.RING).read()
    n = ring_cells()
    a, ports, rewired, _ = mm.open_ring(text, RING_A, cell_names=lambda c, k: f"{c}_m{k}")
    b, _, _, _ = mm.open_ring(text, RING_L, cell_names=lambda c, k: f"{c}_m{n[c] + k}")
    unknown = [p for p in ports[:-1] if p not in mm.RING_PORTS_KNOWN]
    if unknown:
        raise spice.SimError(f"ring.sp has ports the slice does not drive: {', '.join(unknown)}")
    return a + b, ports, rewired


def ring_lines(ports):
    """The two ring instances of the slice deck (ports from ring_subckts)."""
    a = {"vss": "0", "outd": "outd", "ref": "refc", "sel": "selm"}
    b = {"vss": "0", "ref": "0", "sel": "0", "out": "out_l", "fb": "fb_l", "y": "y_l",
         "outd": "out"}
    return [f"Xring " + " ".join(a.get(p, p) for p in ports) + f" {RING_A}",
            f"Xringl " + " ".join(b.get(p, p) for p in ports) + f" {RING_L}"]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def op_deck(header, netlist, rdrv, *, rc_cal=True):
    """Operating point of the bias and the idle pump (switches off, output at VPUMP, code CODE),
    and of the reference's input buffer and the idle replica rc_cal (cal_en low, trim code RTRIM)
    with the pin low: their node voltages start the slice's transient (the slice itself has no
    operating point that ngspice finds: the cap banks' switched nodes float at DC). rc_cal=False
    leaves rc_cal out, for a slice without it (benches/blocks/lock_sense.py); then RTRIM is not
    read."""
    if rc_cal and RTRIM is None:
        raise spice.SimError("op_deck: no trim code (presets() sets RTRIM)")
    L = ["* operating point of bias, pump, refbuf and rc_cal (generated by benches/mismatch.py); "
         "do not edit",
         f".include {header}",
         f".include {netlist}",
         "Vdd vdd 0 {vdd}",
         "Xbias vdd 0 vdd vbn vbp bias",
         bitdrive.bus(CODE, 6, "c", rdrv, "{vdd}"),
         "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
         "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
         f"Vout iin 0 {VPUMP}",
         "Vref ref 0 0",
         "Xrb vdd 0 ref refc refs refbuf"]
    if rc_cal:
        L += [bitdrive.bus(RTRIM, 5, "r", rdrv, "{vdd}"),
              bitdrive.source("cal_en", "0", rdrv),
              "Xcal vdd 0 vbn cal_en refs r0 r1 r2 r3 r4 cal_q rc_cal"]
    L += ["Cw_vbn vbn 0 {cwire}", "Cw_vbp vbp 0 {cwire}",
         ".nodeset v(xbias.ng)=0.31 v(xbias.pg)=0.35",
         ".control", "set num_threads=1", "set filetype=binary", "op", "write op.raw", ".endc",
         ".end", ""]
    return "\n".join(L)


def ic_lines(op):
    """.ic lines from an operating point (dict name -> 1-point array) for the nodes of the bias,
    the pump, the reference's input buffer and rc_cal (vbn, vbp, refc, refs and every xbias.*,
    xcp.*, xrb.* and xcal.* node)."""
    out = []
    for name, v in sorted(op.items()):
        n = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in n or n == "time":
            continue
        if n in ("vbn", "vbp", "refc", "refs") or n.startswith(("xbias.", "xcp.", "xrb.", "xcal.")):
            out.append(f".ic v({n})={float(v[0]):.6g}")
    if not any(ln.startswith(".ic v(vbn)") for ln in out):
        raise spice.SimError("the operating point holds no vbn")
    return out


def closing_pwl():
    """The closing's control cl (0: outd is the deck's own PWL, 1: outd follows out): closed from
    CLOSE_AT after each cycle's reference edge to 2 PERIOD + OPEN_AFTER after it, CL_EDGE ramps
    (module docstring, "the ring closed around each measured edge")."""
    pts = [(0, 0)]
    for t_close, t_open in closing_times():
        pts += [(t_close - CL_EDGE / 2, 0), (t_close + CL_EDGE / 2, 1),
                (t_open - CL_EDGE / 2, 1), (t_open + CL_EDGE / 2, 0)]
    return pwl(pts)


def closing_times():
    """(middle of the closing ramp, middle of the opening ramp) of each cycle."""
    return [(T + CLOSE_AT, T + 2 * PERIOD + OPEN_AFTER) for T in T_EDGES]


def flag_pulse_line(name, v, plus, minus):
    """One PULSE source of a flag cycle (mm.flag_pulses' tuple), in series: plus minus."""
    return f"{name} {plus} {minus} PULSE(" + " ".join(f"{x:.9e}" for x in v) + ")"


def deck(header, netlist, dts, title, ics, vdd_v, rdrv, *, rref, flags=None):
    """Deck text for one seed; dts = fb-minus-ref targets (s) of the two measured injected cycles;
    ics = .ic lines for the bias, pump, refbuf and rc_cal nodes; rdrv, rref: the bits' and the
    reference's source resistances (bitdrive.CELL and CLOCK_CELL). flags: None, or the two flag
    cycles' first fb-minus-ref targets (the steered run moves them to the run's own z: their
    outd and `last` pulses are PULSE sources in series with the PWLs, Vf<k>_outd0, Vf<k>_outd1,
    Vf<k>_last, which the driver alters); then the control block holds no tran (the driver,
    benches/lib/mismatch.py drive, runs it) and lock_sense's clocks and ld_cmp are saved too."""
    if not rref > 0:
        raise spice.SimError(f"slice deck: no reference source resistance ({rref!r})")
    if flags is not None and len(flags) != len(T_FLAGS):
        raise spice.SimError(f"slice deck: {len(flags)} flag targets for {len(T_FLAGS)} cycles")
    ref, last, outd = [(0, 0)], [(0, 0)], [(0, 0)]
    dt_cyc = [dts[0], dts[1], 0.0]
    for T, inj, dt in zip(T_EDGES, INJECTED, dt_cyc):
        if inj:
            ref += [(T - TR / 2, 0), (T + TR / 2, "{vdd}"), (T + 1e-9 - TR / 2, "{vdd}"),
                    (T + 1e-9 + TR / 2, 0)]
        tf = T + dt - DS2            # outd falling edge: fb rises about DS2 later
        t_up = tf - HALF                 # outd's rise before this cycle's falling edge
        t_up0 = t_up - PERIOD            # and the one a ring period earlier
        if inj:
            # `last` rises after the out falling edge of cycle N-2 and falls after that of cycle
            # N-1 (the divider's timing), so it covers the y rising edge of cycle N-1 only
            last += [(t_up0 + 60e-12 - TR / 2, 0), (t_up0 + 60e-12 + TR / 2, "{vdd}"),
                     (t_up + 60e-12 - TR / 2, "{vdd}"), (t_up + 60e-12 + TR / 2, 0)]
        # two ring periods of out before the cycle's falling edge: high HALF, low PERIOD - HALF
        for tu in (t_up0, t_up):
            outd += [(tu - TR_OUTD / 2, 0), (tu + TR_OUTD / 2, "{vdd}"),
                     (tu + HALF - TR_OUTD / 2, "{vdd}"), (tu + HALF + TR_OUTD / 2, 0)]
    # outd (out as Xs2 sees it) starts low (fb high) and is high for HALF in each ring period
    # the flag cycles: the reference's pulses at fixed times, outd's and last's as PULSE sources
    # in series (outd_pwl and last are the sums), which the driver moves to the run's own z
    src_outd = [f"Voutd outd_pwl 0 {pwl(outd)}"]
    src_last = [f"Vlast last 0 {pwl(last)}"]
    if flags is not None:
        for T in T_FLAGS:
            ref += [(T - TR / 2, 0), (T + TR / 2, "{vdd}"), (T + FLAG_REF_W - TR / 2, "{vdd}"),
                    (T + FLAG_REF_W + TR / 2, 0)]
        srcs = []             # (source, its pulse, "outd" or "last") in series order
        for k, (T, dt) in enumerate(zip(T_FLAGS, flags)):
            ps = mm.flag_pulses(T, dt, ds2=DS2, half=HALF, period=PERIOD, tr_outd=TR_OUTD, tr=TR,
                                vdd=vdd_v)
            srcs += [(f"Vf{k}_outd0", ps["outd0"], "outd"), (f"Vf{k}_outd1", ps["outd1"], "outd"),
                     (f"Vf{k}_last", ps["last"], "last")]
        for net, end, lines in (("outd", "outd_pwl", src_outd), ("last", "last", src_last)):
            chain = [(n, v) for n, v, w in srcs if w == net]
            lines[0] = lines[0].replace(f" {end} 0 ", f" {net}_f0 0 ", 1)
            for j, (name, v) in enumerate(chain):
                plus = end if j == len(chain) - 1 else f"{net}_f{j + 1}"
                lines.append(flag_pulse_line(name, v, plus, f"{net}_f{j}"))
    codes = [(CODE >> i) & 1 for i in range(6)]
    bands = [(BAND >> i) & 1 for i in range(5)]
    trims = [(RTRIM >> i) & 1 for i in range(5)]
    L = [f"* {title}",
         "* generated by benches/mismatch.py (one seed of the mismatch bench); do not edit",
         f".include {header}",
         f".include {netlist}",
         "Vdd vdd 0 {vdd}",
         bitdrive.source("bias_en", "{vdd}", rdrv),
         "Xbias vdd 0 bias_en vbn vbp bias",
         bitdrive.bus(CODE, 6, "c", rdrv, "{vdd}"),
         bitdrive.bus(BAND, 5, "b", rdrv, "{vdd}"),
         f"Vvc vctrl 0 {VCTRL}",
         "* the reference: the pin driven through the clock buffer's resistance, into refbuf",
         f"Vref ref_drv 0 {pwl(ref)}",
         f"Rref_drv ref_drv ref {rref:.1f}",
         "Xrb vdd 0 ref refc refs refbuf",
         ] + src_last + src_outd + [
         f"Vcl cl 0 {closing_pwl()}",
         "Boutd outd 0 V = v(outd_pwl) + v(cl) * (v(out) - v(outd_pwl))",
         "* the ring (ring.sp, every element and load of it), opened at its fb stage's input:",
         "* outd drives the elements between out and fb in place of out (the deck's PWL, or out",
         "* itself while cl = 1: the ring closed); a second copy, its fb stage driven by out,",
         "* puts that stage's load on out (benches/lib/mismatch.py, open_ring)",
         ] + ring_lines(ring_subckts()[1]) + [
         "Cw_fb_l fb_l 0 {cwire}",
         "* the other loads on out in the core: divider, select gate, buffer",
         bitdrive.source("nsel", "{vdd}", rdrv),
         bitdrive.source("rstb", "0", rdrv),
         bitdrive.source("inj_en", "{vdd}", rdrv),
         "Xdiv vdd 0 out nsel rstb div lastd divider",
         "Cdiv div 0 1f",
         "* the select gate: sel and selm set on y's rising edge while last = 1, sel released on",
         "* refs and out, selm (the mux's line) on refs and fb",
         "Xsg vdd 0 last y refs inj_en sel out fb selm sel_gate",
         "Xbuf vdd 0 out clk_out outbuf",
         "Cload clk_out 0 20f",
         "* PFD, pump (output an ideal source), lock-sense, the idle replica rc_cal (on refs)",
         "Xpfd vdd 0 refc fb sel up upb dn dnb pfd",
         "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
         f"Vout iin 0 {VPUMP}",
         "Xls vdd 0 refs fb sel up dn ld_up ld_dn ld_cmp lock_sense",
         bitdrive.bus(RTRIM, 5, "r", rdrv, "{vdd}"),
         bitdrive.source("cal_en", "0", rdrv),
         "Xcal vdd 0 vbn cal_en refs r0 r1 r2 r3 r4 cal_q rc_cal",
         "* the digital outputs' load outside the core (as in coredeck.core_deck)",
         "Ccal_q cal_q 0 1f", "Cld_up ld_up 0 1f", "Cld_dn ld_dn 0 1f", "Cld_cmp ld_cmp 0 1f",
         "* wire loads of the core's nets, its port nets among them (rotrak_core.sp)",
         ] + [f"Cw_{n} {n} 0 {{cwire}}" for n in core_wire_nets()] + [
         ] + list(ics) + [
         "* with uic the capacitors start from the .ic node voltages (unlisted nodes at 0 V), so",
         "* the nodes that sources hold high at t = 0 are listed too",
         ] + [f".ic v({n})={vdd_v:.6g}" for n in
              ["vdd", "nsel", "inj_en", "bias_en"] + [f"c{i}" for i, b in enumerate(codes) if b]
              + [f"b{i}" for i, b in enumerate(bands) if b]
              + [f"r{i}" for i, b in enumerate(trims) if b]] + [
         f".ic v(vctrl)={VCTRL} v(iin)={VPUMP}",
         ".option method=trap chgtol=1e-17",
         ".control",
         "set num_threads=1",
         "set filetype=binary",
         "save v(ref) v(fb) v(out) i(vout) v(vbn) v(sel) v(outd_pwl) v(clk_out) v(ld_up) v(ld_dn)"
         + (" v(ld_cmp) v(xls.cku) v(xls.ckd)" if flags is not None else "")]
    if flags is None:
        L += [f"tran 0.5p {TSTOP:.4e} 0 {TMAX:.4e} uic",
              "write out.raw"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


ONLY = None               # design work only (--only): the blocks whose devices get their shifts


SLICE_RUNS = []           # (seed, targets) of every slice run made, in order (printed as a count)


FLAG_DRIVER = os.path.abspath(mm.__file__)   # the steered run's driver (its __main__)


def flag_plan(dts, tmax, vdd):
    """The steered run's numbers (benches/lib/mismatch.py, drive): the halt after the two
    injected cycles' charge windows (at TSTOP), the end, and what flag_placement and flag_pulses
    take."""
    return dict(t_halt=TSTOP, tstop=TSTOP_FLAGS, tmax=tmax, vdd=vdd, q_win=list(Q_WIN),
                t_inj=[T for T, inj in zip(T_EDGES, INJECTED) if inj], dts=list(dts),
                delta=FLAG_DELTA, settle_tol=SETTLE_TOL, t_flags=list(T_FLAGS), ds2=DS2,
                half=HALF, period=PERIOD, tr_outd=TR_OUTD, tr=TR)


def run_seed(seed, base_netlist, header, work, dts, log, check_high=True, flags=False):
    """One slice run of a seed at the fb-minus-ref targets dts; returns measure()'s figures.
    flags: run it steered with the two flag cycles at the run's own z (benches/lib/mismatch.py,
    drive) and add their reading (read_flag_cycles): r["flags_z"] is the verdict at z, or None
    when the run's zero did not settle (the driver then ends the run at TSTOP; the bench runs the
    seed again)."""
    SLICE_RUNS.append((seed, tuple(dts)))
    folder = os.path.join(work, f"seed{seed:02d}")
    os.makedirs(folder, exist_ok=True)
    cp = copies()
    # mismatch_netlist takes the names in the text: a ring cell's name covers all its copies
    only = None if ONLY is None else set(ONLY)
    # the leaf cells and the two rings from ring.sp (their own devices, if any, are drawn too)
    text, draws = mm.mismatch_netlist(base_netlist + "\n" + ring_subckts()[0], seed, copies=cp,
                                      only=only)
    if seed > 0 and not draws:
        raise spice.SimError("no device got a mismatch shift")
    net = os.path.join(folder, "netlist_mm.sp")
    with open(net, "w") as f:
        f.write(f"* generated by benches/mismatch.py: the bench's netlist with delvtrand, seed {seed}"
                f" (sigma 20 mV / sqrt(nfin), numpy default_rng({seed})); {len(draws)} devices\n")
        f.write(text)
    opp = os.path.join(folder, "op.sp")
    with open(opp, "w") as f:
        f.write(op_deck(header, net, bitdrive.resistance(work, header, log)))
    # an operating point only: a singular matrix that gmin stepping resolves is not a failure
    # (seen at the nominal seed once rc_cal and refbuf were in the deck, at n.xcp.npc#di)
    spice.run(opp, op_singular_ok=True)
    ics = ic_lines(spice.read_raw(os.path.join(folder, "op.raw")))
    path = os.path.join(folder, "slice.sp")
    vdd_v = float(os.environ["SIGNOFF_VDD"])
    mid = 0.5 * (dts[0] + dts[1])
    slice_text = deck(header, net, dts, f"mismatch ring slice, seed {seed}", ics, vdd_v,
                      bitdrive.resistance(work, header, log),
                      rref=bitdrive.resistance(work, header, log, cell=bitdrive.CLOCK_CELL),
                      flags=[mid - FLAG_DELTA, mid + FLAG_DELTA] if flags else None)
    if flags:
        return run_steered(seed, folder, path, slice_text, dts, vdd_v, log, check_high)
    tran = f"tran 0.5p {TSTOP:.4e} 0 {TMAX:.4e} uic"
    if slice_text.count(tran) != 1:   # the retry rewrites this line: it must be there, once
        raise spice.SimError(f"seed {seed}: the slice deck has no single line {tran!r}")

    def write(step):
        raw = os.path.join(folder, "out.raw")
        if os.path.exists(raw):      # a raw file of an earlier run is never read as this one's
            os.remove(raw)
        with open(path, "w") as f:
            f.write(slice_text.replace(tran, f"tran 0.5p {TSTOP:.4e} 0 {step:.4e} uic"))
        return path

    # the kit's step trap: once more at half the step (spice.run_trap_retry)
    spice.run_trap_retry(write, TMAX, TMAX / 2, log=log)
    if not os.path.exists(os.path.join(folder, "out.raw")):
        raise spice.SimError(f"seed {seed}: no raw file written")
    data = spice.read_raw(os.path.join(folder, "out.raw"))
    os.remove(os.path.join(folder, "out.raw"))   # read: the bench keeps no waveform
    t = data["time"]
    spice.check_reached(t, TSTOP, f"seed {seed}")
    return measure(t, data, seed, check_high)


def run_steered(seed, folder, path, slice_text, dts, vdd, log, check_high):
    """The slice run with the flag cycles (run_seed with flags): the driver halts it at TSTOP,
    places the flag cycles about the run's own z and runs on to TSTOP_FLAGS (benches/lib/
    mismatch.py, drive; spice.run_driver, the step trap as spice.run_trap_retry handles it).
    Premises: the driver's z is measure()'s (the same waveform up to TSTOP), and it placed the
    flag cycles exactly when measure()'s zero settled."""
    import json
    raw = os.path.join(folder, mm.DRIVE_RAW)
    result = os.path.join(folder, mm.DRIVE_RESULT)
    plan_path = os.path.join(folder, "plan.json")

    def write(step):
        for old in (raw, result):    # outputs of an earlier run are never read as this one's
            if os.path.exists(old):
                os.remove(old)
        with open(plan_path, "w") as f:
            json.dump(flag_plan(dts, step, vdd), f, indent=1)
        with open(path, "w") as f:
            f.write(slice_text)
        return path

    def runner(deck_path, log_path):
        return spice.run_driver(deck_path, log_path, plan_path,
                                outputs=(mm.DRIVE_RAW, mm.DRIVE_RESULT), driver=FLAG_DRIVER)

    spice.run_trap_retry(write, TMAX, TMAX / 2, log=log, runner=runner)
    if not (os.path.isfile(raw) and os.path.isfile(result)):
        raise spice.SimError(f"seed {seed}: the driver wrote no raw file or no record")
    rec = json.load(open(result))
    data = spice.read_raw(raw)
    os.remove(raw)               # read: the bench keeps no waveform
    t = data["time"]
    spice.check_reached(t, TSTOP, f"seed {seed}")
    r = measure(t, data, seed, check_high)
    pl = rec["placement"]
    if abs(pl["z"] - r["z"]) > 1e-14:
        raise spice.SimError(f"seed {seed}: the driver's zero {pl['z'] * 1e12:.4f} ps is not the "
                             f"run's {r['z'] * 1e12:.4f} ps")
    ok = mm.zero_settled(r["z"], r["dts"], SETTLE_TOL)
    if ok != bool(pl["settled"]) or ok != (rec["pulses"] is not None):
        raise spice.SimError(f"seed {seed}: the driver placed the flag cycles "
                             f"({rec['pulses'] is not None}) where the zero's settling is {ok}")
    r["flags_z"], r["flag_cycles"], r["flag_targets"] = None, [], pl["targets"]
    if ok:
        spice.check_reached(t, TSTOP_FLAGS, f"seed {seed}, flag cycles")
        r["flag_cycles"] = read_flag_cycles(t, data, vdd, f"seed {seed}")
        r["flags_z"] = mm.flag_verdict(r["z"], r["flag_cycles"], FLAG_NEAR)
    return r


def read_flag_cycles(t, data, vdd, what):
    """lock_sense's outputs in each flag cycle (mm.read_flags: read FLAG_READ after its edge,
    held to FLAG_NEXT before the next flag cycle's edge or to the run's end)."""
    waves = {k: data[f"v({n})"] for k, n in (("sel", "sel"), ("ref", "ref"), ("fb", "fb"),
                                             ("cku", "xls.cku"), ("ckd", "xls.ckd"),
                                             ("ld_up", "ld_up"), ("ld_dn", "ld_dn"),
                                             ("ld_cmp", "ld_cmp"))}
    out = []
    for k, T in enumerate(T_FLAGS):
        t_next = T_FLAGS[k + 1] - FLAG_NEXT if k + 1 < len(T_FLAGS) else float(t[-1])
        out.append(mm.read_flags(t, waves, T, T + FLAG_READ, t_next, vdd,
                                 f"{what}: flag cycle {k + 1}"))
    return out


def flags_line(name, r):
    """The printed line of one seed's flag reading (docstring, "Lock-sense flags")."""
    v = r["flags_z"]
    if v is None:
        raise spice.SimError(f"{name}: no flag reading")
    f = lambda x: "x" if x is None else str(x)  # noqa: E731
    cyc = r["flag_cycles"]
    txt = (f"mismatch.flags {name} ld_up {f(v['up'])} ld_dn {f(v['dn'])} ld_cmp_changed "
           f"{f(v['cmp_changed'])} good {v['good']}")
    detail = (f"z_ps {r['z'] * 1e12:.3f}; flag cycles at dt_ps "
              + " / ".join("x" if c["dt"] is None else f"{c['dt'] * 1e12:.3f}" for c in cyc)
              + ": ld_up " + "/".join(f(c["up"]) for c in cyc)
              + " ld_dn " + "/".join(f(c["dn"]) for c in cyc)
              + " ld_cmp_changed " + "/".join(f(c["cmp_changed"]) for c in cyc))
    if v["premise"]:
        detail += f"; premise failed: {v['premise']}"
    return f"{txt} ({detail})"


def crossing_near(tc, T, lo, hi, what, seed):
    sel = tc[(tc > T + lo) & (tc < T + hi)]
    if sel.size != 1:
        raise spice.SimError(f"seed {seed}: {sel.size} {what} crossings near {T * 1e9:.2f} ns")
    return float(sel[0])


def measure(t, data, seed, check_high=True):
    vdd = float(os.environ["SIGNOFF_VDD"])
    tr = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    tf = lockmeas.rising_crossings(t, data["v(fb)"], vdd / 2)
    to = lockmeas.rising_crossings(t, data["v(out)"], vdd / 2)
    tc = lockmeas.rising_crossings(t, data["v(clk_out)"], vdd / 2)
    i = data["i(vout)"]
    # outd's edges as the deck places them (outd itself follows out while the ring is closed)
    tu = lockmeas.rising_crossings(t, data["v(outd_pwl)"], vdd / 2)
    tof = lockmeas.rising_crossings(t, -data["v(out)"], -vdd / 2)
    tdf = lockmeas.rising_crossings(t, -data["v(outd_pwl)"], -vdd / 2)
    check_closing(t, data["v(out)"], vdd, seed)
    rows, highs, ds2 = [], [], []
    for (T, inj), (_t_close, t_open) in zip(zip(T_EDGES, INJECTED), closing_times()):
        t_fb = crossing_near(tf, T, -80e-12, 80e-12, "fb", seed)
        # out's high time as the ring would have it: outd rise -> fb fall -> y rise -> out fall
        # (outd's last rise before fb, as the deck places it: within half a ring period)
        t_x = t_fb - DS2 - HALF
        t_up = crossing_near(tu, t_x, -PERIOD / 2, PERIOD / 2, "outd", seed)
        t_of = crossing_near(tof, t_up, 0, 150e-12, "out falling", seed)
        highs.append(t_of - t_up)
        # outd's falling edge to fb's rising crossing (outd's calibration)
        ds2.append(t_fb - crossing_near(tdf, t_fb, -150e-12, 0, "outd falling", seed))
        t_out = crossing_near(to, T, -60e-12, 120e-12, "out", seed)
        t_clk = crossing_near(tc, t_out, 0, 150e-12, "clk_out", seed)
        # the first period after the edge, in the ring closed around it: to the next clk_out
        # edge, which must come before the ring opens again
        t_out2 = crossing_near(to, t_out + PERIOD, -PERIOD / 2, PERIOD / 2, "out after the edge",
                               seed)
        t_clk2 = crossing_near(tc, t_out2, 0, 150e-12, "clk_out after the edge", seed)
        if not t_clk2 < t_open - CL_EDGE / 2:
            raise spice.SimError(f"seed {seed}: clk_out's edge at {t_clk2 * 1e9:.4f} ns, which ends"
                                 f" the first period, comes after the opening at "
                                 f"{t_open * 1e9:.4f} ns")
        p1 = t_clk2 - t_clk
        if inj:
            t_ref = crossing_near(tr, T, -20e-12, 20e-12, "ref", seed)
            w = (t >= T + Q_WIN[0]) & (t <= T + Q_WIN[1])
            if np.count_nonzero(w) < 10:
                raise spice.SimError(f"seed {seed}: too few points in the charge window")
            q = float(np.trapezoid(i[w], t[w])) if hasattr(np, "trapezoid") else float(np.trapz(i[w], t[w]))
            ts = crossing_near(lockmeas.rising_crossings(t, data["v(sel)"], vdd / 2), T,
                               -300e-12, 60e-12, "sel rising", seed)
            tsf = crossing_near(lockmeas.rising_crossings(t, -data["v(sel)"], -vdd / 2), T,
                                -60e-12, 300e-12, "sel falling", seed)
            # lock_sense's flags after the comparison (they change 60 to 145 ps after ref)
            flags = tuple(int(float(np.interp(T + FLAG_AT, t, data[f"v({n})"])) > vdd / 2)
                          for n in ("ld_up", "ld_dn"))
            rows.append({"dt": t_fb - t_ref, "q": q, "d_ref": t_out - t_ref, "c_ref": t_clk - t_ref,
                         "sel_on": t_ref - ts, "sel_off": tsf - t_ref, "flags": flags, "p1": p1})
        else:
            rows.append({"d_ring": t_out - t_fb, "c_ring": t_clk - t_fb, "p1": p1})
    a, b, c = rows
    high = float(np.mean(highs))
    if check_high and abs(high - HALF) > 10e-12:
        raise spice.SimError(f"seed {seed}: out's high time {high * 1e12:.1f} ps, more than 10 ps "
                             f"from the {HALF * 1e12:.0f} ps that the deck assumes")
    # the bias must have settled before the first measured cycle (it starts from its own
    # operating point; the pump's load changes it a little)
    vb = data["v(vbn)"]
    v0 = float(np.interp(T_EDGES[0] - 0.2e-9, t, vb))
    v1 = float(np.interp(t[-1], t, vb))
    if abs(v1 - v0) > 1e-2 * abs(v1):
        raise spice.SimError(f"seed {seed}: vbn moved from {v0:.5f} to {v1:.5f} V during the run")
    z = mm.zero_crossing(a["dt"], a["q"], b["dt"], b["q"])
    d_ref = mm.interp(a["dt"], a["d_ref"], b["dt"], b["d_ref"], z)
    d_ring = c["d_ring"]
    c_ref = mm.interp(a["dt"], a["c_ref"], b["dt"], b["c_ref"], z)
    c_ring = c["c_ring"]
    e_clk = z + c_ring - c_ref
    # the first period's excess over the natural one (at clk_out, at dt = z), F against the mean
    # period, and the spur that F and e give (docstring, "Spur")
    f_nat = mm.first_excess(a["dt"], a["p1"], b["dt"], b["p1"], z, c["p1"])
    f = spurpattern.over_mean(f_nat, e_clk, NDIV)
    return {"z": z, "d_ref": d_ref, "d_ring": d_ring, "e": z + d_ring - d_ref,
            "c_ref": c_ref, "c_ring": c_ring, "e_clk": e_clk,
            "p_nat": c["p1"], "f_nat": f_nat, "f": f, "spur": spurpattern.spur_of(NDIV, f, e_clk),
            "dts": (a["dt"], b["dt"]), "qs": (a["q"], b["q"]),
            "high": high, "ds2": float(np.mean(ds2)),
            "cycles": [(x["dt"], x["dt"] + c["c_ring"] - x["c_ref"], x["flags"]) for x in (a, b)],
            "sel_on": 0.5 * (a["sel_on"] + b["sel_on"]), "sel_off": 0.5 * (a["sel_off"] + b["sel_off"])}


def check_closing(t, v_out, vdd, seed):
    """The closing's premise: out lies below CL_LOW x vdd over each closing ramp of cl (where the
    deck's outd is low too), so that outd does not jump when it starts to follow out. (The
    opening comes after the measured edges, measure() checks that; outd may step there, and the
    ring then comes to rest, out high and fb high, as outd = 0 leaves it.)"""
    t = np.asarray(t, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    for x, _t_open in closing_times():
        lo, hi = x - CL_EDGE / 2, x + CL_EDGE / 2
        if not (t[0] <= lo and hi <= t[-1]):
            raise spice.SimError(f"seed {seed}: the run does not cover the closing at "
                                 f"{x * 1e9:.4f} ns")
        w = (t > lo) & (t < hi)
        v = np.concatenate([v_out[w], np.interp([lo, hi], t, v_out)])
        if v.max() >= CL_LOW * vdd:
            raise spice.SimError(f"seed {seed}: out reaches {v.max():.3f} V during the closing of "
                                 f"the ring at {x * 1e9:.4f} ns (must stay below "
                                 f"{CL_LOW * vdd:.3f} V)")


SETTLE_TOL = 1.5e-12      # a zero outside the two cycles is taken within this of their middle


def settled(r, center):
    """Whether a slice run's zero of the charge can be taken (it lies between the two cycles'
    measured fb-minus-ref times, or within 1.5 ps of their middle), and the target that would
    put the zero in the middle (center: the run's own target, as DS2 places it)."""
    lo, hi = sorted(r["dts"])
    mid = 0.5 * (lo + hi)
    return mm.zero_settled(r["z"], r["dts"], SETTLE_TOL), r["z"] + (center - mid)


def solve_seed(seed, base, header, work, center, log, half=12e-12, tries=5, flags=False):
    """Run the slice with fb about center -+ half after ref (center: the target as DS2 places it).
    The zero of the charge is taken by the line through the two cycles when settled() holds;
    otherwise the slice is run again around the estimate, with the targets 4 ps either side (at
    most tries runs). flags: each run steered with the flag cycles at its own z (run_seed), the
    settled run's reading in r["flags_z"] (the bench's nominal and seeds; off by default, so that
    benches/blocks/static_slice.py's nominal stays a batch run). Returns the last run's result
    and the target that would put the zero in the middle."""
    for k in range(tries):
        r = run_seed(seed, base, header, work, (center - half, center + half), log, flags=flags)
        ok, target = settled(r, center)
        if ok:
            if flags and r.get("flags_z") is None:
                raise spice.SimError(f"seed {seed}: a settled run without its flag reading")
            return r, target
        lo, hi = sorted(r["dts"])
        log(f"seed {seed}: zero at {r['z'] * 1e12:.2f} ps, outside the measured times "
            f"({lo * 1e12:.2f} and {hi * 1e12:.2f} ps): run again around it")
        center, half = target, 4e-12
    raise spice.SimError(f"seed {seed}: the zero of the charge did not settle in {tries} runs")


def presets(work, header, netlist, vdd, log):
    """The loop bench's presets at N = 24, as benches/loop.py makes them: the trim code from the
    calibration on rc_cal, the band and the ring at the band with the filter forced to mid, low
    and high (coredeck.steered_presets: one free run steered as the sequencer steers the chip),
    the pump code
    (coredeck.pump_code, the logic's rule), and the control at which the free ring runs at N x
    f_ref (mismatch.control_at, the parabola through the three runs). Sets BAND, CODE, VCTRL and
    VPUMP, and RTRIM (the replica rc_cal in the slice takes the trim code on its bits)."""
    global BAND, CODE, VCTRL, VPUMP, RTRIM
    rtrim = int(rccal.run_calibration(os.path.join(work, "rccal"), header, netlist, vdd))
    pre = coredeck.steered_presets(work, NDIV, vdd, rtrim, log)
    band, fband = pre["band"], pre["fmid"][0]
    runs = {f: pre[f] for f in ("flo", "fmid", "fhi")}
    code, c_lo, c_hi = coredeck.pump_code(runs["flo"][0], runs["fhi"][0], NDIV, f_mid=fband,
                                          rtrim=rtrim)
    target = NDIV / TREF
    vlock = mm.control_at(target, [(v, f) for f, v in runs.values()])
    BAND, CODE, VCTRL, VPUMP, RTRIM = band, code, vlock, vlock, rtrim
    log(f"presets: trim code {rtrim}, band {band} ({fband / 1e9:.4f} GHz at mid, "
        f"{100 * (fband / target - 1):+.2f} %), free ring "
        + ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for f, v in runs.values())
        + f", counts {c_lo:.2f} at flo and {c_hi:.2f} at fhi, pump code {code}; "
        f"{target / 1e9:.3f} GHz at {vlock:.4f} V (the slice's control and the pump's output)")


def calibrate(base, header, work, center, log):
    """outd's timing from the nominal slice itself: out's high time (HALF: outd's rise to out's
    fall) and the delay from outd's fall to fb's rise (DS2), each run stepping the deck's values
    towards the measured ones (mismatch.calibration_step: the full step first, then by the slope
    seen), until both lie within CAL_TOL of what the run measured. Returns the fb-minus-ref
    target that puts the nominal's zero in the middle of its two cycles."""
    global HALF, DS2
    half = 12e-12
    hist_half, hist_ds2 = [], []
    for k in range(CAL_RUNS):
        r = run_seed(0, base, header, work, (center - half, center + half), log, check_high=False)
        d_half, d_ds2 = abs(r["high"] - HALF), abs(r["ds2"] - DS2)
        log(f"calibration run {k + 1}: out high {r['high'] * 1e12:.2f} ps (deck {HALF * 1e12:.2f}),"
            f" outd fall to fb rise {r['ds2'] * 1e12:.2f} ps (deck {DS2 * 1e12:.2f}); zero of the "
            f"charge at {r['z'] * 1e12:.2f} ps")
        lo, hi = sorted(r["dts"])
        center = r["z"] + (center - 0.5 * (lo + hi))
        if d_half <= CAL_TOL and d_ds2 <= CAL_TOL:
            return center
        hist_half.append((HALF, r["high"]))
        hist_ds2.append((DS2, r["ds2"]))
        HALF = mm.calibration_step(hist_half, CAL_FIRST, CAL_LO)
        DS2 = mm.calibration_step(hist_ds2, CAL_FIRST, CAL_LO)
    raise spice.SimError(f"outd's timing did not settle in {CAL_RUNS} calibration runs")


DESIGN_ENV = "MISMATCH_DESIGN_OPTIONS"


def design_options(argv, env, only, seeds):
    """The design options (--only CELL,CELL and --seeds S,S or none) from the command line and from
    the environment variable DESIGN_ENV (env: its value or None), which `signoff sim` passes through
    to the command (signoff/rotrak.toml's command takes no arguments):
        MISMATCH_DESIGN_OPTIONS="--only cpump" signoff sim signoff/rotrak.toml mismatch ...
    Sign-off sets neither (CI runs in a clean environment). Returns (only, seeds); raises SimError
    on an unknown option, a missing value or an empty cell list."""
    args = list(argv) + (env.split() if env else [])
    while args:
        opt = args.pop(0)
        if opt == "--only" and args:
            only = [c for c in args.pop(0).split(",") if c]
            if not only:
                raise spice.SimError("--only takes at least one cell")
        elif opt == "--seeds" and args:
            v = args.pop(0)
            seeds = [] if v == "none" else [int(x) for x in v.split(",")]
        else:
            raise spice.SimError(f"unknown option {opt}")
    return only, seeds


def main():
    global ONLY, SEEDS
    # design work only (sign-off runs it with no options): --only CELL,CELL shifts only those
    # blocks' devices (same draws as the full run), --seeds S,S runs those seeds; given on the
    # command line or, through `signoff sim`, in $MISMATCH_DESIGN_OPTIONS (design_options)
    ONLY, SEEDS = design_options(sys.argv[1:], os.environ.get(DESIGN_ENV), ONLY, SEEDS)
    spice.env_corner()
    nd = os.environ.get("SIGNOFF_NDIV")
    if nd and int(round(float(nd))) != NDIV:
        raise spice.SimError(f"the figure is defined at N = {NDIV}; SIGNOFF_NDIV is {nd}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the presets' free runs and the trim calibration run the whole core: every block of it
    spice.check_cells(netlist, sorted(set(core_cells()) | set(slice_cells())))
    work = os.environ["SIGNOFF_DIR"]
    base = open(netlist).read()
    logf = open(os.path.join(work, "mismatch_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    t0 = time.time()
    log(f"mismatch bench, corner {os.environ['SIGNOFF_CORNER']}, N {NDIV}, seeds "
        + (f"{SEEDS[0]}..{SEEDS[-1]}" if SEEDS else "none (design run: nominal only)")
        + ("" if ONLY is None else
                                       f" (design run: shifts only in {','.join(ONLY)})"))
    presets(work, header, netlist, vdd, log)
    t1 = time.time()
    _t, _p, rewired = ring_subckts()
    log(f"slice: ring.sp opened at {', '.join(rewired)} (outd in place of out)")
    center = calibrate(base, header, work, -16e-12, log)
    # nominal (seed 0), then the seeds around its zero
    nom, center = solve_seed(0, base, header, work, center, log, flags=True)
    log(f"mismatch.nominal z_ps {nom['z'] * 1e12:.3f} d_ref_ps {nom['d_ref'] * 1e12:.3f} "
        f"d_ring_ps {nom['d_ring'] * 1e12:.3f} e_out_ps {nom['e'] * 1e12:.3f} c_ref_ps "
        f"{nom['c_ref'] * 1e12:.3f} c_ring_ps {nom['c_ring'] * 1e12:.3f} e_ps "
        f"{nom['e_clk'] * 1e12:.3f} (dt_ps {nom['dts'][0] * 1e12:.2f} / {nom['dts'][1] * 1e12:.2f},"
        f" q_fc {nom['qs'][0] * 1e15:.4f} / {nom['qs'][1] * 1e15:.4f}); out high "
        f"{nom['high'] * 1e12:.1f} ps; sel rises {nom['sel_on'] * 1e12:.1f} ps before ref and "
        f"falls {nom['sel_off'] * 1e12:.1f} ps after; first period {nom['p_nat'] * 1e12:.3f} ps "
        f"after a natural edge, F_nat_ps {nom['f_nat'] * 1e12:.3f} F_ps {nom['f'] * 1e12:.3f} "
        f"spur_dbc {nom['spur']:.2f}")
    log(flags_line("nominal", nom))
    if not SEEDS:
        print(f"nominal_lock_good = {nom['flags_z']['good']}")
        print(f"nominal_ps = {nom['e_clk'] * 1e12:.4g}")
        print(f"nominal_f_ps = {nom['f'] * 1e12:.4g}")
        print(f"nominal_spur_dbc = {nom['spur']:.4g}")
        return 0
    es, es_out, fs, spurs, goods, premise_failed = [], [], [], [], [], []
    for s in SEEDS:
        r, _ = solve_seed(s, base, header, work, center, log, flags=True)
        goods.append(r["flags_z"]["good"])
        if r["flags_z"]["premise"]:
            premise_failed.append(s)
        es.append(r["e_clk"])
        es_out.append(r["e"])
        fs.append(r["f"])
        spurs.append(r["spur"])
        log(f"mismatch.seed {s} z_ps {r['z'] * 1e12:.3f} d_ref_ps {r['d_ref'] * 1e12:.3f} "
            f"d_ring_ps {r['d_ring'] * 1e12:.3f} e_out_ps {r['e'] * 1e12:.3f} e_ps "
            f"{r['e_clk'] * 1e12:.3f} out_high_ps {r['high'] * 1e12:.1f} sel_on_ps "
            f"{r['sel_on'] * 1e12:.1f} p_nat_ps {r['p_nat'] * 1e12:.3f} f_nat_ps "
            f"{r['f_nat'] * 1e12:.3f} f_ps {r['f'] * 1e12:.3f} spur_dbc {r['spur']:.2f}")
        log(flags_line(s, r))
    wall = time.time() - t0
    fig, mean, sigma = mm.figure(es)
    fig_o, mean_o, sigma_o = mm.figure(es_out)
    _f3, f_mean, f_sigma = mm.figure(fs)
    k_worst, spur_worst = spurpattern.worst(spurs)
    log(f"at out (before the buffer): |mean| + 3 sigma {fig_o * 1e12:.3f} ps (mean "
        f"{mean_o * 1e12:.3f}, sigma {sigma_o * 1e12:.3f} ps)")
    log("spur from e and F by seed (dBc): " + " ".join(f"{s}:{x:.2f}" for s, x in zip(SEEDS, spurs)))
    over = ("seeds 1..20" if SEEDS == list(range(1, 21)) else
            "the seeds given by --seeds: " + ",".join(str(x) for x in SEEDS))
    log(f"lock-sense flags good at z (the lock detector's rule) in {sum(goods)} of {len(SEEDS)} "
        f"seeds, over {over}; not good: "
        + (",".join(str(x) for x, g in zip(SEEDS, goods) if not g) or "none")
        + "; premise failed: " + (",".join(str(x) for x in premise_failed) or "none"))
    print(f"lock_good_seeds = {sum(goods)}")
    print(f"lock_flag_premise_failed = {len(premise_failed)}")
    print(f"nominal_lock_good = {nom['flags_z']['good']}")
    print(f"static_phase_ps = {fig * 1e12:.4g}")
    print(f"mean_ps = {mean * 1e12:.4g}")
    print(f"sigma_ps = {sigma * 1e12:.4g}")
    print(f"nominal_ps = {nom['e_clk'] * 1e12:.4g}")
    print(f"f_mean_ps = {f_mean * 1e12:.4g}")
    print(f"f_sigma_ps = {f_sigma * 1e12:.4g}")
    print(f"nominal_f_ps = {nom['f'] * 1e12:.4g}")
    print(f"nominal_spur_dbc = {nom['spur']:.4g}")
    print(f"spur_seeds_missing_30 = {spurpattern.missing(spurs, SPUR_LIMIT)}")
    print(f"spur_worst_dbc = {spur_worst:.4g}")
    print(f"spur_worst_seed = {SEEDS[k_worst]}")
    print(f"band = {BAND}")
    print(f"pump_code = {CODE}")
    print(f"vctrl_v = {VCTRL:.4f}")
    print(f"presets_minutes = {(t1 - t0) / 60:.2f}")
    print(f"sim_minutes = {wall / 60:.2f}")
    print(f"slice_runs = {len(SLICE_RUNS)}")
    print(f"trap_retries = {spice.trap_retries()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, mm.MismatchError, lockmeas.LockMeasError) as e:
        print(f"mismatch bench failed: {e}", file=sys.stderr)
        sys.exit(1)
