# Loop bench: the ff, N = 16 closed run fell into the step trap at its last retry (3.33 ps)

**Not in main's cut**: the change this note describes is on its branch, not on main (docs/failures/issue23-main-cut.md).

**Seen.** The first `.ci/run` of the issue "A pump that matches, lock sensing that holds by
construction, and benches that run wherever the specification reaches" (a clean clone of 020960a,
CI=true, empty HOME, started 2026-12-22 09:42 UTC, with lock_sense's new channels, the PFD's DN
arming, the select gate's xb keeper, rc_cal's latch reset and the N = 16 max step of 4.967 ps) ran
the ff, N = 16 closed run into "Timestep too small" at 4.97 ps, at 4.0 ps and at the last retry,
3.33 ps (65.93 ns, 'trouble with node "ref"', the core's pin behind the clock buffer's
resistance): the loop bench failed there, with no figures. In the same run both tt closed runs
fell in at their first step (4.97 and 5.00 ps, at 49.9 and 17.8 ns, node ref) and ran on at 4.0
ps, which they had not done on 96f7e64; ff, N = 24 fell in at 5 and 4.0 ps and ran at 3.33 ps.
On the PFD's branch alone (DN arming, before the other changes) the same ff, N = 16 run had
fallen in at 3.33 ps at 101.95 ns (docs/failures/pfd-dn-arming-race.md); with main's PFD in place
of it and everything else of 020960a, it fell in at 4.97 and 4.0 ps as well (run stopped at 3.33
ps, not finished).

**Probes** (the CI run's ff, N = 16 closed deck and plan, run by benches/lib/closed_driver.py in
a scratch folder, 2026-12-22 10:12 to 10:25 UTC, beside the CI run): `.option vntol=1e-5` at 3.33
ps fell in sooner (29.9 ns); `method=gear` at 3.33 ps fell in at 101.9 ns; 3.0 ps passed 100 ns
(stopped there: not run to the end). So where the trap falls moves with any change of the
circuit or the step, and no option tried removes it (as docs/failures/step-trap-cause.md found).

**Cause.** The simulator's step trap (docs/failures/step-trap-cause.md), not a circuit fault:
the circuit changes only moved where it falls.

**Fix.** The closed run's retry chain goes on past 3.33 ps: the retry steps are the output period
over 62 1/3, 75 1/3, 83 1/3 and 100 1/3 at N = 16 (4.011, 3.319, 3.000, 2.492 ps) and over 41 2/3,
50 1/3, 55 1/3 and 66 1/3 at N = 24 (4.000, 3.311, 3.012, 2.513 ps) (benches/loop.py,
RETRY_STEPS_A_PERIOD): a third of a step over a whole number a period, for the reason that the
max step has it (docs/failures/loop-n16-scatter.md; 3.33 ps had been 75.08 steps a period at N =
16 and 50.05 at N = 24). A run that falls in at every step still fails. Cost: a run that needs the
3.0 or 2.5 ps step takes about 1.1 or 1.35 times a 3.33 ps run, plus the runs that fell in; the
loop's 105-minute limit holds that, the CI's 55 minutes may not (README, "Cost").

**The second CI run** (clean clone of 4fc9e5d, with this chain, 2026-12-22 10:24 UTC; make wire
beside it for its first 30 minutes): both ff closed runs fell in at 5 (or 4.97), 4.0 and 3.3 ps
and ran on at 3.0 ps, at about 7 ns of simulated time a minute (285 ns after 44 minutes at N =
16), against about 24 ns a minute for a 3.33 ps ff run of the design before: on course for well
over the loop's 105-minute limit, and stopped at 11:32 UTC. The tt runs fell in at their first step
and ran at 4.0 ps (54.8 and 57.3 minutes beside the rest); the ss and ss_cold runs did not fall in.
The PFD's DN arming and the select gate's xb keeper were then taken out of main's cut
(docs/failures/pfd-dn-arming-race.md, "Not in main's cut"); the chain stays.
