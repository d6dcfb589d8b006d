# rc_cal: the output latch has no defined state at the operating point (tt, 0.665 V)

**On main** since 2026-12-22 (second stop): the latch's reset and the SAR decks' start came back from branch i23-bench after the loop at ff, N = 16 and 24 ran at main's pace with them (docs/failures/issue23-main-cut.md, "Brought back").

**What failed.** The review of main at 96f7e64 ran the loop bench at tt, 0.665 V, N = 24 (a
held-out condition inside the specified range): it stopped in the RC calibration's SAR
(benches/lib/rccal.py) with "ngspice reported 'singular matrix'" at the operating point of a step
deck (node n.xrc.nsp2#di), which ngspice's gmin stepping then resolved; rc_cal's set-reset latch
sat at q = qb = 0.328 V there. The same stop, on the same design: `signoff sim
signoff/rotrak.toml filter --corner tt --at vdd=0.665 --out build/filter-tt0665-before`
(2026-12-22, on 96f7e64): "singular matrix" in step 2 (code 12), "check nodes n.xrc.nsp2#di and
vdd#branch".

**Cause.** Each SAR deck held en = vdd from t = 0 with the reference low. The operating point
then has the comparator in reset (oa = ob = vdd), so both of the NOR2 latch's inputs pa, pb are
low: the latch holds, and its symmetric point q = qb is as much a solution of the DC equations as
its two stable states. Which one Newton reaches depends on the supply and the corner; at tt,
0.665 V it came to the metastable one, where the matrix goes singular. On a chip the latch powers
up in some state; nothing in the circuit said which.

**Fix (circuits/rc_cal.sp, benches/lib/rccal.py).**
- A reset of the latch: NSR, a pmos_rvt nfin=4 from vdd to qb with its gate on en. cal_en is 0
  from the sequencer's reset, so at power-up and whenever the block is idle the latch is in one
  state, q = 0 (qb = vdd); off while en = 1. One device; it sits after the output inverters, so
  the comparator's loads (oa, ob) are unchanged.
- The SAR's step deck starts as the chip does: en low in the operating point (the latch reset),
  rising at 0.1 ns through the bit driver's measured output resistance (bitdrive.CELL); the first
  reference edge moved from 2 ns to 6 ns, so that the threshold divider (1.44 ns) has settled
  (4.1 time constants before the first edge, 9.6 before the deciding one). Every step's deck is
  15.5 ns long (11.5 before).
- Checked in scratch decks built from that run's step decks (tt, 0.665 V, `build/scratch`):
  operating point q = 0.1 uV, qb = 0.665 V; a latch at q = 0.665 V (code 8 decided) goes to q = 0
  within 1.4 ns of en's fall.

**Seen also: the mismatch bench's operating point.** benches/mismatch.py's op_deck (bias, idle
pump, refbuf and the idle rc_cal with cal_en low), whose node voltages start its slice's
transient through .ic lines, put the latch at the same point with no warning: q = qb = 0.3276 V at
tt, 0.665 V and 0.3560 V at tt, 0.735 V with HEAD's rc_cal; with NSR q = 0.1 uV and qb = vdd at
both (a scratch script that writes that deck with op_deck, build/scratch/opcheck.py, tt headers
as the filter bench writes them at those supplies, 2026-12-22). The other deck builders start
from 0 V with the supply ramped (coredeck, closed and free drivers, handback, osc, model_meas:
an operating point at vdd = 0 has one solution), or hold no rc_cal (lock_sense's block bench,
the noise budget, the model deck's behavioural replica).

**Results** (2026-12-22; `signoff sim signoff/rotrak.toml filter --corner C [--at vdd=V] --out
build/...` on the change).
- Filter bench at the four corners: rtrim code and pole error tt 12, 0.2156 %; ss 2, 2.1832 %;
  ss_cold 2, 1.9931 %; ff 27, 0.9363 %: the codes and errors of the README's CI run on 0457ba5
  (0.2156, 2.183, 1.993, 0.9363). At tt every SAR step's replica and threshold at the deciding
  edge equal those on 96f7e64 to 0.1 mV (build/filter-tt-before against build/filter-tt-a1), and
  at ff too (build/filter-ff-before, the same command in an archive of 96f7e64). There the last
  step (code 27, q = 1) has the replica 0.1 mV above the threshold, where q flips 0.2 mV below
  it: about 0.06 code of margin, the same before and after.
- tt, 0.665 V: code 12, 0.3501 %, no singular matrix in any step (it stopped on 96f7e64);
  tt, 0.735 V: code 12, 0.179 %.
- The loop bench at tt, 0.665 V, N = 24 (`signoff sim signoff/rotrak.toml loop --corner tt --at
  ndiv=24 --at vdd=0.665 --out build/loop-tt-0665`, on 630e406, 0.15 fF, 2026-12-22 07:46 to
  08:42 UTC, 47.7 min of simulation beside one other run): lock 1 (lock at 58.1 ns), spur
  -45.75 dBc, step_match 2.41 %, static phase 0.58 ps, power 0.351 mW, trim code 12, no step-trap
  retry; the review's copy with the singular point accepted gave -45.7 dBc, 2.4 % and 0.58 ps.
- The loop bench at tt, 0.735 V, N = 16 (`signoff sim signoff/rotrak.toml loop --corner tt --at
  ndiv=16 --at vdd=0.735 --out build/loop-tt-0735-n16`, on 630e406, 0.15 fF, 2026-12-22 08:13 to
  09:05 UTC, 44.1 min of simulation beside one other run): lock 1 (at 50.1 ns), spur -43.97 dBc,
  step_match 12.64 %, static phase 1.28 ps, power 0.460 mW, trim code 12, no retry.
- The filter bench at ss, 0.735 V (code 2, 1.6286 %) and ff, 0.665 V (code 28, 1.427 %): no
  singular matrix in any SAR step.
- The model bench at tt, 0.665 V, N = 24 (`signoff sim signoff/rotrak.toml model --corner tt --at
  ndiv=24 --at vdd=0.665 --out build/model-tt24-0665`, on 9151210, 2026-12-22): trim code 12,
  jitter 2.687 ps, bandwidth 10.05 MHz, cold start 3.77 us; its only singular matrices are the
  ones its decks accept by design, each resolved by gmin stepping: the cap banks' switch nodes in
  the ring's DC points and the pump's node pd in the UP-alone point (floating nodes at DC, not a
  latch).
- The lock_sense block bench's operating point (op_deck without rc_cal: bias, pump, refbuf), in
  the scratch script build/scratch/opcheck_ls.py at tt, 0.665 and 0.735 V: no singular matrix.

**On main** (2026-12-22, second stop): the loop bench at tt, 0.665 V, N = 24 in a clone of main
with 908c60c's files (this latch reset, lock_sense's new cut, the N = 16 step; main's select gate
before its xb keeper): `signoff sim signoff/rotrak.toml loop --corner tt --at vdd=0.665 --at
ndiv=24 --out build/tt0665-24`, 13:22 to 14:00 UTC beside eight to ten other runs: lock 1, spur
-47.76 dBc, step_match 2.33 %, static phase 1.29 ps, power 0.351 mW, trim code 12, band 4,
pump code 24: it runs to its figures there. Not run with 4dc6fed's select gate (its keeper).
