# Loop bench at N = 16: e_k jumped by 3 ps from cycle to cycle, because 5 ps is a whole part of the output period

**On main** since 2026-12-22 (second stop): the N = 16 max step of 4.967 ps came back from branch i23-scatter after the loop at ff, N = 16 ran at main's pace with it (docs/failures/issue23-main-cut.md, "Brought back").

**What failed.** In the closed run at N = 16, in lock and with no noise, e_k (lockmeas, the
bench's own per-cycle phase error) jumped by up to 3 to 5 ps from one cycle to the next: over the
last 100 ns before the step of the CI run on 96f7e64 (2026-12-22) kicks of -2.8 to -3.7 ps at tt
and -0.4 to -5.4 ps at ss_cold, against a smooth e_k at N = 24 (issue "A pump that matches, ...",
Build item 5). The static phase, the spur and step_match at N = 16 carry it: step_match takes the
phase of single cycles after the step, so a kick in them moves it by up to 15 points.

**Runs** (worktree i23-scatter on 96f7e64 until the fix, this machine shared with other helpers,
2026-12-22):
- A: `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=16 --out build/loop-tt16`
  (07:40 to 08:28 UTC; the bench as it was): presets band 12, pump code 26, trim 12; locked 54.1 ns
  after release, windows on at 175 ns, step at 285 ns.
- F: the same span from one state at two steps (benches/lib/span_fork.py, this note's design
  check): A's closed deck, `SPICE_USERINIT_DIR=build/loop-tt16/spice python
  benches/lib/span_fork.py build/fork1/closed.sp build/fork1/out --gate-ns 110 --fork-ns 140
  --span-ns 100 --fine-ps 1.25 --vdd 0.7 --ndiv 16` (07:43 to 08:33 UTC): trap at the bench's
  5 ps from 0, the bench's windows on at 110 ns, and at 140 ns the process forks, so that both
  halves hold the same ngspice state bit for bit. 'base' goes on as the bench does (5 ps, the
  windows); 'fine' switches on a global step pacer (a sine of 1 / (7.5 x 1.25 ps) on a node of
  its own), which makes trap take a median step of 1.23 ps everywhere (21 993 and 79 900 points
  in the 100 ns). The reference is never stepped.

**Measured** (F, e_k in ps per reference cycle from 146 to 238 ns):

| | base: 5 ps + windows | fine: 1.23 ps everywhere |
|---|---|---|
| e_k, first cycles | +0.08 -0.74 -3.20 -2.85 +0.08 -0.15 -3.28 +0.18 | -10.0 -9.4 -8.8 -7.8 -6.7 -5.5 -4.6 -3.6 |
| e_k, last 11 cycles | -0.02 -2.43 -3.01 -1.01 -0.30 -0.10 -0.03 -0.16 ... | -0.70 -0.69 -0.77 -0.75 -0.84 -0.86 -0.90 -0.91 ... |
| cycles with a kick (e_k below -1.5 ps) | 7 of 24 | none |
| rms of the cycle-to-cycle change | 1.92 ps (largest 3.50) | 0.59 ps (largest 1.21: the first cycles' settling) |

With the fine step the kicks go: e_k moves by less than 0.1 ps a cycle once the loop has taken up
the new step's operating point (the first cycle at 1.23 ps reads -10 ps: at 5 ps each natural
period is about 0.7 ps longer than at 1.23 ps at the same control, and the loop moves its
control to it over about 50 ns, as docs/failures/loop-fine-part.md saw). So the kicks are the
simulator's step, not a decision in the circuit.

**Cause, read in F's base half.** Outside the windows trap's steps sit at the max step, exactly
5.000 ps, and at N = 16 the output period is 250 ps: 50 steps. The grid of time points then keeps
its place against the ring's edges for period after period; it is set anew only at the
breakpoints of the reference's fall (mid-cycle, where ngspice cuts the step to 0.5 ps and grows it
again) and after the windows. Each period's numerical error depends on where the grid lies
against its edge, and the cycles fall into two kinds (out's natural rising edges 1 to 15 of each
cycle, against the last time point before each):
- the 17 calm cycles: the edges stay 0.1 to 2.5 ps after a time point (3.2 ps in one), the grid
  never crosses one; the natural periods 249.85 to 250.13 ps, 250.00 to 250.03 ps in the middle of
  the cycle: the simulated ring keeps step with the grid;
- the 7 kicked cycles: in each, an edge slides across a time point (0.0 to 5.0 ps after one), by
  0.14 to 0.2 ps a period; the natural periods 249.70 to 250.05 ps, about 0.2 ps shorter each, so
  that 15 of them lose about 3 ps against the injected one.
The control is the same in both to 0.03 mV (v(xcore.vctrl) and the starved inverters' gate
node vpg, averaged over the cycle; 0.2 ps a period would take 0.7 mV at the Kd of 294 ps/V), and
no node switches in one kind of cycle and not in the other but as an effect of the faster ring:
DN's path at the reference edge that ends the cycle (dnb 0.42 V lower 37 ps after it: fb came
early) and stack nodes of the divider, the ring's keeper, the PFD and the select gate whose peaks
lie near the level counted; ld_cmp and its flop toggle every cycle in both kinds alike (the kicks
fall on both parities: cycles 2, 3, 6, 11, 15, 17, 18 of the span). Which state a
cycle takes follows the grid that the previous cycle's windows and breakpoints leave; in the
kicked cycles at 154, 158 and 218 ns the step at the reference's fall was cut to 0.02, 0.30 and
0.19 ps (a grid point within a fraction of a picosecond of the breakpoint) where it is 0.5 ps in
the calm ones. At N = 24 the period is 33.3 steps of 5 ps: the grid takes three places in turn
and the error is averaged over every three periods, which is why e_k is smooth there. At ff the
closed run goes at the 4.0 ps retry (62.5 steps a period, two places in turn), which gave the
smaller scatter there (0.37 ps rms, docs/failures/loop-bench-cost.md).

**Fix** (benches/loop.py, coarse_step): the max step outside the windows is the output period
over 50 1/3 at N = 16 (4.967 ps) and over 33 1/3 at N = 24 (5.000 ps, unchanged), so that the
grid takes three places in turn at both modes whatever its start; 0.7 % more points outside the
windows at N = 16. The retries (4.0 and 3.33 ps) are unchanged: at N = 16 4.0 ps is 62.5 steps a
period; 3.33 ps is 75.08, close to a whole number, but a run reaches it only after two traps.

**After the fix** (B; A is the run before it):

| figure (tt, N = 16) | A: 5 ps (before) | B: 4.967 ps (after) |
|---|---|---|
| e_k over the last 100 ns before the step: mean, rms | -1.065, 1.013 ps | -1.123, 0.149 ps |
| the same: rms of the cycle-to-cycle change, largest change | 1.339, 3.75 ps | 0.196, 0.32 ps |
| e_k from 135 to 175 ns (before the windows): rms | 0.637 ps | 0.069 ps |
| e_k from 150 to 300 ns after the step: rms | 1.389 ps | 0.135 ps |
| static_phase_ps | 1.090 | 1.134 |
| static_drift_ps | 0.257 | 0.079 |
| spur_dbc | -60.31 | -48.89 |
| handback_pp_ps | 1.385 | 1.624 |
| step_match_pct | 7.14 | 6.66 |
| e_post_max_ps, e_last_max_ps | 3.86, 2.98 | 1.54, 1.30 |
| power_mw | 0.3850 | 0.3850 |
| presets, lock (ns after release), step at | band 12, code 26, trim 12; 54.13; 285 ns | the same |
| closed run: time points, minutes (machine shared by about 9 runs) | 126 058, 43.7 | 126 960, 41.0 |

B is `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=16 --out build/loop-tt16-after`
on the worktree that became the fix's commit (08:29 to 09:17 UTC). A reproduces the README's run
(a) at tt, N = 16 (spur -60.31 dBc). The kicks are gone before and after the step; the points
grow by 0.7 %, the time is within the machine's spread.

**The spur moved by 11.4 dB.** A's -60.31 dBc is not the fine step's figure: over F's 16 cycles
from 166 ns the base half (5 ps, its kicks in) gives -51.59 dBc and the fine half -44.71 dBc (from 170 ns:
-50.35 and -45.80), with the loop still settling at the fine step. The hand-back pattern shows
where the rest lies: the period before the injected one reads -0.64 ps in the base half (and
-0.58 in B) against -0.16 in the fine half; it starts at a coarse step and ends in the window
around the ring's last natural edge. So B's spur is still about 3 to 6 dB optimistic against the
fine step at N = 16; not mended here (the row's limit is -30 dBc).

**At ss_cold, N = 16** (C: the same command with `--corner ss_cold --out
build/loop-sscold16-after`, the fix's worktree, 08:36 to 09:29 UTC; presets band 6, pump code 24,
trim 2; lock 66.1 ns after release, step at 297 ns, no trap retry, 129 418 points in 40.2 min),
against the README's run (a) (CI on 0457ba5, the same circuits) and the issue's CI run on 96f7e64:
e_k over the last 100 ns before the step -1.87 to +0.04 ps, settling from -1.4 to -0.1 ps, its
cycle-to-cycle change 0.36 ps rms and at most 0.69 ps (the issue's run: kicks to -5.4 ps); over
the last 50 ns 0.21 ps rms (2.08 ps in the CI run on f6eb528, docs/failures/loop-bench-cost.md);
from 150 ns after the step 0.21 ps rms. static_phase_ps 0.591 (run (a) 0.735), spur_dbc -54.65
(-56.61), step_match_pct 2.98 (6.67), power_mw 0.2643, static_drift_ps 0.569. What is left at
ss_cold alternates by 0.3 to 0.4 ps from cycle to cycle, a tenth of the kicks.

**Not run:** the fix at ss and ff, N = 16, and whether 4.967 ps falls into the kit's step trap
where 5 ps did not (at ff, 5 ps and 4.75 ps fell in within 22 ns and the run went at 4.0 ps).
