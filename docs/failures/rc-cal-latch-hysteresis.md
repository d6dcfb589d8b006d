# rc_cal: a NAND latch on the StrongARM's outputs gives the comparator a hysteresis

**Seen** (2026-12-19, build/scratch comparator test: rc_cal's StrongARM and latch alone, c and vth
from ideal DC sources, the flip point found by bisection on c - vth after a decision of either
sign; tt, ss, ss_cold, ff headers): the decision flipped at c - vth = -6.9 mV after q = 1 and
+5.6 mV after q = 0 at tt (ff -8.8 / +6.4 mV), about one trim code each way.

**Cause.** oa and ob drove a NAND2 set-reset latch (and a NAND for the discharge) directly. An
NMOS input of a NAND whose other input is high sees its channel inverted, one whose other input is
low does not: so the latch's state set unequal loads on oa and ob, and the side with less load
won the next race.

**Fix.** Two equal inverters (oa -> pa, ob -> pb), both in the same state at every clock edge, and
a NOR2 set-reset latch on pa, pb. Same test: the flip point is within 0.02 mV (the bisection's
resolution) after either decision, at all four corners.
