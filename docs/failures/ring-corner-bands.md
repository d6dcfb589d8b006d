# ring: the bands did not hold 6.0 GHz at ss and 4.0 GHz at ff

**Seen.** With the locked rows at four corners, the loop bench at ss (N = 24) stopped with
"target 6.000 GHz above band 0 at mid": band 0 ran at 5.92 GHz at the filter's forced mid (0.38 V),
5.74 GHz at ss_cold; at ff no band held 4.0 GHz at mid (band 31 at 4.64 GHz at 0.40 V) (the review
of the issue "Self-calibrating loop at every corner", 2026-12-19). Design runs of the osc bench's
deck at mid control (4/7 of vdd, trap, 2 ps max step, 2026-12-19): code 0 5.92 GHz at ss_cold and
12.54 GHz at ff, code 31 2.11 and 4.83 GHz.

**Cause.** At one code the ring ran 2.1 to 2.3 times as fast at ff as at ss_cold, and the bank
spanned only 2.6x. Most of the spread is the heavily starved pull-up: an lvt device at 4/7 of vdd
carries 2.83x more current at ff than at ss_cold (1-fin DC point, 0.3 V drain), and the bank's
ideal capacitors add 1.22x (C x0.90 against x1.10).

**Fix.** starved_inv: slvt devices and a long slvt floor carrying about half of the pull-up at mid
(1.76x between those corners); the bank spans about 4.5x with a 3.0 fF unit (cap_bank.sp); ring.sp
gives the plan and the measured figures at every corner. What remains: a binary bank's relative step
is largest at the fast end, where 6.0 GHz sits at ss_cold (docs/failures/ring-segment-headroom.md).
