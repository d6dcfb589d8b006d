# mismatch bench: no run read the lock-sense flags on a die with mismatch

**What was missing.** lock_sense sees a die's zero-charge offset as an up/dn skew, so with a
sigma of z of about 4 ps some dies might read every cycle as bad and never claim lock; no bench
ran the flags with mismatch (the issue's item 4). The mismatch bench's slice held lock_sense (as
the load on up and dn) and saved ld_up and ld_dn, but read them in its two measured cycles only,
which run at about z -+ 12 ps: outside the flags' window (about -9.7 to +8.4 ps about the
zero-charge point at tt, "lock_sense: the sample came before sel's precharge only by timing; the
two channels differed", "On main"), so that reading says nothing about the die at z.

**What was weighed.**
1. Read the flags in the two measured cycles: they would have to lie within a few ps of z, so
   their span (24 ps) would have to shrink, which changes how the row's figure is taken (the
   line through two cycles) and still leaves a threshold between them and z for many seeds.
   Not taken.
2. A second run of each seed with cycles at its z (known after the first run): one more slice
   run a seed, about +100 % on the seeds' part. Not taken.
3. Two more injected cycles in the same run, placed while the run goes on (ngspice's shared
   library, as the loop bench steers its closed run): the run halts after the two measured
   cycles' charge windows, takes z from them as the bench's measure() does, and moves the
   extra cycles' outd and `last` pulses so that fb rises at z - 1.5 and z + 1.5 ps after ref
   (less the seed's own placement offset). Taken: two cycles, so that the flags at z follow by
   monotonicity (both good means good at z), at about +40 % of a run's time points. One cycle
   at z would cost half as much but proves only one of the two flags at z.

**Fix** (benches/mismatch.py, docstring "Lock-sense flags"; benches/lib/mismatch.py,
cycle_good, read_flags, flag_verdict, flag_placement, flag_pulses, drive; tests/test_mismatch.py):
the flag cycles at 10.0 and 11.0 ns, after the natural cycle; each read 0.5 ns after its edge with
the premises that the reading is of that window (sel open at both edges, both of lock_sense's
flops clocked in it, every output at a rail at the read and held to the next window), judged by
the lock detector's rule (rtl/rotrak_lockdet.sv: ld_up = 0, ld_dn = 0 and ld_cmp changed), and
the verdict at z only when the two cycles bracket z within 3 ps. The bench prints a
`mismatch.flags` line for the nominal and each seed and the figures lock_good_seeds,
lock_flag_premise_failed and nominal_lock_good.

**Probes** (a scratch script that calls the bench's run_seed with the presets of the run
`MISMATCH_DESIGN_OPTIONS="--seeds 1" signoff sim signoff/rotrak.toml mismatch --corner tt --out
build/mm-base`, 2026-12-23 05:46 to 05:53 UTC, which ended as a one-seed run must, "need at least
two values": band 5, pump code 24, control 0.3515 V, trim 12, outd's timing 37.70 / 32.12 ps as
its log rounds them; seed 0 about 0.77 ps; 05:53 to 05:59 UTC, beside other worktrees' runs,
load average 9 to 11):

| deck | run | time points | s | z (ps) | e (ps) |
|---|---|---|---|---|---|
| the bench's deck (no flag cycles), to 9.6 ns | batch | | 32.9 | 0.633 | -1.808 |
| the same, to 11.9 ns | batch | 2060 | 36.4 | 0.633 | -1.808 |
| with the flag cycles' sources, to 9.6 ns | batch | 1957 | 31.7 | 0.636 | -1.871 |
| the same, to 11.9 ns (flag cycles at their first placement) | batch | 2750 | 41.0 | 0.636 | -1.871 |
| with the flag cycles, steered | driver | | 47.7 | 0.647 | -1.852 |

The end time alone changes nothing; the flag cycles' sources (series PULSE sources and the
reference's later edges) and the halt change the step sequence before 9.6 ns, and so z and e by
a few hundredths of a ps, within the slice's own step error (the 20 ps step against the paced one
moved e by -0.015 to +0.083 ps: "mismatch bench: 31 minutes a run, most of it in 0.3 ps steps
that a step pacer forced"). In the steered nominal the cycles landed at -0.722 and +2.274 ps (z
0.647 ps), all flags 0, ld_cmp changed in both: good. Seed 1 (steered, 40.8 s): z -5.996 ps, the
placement offset -1.98 ps (its fb and ref paths), cycles at -7.400 and -4.393 ps, good. A planted
misplacement (the nominal with the cycles aimed 12 ps either side of z, 50.6 s): the cycles read
ld_dn = 1 at -11.22 ps and ld_up = 1 at +12.72 ps, and the verdict failed its premise (more than
3 ps from z), good 0, as it must.

