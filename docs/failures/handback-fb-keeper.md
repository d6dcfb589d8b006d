# hand-back: candidate fixes of the period-2 memory; an fb keeper cuts it to 0.23 at tt, 0.33 at ff and 0.28 at the fast condition (N = 16), the band slows 5 to 12 %

**What failed.** The injected ring carries most of each cycle's phase error into the next with
the opposite sign (handback-period-two-memory.md: memory m 0.76 / 0.78 at tt, N = 16 for a 2 ps
/ 20 ps reference step; a period-2 limit cycle at ff, N = 16 and at tt, 0.735 V, 0 C). Cause:
`fb`, the mux's ring input, is still on its starved rising ramp when the injected edge comes, the
mux is handed back before `fb` falls, and `fb`'s level (and `out`'s, on the tail of its fall)
sets when the next edge comes. The goal was m of 0.2 or less at every corner under both kicks,
with the band, the hand-back pattern and the window's slack kept.

**Candidates** (all in circuits/ring.sp, around `fb`; figures from the hand-back bench's kick
runs, benches/handback.py; scratch runs are the bench's kick deck at the present design's
control for tt, N = 16, band 14, 0.38334 V, 20 ps step, a single run fitted with an offset; the
copies of the project with each cut under /tmp/p2c are not kept; 2026-12-20):

| cut | what | result |
|---|---|---|
| A | PMOS 12 fins from vdd to `fb`, gate NAND3(sel, NOT ref, fb): pulls `fb` to the rail in the window once it has risen, released by the reference edge | worse: e_k alternated +-70 ps without decay (fitted m 1.01 on the settling cycles, 1.06 after the step; scratch). It acts only in a cycle where `fb` rose before the reference: an early cycle gets `fb` at 0.68 V, a late one 0.30 V, a larger spread of `fb`'s level than without it |
| B | the same, gate NAND3(sel, NOT out, fb): released by `out`'s injected rise | at the old control the ring dropped injections (cycles of 16 and 1 or 2 periods, scratch); the keeper slows the ring, so the old control was too slow; not run with the bench's control search (cut B' below is this without `sel`) |
| C | half latch: PMOS 8 fins from vdd to `fb`, gate NOT fb, always on while `fb` is high | the ring ran about 25 % slow at the old control (12 periods a reference cycle, scratch): the latch fights `fb`'s fall in every cycle; dropped |
| B' | PMOS 8 fins from vdd to `fb`, gate NAND(fb, NOT out), in every cycle: `fb` is pulled to the rail once it is high while `out` is low, and `out`'s next rise turns the PMOS off | kept as the candidate (its netlist lines below), figures below |
| D | B' and an NMOS keeper on `out` (4 fins, gate NOR(out, NOT y)) for the rest of the memory (the tail of `out`'s fall) | prepared, not run |

