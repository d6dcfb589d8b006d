# lock_sense at ss: thresholds three times tt's, and a DN flag set at dt = 0

**Seen.** benches/blocks/lock_sense.sp with the ss header (SS models, 105 C, vdd 0.665 V, R x1.15,
C x1.10, cwire 0.15 fF), 2026-12-19:
- first with the plain NAND(ref, sel) gating: no flag was ever sampled (ld_up read 0 at
  dt = +40 ps, ld_dn 1 at dt = 0): the clock pulse ended with sel (70 ps after the reference edge)
  before the delay capacitor had let it through. Fix then: the gated edge latched until ref (and
  for DN fb) falls.
- with the latched gating: ld_up flips at +28.8 ps (sticky zone 0 ps) and ld_dn at -24.3 ps
  (0.3 ps), against +9.8 and -10.2 ps at tt. The hold runs at +-25 ps then lie inside the
  thresholds and fail. And ld_dn reads 1 at dt = 0 (both starting states) while it reads 0 at
  -20, -10 and -5 ps: not monotonic. Rerun on the same commit (ngspice -b of the bench from a
  folder with the ss header, 2026-12-19): the same +28.83 / -24.30 ps, ld_dn set at dt = 0, and
  both hold runs wrong (the DN flag flipped back to 0 within the 4 ns with sel low).

**Cause** (waveforms of the hold run dt = -25 ps, ss, scratch deck of the bench with the block's
nodes saved, 2026-12-19). Two things, both from the delay D being a 1-fin rvt stack discharging
a capacitor:
- D does not track the PFD. The gated node gd fell from 0.665 V to 0.27 V in the 95 ps from fb's
  edge to sel's fall and was then cut off there (sel falls 70 ps after the reference edge), so the
  clock inverter's output ckd rose slowly, reaching mid-supply about 105 ps after fb's edge,
  against a dn pulse that had ended 75 ps after it. The PFD's set delay and reset pulse grew far
  less than D at ss, so the thresholds grew to +28.8 / -24.3 ps.
- The slow clock edge broke the TSPC flop. Stage 1's pull-up (P(dn)-P(ckd)) was turning off as
  ckd rose, so the stage-1 node ad, pulled low by the dn pulse, had recovered only to 0.29 V at
  the sample; stage 2 then discharged bd only slowly (0.57 V 30 ps after the sample) while stage
  3 was already evaluating, and stage 3 with the keeper latched qd low (ld_dn = 1) although dn
  had been low at the sample. bd went on falling, and 300 ps later the flop's output turned to
  the right value (ld_dn = 0), or, as the clock fell with ref, to either value. A flag read at a
  fixed time after the edge was therefore wrong near the threshold and at dt = 0 (the dn pulse
  then ends closest to the clock), and the hold run's flag changed with no clock.

**Fix** (circuits/lock_sense.sp, "Topology"). The delay is no longer measured from the PFD's
inputs against its reset pulse: each channel latches its own PFD output's rising edge (gu from
up, gd from dn; precharged while sel is low, with a feedback device that holds the node low once
it has crossed the first inverter's threshold, so a runt dn pulse still latches), takes its
clock three slvt inverters later (sharp edge, about 20 to 35 ps), and samples the other channel's
latched node. A flag thus says which of the PFD's two edges came more than a gate delay tau
before the other, and the PFD's set delay and reset pulse drop out. The first cut's override
(ld_up = 1 clears ld_dn) stays: without it, at ss with the doubled wire loads (0.30 fF), dn with
fb 25 ps late crossed mid-supply only 30 ps after fb, the DN clock came after sel's fall and
ld_dn read 1 beside ld_up = 1. Block bench, 2026-12-19 (figures with their runs in
circuits/lock_sense.sp, "Measured"): every check passes at tt, ss, ss_cold and ff, and at tt and
ss with the doubled wire loads; ld_up = ld_dn = 0 at dt = 0 everywhere; the thresholds are within
2.5 ps of symmetric and scale with the corner's gate speed: tt +8.59 / -10.39 ps, ss
+13.36 / -13.28 ps, ss_cold +10.47 / -12.89 ps, ff +6.33 / -8.36 ps.

**Still open.** The thresholds' spread over the corners (a gate delay's): at ss they lie about
3 ps outside the specification's +-10 ps window, so the detector there asks for slightly less
than the criterion (it may claim lock with errors up to about 13 ps). A delay referenced to the
reference period (a replica trimmed by the logic, as rc_cal does for the filter) would hold it;
not made.
