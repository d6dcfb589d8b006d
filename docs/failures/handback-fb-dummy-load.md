# hand-back: a dummy load on fb during the injection did not shorten the first period

**What failed.** First attempt at the injection hand-back pattern (the first output period after
the injected edge about 3 ps long at N = 24). While `sel` is high the mux's ring-side
transmission gate is off, so `fb` loses the mux node `m` and the output inverter's gate as load,
rises faster and higher (0.655 V against 0.616 V in a free cycle) and starts its falling edge late.
The attempt added to `inj_mux` a dummy transmission gate from `a` (fb) to a dummy node, on while
`sel` is high, with a dummy inverter (2 + 2 fins) on that node, so that `fb` sees about the same
load in both states.

**Figures** (scratch decks made from the handback bench's deck, ring + divider + select gate + PFD
load + output buffer into 20 fF, ideal control and reference, 0.8 ps max step throughout, N = 24,
band 8, tt, 2026-12-19; /tmp/hbdiag, not kept in the project): without the dummy, e_k -0.75 ps,
first period +3.09 ps above the cycle's mean, fb peaking at 0.655 V; with it, e_k +0.15 ps (at
vctrl 0.39979 V: the dummy's junctions slow the free ring by 0.8 ps), first period +3.78 ps, fb
peaking at 0.638 V. The stage-by-stage delays of the injected cycle against a free one (out rising
to fb falling +2.79 ps, fb falling to m falling +1.62 ps, out falling to fb rising +1.13 ps) stayed
as they were without it.

**Cause.** The load change is not what lengthens the period: fb stays higher than in a free cycle
with the dummy too, and the hand-back itself (m held at the reference's 0.70 to 0.75 V until the
ring-side gate turns on, about 10 ps before fb's mid-supply crossing) goes on putting charge onto
fb while it falls (docs/failures/handback-early-handover.md for the next attempt).

**Fix.** Not kept (4 devices more, no gain).
