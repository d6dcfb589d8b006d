# lock_sense: the block bench's thresholds and the runs behind the second cut

Moved from the comments of circuits/lock_sense.sp (the circuit keeps the design and its reasons;
the runs are here). The failures these runs belong to: docs/failures/lock-sense-ss.md (the first
cut's fixed delay at ss), docs/failures/lock-sense-dn-clock.md (the override),
docs/failures/lock-sense-keeper.md.

**Design sweeps** (scratch sweeps, tt, 2026-12-19): without the latch's feedback a runt dn pulse
left gd part-way down (0.2 V) and ld_dn read 1 at +20 ps; with equal rvt chains and no capacitor
ld_up was set already at dt = 0 and ld_dn flipped between -20 and -15 ps (the centre about 9 ps to
the DN side). The override's case (block bench, ss header with cwire 0.30 fF, 2026-12-19): with
fb 25 ps late ld_dn read 1 beside ld_up = 1 and both hold runs failed.

**Measured** (benches/blocks/lock_sense.sp: the real PFD in front, ideal 10 ps edges, sel from
35 ps before to 70 ps after the reference edge as at N = 24; thresholds are the fb-minus-ref time
at which the flag flips, mean of the two starting states; "sticky" the difference between them;
changes: T5 to the flag's mid-supply crossing; 2026-12-19):

| corner | ld_up above | ld_dn below | flags change after the reference edge |
|---|---|---|---|
| tt | +8.59 ps (sticky 0.47 ps) | -10.39 ps (sticky 0.63 ps) | 73 to 82 ps |
| ss | +13.36 ps (sticky 1.25 ps) | -13.28 ps (sticky 1.41 ps) | 98 to 102 ps |
| ss_cold | +10.47 ps (sticky 0.78 ps) | -12.89 ps (sticky 0.94 ps) | 89 to 95 ps |
| ff | +6.33 ps (sticky 0.31 ps) | -8.36 ps (sticky 0.31 ps) | 59 to 71 ps |
| tt, cwire 0.30 fF | +7.73 ps (sticky 0.94 ps) | -10.63 ps (sticky 1.09 ps) | 90 to 97 ps |
| ss, cwire 0.30 fF | +10.94 ps (sticky 2.97 ps) | -13.59 ps (sticky 3.91 ps) | 122 to 143 ps |

Without the override the figures at 0.15 fF were the same within 0.35 ps (ld_dn rose 41 ps after
the edge at tt), but at ss with 0.30 fF both hold runs failed. At every corner both flags read 0
at dt = 0 from both starting states, and both hold runs (+-25 ps) held every flag through 4 ns with
sel low and changed it at the next injection. With the override, when the DN flop samples a 1
while ld_up is still 1 from the cycle before, ld_dn rose 77 ps after the reference edge at tt,
143 ps at ss with the doubled loads.

Command: `cd F && cp HEADER header.sp && ngspice -b benches/blocks/lock_sense.sp`, F a scratch
folder, HEADER the corner's models, .temp and .param lines as signoff writes them (the four corners
of signoff/rotrak.limits.toml, cwire 0.15 fF unless given), branch ls, 2026-12-19.

First cut, fixed delay after the gated reference edge: tt +10.78 / -11.88 ps, ss +28.8 / -24.3 ps
with ld_dn set at dt = 0, ff +3.67 / -4.38 ps.

**Load on the PFD + pump pair** (a scratch copy of benches/blocks/pfd_cpump.sp, code 17, charge at
dt = -10 and +10 ps, the bench's zero-charge line; tt, 2026-12-19): input time difference for zero
net charge -0.674 ps without the block, -1.224 ps with the first cut, -1.399 ps with this one (run
before the override was added; it loads no PFD node); charge per ps of input difference between
those two points 9.15 / 9.31 / 9.33 aC/ps.

**Moved from the circuit's comments** (circuits/lock_sense.sp now gives each reason in a line or
two; the figures are of the block bench runs above unless said):
- The flags change 60 to 105 ps after the reference edge (145 ps at ss with the doubled wire
  loads); the thresholds scale with the corner's gate speed, about 0.75 times tt's at ff and 1.4
  times at ss.
- A threshold at the window's edge makes "32 good cycles" mean "32 cycles within +-10 ps"; the
  loop's static phase error that a threshold well below 10 ps would count as bad cycles is about
  5 ps (README "Results", as the comment quoted it).
- Why latched: the PFD's pulses are about 20 ps at tt and dn's is a runt at its shortest (0.55 V
  peak at tt with fb 20 ps late); without the feedback such a pulse left gd part-way down (0.2 V),
  so that the DN clock came late, as sel fell, and sampled gu while it was being precharged
  (ld_dn = 1 at +20 ps, tt).
- slvt chains: an rvt chain with the capacitor on the first node clocked the flop only as sel fell
  at ss.
- The first cut's fixed delay was a 1-fin rvt stack discharging a capacitor; sel falls 70 ps after
  the reference edge and cut its discharge part-way; with a slow clock edge the TSPC's stage 1 had
  not recovered from a dn pulse at the sample, and stage 3 and the keeper latched a wrong value
  for hundreds of ps (docs/failures/lock-sense-ss.md).
- The override's case: at ss with 0.30 fF dn crossed mid-supply only 30 ps after fb, so that with
  fb 25 ps late the DN clock came after sel had fallen.

**No DC operating point at ss_cold** (moved from a comment of benches/blocks/lock_sense.sp): the
PFD in that deck has no DC solution at ss_cold, gmin and source stepping both fail, with either
cut of this block (2026-12-19); so every run of the deck starts from the initial conditions, after
a 10 ps transient that brings up the supply.
