# cap_bank: the small bits were mostly wire load

**Seen.** The first cut's bank (unit 0.155 fF; C0 = 0.005 fF of capacitor beside the 0.15 fF wire
load of its switch node, and the x-side junctions of 1-fin switches, about 0.29 fF) stepped
unevenly: near 6 GHz about 7.9 ps for an odd code and 4.2 ps for an even one, largest step 5.4 %
(osc bench in `signoff run signoff/rotrak.toml`, tt, 2026-12-19, figures in the first cut's
cap_bank.sp). With every wire load doubled (0.30 fF) each bit gains 0.15 fF, which is most of bits
0 and 1 and a small share of bit 4, so the bits' weights stop being binary and the bank can step
back at 7 -> 8 and 15 -> 16 (the review of the issue "Self-calibrating loop at every corner").

**Cause.** A bit's weight is its capacitor plus the wire load and junctions of its switch node; with
a unit near the wire load, the fixed parts decide the weights.

**Fix.** The unit is 3.0 fF (capacitor, junctions and wire), bits are 2^i units with switches of
2^(i+1) fins (so the junctions scale with the bit too) and Ci = 2^i x (3.0 - 0.58) fF - 0.15 fF;
the ring is four times as wide to keep its speed (starved_inv.sp, ring.sp). Doubling the wire load
now adds 0.15 fF a bit: the worst step (15 -> 16) moves by U - 3 x 0.15 fF = 0.85 U. Measured
figures at 0.15 and 0.30 fF: ring.sp.
