# rc_cal: the rising replica pumps the StrongARM's inner node (a 6 to 9 mV offset)

**Seen** (2026-12-19, build/scratch scripts on rc_cal alone, corner headers as signoff writes
them): with the latch fixed (rc-cal-latch-hysteresis.md) the comparator had no offset with DC
inputs, but in the running replica q flipped only where c was 6.2 mV (ss) to 9.2 mV (ss_cold)
above vth at the middle of the deciding edge: the SAR boundary at tt fell below code 10 instead of
near 12.5.

**Cause.** Without resets of the inner nodes xa, xb, they float while ref is low once the output
resets have charged them to about vdd - Vth. c ramps by 0.35 V in each charging phase and NCA's
gate-drain capacitance carries it onto xa: 0.70 V on xa against 0.64 V on xb before the edge (ss),
so the c side started its race late. A first guess, that the discharge (started by the decision
itself) disturbed the latch, was tried first: the discharge was moved to 200 ps after the edge
(ref through an RC); the offset stayed at 6.2 mV.

**Fix.** pmos resets NCR3/NCR4 of xa and xb while ref is low (two devices). Offset in the running
replica afterwards: -0.56 mV (tt), -0.57 (ss), -0.58 (ss_cold), -0.21 (ff), a spread of 0.07 code.
The delayed discharge was kept (it cannot reach the latch before it has decided).
