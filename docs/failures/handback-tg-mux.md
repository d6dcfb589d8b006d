# hand-back: clocked-inverter mux with its data devices at the rails shortened the first period

**What failed.** First cut of the mux without a shared node (inj_mux.sp): two clocked inverters
onto y, each a stack of data PMOS at vdd, enable PMOS, y, enable NMOS, data NMOS at vss (3 fins
each). The TG mux's disturbance of fb went away (out rising to fb falling in the injected cycle
+0.46 ps against a free cycle, +2.74 ps with the TG mux), but the first output period after the
injected edge came 3.23 ps SHORT (e_k -0.28 ps), y rising 1.67 ps and fb rising 1.29 ps early.

**Figures**: scratch decks made from the handback bench's deck (ring + divider + select gate + PFD
load + output buffer into 20 fF, ideal control and reference, 0.8 ps max step throughout), N = 24,
band 8, tt, 2026-12-19, vctrl 0.410 V; /tmp/hbdiag, not kept in the project. A first run at the
TG mux's control (0.3976 V) gave a first period 35 ps short: that ring ran 2.7 % slower, so the
reference edge came before sel and the injections followed sel; not a figure of the mux.

**Cause.** While the ring side is disabled with fb low, the node between its data PMOS (on) and
its enable PMOS (off) charges to vdd; at the hand-back the enable PMOS turns on while y is low
and shares that charge with y, which then starts its rise from above ground: y rises early.

**Fix.** Enable devices at the rails, data devices at y: at the hand-back fb is high, so the
data PMOS cuts the inner node off from y, and nothing is shared. With that order
(same run setup, vctrl 0.40565 V): first period +1.79 ps at e_k -2.31 ps (the TG mux: +3.09 ps
at e_k -0.75 ps). The clocked-inverter mux was not kept in the end
(docs/failures/handback-mux-static-phase.md).
