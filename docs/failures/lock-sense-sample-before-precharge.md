# lock_sense: the sample came before sel's precharge only by timing; the two channels differed

**After this cut** (branch i29-ls, 2026-12-23): the UP channel takes up through a copy of the PFD's dn gate and tau comes from a gate load in place of Cm (docs/failures/lock-sense-taps.md); the figures below are of the cut before that.

**On main** since 2026-12-22 (second stop): circuits/lock_sense.sp and its bench came back from branch i23-ls after the loop at ff, N = 16 and 24 ran at main's pace with them (docs/failures/issue23-main-cut.md, "Brought back").

**Find** (issue "A pump that matches, lock sensing that holds by construction, and benches that
run wherever the specification reaches"; docs/failures/lock-sense-sel-release-margin.md). In the
cut before this one each channel's latch node (gu, gd) was precharged by P(sel) as soon as sel
fell, and each flop sampled the other channel's latch node on a clock that came a fixed chain
after its own input. Nothing tied the two: at ss, 0.30 fF the UP clock cku came about 77 ps after
refc and sel fell about 84 ps after it (an estimate from two benches), and a later cku would have
sampled gd while it was being precharged, which reads ld_up = 1 (a false bad cycle) in lock. The
two channels were different circuits (Cmu 0.6 fF on a 1-fin chain against Cmd 1.1 fF on a 2-fin
chain), sized apart to centre the window on the PFD and pump's zero-charge point; the DN
threshold spread from -6.1 to -15.4 ps over the corners. The block bench took sel from an ideal
source (70 ps after refc), so it could not see the margin.

**Fix** (circuits/lock_sense.sp).
- Each latch node's set is N(in) in series with N(sel): an input can start a channel's clock only
  while sel is high.
- The node that channel X's flop samples (gY) is precharged through P(seld) in series with
  P(mX) || P(ckXb): only once sel has fallen (seld: sel through two inverters) and channel X has
  either not started (mX low) or has clocked (ckXb low, after its clock's edge). A clock started
  in the window therefore holds off the precharge of what it samples until its own edge has
  passed: a late clock waits for nothing but itself, whatever sel's timing.
- The comparison sign ld_cmp toggles on cku's falling edge (ckub's rise), which comes after the
  window's precharge; so cku and ckd carry the same load, and ld_cmp still changes once in every
  window in which cku rose.
- The two channels are one circuit: latch 4-fin slvt set and foot, chain 1 + 1 + 2 fins slvt with
  Cm on the first node, the same flop. The PFD's dn comes one transmission gate later than up
  with about twice up's rise time; at the zero-charge point (from the bench below) dn's rise at
  the block lies within a ps of up's, and the 4-fin set, which trips the latch early in its
  input's rise, answers dn's slower edge almost as soon as up's (0.3 ps later at tt, against 1.1
  ps with 2-fin stacks; probe runs at tt, below).
- The override (ld_up = 1 clears ld_dn) stays: a ring so late that dn never rises while sel is
  high leaves the DN flop unclocked.

**The cases, read in the netlist** (X samples gY; "clocked" = ckX has risen):
- In lock (up and dn within the window): both latch nodes fall while sel is high, both clocks
  sample a fallen node, both flags read 0; after sel falls each node waits for the other
  channel's clock, which has long passed, so the precharge follows seld.
- up late (the ring early, dn first): ckd samples gu before up (ld_dn = 1); up, which comes
  before sel's fall because the select gate releases sel only once the reference and out are
  high, starts cku, and gd's precharge waits for cku, so cku reads dn as seen (ld_up = 0) however
  late it lands. In the cut before, a cku after sel's fall read a precharged gd: ld_up = 1 and,
  through the override, ld_dn = 0, the wrong sign.
- dn late (the ring late, up first): cku samples gd before dn (ld_up = 1); a dn that rises while
  sel is high starts ckd, and gu's precharge waits for it, so ckd reads up as seen (ld_dn = 0).
- no dn in the window (the ring very late): cku reads gd high (ld_up = 1); gd never falls, the DN
  flop is not clocked and keeps its flag, which the override clears.
- no up (no reference edge): sel does not fall (the select gate needs the reference); cku never
  rises and ld_cmp does not change, so the logic counts the cycle as bad; ckd (if dn rose) reads
  gu high (ld_dn = 1).
- First window after power-up: with sel low the precharge path is on whenever mX is low or ckXb
  low; from all nodes at 0 the chains settle to gX high, ckX low within a few gate delays, so the
  first window starts precharged; the flops' and the toggle's levels are whatever their keepers
  start in, and the detector blanks its first 4 cycles.
- An input that starts while sel is falling can leave its latch node part-way: its clock may be
  a runt (a metastable flag). That input came at the end of the window, where the other flag is
  already set (the ring is far from lock), so the cycle reads bad either way.