**The run.** `signoff sim signoff/rotrak.toml mismatch --corner tt --out build/mm-flags` on branch
i29-mm at 6b092cd (main's circuits: main's later commit 06d48a0 changes only comment lines of
sel_gate.sp), 2026-12-23 05:59:27 to 06:19:12 UTC, 19 min 44 s wall, 1182.7 s user (`time`),
beside other worktrees' runs (load average 4.7 to 11 on the 8 cores): lock_good_seeds = 17 (seeds
1..20; not good: 8, 11, 18), lock_flag_premise_failed = 0, nominal_lock_good = 1; 24 slice runs (3
calibration, 1 nominal, 20 seeds, none run again), no step trap; in the nominal and every seed the
lower flag cycle lay 1.34 to 1.44 ps below z and the upper one 1.42 to 1.66 ps above it. Made
again on the final code (e4d2b1b: solve_seed reads the flags only when asked, and the bench asks;
later commits change comments and notes only), `--out build/mm-flags2`, 06:36:01 to 06:50:22 UTC:
every `mismatch.seed`, `mismatch.flags` and `mismatch.nominal` line and every figure the same, but
the times (14 min 21 s wall, 859.3 s user, sim_minutes 14.32, presets 3.79). The dies that do not
read good are the design's finding: "lock_sense: three of 20 mismatch dies do not read good at
their own zero-charge point".

**Cost.** The bench before this change, main's files (`git archive main`, 06d48a0) in a scratch
folder, `signoff sim signoff/rotrak.toml mismatch --corner tt --out build/mm-old`, 2026-12-23
06:19:48 to 06:34:47 UTC, right after the run above and beside other worktrees' runs (load
average about 6): 14 min 59 s wall, 896.6 s user, sim_minutes 14.96 (presets 4.04), the 20 seeds
from 06:25:47 to 06:34:46 (27 s a seed). The run above: sim_minutes 19.72 (presets 4.67), the
seeds from 06:06:42 to 06:19:11 (37 s a seed), 1182.7 s user: +32 % wall and user, +39 % a
seed's slice run. But the run on the final code (build/mm-flags2, right after build/mm-old, load
average 5.5 to 7.5) took 14.32 sim minutes, 859.3 s user and 27.7 s a seed (06:41:09 to 06:50:22):
no more than the bench before. The machine's load swings more than the flag cycles cost, so these
runs do not resolve it; what does not depend on the load is the time points: +40 % a seed's run
(the probes above: 2750 against 1957, +29 % of a batch run's seconds there). At +30 % the bench
would take some 12 min on the machine of the README's run (c), where it took 9.3, under its
35-minute limit (2.5 x 12 = 30); a clean CI run is to tell.

**Figures against the bench before** (the two runs above): static_phase_ps 14.51 in both (mean
-1.052 against -1.056 ps, sigma 4.487 against 4.485 ps); per seed z moved by -0.046 to +0.024 ps
and e by -0.046 to +0.073 ps (the step sequence, above). The first period's excess moved more:
F by -0.245 to +0.207 ps a seed (f_mean_ps 0.2129 against 0.2337, f_sigma_ps 0.150 against
0.178, nominal_f_ps 0.364 against 0.218), and with it the spur of the seeds whose e is small
(seed 6: -56.55 against -62.05 dBc; spur_worst_dbc -23.98 against -23.89 at seed 1,
spur_seeds_missing_30 6 in both): "mismatch bench: the first period's excess F moves with the
step sequence by as much as its spread over the seeds".
