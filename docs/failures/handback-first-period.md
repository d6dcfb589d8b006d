# hand-back: the first output period after the injected edge is long (transmission-gate mux)

**What failed.** In lock the first output period after the injected edge is longer than the others
(closed loop: 3.5 ps at N = 24, 3.2 ps at N = 16, tt; issue "Self-calibrating loop at every
corner", part 2), and this pattern, not the static phase, sets the N = 24 spur.

**Reproduced without the loop** (benches/handback.py: ring, divider, select gate, PFD as a load,
output buffer into 20 fF; ideal control set for e_k = 0, ideal reference; pattern = mean period by
position in the reference cycle; spur of the measured cycles tiled to 16 cycles;
`signoff sim signoff/rotrak.toml handback --corner C --at ndiv=N`, 2026-12-19, the transmission-
gate mux; ss_cold, ff and the second tt, 24 run on a copy of those circuits through signoff/hb_base.toml, a throw-away configuration not kept):

| corner, N | band | first period (ps) | pattern p-p (ps) | spur (dBc) | slack (ps) | cycles differ by (ps) |
|---|---|---|---|---|---|---|
| tt, 24 | 8 | +3.20 / +3.16 | 3.52 / 3.47 | -32.83 / -33.73 | 46.1 / 45.8 | 1.3 |
| tt, 16 | 21 | +1.68 | 1.97 | -43.13 | 74.2 | 6.2 |
| ss_cold, 16 | 8 | +2.95 | 3.37 | -37.51 | 76.0 | 1.5 |
| ss_cold, 24 | - | 6.0 GHz above band 0 at mid control: not run | | | | |
| ff, 24 | 20 | +1.26 | 1.47 | -41.47 | 47.3 | 5.3 |
| ff, 16 | 31 | +1.35 | 1.70 | -45.49 | 71.4 | 7.6 |

So the ring and hand-back alone give the first-period excess at tt, N = 24 (3.2 against the loop's
3.5 ps) and at ss_cold, N = 16 (2.95 against the loop's 3.6 ps at ss), but less at N = 16, tt
(1.7 against 3.2 ps) and at ff, N = 24 the bench's spur (-41.5 dBc) is 10 dB below the loop's
(-31.6 dBc): there the loop's spur comes from something the bench leaves out (the pump and
filter, the control's ripple, the loop's static phase).

**Cause** (edge timing from scratch runs of the bench's deck at 0.8 ps, N = 24, band 8, tt;
/tmp/hbdiag, not kept): in the injected cycle, against a free one, out rising to fb falling
takes 2.7 ps longer, fb falling to m falling 1.1 ps, out falling to fb rising 0.9 ps. fb rises
to 0.655 V in the injected cycle against 0.616 V in a free one: while sel is high the ring-side
gate is off and fb loses m and the output inverter's gate, and m's fast rise with the reference
couples into fb through the off gate; at the hand-back m, held at 0.70 to 0.75 V by the
reference until the select gate releases about 10 ps before fb's mid-supply crossing, is
connected to fb while it falls. A dummy load on fb did not help
(handback-fb-dummy-load.md); handing back before fb falls took about 1 of the 3 ps
(handback-early-handover.md); a mux in which fb sees only gates took the pattern away at tt,
N = 24 (first period +0.01 ps, spur -45.7 dBc) but moved the PFD's balance point by 9 to 15 ps
(handback-tg-mux.md, handback-mux-ref-coupling.md, handback-mux-static-phase.md).

The injected ring also alternates from cycle to cycle at a fixed control (the last column: the
largest difference of one period between the two measured cycles), most at N = 16 and at ff.

**Fix.** Open on the band plan's ring: a sharp, earlier release (handback-sharp-release.md) cut the
first period to +2.7 ps at tt, N = 24 (+3.9 ps at ss_cold, N = 24), and an earlier hand-back made
the wide ring alternate (handback-early-release-alternation.md).
