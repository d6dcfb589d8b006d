# hand-back: a sharp, earlier release cut the first period from +11.0 to +2.5 ps; the slow ring is still missed

**What failed.** On the band plan's ring the first output period after the injected edge was 11 ps
long at tt, N = 24 (handback bench: spur -23.17 dBc), and the window's slack was short of what a
ring 1.3 % slow needs (the reference 42.6 ps after `sel`, against a lag of 49.8 ps: slow ring
missed). Both are design failures of the hand-back and of the select gate.

**Cause of the long first period** (scratch run of the handback bench's deck at the bench's
control, 1 ps max step, tt, N = 24, 2026-12-19, /tmp/hb/base, not kept; times from the reference
edge): `sel` fell at +77.5 ps (the select gate's release, 15.6 ps after `out` rose), the mux's gate
lines followed at +84.1 (selb) and +89.5 ps (seld), while `fb` crossed mid-supply falling at
+84.0 ps; with the rvt 2-fin gate-line inverters on the 4-fin gates the two gates fought over `m`,
which fell at +98.0 ps, 14.0 ps after `fb` (4.6 ps in a free cycle). The ring waited for the
hand-back. Handing back earlier, before `fb` falls, removes the wait but lets `fb`'s level carry
the phase error into the next cycle, and the ring then alternated
(handback-early-release-alternation.md).

**What was changed** (circuits/inj_mux.sp, circuits/sel_gate.sp, 2026-12-19):
- mux: selb inverter slvt 4 + 3 fins and seld inverter slvt 3 + 3 fins (rvt 2 + 2 each), so that
  the gates turn round within a few picoseconds;
- select gate: the release a little faster (reset NMOS 3 fins each, I1's PMOS 3 fins), and a fast
  set: sel = NAND(sb, xb) with xb a dynamic NAND of `y` and NOT a, two gates after `y` rising
  instead of four;
- handback bench: five settling cycles at the measuring control in place of one (the decaying
  alternation of this design, -0.65 a cycle, left +-6 ps in the measured pair after one cycle;
  scratch run below).

**Figures.**

| run | first period | pattern p-p | cycles differ by | spur | slack / margin | slow ring | PFD dn after up |
|---|---|---|---|---|---|---|---|
| present design, tt, N = 24 (build/hb-base-tt24, one settling cycle) | +11.02 ps | 11.56 ps | 2.37 ps | -23.17 dBc | 42.6 / -7.2 ps | missed | 6.37 ps |
| this design, first run, one settling cycle (/tmp/hb/p_v9) | +0.67 ps (mean of an alternating pair) | 0.77 ps | 11.73 ps | -47.12 dBc (blind to the alternation, see below) | 45.1 / -4.8 ps | missed | 6.46 ps |
| this design, five settling cycles, tt, N = 24 (build/hb-tt24) | +2.52 ps | 2.70 ps | 0.88 ps | -34.80 dBc | 45.0 / -4.8 ps | missed | 6.58 ps |

The runs are `signoff sim signoff/design.toml handback --corner C --at ndiv=N --out DIR`
(2026-12-19). A scratch run of this design's deck over nine reference cycles at a fixed control
(0.37641 V, 1 ps max step, /tmp/hb/v9s, not kept) gave e_k -6.48, +4.45, +0.30, +1.98, +1.30,
+1.56 ps in the cycles after the control step: the alternation decays by about 0.65 a cycle, and
the first period settles at +2.3 to +2.4 ps. The bench's spur figure is the sideband at f_ref
only: an alternation from cycle to cycle puts its energy at f_ref / 2, which that figure does not
see, so the one-cycle run's -47.1 dBc was not a result; settle_ps (the largest difference of one
period between the two measured cycles) is the figure that shows it.

**Final sizes and corners** (the select gate's xb stage 2 + 3 fins and its release NAND 6 + 4 fins,
commit after the first run; handback bench, five settling cycles, 2026-12-19):

| corner, N | band | first period | p-p | cycles differ by | spur | slack / margin | slow slack | slow_caught | PFD dn after up | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 24 | 6 | +2.66 ps | 2.85 ps | 0.83 ps | -34.46 dBc (upper -35.99) | 51.8 / +2.0 ps | +2.6 ps | 0 (see below) | 6.64 ps | /tmp/hb/p_v12 (a copy with these circuits), build/tt24 |
| ss_cold, 24 | 1 | +3.87 ps | 4.13 ps | 0.28 ps | -30.03 dBc (upper -32.90) | 57.2 / +7.3 ps | +1.7 ps | 0 (see below) | 7.13 ps | build/hb-sscold24 |
| ss, 16 | 6 | +2.66 ps | 2.95 ps | 1.52 ps | -35.67 dBc | 74.4 / +25.7 ps | +26.0 ps | 1 | 6.60 ps | build/hb-ss16 |
| ss, 16 | 7 | +2.30 ps | 2.54 ps | 4.38 ps | -38.85 dBc | 65.8 / +17.0 ps | +22.0 ps | 1 | 6.86 ps | build/hb-ss16-firstcut, with the first cut's select gate (xb 1 + 2 fins, NAND 6 + 6) |
| ff, 24 | 14 | - | - | - | - | - | - | - | - | stopped after the search's first run: e_k -9.56 and +6.89 ps in the measured pair (build/hb-ff24-stopped) |

So the first period came down from +11.0 to +2.7 ps at tt, N = 24 and the spur from -23.2 to
-34.5 dBc, but:
- ss_cold, N = 24 only just meets -30 dBc (+3.9 ps first period: the logic is slower there and
  hands back later against `fb`'s fall);
- at ff, N = 24 the ring still alternates after five settling cycles (the logic is faster there,
  so the hand-back comes earlier against `fb`'s fall and the memory of
  handback-early-release-alternation.md is stronger): the f_ref / 2 sideband is not measured by the
  bench and is open. A scratch cut with an rvt reset device on `out` (the release waits for `out`
  to rise further) settled at ff, N = 24 (cycles differ by 0.56 ps) but handed back far too late:
  first period +18.69 ps, spur -17.04 dBc, slack 53.3 / +3.5 ps, slow_caught 1 (/tmp/hb/p_v13,
  `signoff sim signoff/design.toml handback --corner ff --at ndiv=24 --out build/ff24`,
  2026-12-19); between alternating (a release some picoseconds early) and waiting (some
  picoseconds late) the window at ff is narrow; not kept, not run at the other corners;
- the release is timed by logic, not by the ring, so its place against `fb`'s fall moves over the
  corners by several picoseconds; a release that follows the ring over PVT while staying after
  `fb`'s fall is the open design point.

**The bench's slow_caught at N = 24.** slow_caught needs N output periods in the slow cycle,
counted from `clk_out`'s edges against the reference edge. At N = 24 the output buffer puts
`clk_out` about 120 ps after `out`, so in lock the last free `clk_out` edge before the injection
comes 166.7 - 120.5 = 46.2 ps before the reference edge, and a ring 1.3 % slow brings it
0.013 x 22 x 166.7 = 47.7 ps later, after the reference edge: the cycle then counts 23 periods
whatever the injection does (the runs print the "injected edge" 3.3 ps and 13.2 ps after the
reference, i.e. that free edge). At N = 16 (250 ps periods) the edge stays before the reference and
the figure is 1. So at N = 24 slow_caught is 0 for any select gate with this buffer; the figure
to judge there is slow_slack_ps (the reference after sel in the slow cycle: +2.6 ps at tt, +1.7 ps
at ss_cold, thin). The count should be made on `out` or with the lock's buffer delay as the
reference offset (benches/handback.py; not changed in this stop).

**The closed loop** (`signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24 --out
build/hb-loop-tt24`, this design, started 19:40 UTC 2026-12-19): it picked band 6 (6.1283 GHz at
mid, +2.14 %), pump code 34, trim code 12, and was stopped at 20:45 with its first closed run
(589 ns) unfinished, on a machine at a load of about 11: no locked, spur or static-phase figure.
