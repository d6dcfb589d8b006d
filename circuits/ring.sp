* ring: the rotrak three-stage ring (ports: vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y).
* Not a library cell: decks .include this file; it instantiates the leaf cells inj_mux, starved_inv
* and cap_bank by name (they come from the configuration's netlist).
*
* Topology (docs/architecture.md, "Ring and injection timing"):
*   fb  -> inj_mux (a input; ref and sel from outside) -> y
*   y   -> starved_inv Xs1 -> out   (the ring's output: its rising edge is the injected edge)
*   out -> starved_inv Xs2 -> fb    (back to the mux: its rising edge is the natural edge)
* Both stages are starved on their rising edges (starved_inv.sp): the node still moving when the
* reference edge comes is `fb`, on its starved rising ramp, and the injected edge pulls it down
* through an unstarved NMOS, so a ring that waited for the reference carries little of the wait
* into the next cycle (docs/failures/ring-incomplete-swing.md).
* `out` and `fb` are the stage nodes themselves, with no buffers (a buffer between fb and the PFD
* would be an offset).  `y` is a port too: sel_gate sets `sel` on its rising edge (the ring's
* falling edge has then passed the mux; docs/failures/sel-mid-edge-switch.md).  A cap bank (same
* code b0..b4) sits on each of the two starved-driven nodes out and fb, so that the banked delay
* is the one that vctrl controls and S changes little from band to band; y (driven by the mux's
* unstarved inverter) carries no bank.
* Devices: inj_mux 10 + 2 x starved_inv 6 + 2 x cap_bank 20 = 62 transistors (unchanged by the
* band plan of 2026-12-19: the same devices, wider).
*
* Band plan (corners stage, 2026-12-19; issue "Self-calibrating loop at every corner").
*  What binds: the sequencer keeps the SLOWEST band whose count at the filter's forced mid (4/7 of
*  vdd) is at least 81, i.e. 1.25 % or more above the target, so 6.0 GHz must lie below band 0 at
*  ss and ss_cold (the slowest ring: SS 0.665 V, in temperature inversion, cold is slower) and
*  4.0 GHz above band 31 at ff (FF 0.735 V 0 C), each with a band on either side and margin for
*  the doubled wire loads; band_low / band_high / band_overlap at all four corners.
*  Why the bank had to widen: at one code and mid control the first cut ran 2.1 to 2.3 times as
*  fast at ff as at ss_cold (code 0: 12.54 against 5.92 GHz; code 31: 4.83 against 2.11 GHz;
*  design runs of benches/osc.py's deck, 2 ps max step, 2026-12-19), so its bank (2.6x) could
*  not hold both targets.  The spread comes from the starving current (an lvt device at 4/7 of
*  vdd spreads 2.83x between those corners, a 1-fin DC point at 0.3 V drain) and from the
*  capacitors (+-10 % each way: 1.22x on the bank's share).  The ring is now less starved and
*  slvt (starved_inv.sp: about half the pull-up current from a long slvt floor, 1.76x), and the
*  bank spans 3.8 to 4.3x in period at mid control (31 units of 3.0 fF on each node;
*  cap_bank.sp), the fixed load of each node 9.5 fF (Cf_out, Cf_fb) plus about 18 fF of switch
*  junctions.  Everything is four times
*  the first cut's width, so the wire loads and the core's other loads are a small share.
*  Known limit: a binary bank changes the period by the same amount at every code, so the
*  relative step is largest at the fast end, which is where 6.0 GHz sits at ss_cold: about 9 %
*  there against about 3 % near 4.0 GHz at ff (figures below).  Steps near 3.5 % at every
*  corner would need near-geometric bands (current-scaled top bits); that was tried and did not
*  work in this ring (docs/failures/ring-segment-headroom.md).
*  Measured: `signoff sim signoff/rotrak.toml osc --corner C --out build/bands-C-w0.15` (this
*  design, 2026-12-19; the filter's forced levels and the pump's compliance measured at the
*  corner; band at fmid for each target = the sequencer's choice, the slowest with count >= 81):
*   ss_cold: forced flo / fmid / fhi 0.286 / 0.378 / 0.470 V, reach 0.035 to 0.627 V, compliance
*     0.115 to 0.552 V; band_low 0.984 GHz, band_high 7.379 GHz, band_overlap 55.0 %, over the
*     compliance range 53.6 %; monotonic; 6.0 GHz: band 1 at 6.133 GHz (+2.22 %), step 9.00 % to
*     band 2, 9.16 % from band 0 (6.695 GHz); S -1.65 /V, pump code 27 (exact 24.7), counts
*     66/81/87; 4.0 GHz: band 6 at 4.148 GHz (+3.69 %), steps 6.77 / 7.23 %, S -1.74 /V, code 26;
*     divider alone divides up to 12 GHz, fastest count 7.17 GHz; bench 16.0 min (machine load
*     about 10 on 8 cores).
*   ff: forced flo / fmid / fhi 0.317 / 0.419 / 0.521 V, reach 0.032 to 0.692 V, compliance
*     0.117 to 0.621 V; band_low 2.387 GHz, band_high 14.712 GHz, band_overlap 51.2 %, over the
*     compliance range 50.4 %; monotonic; 4.0 GHz: band 26 at 4.151 GHz (+3.77 %), steps 2.74 %
*     to band 27, 2.73 % from band 25; band 31 at 3.670 GHz; S -1.09 /V, pump code 36 (exact
*     37.9), counts 70/83/87; 6.0 GHz: band 14 at 6.085 GHz (+1.41 %), steps 4.08 / 4.26 %,
*     S -1.05 /V, code 37; largest step 8.21 % (code 0 -> 1); 15 -> 16 is 2.81 % against 4.08 and
*     3.78 % beside it (bit 4 weighs about 0.3 U less than 16 U at ff); divider alone divides up
*     to 20 GHz, fastest count 14.47 GHz; bench 10.4 min.
*   tt: forced flo / fmid / fhi 0.302 / 0.399 / 0.496 V, reach 0.037 to 0.658 V, compliance
*     0.125 to 0.582 V; band_low 1.531 GHz, band_high 10.307 GHz, band_overlap 51.8 %, over the
*     compliance range 50.7 %; monotonic; 6.0 GHz: band 6 at 6.181 GHz (+3.01 %), steps 6.31 %
*     to band 7, 6.69 % from band 5; S -1.22 /V, pump code 33 (exact 33.6), counts 69/82/87;
*     4.0 GHz: band 14 at 4.104 GHz (+2.60 %), steps 4.17 / 4.42 %, S -1.27 /V, code 33;
*     divider alone divides up to 16 GHz, fastest count 10.08 GHz; bench 10.0 min.  The bench's
*     stepped runs against separate runs at a fixed 1 ps step and 8 periods (the first cut's
*     settings), codes 0, 16, 31 at all seven points: within 0.27 % (tt).
*   ss (`--corner ss --out build/bands-ss-w0.15`): forced flo / fmid / fhi 0.289 / 0.381 / 0.472 V,
*     compliance 0.167 to 0.531 V; band_low 1.021 GHz, band_high 6.976 GHz, band_overlap 52.8 %
*     (compliance 49.8 %); 6.0 GHz: band 1 at 6.030 GHz counts 80, so band 0 at 6.503 GHz
*     (+8.38 %, the fastest band), step 7.84 %; S -1.08 /V, pump code 45 (exact 39.8); 4.0 GHz:
*     band 6 (+6.97 %), steps 6.12 / 6.46 %, code 39; divider 10 GHz, fastest count 6.82 GHz;
*     bench 11.0 min.  With slvt devices the ring is no longer in temperature inversion at SS:
*     ss (105 C) is now its slowest corner for band 0, not ss_cold.
*  After the hand-back work of 2026-12-19 (sel_gate.sp's fast set puts a 2-fin NMOS gate more on y;
*  the ring is about 0.55 % slower at one control), tt only, `signoff sim signoff/rotrak.toml osc
*  --corner tt --out build/hb-osc-tt`: band_low 1.524 GHz, band_high 10.265 GHz, band_overlap
*  51.77 % (compliance 50.66 %), monotonic; 6.0 GHz: band 6 at +2.45 %, steps 6.33 / 6.71 %, pump
*  code 35 (exact 33.4); 4.0 GHz: band 14 at +1.98 %, steps 4.17 / 4.42 %, code 32; fastest count
*  10.04 GHz.  The other corners and the doubled loads were not rerun after that change (ss_cold's
*  6.0 GHz band 1 was +2.22 %, about 0.5 % from the sequencer's 1.25 %).
*  Doubled wire loads, `signoff sim signoff/rotrak.toml osc -D wire_ff=0.30 --corner C --out
*  build/bands-C-w0.30` (2026-12-19):
*   ss_cold: band 0 at 6.466 GHz at fmid, band 1 at 5.905 GHz, so 6.0 GHz falls to band 0
*     (+7.76 %, the fastest band: no band left on its fast side); S -1.61 /V, pump code 28, counts
*     69/86/92 (in reach); 4.0 GHz: band 5 (+6.67 %); band_low 0.957 GHz, band_high 7.117 GHz,
*     band_overlap 54.0 % (compliance 52.6 %); monotonic, 15 -> 16 3.64 % against 4.49 and
*     4.11 % beside it (the 0.85 U of cap_bank.sp); largest step 9.50 %; divider alone divides
*     up to 8 GHz (not 10), fastest count 6.92 GHz; bench 12.9 min.
*   ff: 4.0 GHz: band 25 at 4.129 GHz (+3.22 %), steps 2.70 / 2.93 %, S -1.07 /V, pump code 38;
*     band 31 at 3.553 GHz; 6.0 GHz: band 13 (+1.91 %), steps 4.20 / 4.61 %, code 40;
*     band_low 2.322 GHz, band_high 14.217 GHz, band_overlap 49.8 % (compliance 49.0 %);
*     monotonic, 15 -> 16 2.39 % against 4.17 and 3.90 % beside it; divider alone divides up to
*     14 GHz (not 16), fastest count 13.98 GHz (band 0 at fhi): no margin left (open); bench
*     7.5 min.
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Xb1 vdd vss out b0 b1 b2 b3 b4 cap_bank
Xb2 vdd vss fb b0 b1 b2 b3 b4 cap_bank
Cf_out out vss {9.5f*cscale}
Cf_fb fb vss {9.5f*cscale}
Cw_y y vss {cwire}
.ends ring
