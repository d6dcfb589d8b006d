# inj_mux: the hand-back's gate-line timing, and the first cut's path delays

Moved from the comments of circuits/inj_mux.sp (the circuit keeps the reasons; the runs are here).
The failures these runs belong to: docs/failures/ring-mux-path-skew.md (the first cut's gate
lines), docs/failures/ring-wide-handback-spur.md and docs/failures/handback-sharp-release.md (the
slow gate-line inverters in the hand-back).

**Hand-back timing with the slvt gate-line inverters** (scratch run of the handback bench's deck at
a fixed control, 1 ps max step, tt, N = 24, 2026-12-19; times from the reference edge; the run's
folder /tmp/hb was not kept): sel falling +70.9 ps after the reference edge, selb +74.5, seld
+76.9, fb +87.4, m +92.8, i.e. m 5.4 ps after fb against 4.7 ps in a free cycle. Before this
change (rvt 2 + 2 fin inverters): sel +77.5, selb +84.1, seld +89.5, fb +84.0, m +98.0.
With the slvt inverters selb loads sel with 7 fins (4 before).

**Path delays of the first cut's sizes** (2 fins throughout; not rerun with the 4 / 8 fin gates
and output inverter; ideal 10 ps ramps through identical rvt nfin=2 inverters on a and ref, y
loaded by one starved_inv at vctrl 0.40 V, TT 0.70 V 25 C, ngspice 45 trap, 0.5 ps max step,
2026-12-18): a->y 9.35 ps (y rising) and 9.29 ps (y falling), ref->y 9.36 ps and 9.28 ps,
difference below 0.02 ps; sel rising to y falling (ref high, a low) 18.7 ps, i.e. about 9.4 ps
beyond the path delay. The first cut before the gate lines were buffered (deck /tmp/ring/mux_tb.sp,
TT 0.70 V 25 C, 2026-12-18): the ref path 0.6 ps faster on y rising and 0.7 ps slower on y falling.

## The reasons at length

Moved from the comments of circuits/inj_mux.sp, which now gives each size's reason in a line or
two. The path delays above are of the first cut's sizes and were not rerun with these.

- First cuts: transmission gates and output inverter 2 fins each; gate-line inverters rvt 2 + 2
  fins each in the cut before the slvt ones (and before that, the first cut drove the ref-gate NMOS
  and the a-gate PMOS from sel itself and the others from one 1-fin inverter:
  docs/failures/ring-mux-path-skew.md).
- The hand-back: when sel falls (the select gate's release, once ref and out are high), selb
  rising and seld falling turn the a-gate on and the ref-gate off, and m, held at the reference's
  0.7 V, must then follow fb, which the injected out edge is already pulling down. With the rvt
  2-fin inverters the gate lines crossed mid-supply 6.6 and 12.0 ps after sel, the two gates
  fought over m, and m fell 14 ps after fb (4.6 ps in a free cycle): the ring waited, and the
  first output period after the injected edge was 11 ps long, the spur -23.2 dBc at tt, N = 24
  (docs/failures/ring-wide-handback-spur.md, handback-sharp-release.md). The larger slvt
  inverters switch the gates within a few picoseconds, and the select gate releases earlier
  (sel_gate.sp), so the hand-back comes shortly before fb's mid-supply crossing: m about 5 ps
  after fb, as in a free cycle (the timing above).
- Not much earlier: the wide ring's fb is still rising when it is pulled down, its level carries
  the cycle's phase error into the next cycle with the opposite sign, and a hand-back before fb
  falls lets that memory through (docs/failures/handback-early-release-alternation.md); with this
  timing it decays by about 0.65 a cycle. Both inverters still hold their gate lines firmly
  against coupling from m; selb loads sel with 7 fins (4 in the cut before).
