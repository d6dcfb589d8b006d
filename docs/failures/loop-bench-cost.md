# Loop bench: 340 core-minutes of CI could not hold eight closed runs of fixed length

**What failed.** The review of main at ef0a16c (issue "A sign-off that fits the slowest machine of
its kind ...") measured CI at 537 core-minutes on a fast machine and about 830 on a slow one, of
which the loop bench took about 340 (eight runs of 37 to 52 minutes). Its closed run spanned a
fixed 647 ns: release at 20 ns, the step 120 ns + 200 ns after it (ACQ_NS, a margin over the
slowest lock seen) and 300 ns after the step, at 5 ps with a window of 1.5 ps steps around every
reference edge from the start (N = 24: -200 to +100 ps); 137.0 k points at N = 16, 146.8 k at
N = 24, and at ff, where every 5 ps run falls into the kit's step trap in its start-up, 169 k and
178 k at the 4.0 ps retry. Its presets took 3.8 to 7.7 minutes in six or seven free runs of 15 ns,
each 12 ns of start-up for 3 ns of measurement. The static phase was taken over the whole lock
window, where the specification takes the last 100 ns before the step.

**Cause.** The closed run's span held a fixed margin for the slowest lock at every corner; the
fine windows were on where no figure needs them (acquisition and the start of the lock part); the
free runs repeated the start-up once a band.

**Fix** (benches/loop.py, benches/lib/closed_driver.py, steplan.py, free_driver.py, ngshared.py):
- The closed run is steered while it runs, through ngspice's shared library (one circuit a
  subprocess, its output the log that the batch runs' check reads). It halts every 8 ns after
  release, reads its cycles so far as find_lock reads the finished lock part, and puts the 20 ps
  step (the reference PULSE's delay altered in the middle of a low phase) 204 ns after the lock's
  begin; a later bad cycle moves the step later. So the run spans the lock time, 200 ns in lock
  and the 300 ns of the step, the specification's own span, and a loop that can no longer lock
  within 600 ns of release ends the run there. The windows of finer steps are switched on (a DC
  source that gates the pacer) 110 ns before the step, over the static phase's 100 ns, the
  spur's 16 cycles and the step; at N = 24 they are two windows, around the ring's last natural
  edge (-201 to -99 ps) and around the reference edge (-26 to +76 ps), in place of one from -200
  to +100 ps. The bench checks the premises: the reference on the grid before the step and 20 ps
  late after it, the windows' median step fine after the gate and coarse before it.
- The static phase is the specification's: |mean e_k| over the last 100 ns before the step
  (lockmeas.static_phase_before).
- A trapped closed run is made again at 4.75 ps, then 4.0 ps.
- The presets' free runs are one run steered as the sequencer steers the chip: the start-up once,
  each band of the search 1 ns after its bits are set (the first at 16 ns, where the forced
  control has settled), then flo and fhi at the band 12 ns after each is set; each window's
  period drift is checked (within 0.2 % from its first half to its second).

**Runs** (2026-12-21, `signoff sim signoff/rotrak.toml loop --corner C --at ndiv=N --out
build/DIR`, this machine, 8 to 13 simulations on its 8 cores throughout, so every time here is
longer than a CI run's): the fine runs are main at ef0a16c (DIR base-tt16 13:08 to 13:54 UTC,
base-tt24 13:08 to 14:05); the steered closed run with the earlier presets is main at 13f7b56
(new-tt16 13:32 to 14:20, new-tt24 13:32 to 14:24).

| figure | tt, N = 16: fine / steered | difference | tt, N = 24: fine / steered | difference |
|---|---|---|---|---|
| locked | 1 / 1 | | 1 / 1 | |
| lock time (ns after release) | 58.11 / 58.11 | 0 | 62.09 / 62.09 | 0 |
| step at (ns) | 343 / 289 | -54 | 343 / 293 | -50 |
| time points | 137 045 / 123 719 | -9.7 % | 146 791 / 127 385 | -13.2 % |
| closed run (min, loaded machine) | 38.0 / 35.2 | -7.4 % | 41.9 / 36.0 | -14.1 % |
| static_phase_ps | 2.166 (whole lock window) / 2.248 (last 100 ns) | +0.08 | 1.512 / 1.541 | +0.03 |
| the fine run's e_k over its own last 100 ns | -2.454 ps mean | | | |
| spur_dbc | -40.28 / -39.99 | +0.30 dB | -40.50 / -40.33 | +0.17 dB |
| step_match_pct | 8.20 / 6.08 | -2.12 | 2.74 / 3.39 | +0.65 |
| power_mw | 0.3642 / 0.3642 | 0 | 0.3775 / 0.3776 | +0.0001 |
| handback_injected_ps | 2.378 / 2.132 | -0.25 | 1.683 / 1.452 | -0.23 |

The static phase moves by the definition as much as by the run: the fine run's own e_k over its
last 100 ns has a mean of -2.454 ps, against 2.166 ps over its whole lock window. The spur errs on
the pessimistic side. step_match moves by 2.1 points at N = 16 with the step 54 ns earlier: in
lock e_k wanders from cycle to cycle with a standard deviation of 1.0 ps (-4.4 to -0.9 ps over the
last 25 cycles before the step, in both runs; at 5 ps the last natural edge before the injected
one lies outside the N = 16 window), and the step response's first cycles carry the wander of the
cycle the step lands in (transistor phase at cycle 1: 21.70 and 21.29 ps; the model's 20.06 and
20.07). So step_match at N = 16 has an uncertainty of about 2 points from the step's instant,
against a limit of 20 % and figures of 1 to 10 %; not a step-size error, and not removed here.

**A later finding: the N = 16 window missed the last natural edge.** The steered runs at the
other corners (main at 0fff8d7 and later, 2026-12-21 14:00 to 15:00 UTC, same commands; the ff
runs fell into the trap at 5 and 4.75 ps in their first 22 ns and ran at 4.0 ps) gave, against the
CI run of 2026-12-21 on 55ba5ed (run (a) of the README then, the one window from the start, the
static phase over the whole lock window):

| corner, N | static_phase_ps | spur_dbc | step_match_pct | power_mw |
|---|---|---|---|---|
| ff, 16 (4.0 ps) | 3.294 / 2.993 | -36.56 / -36.54 | 9.50 / 10.12 | 0.5227 / 0.5217 |
| ff, 24 (4.0 ps) | 3.462 / 2.721 | -33.66 / -34.08 | 6.22 / 6.26 | 0.5719 / 0.5719 |
| ss_cold, 16 | 1.617 / 1.792 | -40.19 / -42.13 | 7.84 / 12.58 | |

(run (a)'s presets at these corners are not on record, so a preset that the steered presets
chose otherwise is not told apart here.) At ss_cold, N = 16 e_k varied from cycle to cycle by
1.59 ps rms over the last 100 ns before the step (-3.35 to +2.33 ps), and the transistors' phase
after the step alternated by about 1.3 ps (22.60, 20.79, 22.25, 22.38, 19.86 ps), so step_match
(2.52 ps at cycle 1) was mostly that scatter. The scatter follows the step, not the corner: e_k
over the last 100 ns varied by 1.00 and 1.06 ps rms at tt, N = 16 (fine and steered runs), 0.37 ps
at ff, N = 16 (run at 4.0 ps), and 0.17 to 0.24 ps at every N = 24 run, whose window held the ring's
last natural edge before the injected one and its copy at clk_out. At N = 16 that edge lies about
175 ps (out) and 125 ps (clk_out) before the reference edge, outside the one window (-26 to
+76 ps), so it was taken at 5 ps. Fix: a second window at N = 16 from -216 to -100 ps (about 5 %
more points), and at N = 24 the one window from -200 to +100 ps again (the two narrower windows
left clk_out's natural edge, about -78 ps at tt, N = 24, at 5 ps: the like-for-like static phase
over the last 100 ns moved -0.21 ps at tt at both N with them, against the fine runs' 2.455 and
1.756 ps). The CI run that the README names is the first whole run with these windows.

**The CI run with every change** (`.ci/run` on a clean clone of f6eb528, 2026-12-21 15:01:35 to
15:52:04 UTC, 50 min 29 s, 359.9 core-minutes user, nothing else on the machine; SIGNOFF OPEN),
against the CI run on 55ba5ed (README's run (a) of the last stop; same circuits):

| corner, N | spur_dbc | static_phase_ps | step_match_pct | e_k by 50 ns before the step (ps) |
|---|---|---|---|---|
| tt, 16 | -40.28 / -42.16 | 2.166 / 2.840 | 8.20 / 6.34 | -0.75 -2.17 -2.91 -2.65 |
| tt, 24 | -40.50 / -40.48 | 1.512 / 1.798 | 2.74 / 2.39 | +0.60 -1.47 -1.83 -1.79 |
| ss, 16 | -37.29 / -37.76 | 2.704 / 3.533 | 6.12 / 6.46 | -1.78 -3.81 -3.72 -3.38 |
| ss, 24 | -34.11 / -34.31 | 2.131 / 2.547 | 1.09 / 0.94 | -1.04 -3.46 -2.79 -2.36 |
| ss_cold, 16 | -40.19 / -44.10 | 1.617 / 1.888 | 7.84 / 9.14 | -3.14 -2.54 -2.41 -1.47 |
| ss_cold, 24 | -44.26 / -36.53 | 0.061 / 2.062 | 2.04 / 1.89 | -3.46 -3.08 -2.57 -1.70 |
| ff, 16 | -36.56 / -36.47 | 3.294 / 3.528 | 9.50 / 10.14 | -2.14 -2.24 -3.27 -3.73 |
| ff, 24 | -33.66 / -33.43 | 3.462 / 3.141 | 6.22 / 6.47 | -2.81 -2.18 -2.94 -3.31 |

Three causes move these figures, none a step-size error:
- The static phase's span: the specification's last 100 ns before the step in place of the
  whole lock window; e_k still moves over the lock part (the last column), so the two differ by
  up to 0.8 ps.
- The step's instant: 200 ns after the lock the loop is still settling at some corners (e_k's
  mean moves 0.3 to 0.9 ps between the last two 50 ns at ss_cold and ss, N = 24); from 150 ns
  after the step e_k's mean lies within 0.3 ps of its last 50 ns before the step at every corner
  (ss_cold, N = 24: -1.99 ps against -1.70). The bench prints that move as static_drift_ps
  (signoff/pending, loop-settling).
- The presets at ss_cold, N = 24: the steered presets pick band 2 (6.1205 GHz at mid, +2.01 %),
  the earlier free runs band 1, since they measured band 2 at 6.0411 GHz from power-up at 12 to
  15 ns, before the forced control had settled (the earlier presets' band search repeated on
  the CI run's own header and cells at ss_cold, N = 24, 2026-12-21 15:58 UTC: bands 8, 24, 2, 3, 1
  at 3.6907, 1.7856, 6.0411, 5.5016, 6.6639 GHz). The sequencer counts with the filter long
  settled, so band 2 is its choice; the spur at ss_cold, N = 24 moves with it (-44.26 ->
  -36.53 dBc).

At N = 16 the second window did not take the cycle-to-cycle scatter of e_k away (over the last
50 ns before the step 0.90 ps rms at tt and 2.08 ps at ss_cold, 0.12 to 0.18 at ss and ff, against
0.07 to 0.37 at N = 24): at tt it is larger with the windows on (0.52 ps rms in each 50 ns of the
100 ns before they start at 179 ns, 1.10 and 0.90 in the two 50 ns after), so it is not the coarse
step's alone; cause not found
(signoff/pending, loop-settling). The ff runs fell into the trap at 5 ps and at 4.75 ps every
time (both closed runs, and the ff, N = 16 presets), so the retries now go straight to 4.0 ps (the
presets' to 0.8 of their step).
