# rotrak planted faults

Each planted fault is a patch in tests/faults/, listed as a `[[fault]]` in the sign-off
configuration with the row that must catch it (specification, section 11). signoff applies the
patch with `patch -p1` to a copy of the project and runs that row alone at every corner the row
names; the bench must run to its figures and print one that misses the limit. The patch's first
lines say that it is a deliberate test bug and what slip it plants. The clean figures are those of
README, "Results", run (a) of 6a045e8 (`.ci/run` on a clean clone, 2026-12-22) where a section says
so. signoff's faults check caught all four in the runs of d328a7b (README, "Results": (a) `.ci/run`
at 0.15 fF and (b) `make wire` at 0.30 fF, 2026-12-22 and 23), as its report.json says:

| fault | caught in (a), 0.15 fF | caught in (b), 0.30 fF |
|---|---|---|
| lpf_trim_bit2_on_r1 | filter_poles 10.4687 % at ss; 3 of 4 corners outside 5 % | 10.5178 % at ss_cold; tt 7.68, ff 5.13 %; ss 0.33 % (its code at 0.30 fF is 1, where bits 1 and 2 are both 0) |
| lpf_c2_on_vctrl | jitter 5.1921 ps at tt, N = 24 | 4.48147 ps |
| lockdet_bad_cycle_weight_one | logic 6 cases | 6 cases |
| sdc_div_period_ns | flow_setup -702.936 ps | -702.936 ps |

## lpf: the trim switch of bit 2 on r1 (row filter_poles)

Patch `tests/faults/lpf_trim_bit2_on_r1.patch`; entry `fails = "spec:filter_poles"`.

**The slip.** In circuits/lpf.sp the switches that short segment 2 of the two trim arrays (NQA2
in R1's, NQB2 in R2's) take their gate from r1 instead of r2. Segment 2 (4 steps of the trim law
k = 0.76 + 0.02 code, 0.08 of the nominal R1 and R2) then follows bit 1: at tt the calibration's
code 12 (bits 2 and 3) leaves it shorted, so the filter runs at k = 0.92 instead of 1.00; at ss
and ss_cold (code 2, bit 1) and at ff (code 27, bits 0, 1, 3, 4) it stays in, 4 steps too many.
The replica rc_cal is not touched, so the calibration still returns the code of the intended law.

**Why a designer could make it.** The ten switch lines differ only in their nodes and their bit;
one typed with its neighbour's bit, and the R2 array's lines copied from R1's, gives this slip in
both arrays. Bits 1 and 2 are the only two bits whose levels differ at every corner's calibrated
code (12, 2, 2, 27), so a switch of one on the other's line moves the filter at all four corners;
segment 2 on r1 moves it by 4 steps, segment 1 on r2 by only 2.

**Which row catches it.** filter_poles (pole_error_pct at most 5 %) at tt, ss and ss_cold; at ff
the pair moves by 4 steps on k = 1.30 and the figure stays within the limit.

Command `signoff sim signoff/rotrak.toml filter --corner C --out build/f-C` on a scratch clone
with the patch applied (`git clone` of the branch, `patch -p1`), 2026-12-22 22:21 to 22:23 UTC,
two runs at once (bench time in brackets; an edited copy of the same lpf.sp gave the same figures
in 49 to 57 s):

| corner | clean (run (a)) | faulted | trim code |
|---|---|---|---|
| tt | 0.2156 % | **8.083 %** (49.4 s) | 12 |
| ss | 2.183 % | **10.469 %** (53.8 s) | 2 |
| ss_cold | 1.993 % | **10.218 %** (48.8 s) | 2 |
| ff | 0.9363 % | 4.797 % (53.6 s), within the limit | 27 |

Also tried (the same command, 2026-12-22) and not kept: the ten trim switches written as
nmos_slvt (bulk vss) in place of pmos_slvt, which would invert the code's sense. The bench exits
before its figures at tt and ff (the AC operating point puts vctrl 9.6 mV and 6.1 mV from the mid
control, against its 5 mV), which is no catch.

## lpf: C2 on vctrl instead of vss (row jitter)

Patch `tests/faults/lpf_c2_on_vctrl.patch`; entry `fails = "spec:jitter"`.

