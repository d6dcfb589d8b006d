# hand-back: handing the mux back before fb falls made the wide ring alternate from cycle to cycle

**What failed.** Three cuts of an early hand-back inside `inj_mux` on the band plan's ring, so that
the mux node `m`, held at the reference's level while `sel` is high, is handed back to `fb` while
`fb` is still high (before the injected `out` edge pulls it down), with `sel` itself left as it was
for the PFD and the lock sense. A latch node `h`, precharged while `sel` is low and discharged by an
NMOS stack while `sel` is high, drives the mux's gate lines through selb = NAND(sel, h) in place of
the selb inverter (12 to 14 devices more):

1. stack N(sel)-N(fb)-N(ref), `h` discharged once ref and fb are both high (slvt, 2 / 1 / 2 fins;
   a weak keeper on `h`): the hand-back waits for `fb` in a slow ring.
2. the same with a faster select gate (a NAND on `y` setting `sel`, 1 + 1 fins on `y`; see below).
3. stack N(sel)-N(ref) only: the hand-back a fixed delay (about 20 ps) after the reference edge, and
   the select gate's NAND with only its NMOS on `y` (1 fin).

In all three the hand-back pattern did not settle: with the control held, the two measured cycles
gave e_k about 10 ps early and 3 to 9 ps late in turn, a two-cycle alternation, in place of the
single long first period.

**Figures** (handback bench, `signoff sim signoff/design.toml handback --corner C --at ndiv=N
--out build/tt24` on a copy of the project with the cut's circuits, /tmp/hb/p_v5, p_v7, p_v8, not
kept; 2026-12-19; the runs were stopped after the search's first runs once they alternated; e_k of
the two measured cycles in brackets):

| cut | corner, N | band (free at mid) | run 0: vctrl, mean e_k | run 1: vctrl, mean e_k |
|---|---|---|---|---|
| present design | tt, 24 | 6 (6.1864 GHz) | 0.37442 V, +9.39 (+7.04 +11.73) ps | final: e_k +0.01 ps, first period +11.02 ps, spur -23.17 dBc (build/hb-base-tt24) |
| 1 | tt, 24 | 6 (6.1819 GHz) | 0.37494 V, -4.00 (-10.85 +2.85) ps | 0.37394 V, -0.72 (-10.62 +9.18) ps |
| 2 | tt, 24 | 6 (6.1161 GHz: the NAND's 2 fins on `y` slowed the ring 1.1 %) | 0.38317 V, -5.18 (-10.75 +0.39) ps | 0.38189 V, -1.27 (-9.93 +7.40) ps |
| 3 | tt, 24 | 6 (6.1679 GHz) | 0.37663 V, -3.59 (-10.70 +3.52) ps | 0.37573 V, -0.84 (-10.84 +9.17) ps |
| 3 | ff, 24 | 14 (6.0706 GHz) | 0.40742 V, -8.19 (-33.43 +17.05) ps | not run |

A scratch run of cut 1 (the bench's deck at a fixed control, 1 ps max step, /tmp/hb/v5) showed the
early hand-back at work: `h` fell 22.6 ps after the reference edge, the ring side's gate turned on
about 45 ps after it, and `m` fell 4.8 ps after `fb` (as in a free cycle; 14 ps in the present
design), but that cycle's first period was 6.1 ps short, the one before 12.7 ps long.

**Cause.** The wide ring's nodes do not finish their swing in a half period: `fb` rises on its
starved ramp to about 0.56 V and is still rising when the injected `out` edge pulls it down. Its
level at that moment depends on where its natural edge came, so the time it takes to fall to
mid-supply carries the cycle's phase error into the next cycle with the opposite sign (an early
`fb` is higher and falls later). In the present design the mux holds `y` until the select gate
releases it, after `fb` has begun to fall, so the release, not `fb`'s level, times the next edge
and the memory is cut (at the price of the long first period). Handing back before `fb` falls
gives that memory back, strong enough at N = 24 to sustain the alternation.

**Fix.** Not kept. The next cut keeps the late, `out`-timed hand-back and makes it sharp and fast
(handback-sharp-release.md).