**The bench** (benches/blocks/lock_sense.py) now takes sel from the real select gate, wired as in
the core (clk = the ring's y, out, fb, ref = refbuf's refs, inj_en high, `last` a source timed from
the ring's own edges), with the ring opened at its fb stage and its load copy as the mismatch
slice builds them; outd's high and low times and fb's delay are the ring's own, measured by
pilots. It checks in every window that each clock that sampled a low latch node did so before
that node's precharge began (premise_ps, the least margin), and prints sel's fall after refc.
At ss a cycle that follows one with the ring late has fb up to 17.5 ps later than placed (fb's
rise carries the cycle before it); the figures use the measured dt throughout.

**Runs** (`signoff sim benches/design.toml lock_sense --corner C [-D wire_ff=0.30] --out
build/ls-C-W`, 2026-12-22, two at a time beside other helpers' simulations; thresholds about the
bench's zero-charge point):

| corner, load | ld_up above | ld_dn below | zero charge (dt) | hysteresis up / dn | premise margin (least) | sel falls after refc | dn - up at zero charge | flags change | ld_cmp changes | minutes | run (UTC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | +8.60 | -9.35 | -16.28 | 0.42 / 0.03 | 24.9 | 54 to 111 | +0.05 | 88 to 124 | 205 | 8.65 | 09:02-09:10 |
| tt, 0.30 fF | +9.44 | -10.79 | -18.36 | 0.50 / 0.05 | 39.6 | 56 to 118 | +0.12 | 106 to 147 | 239 | 7.66 | 09:30-09:38 |
| ss, 0.15 fF | +9.79 | -14.10 | -21.17 | 0.70 / 0.09 | 43.3 | 53 to 157 | +1.84 | 117 to 148 | 286 | 12.36 | 08:49-09:02 |
| ss, 0.30 fF | +10.91 | -15.25 | -24.55 | 1.32 / 0.08 | 62.5 | 57 to 169 | +1.48 | 143 to 183 | 336 | 7.57 | 09:32-09:39 |
| ss_cold, 0.15 fF | +8.22 | -12.23 | -25.62 | 0.42 / 0.03 | 71.3 | 59 to 159 | +1.35 | 107 to 131 | 275 | 9.38 | 09:14-09:23 |
| ss_cold, 0.30 fF | +8.86 | -13.36 | -29.51 | 0.77 / 0.31 | 82.2 | 71 to 169 | +1.32 | 131 to 166 | 321 | 8.64 | 09:23-09:32 |
| ff, 0.15 fF | +8.69 | -6.44 | -12.01 | 0.35 / 0.01 | 40.0 | 56 to 79 | -1.17 | 71 to 117 | 155 | 12.17 | 08:49-09:02 |
| ff, 0.30 fF | +9.21 | -7.69 | -13.49 | 0.36 / 0.01 | 17.4 | 62 to 85 | -1.26 | 84 to 135 | 179 | 8.60 | 09:22-09:30 |

Commits: tt, ss and ff at 0.15 fF on e6c9be8; ss_cold at both loads and ff at 0.30 fF on 1d003c3
(the hold run's idle span mended: on e6c9be8 ss_cold at 0.15 fF stopped in its hold run, "pulses
... overlap", after its bisections); ss and tt at 0.30 fF on 05e2296 (bisection ranges widened: on
1d003c3 ss at 0.30 fF stopped with "bisection up1: one end never moved"). The design is the same
in all of them. Figures in ps; thresholds, the zero-charge point and the skew as the PFD's input
time difference dt (fb minus refc); premise: the least time, over all windows of the run, from a
clock's edge to the start of the precharge of the low latch node it sampled; hysteresis the
difference of the from-0 and from-1 bisections. Every run: every flag held through the 4 ns
stretches and changed at the next cycle, ld_cmp changed in every window and held between them
(hold_ok 1, cmp_windows all), no flag unresolved at 800 ps.

Against the aim +-10 +- 3 ps: met at tt (both loads), ss_cold at 0.15 fF and ff at 0.30 fF;
missed on the DN side at ss (-14.10 at 0.15 fF, -15.25 at 0.30 fF), ss_cold at 0.30 fF (-13.36)
and ff at 0.15 fF (-6.44). This is attempt 2 (below).

**Tries.**

Attempts on the threshold aim (thresholds about the bench's zero-charge point, 0.15 fF; the
bench as it stood in the working tree between c08cea3 and e6c9be8, same deck and figures):

| cut | tt | ss | ff | run (UTC, 2026-12-22) |
|---|---|---|---|---|
| 2-fin set and foot, Cm 0.6 fF (1 ps max step) | +12.78 / -15.94 | | | tt 07:59-08:15 |
| attempt 1: 4-fin, Cm 0.26 fF | +9.54 / -10.80 | +11.59 / -15.73 | +9.34 / -7.32 | tt 08:24-08:35, ss 08:30-08:44, ff 08:37-08:48 |
| attempt 2: 4-fin, Cm 0.17 fF (e6c9be8) | +8.60 / -9.35 | +9.79 / -14.10 | +8.69 / -6.44 | table above |

Attempt 1's half-widths were 10.2 ps (tt), 13.7 (ss) and 8.3 (ff), and the window's centre lay
-0.6, -2.1 and +1.0 ps from the zero-charge point, following the PFD's own up/dn skew there
(skew_at_zero_ps +0.18, +1.85, -1.17: dn's path through the rvt transmission gate against up's
slvt inverter). With one circuit on both channels the window centres where up and dn reach the
block together, so that skew cannot be taken out inside lock_sense without making the channels
differ; it is the PFD's (its dn output path), and this cut leaves it. With a half-width that
scales 1.65 times from ff to ss and a centre that moves by 3 ps, no one Cm meets +-10 +- 3 at
both ss (DN side) and ff (DN side): attempt 2 takes Cm so that they miss by about the same.

Probe runs (a scratch script on the bench's own deck, 8 cycles 6 ps apart about the zero-charge
point at tt, 0.15 fF, 08:14-08:22 UTC; not committed): with 2-fin stacks gd fell 6.1 ps after dn
and gu 5.0 ps after up (dn's rise time 10 ps against up's 4.6 ps); with 4-fin stacks 3.5 and 3.2
ps. The flop needs its sampled node to have crossed mid-supply about 9.5 ps before its clock's
mid-supply rise. Without Cm the window was about +6 / -6 ps. The same run at a 2 ps and a 1 ps
max step gave clock-to-node margins within 0.3 ps of each other (5105 against 9773 time points),
so the bench runs at 2 ps.

Bench cost: 14 runs (pilots until converged, usually four; two range ends; seven bisection
steps; the hold run), 10 to 13 minutes a corner, two runs at a time beside other helpers'
simulations.

## On main: the eight corner-loads again (2026-12-22, second stop)

`signoff sim benches/design.toml lock_sense --corner C [-D wire_ff=0.30] --out build/ls-C-W` in a
clone of main with this netlist and bench (the files of commit 908c60c), 13:05 to 13:09 UTC
(0.15 fF) and 13:17 to 13:21 UTC (0.30 fF), four at a time beside four loop runs, 4.3 to 4.7
minutes each. Thresholds from the zero-charge point, ps:

| corner, load | ld_up above | ld_dn below | zero charge (dt) | premise margin (least) | sel falls after refc | skew at zero charge | hold_ok |
|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | +8.39 | -9.73 | -16.07 | 24.9 | 54 to 111 | +0.23 | 1 |
| tt, 0.30 fF | +9.44 | -10.79 | -18.36 | 39.6 | 56 to 118 | +0.12 | 1 |
| ss, 0.15 fF | +10.08 | -13.99 | -21.35 | 43.3 | 53 to 157 | +1.69 | 1 |
| ss, 0.30 fF | +10.91 | -15.25 | -24.55 | 62.5 | 57 to 169 | +1.48 | 1 |
| ss_cold, 0.15 fF | +8.14 | -12.20 | -25.48 | 71.3 | 59 to 159 | +1.50 | 1 |
| ss_cold, 0.30 fF | +8.32 | -13.91 | -29.09 | 82.2 | 71 to 169 | +1.73 | 1 |
| ff, 0.15 fF | +8.58 | -6.48 | -12.02 | 28.0 | 56 to 79 | -1.19 | 1 |
| ff, 0.30 fF | +9.14 | -7.82 | -13.41 | 17.4 | 62 to 85 | -1.18 | 1 |

Every premise margin is positive (each clock sampled its latch node before that node's
precharge began, by 17.4 ps or more), ld_cmp changed in all 76 windows of every run, no flag was
unresolved. Against +-10 +- 3 ps: met at tt (both loads) and ss_cold at 0.15 fF; missed on the DN
side at ss (both loads), ss_cold at 0.30 fF and ff (both loads): four of eight, as on the branch
(within 0.6 ps of its figures). Why it is out of the reach of Cm (attempt 2's analysis above):
the window's centre, (up + dn) / 2, lies at -1.96 to -2.80 ps at ss and ss_cold and +0.66 to
+1.05 ps at ff, following the PFD's own skew at zero charge (dn's path through the rvt gate), and
its half-width scales 1.73 times from ff, 0.15 fF (7.53 ps) to ss, 0.30 fF (13.08 ps). For every
threshold in [7, 13] ps the half-width must stay within [7 + |centre|, 13 - |centre|] at every
corner-load: ff, 0.15 fF needs a scale of tau of 1.07 or more and ss, 0.30 fF 0.83 or less. No one
Cm does both; the next lever is the PFD's dn output path (its skew), not lock_sense.
