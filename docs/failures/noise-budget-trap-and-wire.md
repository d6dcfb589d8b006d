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
at 2/3 of the step, logged and counted in trap_retries. Run: `signoff sim signoff/rotrak.toml
model --corner tt --at ndiv=24 --out build/nz` on ec5c50d, 2026-12-21 01:19 to 01:38 UTC: the
kicked run trapped at 1.02 ps, the pair ran at 0.68 ps, jitter 2.05 ps (2.07 ps on a387edb),
18.4 min beside eight other simulations. No unit test of the retry.

**What failed (2).** In `make wire` on 8a9376a (0.30 fF, the code before that fix, whose ring runs
did not trap there) the noise budget printed jitter 222298 ps: its ring white rate D came out
9.88e-5 s (6.06e-15 s at 0.15 fF), all of it at fb, from the 24 bias points' noise decks. The
budget printed the figure instead of failing. Cause not found; not repaired (signoff/pending,
wire-0.30-jitter).