**The slip.** In circuits/lpf.sp the Sallen-Key's capacitor C2 runs from p to vctrl instead of
from p to vss. vctrl is the follower's output and follows p (gain 0.98), so C2 carries almost no
current and p keeps only its parasitic capacitance. The model bench's fit of the filter at tt
puts the pair at -2.261e8 +- j5.313e8 rad/s (92 MHz, Q 1.28) against -1.321e8 +- j9.700e7 rad/s
(26 MHz, Q 0.62) for the clean filter (the pump try below, whose lpf is clean). The resistors'
thermal noise, which C2 rolled off above the pair, now reaches vctrl across the jitter band
(1 to 100 MHz) and peaks near the moved pair.

**Why a designer could make it.** C2's line sits under C1's (`C1 m vctrl`), and the two differ
only in their second node; with the second node copied, the netlist still simulates and the
loop still locks and calibrates.

**How it reaches the jitter** (rotrak noise budget, sections "The loop per reference cycle" and
"The figure"). The ring's noise is reset by the injection each reference cycle and does not
depend on the filter; the pump's and the bias's noise (0.2 % and 0.05 % of the variance) would
have to grow more than a thousandfold to raise the variance fourfold, and a pump of twice the
current (the try below) moved the jitter by 10 %. The vctrl noise enters every period through Kd
and is only band-passed by the tuning loop, so a filter whose noise no longer rolls off inside
the band raises the filter's part (35.6 % of the variance in the noise budget's sign-off
figure). The vctrl noise of the budget's filter deck (tt, trim 12, `.noise` of v(vctrl)),
clean against faulted: 53.1 / 62.3 nV/rtHz at 10 MHz, 43.6 / 103.1 at 31.6 MHz,
16.1 / 292.9 at 100 MHz; in the faulted filter R2's base resistor R2B alone gives 39 % of it at
10 MHz and 61 % at 100 MHz (the same deck with C2 restored and with the slip, ngspice,
2026-12-22).

**Which row catches it.** jitter (model.jitter_ps at most 4 ps, tt, N = 24). Command
`signoff sim signoff/rotrak.toml model --corner tt --at ndiv=24 --out build/m-tt` on a scratch
clone with the patch applied (`git clone` of the branch, `patch -p1`), 2026-12-22 22:21 to
22:28 UTC: 431.1 s for the command, bench_minutes 7.16 (an edited copy of the same lpf.sp, 22:12 to 22:19 UTC, gave
the same figures to the last digit in 421.9 s, bench_minutes 7.00):

| figure (tt, N = 24) | clean (run (a)) | faulted |
|---|---|---|
| jitter_ps | 1.995 | **5.192** |
| parts of the faulted jitter | | ring 1.747 ps (11.3 %), filter 4.877 ps (88.2 %), bias 0.338 ps (0.4 %), pump 0.091 ps (0.0 %) |
| bw_mhz | 11.34 | 7.809 (within 7 to 13) |
| peaking_db | 0 | 0 |
| step_settle_ns | 49.07 | 49.07 |
| lock_time_us | 3.74 | 3.736 |

The logic's codes in the faulted run (band 6, pump code 33, trim 12) are those of the pump try's
run below, whose lpf is clean, and the bench printed every figure of the N = 24 run
(step_check_pct 1.71).

**Other slips tried for this row** (the same command, 2026-12-22), which did not catch it:

- C2 at 5 fF in place of 50 fF (a dropped digit): the model bench fails before its figures (the
  forcing solve: "the model's settle time does not fall as gfmp rises"; the filter's pair at
  -1.905e8 +- j3.597e8 rad/s), which is no catch.
- The pump DAC's bit 5 sink at twice its weight (N5a nfin=8 in circuits/cpump.sp; code 63 gives
  47.85 uA against 32.50): jitter_ps 2.194 (within), while the same run misses bandwidth
  (21.68 MHz against at most 13) and peaking (2.02 dB against at most 0.1), 6.95 min.

## Logic: lockdet_bad_cycle_weight_one

Patch tests/faults/lockdet_bad_cycle_weight_one.patch, `fails = "spec:logic"` (row logic:
logic.failures = 0; the logic bench, `no_corners`, row at tt only).

