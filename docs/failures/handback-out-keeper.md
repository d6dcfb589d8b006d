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
RESULTS_FINAL

The small kick's response after its second cycle is at the level of the base run's own
cycle-to-cycle pattern (a three-cycle pattern of about +-0.2 to 0.4 ps in e_k at ff), so its
memory figure has a residual of 0.13 to 0.30 and is less sure than the 20 ps kick's.

BANDS_FINAL

LOOP_FINAL

**Not run**: NOT_RUN
