# lock_sense: the sample came before sel's precharge only by timing; the two channels differed

**Find** (issue "A pump that matches, lock sensing that holds by construction, and benches that
run wherever the specification reaches"; docs/failures/lock-sense-sel-release-margin.md). In the
cut before this one each channel's latch node (gu, gd) was precharged by P(sel) as soon as sel
fell, and each flop sampled the other channel's latch node on a clock that came a fixed chain
after its own input. Nothing tied the two: at ss, 0.30 fF the UP clock cku came about 77 ps after
refc and sel fell about 84 ps after it (an estimate from two benches), and a later cku would have
sampled gd while it was being precharged, which reads ld_up = 1 (a false bad cycle) in lock. The
two channels were different circuits (Cmu 0.6 fF on a 1-fin chain against Cmd 1.1 fF on a 2-fin
chain), sized apart to centre the window on the PFD and pump's zero-charge point; the DN
threshold spread from -6.1 to -15.4 ps over the corners. The block bench took sel from an ideal
source (70 ps after refc), so it could not see the margin.

**Fix** (circuits/lock_sense.sp).
- Each latch node's set is N(in) in series with N(sel): an input can start a channel's clock only
  while sel is high.
- The node that channel X's flop samples (gY) is precharged through P(seld) in series with
  P(mX) || P(ckXb): only once sel has fallen (seld: sel through two inverters) and channel X has
  either not started (mX low) or has clocked (ckXb low, after its clock's edge). A clock started
  in the window therefore holds off the precharge of what it samples until its own edge has
  passed: a late clock waits for nothing but itself, whatever sel's timing.
- The comparison sign ld_cmp toggles on cku's falling edge (ckub's rise), which comes after the
  window's precharge; so cku and ckd carry the same load, and ld_cmp still changes once in every
  window in which cku rose.
- The two channels are one circuit: latch 4-fin slvt set and foot, chain 1 + 1 + 2 fins slvt with
  Cm on the first node, the same flop. The PFD's dn comes one transmission gate later than up
  with about twice up's rise time; at the zero-charge point (from the bench below) dn's rise at
  the block lies within a ps of up's, and the 4-fin set, which trips the latch early in its
  input's rise, answers dn's slower edge almost as soon as up's (0.3 ps later at tt, against 1.1
  ps with 2-fin stacks; probe runs at tt, below).
- The override (ld_up = 1 clears ld_dn) stays: a ring so late that dn never rises while sel is
  high leaves the DN flop unclocked.

**The bench** (benches/blocks/lock_sense.py) now takes sel from the real select gate, wired as in
the core (clk = the ring's y, out, fb, ref = refbuf's refs, inj_en high, `last` a source timed from
the ring's own edges), with the ring opened at its fb stage and its load copy as the mismatch
slice builds them; outd's high and low times and fb's delay are the ring's own, measured by
pilots. It checks in every window that each clock that sampled a low latch node did so before
that node's precharge began (premise_ps, the least margin), and prints sel's fall after refc.
At ss a cycle that follows one with the ring late has fb up to 17.5 ps later than placed (fb's
rise carries the cycle before it); the figures use the measured dt throughout.

**Runs** (`signoff sim benches/design.toml lock_sense --corner C [-D wire_ff=0.30] --out
build/ls-C-W`, 2026-12-22, two at a time beside other helpers' simulations; thresholds about the
bench's zero-charge point):

RESULTS

**Tries.**

TRIES