The slip: in rtl/rotrak_lockdet.sv the leaky loss count adds 1 for a bad cycle
(`bucket <= bucket + 5'd1`) where it should add LOSS_BAD = 4, i.e. the count's step written as a
plain increment. The compare that ends lock (`bucket + LOSS_BAD >= LOSS_LEVEL`) and the leak of 1 a
good cycle are left as they are. The detector then misses loss of lock: at one bad cycle in two
the count goes 1, 0, 1, 0 ... and never reaches the level, and a held error or stopped comparisons
take 13 bad cycles, not 4, to drop the flag.

Caught by these named scenarios of the logic bench (each in its list of scenarios):

| scenario | clean | faulted |
|---|---|---|
| loss_of_lock_and_relock | pass: held error dropped the flag after 7 cycles | MISS: after 16 cycles (limit 10) |
| loss_of_lock_criterion | pass: one bad in two drops the flag (falls 1) | MISS: falls 0 |
| stopped_comparisons_divider_stalled | pass: flag dropped 7 cycles after the stop | MISS: 16 cycles (limit 10) |
| stopped_comparisons_injection_off | pass: 7 cycles | MISS: 16 cycles |
| stopped_comparisons_flags_stuck_0 | pass: 7 cycles | MISS: 16 cycles |
| loss_of_lock_one_bad_cycle_in_six | pass: leaky count up to 4, flag held | MISS on its premise: leaky count up to 1 (the flag held) |

Every other scenario passes in the faulted copy (cases = 34, every listed scenario ran once), so
the bench runs to its figures and the row misses on failures alone.

Figures (row logic at tt, the row's only corner):

- Clean, 2026-12-22 22:06 UTC, tree at 6052087: `signoff sim signoff/rotrak.toml logic --corner tt
  --out build/lf-clean`: failures = 0, cases = 34 (row logic met, row logic_cases met); 3.2 s.
- Faulted, 2026-12-22 22:07 UTC, a clone of the tree at 07ae41a with the patch applied (`patch
  -p1 < tests/faults/lockdet_bad_cycle_weight_one.patch`, `../shared` copied beside it): `signoff
  sim signoff/rotrak.toml logic --corner tt --out build/f-tt`: failures = 6, cases = 34 (row logic
  missed: 6 cases, at most 0; row logic_cases met); 2.8 s. The patch's first lines say it is a
  deliberate test bug and name the slip; `patch` takes them as leading garbage.

The planted bugs of the logic bench's own test (tests/cases/logic_bugs/) include a loss count
that never leaks (caught by loss_of_lock_one_bad_cycle_in_six alone); this fault is the other
side of the same count, its bad cycle's weight, and is caught by six scenarios.

## Flow constraints: sdc_div_period_ns (row flow_setup)

Patch `tests/faults/sdc_div_period_ns.patch`; entry `fails = "spec:flow_setup"`.

**The slip.** flow/rotrak_ctrl.sdc creates div with `-period 1.0`: the divided clock's period
written in ns, as the register map page's timing record first gave it, where the asap7 flow's SDC
is in ps. div is then constrained to 1 ps, and every div-clocked path of the counter misses setup.

**Why a designer could make it.** The asap7 platform is the one kit here whose SDC is in ps; the
record of the timing (docs/registers.md, "Timing the flow must hold") was written in ns, and its
lines read like SDC.

**Which row catches it.** flow_setup (worst setup slack at the slow corner, at least 0 ps). The
layout's fault of the specification has no place on ASAP7 (nothing analog is drawn and the
project has no layout of its own), so this one stands in its place.

Runs (the flow bench, `no_corners`):
- Faulted, `signoff sim signoff/rotrak.toml flow --out build/fl-fault` on a copy of the tree with
  the patch applied, 2026-12-22 22:28 to 22:36 UTC: setup_slack_ps -702.94, hold_slack_ps -5.13,
  drc_violations 0, 4479 cells (the repair's buffers); 8.1 min. The clean flow in the same minutes
  (`signoff sim signoff/rotrak.toml flow --out build/fl-sim`): setup 126.18 ps, hold 19.48 ps,
  0 markers, 4430 cells; 7.1 min.
- signoff's faults check in run (a) (`.ci/run` on a clean clone of d328a7b, 2026-12-22): caught
  by spec:flow_setup, -702.936 ps; the faulted run took 526 s. The same figure in make wire's run (b).
