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
