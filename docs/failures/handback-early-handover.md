# hand-back: handing the mux back before fb falls removed only a third of the first period's excess

**What failed.** Two attempts to hand the mux back to the ring before `fb`'s falling edge, so that
the mux node `m`, held at the reference's level (0.70 to 0.75 V) while `sel` is high, is not
connected to `fb` while `fb` falls (the mechanism the issue proposed: the select gate releases
`sel` once ref and out are high plus about 16 ps, and the mux's gates turn about 8 ps later, within
10 ps of fb's mid-supply crossing at N = 24, tt).

1. `sel_gate` reset on ref AND ck (ck = NOT y, inside the gate) in place of ref AND out: `sel` falls
   once the injected edge has passed the mux (y falling), about one stage earlier. First run:
   the `out` node lost the reset device's 2 fins of gate, the free ring ran 1.4 % faster at the
   same control (164.3 against 166.6 ps a period) and waited 50 ps for each reference edge, so
   the figures did not compare. With a dummy 2-fin gate on `out` to keep its load: first period
   +2.02 ps above the mean at e_k -2.64 ps (without the change +3.09 ps at e_k -0.75 ps).
2. A mux that hands back by itself: a node `hn`, precharged while `sel` is low, discharged by a
   3-device stack when ref, fb and m are all high (the injected edge has passed the mux while fb
   is high), and selb = NAND(sel, hn), so that the ring-side gate turns on about 20 ps after the
   reference edge while `sel` stays high for the PFD (6 devices more). First period +2.98 ps at
   e_k +0.91 ps; the stack's gates on fb and m slowed the free ring by 2 % (170.1 against 166.5 ps
   at the same control) and cut the window's slack to 45.5 ps.

A first run of (2) at the unchanged control showed a first period 40 ps short: the slower ring
was then slow by 2 %, the reference edge came before `sel` and the injections followed `sel`
(a count of 23 in one cycle); the figures above are from a run at a control raised by 10 mV.

**Figures**: scratch decks made from the handback bench's deck (ring + divider + select gate + PFD
load + output buffer into 20 fF, ideal control and reference, 0.8 ps max step throughout), N = 24,
band 8, tt, 2026-12-19; /tmp/hbdiag, not kept in the project.

**Cause.** The timing of the hand-back is one part of the excess (about 1 ps of the 3); `fb`
is already 35 mV higher than in a free cycle before the hand-back (it rises without m's load
and is pushed by m's fast rise through the off gate), and that part stays.
Attempt (1) also shortens `sel` to about 30 ps after the reference edge: the lock-sense block
(lock_sense, session interface) clocks its UP flop from ref AND sel and counts on `sel` lasting
about 70 ps after the reference edge, and in a ring slow enough that the reference edge comes
before `sel` the early release cuts the injected `y` pulse to about 30 ps, shorter than the
starved `out` rise. Attempt (2) keeps `sel`, but its gain is about the same.

**Fix.** Neither kept. The next attempt drove y from two clocked inverters, so that fb only ever
sees two gates and no node held by the reference meets it (docs/failures/handback-tg-mux.md,
handback-mux-ref-coupling.md, handback-mux-static-phase.md).
