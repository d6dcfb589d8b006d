# rotrak

rotrak is an injection-locked ring clock multiplier (a multiplying delay-locked loop, MDLL) for the
transmit serializer of a serial link, on the ASAP7 kit at 0.7 V +-5 %, 0 to 105 C: a 250 MHz
reference in, 4.0 GHz (N = 16) or 6.0 GHz (N = 24) out. A three-stage current-starved ring takes a
clean reference edge in place of every Nth edge of its own, so its jitter cannot build up beyond N
cycles; a frequency-tracking loop (a PFD gated by the select window, a charge pump with a 6-bit
current DAC, a third-order filter) trims the ring so that the injected edge lands where the ring's
own would have. The loop is designed by pole-zero positioning on a third-order Gaussian closed
loop, and the filter is derived from it (docs/architecture.md, "Loop design values").

It calibrates itself: the logic (`rtl/`: sequencer, lock detector, stored codes, registers) trims
the filter's time constants against the reference through an RC replica, searches the band,
measures Kd and sets the pump code. Every row runs at the four corners of the locked limits (tt,
ss, ss_cold, ff): a behavioural model (`model/`: Verilog-A ring, filter, pump, PFD and select gate,
the real logic through d_cosim) gives the start-up, mode-change, bandwidth and step rows, with a
noise budget for the jitter; the whole transistor loop gives lock, spur, power, static phase and
the step against the model; `make wire` reruns every row with the wire loads doubled. The logic's
OpenROAD flow, the planted faults and the datasheet come with a later issue (`signoff/pending`
lists all that is open).

## Block diagram

```
 ref (250 MHz, through a clock buffer) --> refbuf --refc--> inj_mux, pfd (one edge for both)
                                                  --refs--> sel_gate, rc_cal, lock_sense
          +-------------+  selm  +------------------------------+   out   +--------+
 last --->|  sel_gate   |------->| ring                         |----+--->| outbuf |--> clk_out
          | (set on y;  |        |  inj_mux -> y                |    |    +--------+    (20 fF)
          |  selm off on|  sel   |  starved_inv -> out          |    |
          |  ref & fb,  |---+    |  starved_inv -> fb           |    |
          |  sel on     |   |    |  cap_bank b[4:0] on out, fb  |    |
          |  ref & out) |   |    +------------------------------+    |
          +-------------+   |        ^ vctrl        | fb             |
                ^           v        |              v                |
   +------------+----+   +-----------------+  up/dn   +-------+  iin  +--------------------+
   | divider /16 /24 |   | pfd, gated by   |--------->| cpump |------>| lpf: integrating C |
   | (TSPC, nsel)    |   | sel (ref vs fb) |    |     | c[5:0]|       | + Sallen-Key       |
   +-----------------+   +-----------------+    |     +-------+       | biquad; r[4:0] trim|
        ^ out    | div                          v         ^ vbn vbp   | forced fmid/flo/fhi|
        |        |                       +------------+   |           +---------+----------+
        +--- out |                       | lock_sense |   |                     |
                 |                       +------------+   |                     +--> vctrl
                 |                          | ld_up ld_dn ld_cmp
                 |        +--------+        |         +------+
                 |        | rc_cal |--cal_q-+         | bias | (beta multiplier, bias_en)
                 |        +--------+ (RC replica, r[4:0], cal_en)
                 v            ^                 v
          +------------------------------------------------------------------+
          | rotrak_ctrl (rtl/): sequencer, lock detector, stored codes, APB   |
          | registers; clocked by ref -> band, icp, rtrim, nsel, inj_en,      |
          | bias_en, fmid/flo/fhi, cal_en, div_rstb; locked, cal_fail         |
          +------------------------------------------------------------------+
```

The PFD takes ref and fb each through a copy of the mux path that its edge stands for (circuits/pfd.sp,
"Front end"). The timing of the injection (which edge opens the select window, which releases it, what the PFD
compares) is in docs/architecture.md, "Ring and injection timing"; ports are those of the blocks
page, with the changes recorded in docs/blocks.md; the register map, the sequencer's states and the
start-up timing are in docs/registers.md.

## Results

