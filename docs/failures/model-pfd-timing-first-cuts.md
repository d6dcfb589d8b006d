# Model PFD timing: four first cuts of its measurement and calibration that failed

The measurement of the PFD's on-times, skews and lock-sense thresholds on the transistors and
their calibration onto model/pfd.va (benches/lib/model_pfd.py, its docstring) took four fixes
before it held at every corner. Runs of 2026-12-22 at tt, 0.15 fF, the deck as the module's
docstring describes it, run from the worktree with the header and cell netlist that
`signoff sim build/h.toml probe --corner tt` (a copy of benches/design.toml with one probe
bench calling measure and model_params) wrote.

**1. The deck's own operating point.** Seen: the first transient's operating point failed at
every node ("Transient op failed, timestep too small", nan everywhere, "trouble with node ref"),
with and without the bias's .nodeset. Cause: not traced; the PFD's and lock sense's dynamic and
latch nodes with the bias's beta multiplier. Fix: op_deck, the operating point of the bias, the
idle pump and both refbufs alone (as benches/mismatch.py's op_deck), and the transient from it
with uic; the PFD's and lock sense's nodes start at 0 and settle with sel low before the first
comparison.

**2. The first comparison after the start.** Seen: at coincident inputs UP's and DN's on-times
in the first cycle of a run were 22.11 and 21.04 ps, in every later one 20.56 and 19.31 ps
(within 0.004 ps of each other), whether the first edge came 0.5 or 1.0 ns after the start.
Cause: the start's node voltages (the cells' nodes at 0 until their first comparison). Fix: every
run's first cycle is a warm-up that is not read (WARMUP). Before the fix the runs' on_up differed
by 1.01 ps and the measurement stopped on its repeat check.

**3. The coincidence correction.** Seen: fb's net (a refbuf copy's output with the core's wire
load besides refbuf's own) puts the measured dt 0.38 ps above the target at target 0 and 0.29 ps
above it at target -1 ps. The first cut corrected the dt = 0 cycle's figures to first order, as if
a later fb only delayed dn's set and the reset (on_up - dt0, on_dn unchanged); but at 1 ps max
step on_up moved by 0.66 ps and on_dn by -0.55 ps per ps of dt (measured -0.65 to +1.35 ps), so
the correction left 0.15 to 0.2 ps of error. Fix: a pair of cycles about measured dt = 0 (targets
-dt0 -+ 0.4 ps, dt0 from the first run) in each later run, and the figures interpolated linearly
to 0 between them.

**4. The model's solve.** Seen: a Newton step on (trst, dck, tdo) with a finite-difference
Jacobian taken at trst = 10 ps (on_dn 13.8 ps short) went to trst = 13 then 72 ps and diverged;
and at a 1 ps max step the model's on_dn moved by 0.05 to 0.25 ps from one trst to the next
0.25 ps away (0.14 ps at a 0.25 ps step: the steps' placement), so eight Newton steps near the
answer left on_dn between 0.31 ps short and 0.58 ps long without settling. The lock-sense delays' first guess (thr + mean on-time + 8 ps) put ld_up at 1
over the whole coarse range. Fix: a scan of trst (2 to 160 ps, instances side by side in one run)
for the start, a Jacobian at every step, the model decks at 0.25 ps (its on-times then within
0.01 ps of a line in trst and of those at 0.1 ps); the delays from a grid of instances at the
transistor's thresholds (4 to 120 ps, then 0.2 ps apart in its bracket). After the fix the tt
solve took one Newton step after the scan and no secant step: model within 0.01 ps of the transistor's
on-times and skews and 0.13 ps of its thresholds.

What remains (not a failure of this cut, for the loop model's integration): the model's figures
move with the integrator's step. With the parameters solved at 0.25 ps, tt: at 1 ps within
0.12 ps; at 2.5 ps on_dn 0.63 ps longer, thr_up 0.75 ps lower; at 5 ps the on-times 1.1 to 1.7
ps longer, thr_up 1.8 ps and thr_dn 2.8 ps lower (model_params takes the step, tmax).
