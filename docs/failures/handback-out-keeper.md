# hand-back: an fb keeper and an out keeper cut the period-2 memory

**What failed.** The injected ring carried most of each cycle's phase error into the next with
the opposite sign (the failure note "hand-back: the injected ring carries most of each cycle's
phase error into the next with the opposite sign (the period-2 mode)": memory 0.76 / 0.78 at tt,
N = 16 for a 2 ps / 20 ps reference step, a period-2 limit cycle at ff, N = 16 and at tt,
0.735 V, 0 C). The fb keeper alone (the failure note "hand-back: candidate fixes of the period-2
memory ...", cut B') left 0.23 at tt and 0.33 at ff under the 20 ps step and slowed every band by
5 to 12 %, so that 6.0 GHz no longer lay safely below band 0 at ss and ss_cold.

**Cause of what the fb keeper left.** A kick deck of the hand-back bench at ff, N = 16 (the fb
keeper, cut D's out keeper of 4 fins, Cf 7.5 fF; band 22, 0.39980 V; inner nodes saved; the
kicked run against the base run, each at its own reference edge; scratch, 2026-12-20, not kept):
in lock the ring's natural `fb` edge comes only 24 ps before the reference, so at the reference
edge `fb` is still at 0.54 V (0.63 V after the 20 ps longer wait), and `out`, which fell about
80 ps before, is still on the tail of its fall: 0.039 V 15 ps before the edge in the base run,
0.015 V after the longer wait. That tail is the bank's capacitance on `out` (band 22: 22 units,
about 66 fF, with bank bit 4's node x4 at 0.051 against 0.019 V) discharging through the first
stage's NMOS, a decay of about 20 ps. The lower `out` starts its starved injected rise from, the
later it crosses: the injected `out` edge came 2.25 ps later after the longer wait, `fb`'s fall
3.23 ps, and the next cycle's natural `fb` edge 3.72 ps later (memory about 0.19 in that run).
So what the fb keeper left is mostly `out`'s level, which the fb keeper cannot reach.

**Fix.** Two keepers (circuits/ring.sp, its comment gives the topology and sizes):
- the fb keeper of cut B' (a PMOS of 8 fins from vdd to `fb`, gate NAND(fb, NOT out));
- an out keeper: an NMOS of 8 fins from `out` to vss, gate NOR(out, NOT y), on while `out` is low
  and `y` high, off when `y` falls (the injected edge), so `out` sits at the rail whatever the wait;
- the fixed loads Cf_out and Cf_fb 9.5 -> 6.0 fF, to win back the fast end that the keepers cost.

**Free runs used to size the fixed loads** (scratch decks: the ring with the osc bench's loads,
divider, select gate, PFD, buffer into 20 fF; one constant control at the forced mid measured on
the CI run of 2026-12-19, 0.378 / 0.381 / 0.419 V at ss_cold / ss / ff, and its fhi 0.521 V at ff;
4 ns, 2 ps max step, trap; frequency of `out` after 1.2 ns; 2026-12-20):

| design | ss band 0, 0.15 / 0.30 fF | ss_cold band 0, 0.15 / 0.30 fF | ff band 0 at fhi, 0.30 fF | ff band 31, 0.15 fF |
|---|---|---|---|---|
| before the keepers (Cf 9.5 fF) | 6.461 / 6.234 GHz | 6.664 / 6.437 GHz | 13.866 GHz | 3.644 GHz |
| fb keeper (B'), Cf 9.5 fF | 5.975 / - | 6.309 / 5.990 | - | 3.172 |
| fb keeper, Cf 7.5 fF | 6.774 / 6.410 | - / 6.784 | 13.712 | - |
| fb keeper + out keeper 4 fins (D), Cf 7.5 fF | 6.521 / 6.099 | - / 6.486 | 12.895 | 3.176 |
| D, Cf 6.5 fF | - / 6.498 | - / 6.920 | 13.567 | - |
| fb keeper + out keeper 8 fins, Cf 6.5 fF | - / 6.242 | - / 6.663 | 12.846 | - |
| the same, Cf 6.0 fF (this design) | - / 6.443 | - / 6.883 | 13.167 | - |

So with 6.0 fF the slowest band 0 (ss, doubled wire loads) is about 6 % above 6.075 GHz (the
sequencer's count of 81), a little more than before the keepers, and ff's band 0 at fhi stays
below the design before the keepers (the divider's margin at ff with the doubled loads).

**Memory figures** (hand-back bench, `signoff sim benches/design.toml handback --corner C --at
ndiv=16 [--at vdd=0.735 --at temp=0] --out build/ring-...`, 2026-12-20; the cuts on the way ran
from copies of the worktree with the cut in circuits/ring.sp, under build/cpD and build/cpE, not
committed):

| design | corner, N = 16 | band | memory_small (res.) | memory_20ps (res.) | response to 20 ps (ps) | spur | slack / margin | slow_caught |
|---|---|---|---|---|---|---|---|---|
| fb keeper, Cf 7.5 fF | tt (build/ring-hb-tt-16, later rerun over) | 13 | 0.135 (0.22) | 0.261 (0.03) | -23.16 +5.84 -2.25 +0.76 -0.34 | -58.5 dBc | 74.1 / +25.3 ps | 1 |
| fb keeper, Cf 7.5 fF | ff (folder reused) | - | 0.440 (0.32) | 0.349 (0.06) | -23.84 +7.83 -4.02 +1.67 -1.02 | -65.3 dBc | 77.5 / - ps | 1 |
| D, Cf 7.5 fF | tt (build/cpD/build/ring-hbD-tt-16) | 12 | 0.062 (0.14) | 0.143 (0.02) | -21.65 +3.04 -0.76 +0.12 -0.02 | -62.3 dBc | 71.2 / +22.5 ps | 1 |
| D, Cf 7.5 fF | ff (build/cpD/build/ring-hbD-ff-16) | 22 | 0.215 (0.30) | 0.209 (0.03) | -22.11 +4.56 -1.19 +0.63 -0.34 | -64.9 dBc | 74.6 / +25.8 ps | 1 |
| D, Cf 7.5 fF | tt, 0.735 V, 0 C (build/cpD/build/ring-hbD-fast-16) | 14 | 0.034 (0.29) | 0.175 (0.02) | -21.91 +3.79 -0.87 +0.20 -0.21 | -61.6 dBc | 72.0 / +23.2 ps | 1 |
| D, Cf 6.5 fF | ff (build/cpD/build/ring-hbD65-ff-16) | 23 | 0.271 (0.29) | 0.221 (0.03) | -22.30 +4.81 -1.41 +0.70 -0.35 | -64.9 dBc | 75.1 / +26.4 ps | 1 |
| out keeper 8 fins, Cf 6.5 fF | ff (build/cpE/build/ring-hbE-ff-16) | 22 | 0.191 (0.16) | 0.143 (0.02) | -21.38 +3.01 -0.65 +0.30 -0.17 | -62.5 dBc | 72.5 / +23.7 ps | 1 |

This design (fb keeper, out keeper 8 fins, Cf 6.0 fF; circuits/ring.sp at commit "ring: an fb
keeper and an out keeper ..."), same command, 2026-12-20:

| corner, N = 16 | band | vctrl | memory_small (res.) | memory_20ps (res.) | response to 20 ps (ps) | spur | slack / margin, slow slack | slow_caught |
|---|---|---|---|---|---|---|---|---|
| tt (build/ring-hb-tt-16) | 13 | 0.39605 V | 0.054 (0.07) | 0.115 (0.01) | -21.24 +2.43 -0.35 -0.13 +0.04 | -60.6 dBc | 69.8 / +21.1 ps, 19.7 ps | 1 |
| ff (build/ring-hb-ff-16) | 22 | 0.39007 V | 0.214 (0.13) | 0.139 (0.02) | -21.41 +2.93 -0.64 +0.25 -0.15 | -66.3 dBc | 72.3 / +23.5 ps, 20.2 ps | 1 |
| ss (build/ring-hb-ss-16) | 6 | 0.34323 V | 0.079 (0.05) | 0.080 (0.01) | -20.98 +1.68 -0.12 -0.02 -0.09 | -50.5 dBc | 62.8 / +14.0 ps, 8.4 ps | 1 |
| ss_cold (build/ring-hb-ss_cold-16) | 7 | 0.37580 V | -0.027 (0.12) | 0.063 (0.01) | -20.68 +1.30 -0.16 +0.04 -0.09 | -56.6 dBc | 70.3 / +21.5 ps, 18.8 ps | 1 |
| tt, 0.735 V, 0 C (build/ring-hb-fast-16) | 15 | 0.41254 V | -0.049 (0.39) | 0.129 (0.02) | -21.20 +2.72 -0.50 +0.15 -0.19 | -61.9 dBc | 70.5 / +21.7 ps, 20.4 ps | 1 |

Against the goal of 0.2 or less: met under the 20 ps kick at all five conditions (0.063 to
0.139); under the small kick met at tt, ss, ss_cold and the fast condition, and missed at ff
(0.214, residual 0.13: its response after the second cycle, +-0.2 ps, is at the level of the
base run's own three-cycle pattern, so the figure is not sure to 0.02). The window's slack
at ss fell from 74.4 / +25.7 ps (the design before the keepers) to 62.8 / +14.0 ps: the slow
ring is still caught, with 8.4 ps to spare at the slow control.

The small kick's response after its second cycle is at the level of the base run's own
cycle-to-cycle pattern (a three-cycle pattern of about +-0.2 to 0.4 ps in e_k at ff), so its
memory figure has a residual of 0.13 to 0.30 and is less sure than the 20 ps kick's.

**Band plan** (osc bench, `signoff sim signoff/rotrak.toml osc --corner C [-D wire_ff=0.30]
--out build/ring-osc-...`, this design, 2026-12-20; band at fmid = the sequencer's choice, the
slowest with count >= 81):

| corner | band_low | band_high | band_overlap (compliance) | 6.0 GHz: band, error, band 0 at fmid | 4.0 GHz: band, error; band 31 at fmid | fastest count / divider |
|---|---|---|---|---|---|---|
| ss (build/ring-osc-ss) | 0.913 GHz | 7.472 GHz | 54.0 % (50.6 %) | band 1, +5.82 %, steps 9.59 / 9.85 %; band 0 6.975 GHz | band 6, +4.83 % | 7.30 / 10 GHz |
| ss_cold (build/ring-osc-ss_cold) | 0.942 GHz | 8.158 GHz | 50.1 % (48.8 %) | band 2, +2.10 %, steps 9.87 / 10.29 %; band 0 7.456 GHz | band 6, +7.97 %, steps 7.70 / 8.26 % | 7.94 / 12 GHz |
| ss_cold, 0.30 fF (build/ring-osc-ss_cold-w0.30) | 0.910 GHz | 7.521 GHz | 48.6 % (47.3 %) | band 1, +3.85 %, steps 10.08 / 10.47 %; band 0 6.884 GHz | band 5, +8.94 % | 7.33 / 8 GHz |
| ff (build/ring-osc-ff) | 2.093 GHz | 14.443 GHz | 51.1 % (50.3 %) | band 11, +6.23 % | band 22, +2.98 %, steps 3.25 / 3.39 %; band 31 3.200 GHz | 14.21 / 20 GHz |

Every band row is met with margin at the four runs, monotonic at each. The sequencer's rule holds:
6.0 GHz lies below band 0 at ss and ss_cold with a faster band beside the chosen one (at 0.30 fF
at ss_cold too: band 1, where the design before the keepers fell to band 0 with no band on its
fast side), and 4.0 GHz lies above band 31 at ff (3.200 GHz). What moved: the relative steps at
the fast end grew with the smaller fixed load (about 10 % near 6.0 GHz at ss_cold against 9 %
before, 8 % near 4.0 GHz at ss_cold against 7 %), so the chosen band's error at fmid can reach
8 to 9 % (ss_cold, 4.0 GHz); at ss_cold with the doubled loads the divider's margin over the
fastest count is 8 against 7.33 GHz (before: 8 against 6.92 GHz). Not run: the osc bench at tt,
at ss and ff with the doubled loads.

**Closed loop at ff, N = 16** (`signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=16
--out build/ring-loop-ff16`, this design, 2026-12-20, 16:37 to 17:22 UTC): preset band 22
(+3.01 % at mid), pump code 25, trim 27; the 5 ps closed run fell into the kit's step trap and
ran again at 3.33 ps (201.4 k time points, 34.6 min). Locked = 1 in the lock part and after the
step (e_post_max 2.37 ps, e_last_max 2.40 ps), lock time 50.1 ns, spur -41.49 dBc, static phase
1.72 ps, step_match 12.57 % (transistors' peak 22.56 ps, model 21.35 ps), power 0.522 mW: the
rows lock, spur, power, step_match and static_phase are met at ff, N = 16, where the design
before the keepers was not in lock (the failure note "ff, N = 16: the closed loop is not in lock
at the end of its lock part").

**Not run**: the hand-back bench at N = 24 (tt and ff); the loop at tt, N = 16 (step_match) and
at every other corner and mode; the osc bench at tt, and at ss and ff with the doubled loads; the
hand-back bench with the doubled loads; the step trap at the 5 ps step is still there (the
loop ran again at 3.33 ps).