Status: **not signed off** (SIGNOFF OPEN). Open: the flow rows (not built) and the stretch row
static_phase_mismatch (missed); signoff/pending lists every open item. The table is of these
runs of 4dc6fed, whose circuits, benches and logic main has (later commits change docs,
comments, among them rtl/rotrak_lockdet.sv's, and signoff/pending):

- (a) `.ci/run` on a clean clone of 4dc6fed (shared/ copied beside it, CI=true, an empty HOME,
  nothing else on the machine; `time bash .ci/run`), 2026-12-22 14:02:07 to 14:40:07 UTC, 38 min
  0 s: **SIGNOFF OPEN**.
- (b) `make wire` in the same clone right after (a), 14:41:23 to 15:33:13 UTC, 51 min 50 s:
  **SIGNOFF OPEN**, beside three to five design runs (the mismatch bench's split by block and a
  pump attempt, signoff/pending).

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-22 (README, "Results", says what the runs were), both SIGNOFF OPEN. Runs: (a) .ci/run on a clean clone of 4dc6fed, 2026-12-22 14:02 to 14:40 UTC; (b) make wire in the same clone, 14:41 to 15:33 UTC [0.30 fF]. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners. Each cell: the figure at 0.15 fF / at 0.30 fF (the doubled wire load).

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.379 (a) / 1.331 (b) | 0.9128 (a) / 0.8776 (b) | 0.941 (a) / 0.9086 (b) | 2.091 (a) / 2.02 (b) |
| band_high | - | >= 6.3 GHz | 10.41 (a) / 9.61 (b) | 7.292 (a) / 6.716 (b) | 7.957 (a) / 7.32 (b) | 14.01 (a) / 12.98 (b) |
| band_overlap | - | >= 3 % | 50.63 (a) / 46.56 (b) | 53.61 (a) / 52.44 (b) | 50.03 (a) / 48.71 (b) | 50.64 (a) / 48.62 (b) |
| filter_poles | - | <= 5 % | 0.2156 (a) / 0.9016 (b) | 2.183 (a) / 0.3287 (b) | 1.993 (a) / 2.09 (b) | 0.9363 (a) / 0.5165 (b) |
| lock | N = 16 | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| lock | N = 24 | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| spur | N = 16 | <= -30 dBc | -44.4 (a) / -41.97 (b) | -38.77 (a) / -36.12 (b) | -46.95 (a) / -42.89 (b) | -42.45 (a) / -41.56 (b) |
| spur | N = 24 | <= -30 dBc | -47.28 (a) / -46.28 (b) | -42.99 (a) / -37.9 (b) | -40.41 (a) / -47.3 (b) | -40.3 (a) / -42.54 (b) |
| power | N = 24 | <= 6.5 mW | 0.4068 (a) / 0.4129 (b) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 6.58 (a) / 5.694 (b) | 6.821 (a) / 4.262 (b) | 2.922 (a) / 3.512 (b) | 11.19 (a) / 9.309 (b) |
| step_match | N = 24 | <= 20 % | 4.133 (a) / 1.912 (b) | 2.34 (a) / 1.881 (b) | 2.601 (a) / 1.774 (b) | 6.007 (a) / 3.202 (b) |
| static_phase (stretch) | N = 16 | <= 4 ps | 1.702 (a) / 2.278 (b) | 2.771 (a) / 3.724 (b) | 1.34 (a) / 1.656 (b) | 1.879 (a) / 2.577 (b) |
| static_phase (stretch) | N = 24 | <= 4 ps | 1.096 (a) / 1.613 (b) | 1.867 (a) / 2.901 (b) | 0.06578 (a) / 0.314 (b) | 1.712 (a) / 2.361 (b) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 14.51 (a) / 18.56 (b) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 10.77 (a) / 9.988 (b) | 10.15 (a) / 9.893 (b) | 8.582 (a) / 8.816 (b) | 11.41 (a) / 9.828 (b) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 10.45 (a) / 11.45 (b) | 11.62 (a) / 10.72 (b) | 7.743 (a) / 7.622 (b) | 9.768 (a) / 11 (b) |
| cold_start | N = 16 | <= 5 us | 3.748 (a) / 3.768 (b) | 3.764 (a) / 3.764 (b) | 3.76 (a) / 3.752 (b) | 3.728 (a) / 3.752 (b) |
| cold_start | N = 24 | <= 5 us | 3.74 (a) / 3.72 (b) | 3.756 (a) / 3.764 (b) | 3.796 (a) / 3.748 (b) | 3.748 (a) / 3.74 (b) |
| mode_change | - | <= 600 ns | 216 (a) / 232 (b) | 228 (a) / 228 (b) | 260 (a) / 220 (b) | 216 (a) / 216 (b) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) / 53.1 (b) | 49.1 (a) / 53.1 (b) | 53.1 (a) / 53.1 (b) | 49.1 (a) / 49.1 (b) |
| step_settle | N = 24 | <= 150 ns | 49.08 (a) / 49.08 (b) | 49.08 (a) / 49.08 (b) | 57.08 (a) / 53.08 (b) | 49.08 (a) / 49.08 (b) |
| jitter | N = 24 | <= 4 ps | 2.041 (a) / 1.627 (b) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| uncovered_low | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| uncovered_high | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| logic | - | <= 0 cases | 0 (a) / 0 (b) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 34 (a) / 34 (b) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - / - | n/a | n/a | n/a |
<!-- results table: end -->

