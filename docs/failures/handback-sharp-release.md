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

**Not fixed.** The slow ring is still missed: the set is 4.7 ps faster, but the mux's larger
gate-line inverter loads `sel` more; the margin is -4.8 ps at tt, N = 24. The other corners and
the closed loop: see the report of this work and the figures added below when run.
