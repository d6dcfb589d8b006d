# lock_sense at ss: thresholds three times tt's, and a DN flag set at dt = 0

**Seen.** benches/blocks/lock_sense.sp with the ss header (SS models, 105 C, vdd 0.665 V, R x1.15,
C x1.10, cwire 0.15 fF), 2026-12-19:
- first with the plain NAND(ref, sel) gating: no flag was ever sampled (ld_up read 0 at
  dt = +40 ps, ld_dn 1 at dt = 0): the clock pulse ended with sel (70 ps after the reference edge)
  before the delay capacitor had let it through. Fix: the gated edge is latched until ref (and
  for DN fb) falls (lock_sense.sp, "Topology").
- with the latched gating: ld_up flips at +28.8 ps (sticky zone 0 ps) and ld_dn at -24.3 ps
  (0.3 ps), against +9.8 and -10.2 ps at tt (the delay D is a 1-fin rvt stack discharging a
  capacitor, which slows down at ss far more than the PFD's reset pulse, partly slvt). The hold
  runs at +-25 ps then lie inside the thresholds and fail. And ld_dn reads 1 at dt = 0 (both
  starting states) while it reads 0 at -20, -10 and -5 ps: not monotonic.

**Cause.** The corner dependence: D does not track the PFD's own delays. The DN flag at dt = 0:
not found (not yet looked at with waveforms).

**Open.** D made of devices that track the PFD's reset path (or trimmed by the logic), and the
DN channel's read at dt = 0 at ss; the hold runs' offsets should follow the corner's thresholds.