Every row but the two open ones is met at every corner-mode at both loads (the binding rows:
band, filter, lock, spur, power, step_match, the model's rows and the logic's). The least
margins: spur -36.12 dBc at ss, N = 16, 0.30 fF (against -30) and the stretch row static_phase
3.72 ps there (against 4). The move of every row from the table before (the README of
54293a6: runs of 0457ba5) to run (a) is in docs/issue23-moves.md (tools/table_moves.py); from
(a) to (b) in docs/wire-load-moves.md (`make moves`). The moves and their causes:
- static_phase rose by 0.39 to 0.84 ps at seven of the eight corner-modes (ss, N = 16 the largest,
  2.77 ps against 4): lock_sense's new cut loads the PFD's up and dn with its 4-fin set devices;
  at ff, N = 24 lock_sense alone moved it from 1.25 to 1.67 ps (docs/failures/issue23-main-cut.md,
  "Brought back"). At ss_cold, N = 24 it fell to 0.07 ps: the loop there is still settling
  (static_drift_ps 1.20 ps, signoff/pending, loop-settling) and its level lay near zero.
- spur at N = 16 rose from -60.31 to -44.40 dBc at tt and from -56.61 to -46.95 dBc at ss_cold:
  the closed run's N = 16 step of 4.967 ps (the 5 ps step's grid, locked to the ring's edges, had
  flattened the pattern: the step change alone gave -48.89 dBc at tt, docs/failures/
  loop-n16-scatter.md) and the static phase's rise; the other corner-modes moved by -2.8 to +4.7 dB.
  The least margin is at ss, N = 16: -38.77 dBc against -30.
- step_match at ss_cold, N = 16 fell from 6.67 to 2.92 % (e_k's scatter at N = 16 is gone); the
  others moved by 1.1 points or less.
- static_phase_mismatch rose from 12.33 to 14.51 ps: a new sample of the 20 dies (the select
  gate's keeper changed every later block's draws; the pump alone gives 4.03 ps on it against
  3.47 on the old one, lock_sense and the select gate 0.04 ps: docs/failures/cpump-matching.md).
- The model's rows moved by one 4 ns step or none (cold_start at ss_cold and ff, N = 16,
  mode_change at ff, step_settle at ss, N = 24); the model's figures moved by such steps between
  machines on one commit (the issue "A model that takes every parameter from its corner"); not
  split here. logic_cases 30 -> 34: the new cases.

This stop's other runs, of main's design in clones of their own (commands, times and figures in
the notes named):
- lock_sense's block bench at the four corners and both loads: every clock sampled before its
  node's precharge (least margin 17.4 ps), thresholds from the zero-charge point +8.14 to +10.91
  ps (ld_up) and -6.48 to -15.25 ps (ld_dn), the aim of +-10 +- 3 ps missed on the DN side at
  four of eight (docs/failures/lock-sense-sample-before-precharge.md, "On main"; pending
  lock-sense-thresholds);
- the hand-back bench at N = 24 and 16, the four corners and both loads (and the fast condition
  at N = 16): at N = 16 the memory misses 0.2 at tt, 0.15 fF (0.210), ff, 0.15 fF stopped on the
  bench's premise, and the slow cycle is caught but at ss, 0.30 fF (-0.9 ps; pending
  injection-handback, start-margin); at N = 24: the injection's memory 0.025 to
  0.157 (aim 0.2), the window's slack at refc 34.9 to 42.7 ps in lock, the slow cycle still missed
  (-8.8 to -31.9 ps), xb held low by its keeper in that cycle, and the PFD's DN race with its
  margin (fi falls at most 3.99 ps after sel's rise, dbi droops at most 24.8 mV; docs/failures/
  sel-xb-float.md, "Back on main", and pfd-dn-arming-race.md);
