# hand-back: the injected ring carries most of each cycle's phase error into the next with the opposite sign (the period-2 mode)

**What failed.** After a reference phase step the transistor loop's e_k alternates in sign from
cycle to cycle; at fast conditions the alternation grows and the loop drops injections (the
project's issue, Phase B, item 6). The hand-back bench (benches/handback.py: the ring, divider,
select gate, PFD as a load and buffer, an ideal control voltage and reference) shows the same
mode without the loop, so it is the injection's own: e_{k+1} = -m e_k with m, the injection's
memory, 0.76 to 0.78 at tt, N = 16, 0.47 to 0.50 at ss, 0.28 to 0.37 at ss_cold, and near or above 1
at ff (a period-2 limit cycle of about +-90 ps) and at tt, 0.735 V, 0 C (a +-37 ps alternation
that decays by about 0.95 a cycle): the faster the condition, the larger (why it grows with speed
was not measured: no inner-node run at ff was read beyond the trap below).

**Measurement** (the bench's kick runs, benches/handback.py, docstring step 5): at the control
where the mean e_k of the measured cycles is near zero, every reference edge from one cycle on is
delayed by 2 ps (one run) or 20 ps (another); the response is the kicked run's e_k less that of a
base run with no step, and m is fitted to x_{k+1} = -m x_k (benches/lib/handback.py,
fit_memory; tests/test_handback_kick.py). The base run is needed: with m near 0.8 the five
settling cycles at the measuring control do not settle (the base run's e_k at tt, N = 16 still
went +15.0, -9.3, +10.2, -4.7 ps), and the bench's measured pair was an alternating pair
(settle_ps 18.3 ps; the f_ref spur figure, -59.9 dBc, is blind to it, as
handback-sharp-release.md says).

| run | memory_small (residual) | memory_20ps (residual) | response to the 20 ps step (ps) | other figures |
|---|---|---|---|---|
| tt, N = 16 (build/p2-tt16-kick2) | 0.760 (0.12) | 0.783 (0.02) | -23.9, +18.5, -15.0, +11.3, -9.1, +6.9, -5.5, +4.3 | band 14, vctrl 0.3832 V, first period +0.45 ps, settle_ps 18.3 ps, spur -59.9 dBc, slack 78.8 / +30.1 ps |
| ss, N = 16 (build/p2-ss16-kick) | 0.504 (0.15) | 0.469 (0.04) | -21.9, +9.8, -5.5, +2.8, -1.5, +0.7, -0.3, +0.1 | band 6, vctrl 0.33735 V, first period +2.64 ps, settle_ps 1.53 ps, spur -38.8 dBc, slack 74.4 / +25.7 ps, base run's swing 2.8 ps |
| ss_cold, N = 16 (build/p2-sscold16-kick) | 0.367 (0.16) | 0.276 (0.02) | -20.9, +5.7, -1.9, +0.6, -0.1, 0.0 | band 6, vctrl 0.36049 V, first period +2.09 ps, settle_ps 0.28 ps, spur -39.9 dBc, slack 83.7 / +34.9 ps |
| ff, N = 16 (build/p2-ff16-kick) | 0.68 (0.43) | 0.58 (1.02) | -37.4, +65.4, -31.0, +52.0, -22.3, -70.5, then a dropped injection | not a memory: the base run sits in a period-2 limit cycle (e_k +67.0, -102.4, +70.7, -106.9, +72.1, -108.8, +73.2) and drops an injection; the control search failed as below (band 27, kicks at 0.41503 V) |
| tt, N = 16, 0.735 V, 0 C (build/p2-tt16-fast-kick) | 0.90 (0.42) | 0.98 (0.25) | -29.1, +38.3, -28.4, +35.5, -26.9, +33.5, -25.7, +31.7 | the base run in a limit cycle of about +-37 ps decaying by about 0.95 a cycle (+37.8, -44.1, +35.8, -41.0, +33.9 ...); the control search failed (run 3 at 0.39733 V: a measured cycle held 0 periods); band 17, kicks at 0.40413 V |

Command: `signoff sim benches/design.toml handback --corner C --at ndiv=N [--at vdd=0.735 --at
temp=0] --out build/p2-...` (2026-12-20, branch p2: tt, ff and the fast condition from the
worktree with the kick code of the commit that added it; ss and ss_cold from a copy of the branch
at the commit after it, which adds memory_base_pp_ps; the circuits are main's). Not run: N = 24.

**The bench at ff, N = 16** (`--corner ff --at ndiv=16`, build/p2-ff16-base, 2026-12-20, before
the kick runs were added) failed with "run 1: 2 measured cycles, counts [16. 2.]". Not a fault of
the bench: run 0 (control 0.41503 V) gave e_k -102.4 and +69.0 ps in the measured pair after five
settling cycles, the alternation growing at a fixed control (m above 1), and run 1, 4.6 mV
slower, grew it until the reference edge came before `sel` (a cycle 23 ns in). A rerun of that
deck with the select gate's nodes saved (build/p2-scratch/ff16inj1, not kept) showed what then
held the ring for a whole reference period: `sel` rose 84.7 ps after the reference edge through
the fast set (xb, the dynamic NAND of `y` and NOT a); the mux then passed the high reference and
`y` fell, so xb's pull-down turned off with `a` still low and xb floated low, holding `sel` high
(sel_gate.sp names this case, "no such case in the runs"); `out` had made a runt pulse (rose to
0.52 V, fell back to 0.38 V, rose again) and the divider's `last` was left at 0.52 V, so `a` did
not rise and `sel` stayed high until the next reference edge: cycles of 16 and 1 or 2 periods
from then on, as in the closed loop's run. The bench now makes the kick runs even when its control
search fails, prints the memory figures and then fails with the search's message.

**Mechanism** (a kick deck of the bench at tt, N = 16, band 14, 0.38334 V, 20 ps step, inner nodes
saved, build/p2-scratch/tt16k20, not kept; the two cycles of an alternating pair after the
step, times from the reference edge, mid-supply):

| | cycle A (e_k -14.7 ps) | cycle B (e_k +13.5 ps) | B - A |
|---|---|---|---|
| fb's natural rise | -33.6 ps | -10.5 ps | +23.1 ps (the ring waited less) |
| fb at the reference edge | 0.450 V | 0.383 V | -67 mV |
| out at the reference edge | 0.0135 V | 0.0326 V | +19 mV |
| out's injected rise | +101.2 ps | +96.3 ps | -4.9 ps |
| sel's fall (the release: ref and out) | +100.7 ps | +95.9 ps | -4.8 ps |
| fb's fall | +145.2 ps | +132.7 ps | -12.5 ps |
| mux node m's fall | +150.1 ps | +137.6 ps | -12.5 ps |
| y's rise (the next edge) | +167.0 ps | +154.9 ps | -12.1 ps |

So in lock the ring barely waits (its natural `fb` edge comes 10 to 35 ps before the reference):
`fb` is on its starved rising ramp, about 2 mV/ps, just above mid-supply, when the injected edge
comes, and `out` is still on the tail of its fall. The select gate hands the mux back at `out`'s
rise, 30 to 45 ps before `fb` falls, so the ring's next edge is `fb`'s fall, and that comes later
the higher `fb` had climbed (7.6 ps of the 12.5) and the lower `out` had fallen (4.9 ps): about
half of the wait reaches the next edge directly, and the rest of the cycle adds to it (m 0.78).
Of the starved stages' inner nodes, the mirror gates (vpg) differ by about 1 mV between the two
cycles at the reference edge and the first stage's pull-up source (sp) not at all (0.700 V in
both); the second stage's sp, the source of `fb`'s pull-up, is 29 mV lower in cycle B, part of
`fb`'s own ramp.
