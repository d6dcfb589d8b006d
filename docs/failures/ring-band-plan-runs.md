# ring: the band plan of the corners stage and the runs that measured it

Moved from the comments of circuits/ring.sp, circuits/starved_inv.sp and circuits/cap_bank.sp
(the circuits keep the reasons; the runs and their figures are here).

**Seen.** The first cut's bands could not hold 6.0 GHz at ss and 4.0 GHz at ff: at one code and mid
control it ran 2.1 to 2.3 times as fast at ff as at ss_cold (code 0: 12.54 against 5.92 GHz; code
31: 4.83 against 2.11 GHz; design runs of benches/osc.py's deck, 2 ps max step, 2026-12-19), so
its bank (2.6x) could not hold both targets (docs/failures/ring-corner-bands.md).

**Cause.** The spread comes from the starving current (an lvt device at 4/7 of vdd spreads 2.83x
between those corners, a 1-fin DC point at 0.3 V drain) and from the capacitors (+-10 % each way:
1.22x on the bank's share).

**Fix (band plan, 2026-12-19).** The ring is less starved and slvt (starved_inv.sp: about half the
pull-up current from a long slvt floor, 1.76x), and the bank spans 3.8 to 4.3x in period at mid
control (31 units of 3.0 fF on each node; cap_bank.sp), the fixed load of each node 9.5 fF (Cf_out,
Cf_fb) plus about 18 fF of switch junctions. Everything is four times the first cut's width, so the
wire loads and the core's other loads are a small share. The devices of the ring stayed the same
(62 transistors), only wider.

Device figures behind starved_inv.sp's choices (scratch DC points, 2026-12-19): a 1-fin device at
Vgs = vdd, 0.3 V drain: rvt 22.3 / 42.4 uA at ss_cold / ff, 1.90 x; slvt l=100n 15.9 / 28.0 uA,
1.76 x. The starving mirror's slvt NMOS at 4/7 vdd: 2.30 x against lvt's 2.83 x between ss_cold and
ff (same scratch DC points). cap_bank.sp's slvt switches: docs/failures/cap-bank-rvt-switch-ss.md
(design runs of 2026-12-19, ring only with stand-in loads).

## Runs of the band plan

Measured: `signoff sim signoff/rotrak.toml osc --corner C --out build/bands-C-w0.15` (this
design, 2026-12-19; the filter's forced levels and the pump's compliance measured at the corner;
band at fmid for each target = the sequencer's choice, the slowest with count >= 81):

- ss_cold: forced flo / fmid / fhi 0.286 / 0.378 / 0.470 V, reach 0.035 to 0.627 V, compliance
  0.115 to 0.552 V; band_low 0.984 GHz, band_high 7.379 GHz, band_overlap 55.0 %, over the
  compliance range 53.6 %; monotonic; 6.0 GHz: band 1 at 6.133 GHz (+2.22 %), step 9.00 % to
  band 2, 9.16 % from band 0 (6.695 GHz); S -1.65 /V, pump code 27 (exact 24.7), counts
  66/81/87; 4.0 GHz: band 6 at 4.148 GHz (+3.69 %), steps 6.77 / 7.23 %, S -1.74 /V, code 26;
  divider alone divides up to 12 GHz, fastest count 7.17 GHz; bench 16.0 min (machine load
  about 10 on 8 cores).
- ff: forced flo / fmid / fhi 0.317 / 0.419 / 0.521 V, reach 0.032 to 0.692 V, compliance
  0.117 to 0.621 V; band_low 2.387 GHz, band_high 14.712 GHz, band_overlap 51.2 %, over the
  compliance range 50.4 %; monotonic; 4.0 GHz: band 26 at 4.151 GHz (+3.77 %), steps 2.74 %
  to band 27, 2.73 % from band 25; band 31 at 3.670 GHz; S -1.09 /V, pump code 36 (exact
  37.9), counts 70/83/87; 6.0 GHz: band 14 at 6.085 GHz (+1.41 %), steps 4.08 / 4.26 %,
  S -1.05 /V, code 37; largest step 8.21 % (code 0 -> 1); 15 -> 16 is 2.81 % against 4.08 and
  3.78 % beside it (bit 4 weighs about 0.3 U less than 16 U at ff); divider alone divides up
  to 20 GHz, fastest count 14.47 GHz; bench 10.4 min.
- tt: forced flo / fmid / fhi 0.302 / 0.399 / 0.496 V, reach 0.037 to 0.658 V, compliance
  0.125 to 0.582 V; band_low 1.531 GHz, band_high 10.307 GHz, band_overlap 51.8 %, over the
  compliance range 50.7 %; monotonic; 6.0 GHz: band 6 at 6.181 GHz (+3.01 %), steps 6.31 %
  to band 7, 6.69 % from band 5; S -1.22 /V, pump code 33 (exact 33.6), counts 69/82/87;
  4.0 GHz: band 14 at 4.104 GHz (+2.60 %), steps 4.17 / 4.42 %, S -1.27 /V, code 33;
  divider alone divides up to 16 GHz, fastest count 10.08 GHz; bench 10.0 min. The bench's
  stepped runs against separate runs at a fixed 1 ps step and 8 periods (the first cut's
  settings), codes 0, 16, 31 at all seven points: within 0.27 % (tt).
- ss (`--corner ss --out build/bands-ss-w0.15`): forced flo / fmid / fhi 0.289 / 0.381 / 0.472 V,
  compliance 0.167 to 0.531 V; band_low 1.021 GHz, band_high 6.976 GHz, band_overlap 52.8 %
  (compliance 49.8 %); 6.0 GHz: band 1 at 6.030 GHz counts 80, so band 0 at 6.503 GHz
  (+8.38 %, the fastest band), step 7.84 %; S -1.08 /V, pump code 45 (exact 39.8); 4.0 GHz:
  band 6 (+6.97 %), steps 6.12 / 6.46 %, code 39; divider 10 GHz, fastest count 6.82 GHz;
  bench 11.0 min. With slvt devices the ring is no longer in temperature inversion at SS:
  ss (105 C) is now its slowest corner for band 0, not ss_cold.

After the hand-back work of 2026-12-19 (sel_gate.sp's fast set puts a 2-fin NMOS gate more on y;
the ring is about 0.55 % slower at one control), tt only, `signoff sim signoff/rotrak.toml osc
--corner tt --out build/hb-osc-tt`: band_low 1.524 GHz, band_high 10.265 GHz, band_overlap
51.77 % (compliance 50.66 %), monotonic; 6.0 GHz: band 6 at +2.45 %, steps 6.33 / 6.71 %, pump
code 35 (exact 33.4); 4.0 GHz: band 14 at +1.98 %, steps 4.17 / 4.42 %, code 32; fastest count
10.04 GHz. The other corners and the doubled loads were not rerun after that change (ss_cold's
6.0 GHz band 1 was +2.22 %, about 0.5 % from the sequencer's 1.25 %).

Doubled wire loads, `signoff sim signoff/rotrak.toml osc -D wire_ff=0.30 --corner C --out
build/bands-C-w0.30` (2026-12-19):

- ss_cold: band 0 at 6.466 GHz at fmid, band 1 at 5.905 GHz, so 6.0 GHz falls to band 0
  (+7.76 %, the fastest band: no band left on its fast side); S -1.61 /V, pump code 28, counts
  69/86/92 (in reach); 4.0 GHz: band 5 (+6.67 %); band_low 0.957 GHz, band_high 7.117 GHz,
  band_overlap 54.0 % (compliance 52.6 %); monotonic, 15 -> 16 3.64 % against 4.49 and
  4.11 % beside it (the 0.85 U of cap_bank.sp); largest step 9.50 %; divider alone divides
  up to 8 GHz (not 10), fastest count 6.92 GHz; bench 12.9 min.
- ff: 4.0 GHz: band 25 at 4.129 GHz (+3.22 %), steps 2.70 / 2.93 %, S -1.07 /V, pump code 38;
  band 31 at 3.553 GHz; 6.0 GHz: band 13 (+1.91 %), steps 4.20 / 4.61 %, code 40;
  band_low 2.322 GHz, band_high 14.217 GHz, band_overlap 49.8 % (compliance 49.0 %);
  monotonic, 15 -> 16 2.39 % against 4.17 and 3.90 % beside it; divider alone divides up to
  14 GHz (not 16), fastest count 13.98 GHz (band 0 at fhi): no margin left (open); bench
  7.5 min.

**Open.** The relative step is largest at the fast end (about 9 % at ss_cold near 6.0 GHz against
about 3 % near 4.0 GHz at ff; docs/failures/ring-segment-headroom.md), and with the doubled wire
loads at ff the divider has no margin over the fastest count.

**After the two keepers** (fixed loads 9.5 -> 6.0 fF): the osc bench at ss, ss_cold (also at
0.30 fF) and ff, 2026-12-20, are in the failure note "hand-back: an fb keeper and an out keeper
cut the period-2 memory"; the figures above are of the design before them.

## The reasons at length

Moved from the comments of circuits/ring.sp and circuits/starved_inv.sp, which now give each size's
reason in a line or two; the figures are those of the runs above and of the failure notes named.

- ring.sp, keepers: in lock the ring barely waits for the reference, so the two nodes that are
  still settling when the injected edge comes, fb on its starved rising ramp and out on the tail of
  its fall (Xs1's NMOS alone leaves a 20 ps decay through the bank's capacitance), reach a level
  that depends on how long the ring waited; that level sets when the injected out edge and the next
  fb edge come, so the ring carried about 0.8 of each cycle's phase error into the next with the
  opposite sign (a period-2 mode that grew at ff). Nko at 4 fins left 0.22 of the memory at ff,
  8 fins 0.14 (the hand-back bench runs of the note "hand-back: an fb keeper and an out keeper cut
  the period-2 memory"). Both keepers act in free runs too (each fights its node's next edge until
  its gate falls), which slows every band; the fixed loads were cut to win the fast end back.
- ring.sp, what binds: the sequencer keeps the slowest band whose count at the filter's forced mid
  (4/7 of vdd) is at least 81, i.e. 1.25 % or more above the target; the rows band_low,
  band_high and band_overlap judge the plan at all four corners.
- ring.sp, Cf_out and Cf_fb: the fixed load sets the fast end, the bank unit the slow end. They
  were 9.5 fF before the keepers, which slow band 0 by about 12 %: 6.0 fF puts band 0 back a
  little above where it was at ss 105 C (the slowest band 0), and leaves ff's band 0 slower than
  before (the divider's margin).
- ring.sp, known limit: steps near 3.5 % at every corner would need near-geometric bands
  (current-scaled top bits).
- starved_inv.sp, the floor's effect on S (the ring's relative period change per volt at mid
  control; starved_inv.sp cited ring.sp for them, whose measured figures are the runs above):
  -1.1 to -1.3 /V at tt instead of the first cut's -1.8 to -2.0 /V; -0.9 to -1.1 at ff, -1.6 to
  -1.8 at ss_cold.