- the loop bench at tt, 0.665 V, N = 24: locked, -47.76 dBc, step_match 2.33 %, static phase
  1.29 ps (docs/failures/rc-cal-latch-power-up.md, "On main"; 908c60c's files, before the keeper);
- the ten ff loop runs that chose what came back from the branches (issue23-main-cut.md, "Brought
  back");
- the mismatch bench with one block's devices drawn (cpump 4.03 ps, pfd 0.89, ring cells 0.81,
  the rest 1.62, lock_sense and sel_gate 0.04 of it) and the pump's attempt 3 on branch
  i23-pump3 (the PFD's reset pulse 19.7 -> 14.3 ps at tt: sigma(e) 3.18 ps, the pump alone 2.60,
  4 of 20 dies above -30 dBc; its ff loops ran at main's pace; not on main: pending
  stretch-static-phase-mismatch).

What the issue "A pump that matches, lock sensing that holds by construction, and benches that
run wherever the specification reaches" left on main: lock_sense sampling before its precharge by
construction, with two identical channels and sel from the real select gate in its bench; rc_cal's
latch reset at power-up and the three decks that drove ref from an ideal source; the loop's N =
16 step of 4.967 ps (the scatter's cause); the select gate's keeper on xb; the hand-back bench's
slack at refc with the DN race's and xb's figures; the mismatch bench's split by block; the logic's
falling-edge capture of the lock-sense inputs, with the timing the flow's SDC must hold
(docs/registers.md, "Timing the flow must hold"), and 34 named logic cases with four deliberate
test bugs that each fail the bench (tests/test_logic_bugs.py); the comments of every changed
circuit. Not on main: the PFD's DN cell armed only inside the window (it fails the ff loop at the
step trap's last retry: pending pfd-dn-arming, step-trap) and the pump's three attempts (pending
stretch-static-phase-mismatch). Plots (docs/plots/) are of runs (a) and (b).

## Cost

From run (a) (`.ci/run` on 4dc6fed, nothing else on the machine; each bench's time read from its
run folders' file times; limit: each bench's `minutes` in signoff/rotrak.toml, at least 2.5 times
its time there). The machine ran about as fast as the one of the run before (0457ba5; the filter
bench, whose circuit changed only in rc_cal's one device, 0.75 to 0.77 min against 0.9 to 1.0).

| bench | runs | time per run in (a) | core-min in (a) | limit | 2.5 x slowest | the run before (0457ba5) |
|---|---|---|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | 20.3 to 25.6 (ff, N = 16 / 24: 29.2 / 31.9) min | 196.8 | 105 min | 79.8 | 23.2 to 27.6 (32.0 / 34.0) min (216.8) |
| osc | 4 | 3.8 to 5.2 min | 17.2 | 26 min | 12.9 | 4.7 to 6.4 min (21.2) |
| filter | 4 | 0.75 to 0.77 min | 3.1 | 5 min | 1.9 | 0.9 to 1.0 min (3.8) |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 2.9 to 6.5 min | 53.6 | 26 min | 16.3 | 2.9 to 6.3 min (53.3) |
| mismatch | 1 (tt) | 10.3 min | 10.3 | 35 min | 25.7 | 10.3 min (10.3) |
| logic | 1 | 0.05 min (3 s) | 0.05 | 0.5 min | 0.13 | 0.0 min (0.0) |
| all | 30 | | 281.0 | | | (305.4) |

`.ci/run` of (a): 38 min 0 s wall, 276.2 core-minutes (`time`, user; 5.2 system), the Python tests
included; the benches' run folders' times add up to 281.0 minutes: within the 400 core-minutes and
55 minutes that this machine allows, with about 120 core-minutes and 17 minutes left for the flow
and the faults to come. The slowest chain is the loop at ff, N = 24 (31.9 min: its closed run
falls into the step trap at 5 and 4.0 ps and runs at 3.33 ps); on a machine 2.4 times slower it
would take some 77 minutes, under its 105-minute limit and the CI's 120. `make wire` (run (b)) took 51 min 50 s wall, eight benches at
once beside three to five design runs (392.6 minutes of run folders; its loops 29.7 to 36.5
min; no loop run fell into the step trap at 0.30 fF). A second `.ci/run` on a clean clone of b5a2ada (docs and pending
changed since 4dc6fed), alone on the machine, 2026-12-22 16:05 to 16:50 UTC: SIGNOFF OPEN, 44 min
36 s, 317.1 core-minutes (5.8 system), every figure in spec/values.csv equal to (a)'s; its
benches ran 5 to 20 % slower (loop 23.7 to 36.8 min, ff, N = 24 the slowest; model 3.6 to 7.8;
mismatch 12.2; osc 4.3 to 5.8; filter 0.8), each limit still at least 2.5 times its time
(loop: 2.5 x 36.8 = 92 against 105; mismatch 30.6 against 35).

## Tools

The project needs `signoff`, the sign-off command on this machine (`signoff help`): it judges every
row of the specification from the benches' printed figures. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`. It also needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT` and
ngspice's shared library (libngspice, through which the loop bench steers its closed run and its
presets while they run: benches/lib/ngshared.py), OpenVAF
(the model's Verilog-A), Verilator (the logic in the model, through ngspice's d_cosim), Icarus
Verilog (the logic bench), and Python 3 (the venv that the commands below make: numpy, scipy,
control, matplotlib, pytest). `.ci/run` fails when one of these tools is missing.

## Commands

    make main    # the main job: the whole sign-off run at every corner; figures in
                 # build/signoff-main.txt, plots to docs/plots/; fails when signoff fails
    make wire    # the doubled-load rerun (every wire load 0.30 fF, specification section 7):
                 # the whole sign-off run in build/signoff/rotrak-w0.30; not in CI (README, "Results")
    make moves   # docs/wire-load-moves.md and docs/plots/tuning_wire.png (tools/wire_moves.py)
                 # from the last 0.15 fF run (make test or make main) and make wire's run
    make test    # the tests: Python tests of the measurement code (tests/), then the whole
                 # signoff run; prints signoff/pending; fails on SIGNOFF FAIL or ERROR

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench at one
corner: `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24 --out build/me` (or `make
osc`, `make filter`, `make loop16`, `make loop24`, `make model24`, `make logic`). Design checks
that no row reads are in `benches/design.toml`: `acq` (the whole loop from the sequencer's band
or one a few codes off it), `handback` (the injection hand-back without the loop, with the phase
kick that measures the injection's memory), `divider_ring` (the divider clocked by the ring's
real out at bands 0, 16, 31 and the filter's three forced levels) and `lock_sense` (the lock-sense
thresholds about the PFD and pump's zero-charge point, with the real PFD from real edges and the
pump as its load, and the comparison sign `ld_cmp`).

## Layout of the project

- `circuits/`: one block a file, each a hand-written SPICE subcircuit whose comments give its
  topology and the reason for each size; `ring.sp` and `rotrak_core.sp` are included by the decks.
- `rtl/`: the logic, synthesisable SystemVerilog (top `rotrak_ctrl`).
- `model/`: the behavioural model's Verilog-A blocks and its d_cosim wrapper, and the filter's
  design script (`filter_design.py`).
- `benches/`: `osc.py` (bands), `filter.py` (the RC calibration, then the pole fit), `loop.py`
  (the closed transistor loop and the step against the model; its runs are steered while they
  run by `lib/closed_driver.py` and `lib/free_driver.py`, through `lib/ngshared.py`, with
  `lib/steplan.py` placing the step after the lock), `model.py` (the behavioural loop
  with the real logic, and the noise budget), `mismatch.py` (20 seeds), `logic/` (the logic's
  SystemVerilog bench), `acq.py` and `handback.py` (design checks; their configuration is
  `design.toml`), `lib/` (their deck builders
  and measurement code), `blocks/` (block benches, plain ngspice decks, and the scripts of
  `divider_ring`, `lock_sense` and the static slice), `noise/` (the noise
  budget's driver). The first behavioural loop (benches/behav) is retired: the model covers it
  (docs/failures/behav-pfd-swap-n16.md).
- `tests/`: Python tests of the measurement code on cases in `tests/cases/` whose answers are known
  in closed form, of the deck and run helpers against stand-ins of ngspice and small real RC runs,
  and of the benches' wiring (every row's figure printed by its bench).
- `docs/`: the architecture contract, the port changes, the register map, the noise budget,
  `failures/` (one note for each design failure met, with its cause and fix, and the run records
  moved out of the circuits' comments; `failures/README.md` lists them by block), `plots/`, and
  `results_table.py` (writes the results table above from a run's spec/values.csv).
- `tools/`: `wire_moves.py` (the move report of the doubled wire load, `make moves`) and
  `table_moves.py` (every row's move against an earlier commit's README results table).
- `docs/run-records.md`: the run narrative of earlier stops, moved out of this README.
- `signoff/`: the configuration, the locked limits and the pending list.
