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

**Found** (2026-12-20, the loop bench of this stop, which writes cycles.csv for its one closed
run: `signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=16 --out build/lp-ff16` with the
old band rule, band 27, +0.28 % at mid, pump code 30; and `--out build/lp-ff16b` with the logic's
rule, count >= 81, band 26, +2.95 %, pump code 25; trim 27 in both; both fell into the step trap
at 5 ps and ran at 3.33 ps, 201.4 k time points, 29.8 and 29.2 min):
- Band 27: e_k alternates in sign from the release and grows (-125, +40, -70, +36, -56, +41,
  -60, +51, -75, +65, -95, +80 ps over 18 to 66 ns), then the ring is held a whole reference
  period every other cycle (cycles of 1 and 17 output edges) to the end of the run.
- Band 26 (the chip's choice): the loop acquires without alternation (e_k -87 ps at 22 ns,
  -10.7 ps at 98 ns, within +-2 ps from 140 to 200 ns), then a period-2 mode grows out of the
  lock by about 1.07 a cycle (+0.4 / -0.7 ps at 218 ns, +4.1 / -1.8 at 270 ns, +12.2 / -12.3 at
  318 ns, +22.2 / -20.3 at 338 ns), leaves the +-10 ps window at 314 ns, before the step at
  345 ns, and after the step the ring is again held a period every other cycle.
So the loop is not in lock at ff, N = 16 because the injected ring's period-2 mode is unstable
there: the injection carries more than the whole of one cycle's error into the next with the
opposite sign (the memory of the issue's Phase B, item 6), which the loop's bandwidth cannot
damp at f_ref / 2. The step trap is the kit's (docs/failures/lock-sense-trap-node-order.md), not
the cause. Fix: not made in this stop (signoff/pending, rotrak:spec:lock): the injection's memory
cut in the circuit (the hand-back's timing), measured by a phase kick in the hand-back bench.
