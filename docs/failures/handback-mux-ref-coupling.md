# hand-back: the reference's falling edge coupled into y through the mux's data devices

**What failed.** Second cut of the clocked-inverter mux (inj_mux.sp), both sides with their enable
devices at the rails and their data devices at y. The first period after the injected edge came
down, but a new dip appeared in the middle of the reference cycle and the spur got worse.

**Figures** (`signoff sim signoff/rotrak.toml handback --corner tt --at ndiv=24 --out
build/hb/fix-tt-24`, 2026-12-19; the band search picked band 7, the new mux's ring being slower at
one control): e_k +0.07 ps; hand-back pattern (mean period by position, ps) first +1.53 (the TG
mux: +3.20 at band 8, same bench), positions 11 and 12 -1.50 and -0.93 (TG mux: -0.04, -0.09);
peak-to-peak 3.02 ps (TG mux 3.52); spur of the tiled 16-cycle record -28.77 dBc (TG mux -32.83).
A rerun with the bench's PFD figure (`signoff sim signoff/hb_t2.toml handback --corner tt --at
ndiv=24 --out build/hb/t2-tt-24`, a throw-away configuration on a copy of the circuits with this
mux; same figures as above): dn's rising edge 4.29 ps after up's at e_k = 0 (TG mux 2.36 ps, so
the loop's static phase would move by about 1.9 ps), the window's slack 48.6 ps (TG mux 45.8 ps).
This cut keeps the mux's balance; only the coupling of ref into y spoils it.

**Cause.** The 12th period after the injected edge at 6 GHz holds the reference's falling edge
(2 ns after its rising edge). The reference side's data devices (3 + 3 fins) sat at y, so the
10 ps edge of ref coupled through their gate-drain capacitance straight into y while the ring
side drove it. In the TG mux the reference met only the off transmission gate onto m, behind the
output inverter.

**Fix.** The reference side's stack turned round: data devices at the rails, enable devices at y,
so that ref's edges reach only the inner nodes, cut off from y while the side is disabled; the
ring side keeps its enable devices at the rails (docs/failures/handback-tg-mux.md). That mux took
the pattern away but moved the PFD's balance point and was not kept
(docs/failures/handback-mux-static-phase.md).
