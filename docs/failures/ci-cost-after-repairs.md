# CI: after the phase-B repairs every transistor bench costs 1.6 to 1.8 times as much a time point, and CI took 88 minutes

**What failed.** The CI run of 2026-12-20 on commit "Merge branch 'mm' ..." (3332fb1), `.ci/run` on
a clean clone, 17:48 to 19:16 UTC, took 87 min 37 s against the issue's 80 (CI has 120). The
same time points cost more in every transistor bench: loop tt, N = 16 36.9 min for 137.0 k points
(21.4 min in the CI run on 373ac3d), loop ff, N = 24 65.2 min of its 70-minute limit, osc 17.6 to
21.8 min (10.1 to 13.7), model 4.7 to 12.3 min (2.8 to 7.2), mismatch cut off at 32 min.

**Cause** (part of it, from the netlists and the machine; not measured one by one): the ring's
two keepers (14 devices) and the divider's static flops (25) in every core deck (about 388 to
433 BSIM-CMG devices), and a ninth simulation (a helper's) on the 8 cores the whole run. That
accounts for about 25 %, not for 60 to 80 %; more Newton iterations a time point with the
keepers' feedback, or the bits' source resistors (24 new unknowns), were not measured. Four loop
benches of the same design but the PFD without its delay, run at once with one other simulation,
took 27.8 to 32.6 min a closed run (2026-12-20, 19:11 to 19:55 UTC), so the machine's load is a
large share.

**Fix.** Not made. The benches' limits are 1.5 times their times in that run (loop 98, osc 33,
model 19, mismatch 50 min), so a loaded machine cuts no figure off; the cost itself stays open
(signoff/pending, ci-cost): a count of Newton iterations a point with and without the keepers,
and chgtol = 1e-17 at 5 ps at ff in place of the 3.33 ps retry (docs/failures/step-trap-cause.md;
its error on the figures not yet measured).
