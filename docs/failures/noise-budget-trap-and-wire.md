# Noise budget: its kicked ring run fell into the step trap with no retry, and at 0.30 fF it printed 222298 ps

**What failed (1).** In the CI run of 2026-12-20/21 on 8a9376a (`.ci/run` on a clean clone, model
bench at tt, N = 24) the noise budget's kicked ring run (noise/ring_kick) stopped with "Timestep
too small ... vinj#branch" at 39.3 ns of 45.1 ns, so jitter_ps was not printed and the row failed.
The same deck had passed on a387edb; the divider's resize (docs/failures/divider-wire-fmax.md)
changed the deck enough to meet the kit's trap.

**Cause.** The trap is the simulator's (docs/failures/step-trap-cause.md); every bench retries a
trapped run once at a finer step (spice.run_trap_retry), but the noise budget's ring runs had no
retry. Its ISF is the difference of a control and a kicked run, so both must share one step.

**Fix.** benches/lib/noise_budget.py (ring_isf): a trap in either run of the pair makes both again
at 2/3 of the step, logged and counted in trap_retries (since docs/failures/model-bench-cost.md:
the pair at T/110, a trapped pair again at T/249). Run: `signoff sim signoff/rotrak.toml
model --corner tt --at ndiv=24 --out build/nz` on ec5c50d, 2026-12-21 01:19 to 01:38 UTC: the
kicked run trapped at 1.02 ps, the pair ran at 0.68 ps, jitter 2.05 ps (2.07 ps on a387edb),
18.4 min beside eight other simulations. No unit test of the retry.

**What failed (2).** In `make wire` on 8a9376a (0.30 fF, the code before that fix, whose ring runs
did not trap there) the noise budget printed jitter 222298 ps: its ring white rate D came out
9.88e-5 s (6.06e-15 s at 0.15 fF), all of it at fb, from the 24 bias points' noise decks. The
budget printed the figure instead of failing.

**Cause (2).** One of the 24 bias points was no solution of the circuit: its log (model bench
folder noise/ring_noise/rn_2.log of that run) prints the fb bank's xb2.bb1 at -5.27e15 V and
xb2.x1 at -2.63e15 V, where bb1 is an inverter's output (NOT b1, at vdd in every other point) and
x1 the off bit's capacitor node. ngspice's dynamic gmin stepping "completed" on that point from
the .nodeset start; the noise of that point's devices, all on fb, was the 9.88e-5 s. The same
deck without its .nodeset lines (the circuit's own stepping from zero) gives bb1 0.69998 V and
x1 0.127 V (scratch copy of the run's rn_2.sp, 2026-12-21). The budget read every DC value but
checked none against the rails.

**Fix (2).** benches/lib/noise_budget.py (ring_noise_points): a DC point with any printed node
outside -0.1 V to vdd + 0.1 V (dc_outside, with a test) is solved once more without its
nodeset; a point still outside fails the budget. Run: `signoff sim signoff/rotrak.toml model
--corner tt --at ndiv=24 -D wire_ff=0.30 --out build/nz30` on the commit "Noise budget: a DC
bias point outside the rails is no solution ..." (7f96412), 2026-12-21 03:59 to 04:08 UTC:
point 2 again outside the rails from its nodeset, solved again without it; jitter 2.04 ps
(ring 1.76, filter 1.03, pump 0.09 ps), ring white rate D 6.16e-15 s, 8.5 min, beside four
other simulations. The 0.15 fF figure of the CI run on 8a9376a's design with the retry (run (b)
of the README, 2026-12-21): 2.05 ps.
In `make wire` on 55ba5ed (2026-12-21 06:49 to 07:50 UTC, the clone of the CI run on that
commit) the same point was solved again without its nodeset and jitter came out 2.04 ps at 0.30
fF (2.05 ps at 0.15 fF in that CI run, where no point left the rails).
