# cpump: static offset from unequal off-edge charge of the UP and DN halves

- Symptom: with equal UP and DN pulses (t = 0, 20 ps each, code 40, out = 0.40 V, tt) the pump
  delivered a net +0.12 fC a event, 5.8 ps of Icp: a static phase error beyond the few-ps budget
  (benches/blocks/cpump.sp, 2026-12-18).
- Cause: with switches in the sources, after a switch opens its source node (ua, da) keeps
  discharging through the current device into out until the device cuts off. The UP half has
  about twice the fins on ua (24-fin lvt source, 12-fin switch) as the DN half on da (12 and 6),
  so its off-edge charge is larger.
- Fix: an added 0.7 fF on da (Cda, scaled by cscale). Swept at tt: 0.4 fF gave +2.4 ps, 0.8 fF
  -0.8 ps, 0.7 fF 0.003 ps. Remaining: the offset moves with out (+1.5 ps at 0.25 V, -4.0 ps at
  0.55 V, tt) and with corner (-1.8 ps ss, +0.85 ps ff at 0.40 V).
- Issue 23 (the pump's matching): Cda adds a charge C x (the current device's cut-off voltage),
  which moves with its Vt. A cap from dn to da (Cdk) in its place, with the pairs as here or three
  times larger, did not lower the spread under mismatch and moved the corners' offsets; Cda stays
  (docs/failures/cpump-matching.md).
