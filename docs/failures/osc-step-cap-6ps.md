# osc bench: coarser steps for the free runs, held back by the kit's step trap

**What was tried.** To make the osc bench cheaper with its figures unchanged, its free runs were
given a max step of 1/(80 f) of the fastest level's guessed frequency (2 ps before, which gave 4 to
12 times more steps a cycle than the tool notes' 50 at the slow codes), with the levels, guesses and
measuring windows of the CI run's bench kept. Probe runs of the CI run's decks (2026-12-19, run
again at coarser steps on this machine, 2026-12-20) had all reached their ends at 4 to 7 ps (ss_cold
codes 20, 26 and 30, tt 25 and 30, ss 20 and 28), within 0.04 % of the 2 ps frequencies; 11 ps fell
into the step trap at once.

**Attempt 1: a 6 ps cap, a rerun at half the step after a fall.** In the bench's own runs the trap
("Timestep too small", trouble at xring.xmux.selb) struck far more often than in those probes: 4 of
the 12 runs at 6 ps (tt code 31; ss_cold codes 27, 28 and 30), 1 of 6 at 5 to 5.9 ps (tt code 30,
5.12 ps) and 1 of 13 at 4 to 5 ps (ss_cold code 12, 4.26 ps). At ss_cold the four reruns, at half
the step, took 30.8 k of the 128.0 k points of the runs that were kept (about half that at the first
step), besides the runs that fell in (their points not kept), and the bench took 8.17 min (`signoff
sim signoff/rotrak.toml osc --corner ss_cold --out build/oc-ss_cold`, 2026-12-20, 01:15 to 01:23
UTC, other benches running); tt took 7.57 min (01:06 to 01:14 UTC). The figures were within 0.047 %
of the CI run's, the bands, counts and pump codes the same. A trial of KLU (`.options klu`) on
ss_cold code 30 at 4 ps was no help: 42.6 s against 36.2 s with the default solver, run side by side
(one trial, the machine loaded).

**Attempt 2: a 4.5 ps cap, a rerun at 3/4 of the step, then at half of that.** ff took 8.91 min
(`... --corner ff --out build/oc-ff`, 01:24 to 01:33 UTC): 8 runs fell in, 7 of them on the supply's
20 ps ramp (at 14 to 17 ps), at 2.4 to 4.5 ps; code 31 ran at last at 1.69 ps.

**Attempt 3: as attempt 2, with the supply ramp drawn with a corner every picosecond, and the end
codes' step taken at twice their rough guess (ff code 31: 1.94 GHz guessed, 3.93 GHz measured).**
The corners ended the falls on the ramp (ff code 31 at 4.5 ps: fell in at 14.1 ps without them,
reached its end with them), and ff took 5.79 min with 5 falls, all in mid-run at 2.6 to 3.5 ps (`...
--corner ff --out build/oc-ff2`, 01:35 to 01:41 UTC). At ss_cold 6 runs still fell in mid-run (codes
15, 17, 22, 25, 26 at 4.5 or 3.4 ps, at 1.6 to 14.6 ns), and the bench took 8.41 min (`... --corner
ss_cold --out build/oc-ss_cold2`, 01:41 to 01:50 UTC).

**Cause.** The trap grows more frequent with the step beyond 2 ps (at 2 ps, one fall, ss code 17, in
about 120 free runs of the CI run), and a fall in mid-run costs most of the run and a rerun at a
finer step, which eats up much of what the coarser step saves at the slow corners.

**Fix.** Attempt 3 is kept (benches/osc.py: tstep_free, next_tstep, VDD_RAMP): the bench runs in 5.8
to 8.4 min a corner against 19 to 30 in the CI run (ss 6.93 min, `... --corner ss --out
build/oc-ss`, 01:49 to 01:57 UTC, no fall; tt 6.78 min, `... --corner tt --out build/oc-tt2`, 01:57
to 02:04 UTC, one fall), its figures within 0.047 % of the CI run's (of a run of the CI run's bench
at ss, `... --corner ss --out build/oc-ref-ss`, 00:48 to 01:03 UTC, where the CI run had stopped),
the bands, counts and pump codes the same. Not made: the aim of 8 min at ss_cold. What is left to
try: a step bounded level by level (each level at 1/(80 f) of its own frequency, about 12 % fewer
points at ss_cold by the CI run's table), or shorter levels, which would change which periods each
level's mean takes (the first period after a step of vctrl is 2 % short at flo, ss_cold code 30), so
the figures would move by more than the step's error.