**Cut B' figures** (hand-back bench, `signoff sim benches/design.toml handback --corner C --at
ndiv=16 [--at vdd=0.735 --at temp=0] --out build/...`, run on a copy of the project with B' in
ring.sp, 2026-12-20, against the present design's runs of the same day):

| corner, N = 16 | design | band | memory_small (res.) | memory_20ps (res.) | response to 20 ps (ps) | first period | settle_ps | spur | slack / margin | slow_caught | PFD dn after up |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | present (build/p2-tt16-kick2) | 14 | 0.760 (0.12) | 0.783 (0.02) | -23.9 +18.5 -15.0 +11.3 -9.1 +6.9 | +0.45 ps | 18.26 ps | -59.9 dBc (blind to the alternation) | 78.8 / +30.1 ps | 1 | -0.74 ps |
| tt | B' (build/p2c-Bp-tt16) | 12 | 0.111 (0.22) | 0.231 (0.03) | -22.8 +5.1 -1.8 +0.5 -0.3 0.0 | +0.27 ps | 0.43 ps | -50.5 dBc | 75.3 / +26.6 ps | 1 | -1.56 ps |
| ff | present (build/p2-ff16-kick) | 27 | not a memory (0.68 / 0.58, res. 0.43 / 1.0): the base run sits in a +-90 ps limit cycle (e_k +67, -102, +71, -107, +72, -109, +73) and drops an injection | | | bench failed: run 1's measured cycle held 2 periods | | | | | |
| ff | B' (build/p2c-Bp-ff16) | 22 | 0.442 (0.32) | 0.332 (0.06) | -23.7 +7.4 -3.7 +1.5 -0.9 +0.2 | +0.20 ps | 0.56 ps | -65.3 dBc | 77.7 / +29.0 ps | 1 | -0.78 ps |
| tt, 0.735 V, 0 C | present (build/p2-tt16-fast-kick) | 17 | 0.900 (0.42) | 0.979 (0.25) | base run in a +-37 ps limit cycle, decaying by about 0.95 a cycle | | | bench failed: run 3 held 0 periods | | | |
| tt, 0.735 V, 0 C | B' (build/p2c-Bp-tt16-fast) | 14 | 0.220 (0.25) | 0.285 (0.03) | -23.4 +6.5 -2.5 +0.9 -0.5 +0.2 | +0.26 ps | 0.48 ps | -60.0 dBc | 75.6 / +26.8 ps | 1 | -1.00 ps |

The small kick's response at ff with B' (-2.42, +0.78, -0.83, +0.71, -0.62, -0.14, +0.17,
-0.43 ps) is at the level of the base run's own cycle-to-cycle pattern (+-0.3 ps, a three-cycle
pattern in its e_k), so its 0.44 (residual 0.32) is less sure than the 20 ps kick's 0.33.

**Band move.** The keeper slows the free ring at every code: fb then falls from the rail instead
of 0.55 to 0.6 V, and the PMOS's drain and the NAND's input load `fb`. Free runs at the forced
mid control (the bench's band search): tt band 8 5.4564 -> 4.9425 GHz (-9.4 %), band 24
2.9035 -> 2.5808 GHz (-11.1 %); ff band 8 8.0271 -> 7.1675 GHz (-10.7 %), band 24 4.3579 ->
3.8192 GHz (-12.4 %); tt, 0.735 V, 0 C band 8 6.0937 -> 5.4546 GHz (-10.5 %), band 24 3.2446 ->
2.8404 GHz (-12.5 %); ss_cold at 0.380 V (the bench's free run, scratch, N = 24 header) band 0
6.6812 -> 6.3248 GHz (-5.3 %), band 1 6.1193 -> 5.7861 GHz (-5.4 %). So at ss_cold 6.0 GHz now
lies between bands 0 and 1 (band 0 5.4 % fast, where it was band 1, 2.0 % fast): band 0 would be
the pick, with no faster band beside it, and the doubled wire loads are not checked. The band plan
(ring.sp) would have to be redone with the keeper (a smaller fixed load Cf_fb or a narrower
keeper: a 4-fin keeper was prepared, not run).

B' at ss, N = 16 (build/p2c-Bp-ss16, stopped at the time limit during its kick runs, so no
memory figure): band 5 (band 6 in the present design), band 8 at 0.380 V 3.7747 -> 3.3952 GHz
(-10.1 %), band 24 2.0148 -> 1.7781 GHz (-11.7 %); the control search's measured pairs were
settled (-3.70 / -3.53, +0.67 / +0.90, -0.10 / +0.08 ps in runs 0 to 2). The present design at ss
and ss_cold, N = 16: memory 0.50 / 0.47 and 0.37 / 0.28 (handback-period-two-memory.md).

**Not run**: B' at ss_cold, the memory at ss, N = 24, the
closed loop (benches/loop.py) with B', the doubled wire loads; cut D. The 20 ps figure is above
the 0.2 goal at tt (0.23) and ff (0.33): what is left is mostly `out`'s level (about 0.2 of the
0.52 that reached the next edge directly in the present design, handback-period-two-memory.md),
which cut D is meant for.

**Fix.** Open in this note. B' is now in circuits/ring.sp, with an out keeper (cut D, widened to 8 fins) and smaller fixed loads: the failure note "hand-back: an fb keeper and an out keeper cut the period-2 memory". Its lines as first run are below.

**Candidate B' as run** (the change to circuits/ring.sp, a unified diff against the ring of this stop):

```diff
diff --git a/circuits/ring.sp b/circuits/ring.sp
index c389d92..7c05203 100644
--- a/circuits/ring.sp
+++ b/circuits/ring.sp
@@ -16,7 +16,19 @@
 * code b0..b4) sits on each of the two starved-driven nodes out and fb, so that the banked delay
 * is the one that vctrl controls and S changes little from band to band; y (driven by the mux's
 * unstarved inverter) carries no bank.
-* Devices: inj_mux 10 + 2 x starved_inv 6 + 2 x cap_bank 20 = 62 transistors.
+* Devices: inj_mux 10 + 2 x starved_inv 6 + 2 x cap_bank 20 + the fb keeper 7 = 69 transistors.
+*
+* fb keeper (candidate; docs/failures/handback-period-two-memory.md): outb = NOT out,
+* kb = NAND(fb, outb), and a PMOS from vdd to fb with gate kb.  While fb is high and out low, the
+* PMOS pulls fb to the rail; out's next rise turns it off (outb falls) before the second stage's
+* NMOS has pulled fb far.  Why: the starved stage leaves fb on its rising ramp when the injected
+* edge comes (the ring barely waits in lock), so fb's level, and with it the time fb takes to
+* fall after the injected out edge, told how early the ring had been, and the ring carried about
+* 0.8 of each cycle's phase error into the next with the opposite sign (a period-2 mode that grew
+* at ff).  With fb at the rail in every cycle, fast or slow, the level no longer depends on the
+* wait.  The keeper acts in free runs too (the band's frequency moves with it, see the note).
+* Sizes: PMOS slvt 8 fins (4 fins: a slower snap); NAND slvt 1 + 1 (PMOS), 2 + 2 (series NMOS);
+* out's inverter slvt 1 + 1 (the least load on out).
 *
 * Band plan (issue "Self-calibrating loop at every corner"):
 *  What binds: the sequencer keeps the SLOWEST band whose count at the filter's forced mid (4/7 of
@@ -49,4 +61,15 @@ Xb2 vdd vss fb b0 b1 b2 b3 b4 cap_bank
 Cf_out out vss {9.5f*cscale}
 Cf_fb fb vss {9.5f*cscale}
 Cw_y y vss {cwire}
+* fb keeper
+Nkop outb out vdd vdd pmos_slvt nfin=1 l=20n
+Nkon outb out vss vss nmos_slvt nfin=1 l=20n
+Nkp1 kb fb vdd vdd pmos_slvt nfin=1 l=20n
+Nkp2 kb outb vdd vdd pmos_slvt nfin=1 l=20n
+Nkn1 kb fb k1 vss nmos_slvt nfin=2 l=20n
+Nkn2 k1 outb vss vss nmos_slvt nfin=2 l=20n
+Nkp fb kb vdd vdd pmos_slvt nfin=8 l=20n
+Cw_outb outb vss {cwire}
+Cw_kb kb vss {cwire}
+Cw_k1 k1 vss {cwire}
 .ends ring
```
