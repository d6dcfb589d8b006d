# ff, N = 16: the closed loop is not in lock at the end of its lock part (PFD with the reference delay)

**What failed.** In the CI run of 2026-12-20 (`.ci/run` on a clean clone, commit "Loop bench: fine
steps around each reference edge at N = 16 ...", 02:50 to 04:57 UTC) the loop bench at ff, N = 16
(presets band 27, +0.28 % at mid) fell into the kit's step trap in its 5 ps closed run (24.19 ns,
"trouble with node ld_dn", lock_sense's flop, as in the CI run of 2026-12-19 at ld_up), ran again
at 3.33 ps (201.4 k time points, 52 min) and was not in lock at the end of its lock part ("the
last cycle is not within tolerance"). The bench then began its run with the lock part up to 600 ns
after release (docs/failures/loop-late-lock-rerun.md), which the bench's 110-minute limit cut
off, so ff, N = 16 gave no figures, and the CI run took 127 min.

**Cause.** Not found: the run's e_k per cycle was not written (the bench writes cycles.csv after
its last run, and the cut-off run never ended). The PFD's reference delay of this stop puts ff's
static phase nearest the edge of the slices' figures (docs/failures/pfd-zero-charge-point.md),
and ff, N = 16 is also where the hand-back bench fails ("2 measured cycles", on the tree before
the delay as well).

**Fix.** Not made (signoff/pending, rotrak:spec:lock). The loop bench's limit is now 90 minutes, so
that this bench ends inside CI's 120. Next: the closed run at ff, N = 16 with its raw file kept
(`--keep-raw`) to read e_k, and a bench that writes cycles.csv for every closed run it makes.
