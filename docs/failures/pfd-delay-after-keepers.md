# pfd: after the ring's keepers the reference delay put the injected edge 5 to 10 ps early: spur and lock failed

**What failed.** The CI run of 2026-12-20 (`.ci/run` on a clean clone, commit "Merge branch 'mm'
..." (3332fb1), 17:48 UTC) was the first closed-loop run of every corner with the ring's fb and
out keepers (hand-back: an fb keeper and an out keeper cut the period-2 memory). step_match
fell to 3.2 to 12.6 % (met everywhere; 24.8 to 53.9 % before), ff, N = 16 locked, but the static
phase rose at every corner and the spur failed at three:

| corner, N | static phase (ps) | spur (dBc) | injected period's deviation (ps) | first period after it (ps) |
|---|---|---|---|---|
| tt, 16 | 5.13 (1.25 before) | -33.98 (-43.45) | -4.70 (-2.38) | +0.28 (+1.04) |
| tt, 24 | 5.80 (1.54) | -28.25 (-44.55) | | |
| ss, 16 | 7.92 (5.44) | -29.65 (-33.36) | -7.39 (-5.89) | +0.47 (+1.41) |
| ss, 24 | 8.09 (5.91) | -26.30 (-39.86) | | |
| ss_cold, 16 | 7.27 (2.77) | -30.86 (-40.40) | | |
| ss_cold, 24 | e_k +8.5 to +10.9 ps over the lock part: not in lock (the +-10 ps window held only 188 ns) | - | | |
| ff, 16 | 1.85 (none: not in lock before) | -41.26 | | |

(figures from the loop bench's command logs of that run; the pattern columns from its "spur
record" lines; before: the CI run of 2026-12-20 on b71f4de.)

**Cause.** The PFD's reference delay (two inverters on ref in front of the UP cell) was there to
put the injected edge a little early, so that the injected period's (negative) deviation cancelled
the ring's first period's hand-back excess (+1.0 to +1.4 ps), where the spur was smallest
(docs/failures/pfd-zero-charge-point.md). The keepers removed that excess (the first period is
now +0.3 to +0.5 ps, as every other period), so the delay only pushed the injected edge early:
static phase +5 to +10 ps, and the spur grew with it.

**What the delay is worth** (benches/blocks/static_slice.py, the mismatch bench's nominal
slice, seed 0, N = 24, header of the CI run's loop folders, band and pump code the loop bench
picked there, control interpolated to 6.0 GHz from its free runs' counts, 2026-12-20):

| corner | with the delay (CI's pfd.sp) | without it |
|---|---|---|
| tt (band 5, code 22, 0.350 V) | e +4.17 ps (loop +5.80) | e -4.04 ps |
| ss (band 1, code 32, 0.347 V) | not run | e -5.68 ps |

The delay moves e by 8.2 ps at tt; the slice reads 1.6 ps below the loop there (3.5 ps at ss in
the slice's first runs, docs/failures/mismatch-slice-stale-design.md).

**Fix.** The reference delay is taken out (circuits/pfd.sp: ref straight into the UP cell, 30
devices, 6 fewer), and lock_sense goes back to the cut without its copy of that delay (its
thresholds were centred on the PFD without the delay: +8.59 / -10.39 ps at tt,
docs/failures/lock-sense-pfd-delay.md). What remains is the PFD's own offset, e about -4 ps at
tt and -6 ps at ss on the slice, which the spur carries at N = 24 as about -36 dBc.

**Runs of the fix** (branch pfd2, `signoff sim signoff/rotrak.toml loop --corner C --at ndiv=N
--out build/pfd2-loop-...`, 2026-12-20, 19:11 UTC on): see the table below; not run: the whole CI
on this change, the lock_sense block bench, the doubled wire load.

| corner, N | locked | static phase (ps) | spur (dBc) | step_match (%) | in the CI run (with the delay) |
|---|---|---|---|---|---|
| ss_cold, 24 | 1 | 0.06 | -44.28 | 2.01 | not in lock |
| ss, 24 | 1 | 2.13 | -34.11 | 1.14 | 8.09 ps, -26.30 dBc, 3.16 % |
| tt, 24 | 1 | 1.51 | -40.50 | 2.70 | 5.80 ps, -28.25 dBc, 4.53 % |
| ss, 16 | 1 | 2.70 | -37.30 | 5.91 | 7.92 ps, -29.65 dBc, 9.70 % |

(four loop benches at once, 19:11 to 19:55 UTC, with one other simulation on the machine; closed
runs 27.8 to 32.6 min.) At ss, N = 24 the first period after the injected edge is +1.20 ps and
the injected period +2.33 ps (the hand-back pattern of the spur record), so the spur there,
-34.1 dBc, has the least margin. Not run with the fix: tt, N = 16, ss_cold, N = 16 and ff in
both modes (with the delay: static phase 5.13, 7.27, 1.85, 1.69 ps; without it e moves by about
-4.3 ps at tt and about -6 ps at ss, so ff is expected near -2 to -3 ps), the mismatch bench, the doubled wire
load and the whole CI.

lock_sense without the delay's copy, its block bench (benches/blocks/lock_sense.sp, this PFD, the
CI run's headers, 0.15 fF, 2026-12-20, 20:00 UTC): thresholds +8.59 / -10.39 ps at tt, +13.36 /
-13.28 at ss, +10.47 / -12.89 at ss_cold, +6.33 / -8.36 at ff; every flag held over sel's low time
and changed at the next injection.
