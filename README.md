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

Status: **not signed off**. Main's circuits and analog benches are, in their netlists and code,
those of 96f7e64; the table is of the runs below (comments of circuits/cpump.sp, pfd.sp,
sel_gate.sp and refbuf.sp changed since; docs/failures/issue23-main-cut.md says why the issue's
circuit changes are not on main). The logic changed (the lock-sense inputs captured on the
reference clock's falling edge) and so did its bench, so the rows logic and logic_cases and the
model's rows (the model runs the real logic) are of this stop's own runs, given after the table.
This stop made no whole `.ci/run` and no `make wire` of main's cut that ended (signoff/pending,
ci-cost and wire-rerun): a `.ci/run` on a clean clone of 7675c4c (shared/ copied beside it,
CI=true, an empty HOME; `time bash .ci/run`) was started at 2026-12-22 12:04:18 UTC, some 30
minutes before this stop's end, and had not ended by then, so its wall time and core-minutes
are not in this README (the benches that had ended by 12:17 UTC: osc 7.6 to 10.2 min, filter 1.2
to 1.3 min, about 1.5 times run (a)'s on the same circuits, so this machine ran slower than
(a)'s; the osc bench's limit is now 26 min, 2.5 times its 10.2); the runs (a) and (b) below are of 0457ba5, whose circuits'
netlists and analog benches' sign-off code main has (the commits after it changed lock_sense's
design bench and the mismatch bench's operating-point deck, and the CI runs of 73f1497 and
75284d6 gave a spec/values.csv identical to (a)'s; README of 96f7e64).

- (a) `.ci/run` on a clean clone of 0457ba5 (shared/ beside, CI=true, empty HOME, nothing else on
  the machine), 2026-12-22 00:29:11 to 01:10:10 UTC, 40 min 59 s: **SIGNOFF OPEN**.
- (b) `make wire JOBS=6` in a clean clone of the same commit, 01:11:01 to 02:00:28 UTC:
  **SIGNOFF OPEN**.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-22 (README, "Results", says what the runs were), both SIGNOFF OPEN. Runs: (a) .ci/run on a clean clone of 0457ba5, 2026-12-22 00:29 to 01:10 UTC; (b) make wire JOBS=6 on a clean clone of 0457ba5, 01:11 to 02:00 UTC [0.30 fF]. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners. Each cell: the figure at 0.15 fF / at 0.30 fF (the doubled wire load).

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.379 (a) / 1.331 (b) | 0.9128 (a) / 0.8776 (b) | 0.941 (a) / 0.9086 (b) | 2.091 (a) / 2.02 (b) |
| band_high | - | >= 6.3 GHz | 10.41 (a) / 9.61 (b) | 7.292 (a) / 6.716 (b) | 7.957 (a) / 7.32 (b) | 14.01 (a) / 12.98 (b) |
| band_overlap | - | >= 3 % | 50.63 (a) / 46.56 (b) | 53.61 (a) / 52.44 (b) | 50.03 (a) / 48.71 (b) | 50.64 (a) / 48.62 (b) |
| filter_poles | - | <= 5 % | 0.2156 (a) / 0.9016 (b) | 2.183 (a) / 0.3287 (b) | 1.993 (a) / 2.09 (b) | 0.9363 (a) / 0.5165 (b) |
| lock | N = 16 | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| lock | N = 24 | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| spur | N = 16 | <= -30 dBc | -60.31 (a) / -45.15 (b) | -42.21 (a) / -38.35 (b) | -56.61 (a) / -47.3 (b) | -44.52 (a) / -39.52 (b) |
| spur | N = 24 | <= -30 dBc | -44.92 (a) / -47.98 (b) | -47.66 (a) / -41.68 (b) | -37.66 (a) / -42.25 (b) | -43.3 (a) / -45.81 (b) |
| power | N = 24 | <= 6.5 mW | 0.4065 (a) / 0.4125 (b) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 7.144 (a) / 5.828 (b) | 6.579 (a) / 4.055 (b) | 6.669 (a) / 6.861 (b) | 11.65 (a) / 16.16 (b) |
| step_match | N = 24 | <= 20 % | 4.11 (a) / 1.821 (b) | 2.299 (a) / 1.893 (b) | 2.416 (a) / 1.632 (b) | 7.075 (a) / 3.34 (b) |
| static_phase (stretch) | N = 16 | <= 4 ps | 1.09 (a) / 1.771 (b) | 1.978 (a) / 2.905 (b) | 0.7353 (a) / 0.9357 (b) | 1.493 (a) / 1.941 (b) |
| static_phase (stretch) | N = 24 | <= 4 ps | 0.5329 (a) / 1.092 (b) | 1.031 (a) / 2.111 (b) | 0.9267 (a) / 0.3958 (b) | 1.25 (a) / 1.917 (b) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 12.33 (a) / 16.41 (b) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 10.77 (a) / 9.987 (b) | 10.15 (a) / 9.893 (b) | 8.582 (a) / 8.815 (b) | 11.41 (a) / 9.827 (b) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 10.45 (a) / 11.45 (b) | 11.62 (a) / 10.72 (b) | 7.743 (a) / 7.622 (b) | 9.766 (a) / 10.99 (b) |
| cold_start | N = 16 | <= 5 us | 3.748 (a) / 3.768 (b) | 3.764 (a) / 3.764 (b) | 3.764 (a) / 3.752 (b) | 3.736 (a) / 3.756 (b) |
| cold_start | N = 24 | <= 5 us | 3.74 (a) / 3.72 (b) | 3.756 (a) / 3.76 (b) | 3.796 (a) / 3.748 (b) | 3.748 (a) / 3.748 (b) |
| mode_change | - | <= 600 ns | 216 (a) / 232 (b) | 228 (a) / 228 (b) | 260 (a) / 220 (b) | 220 (a) / 216 (b) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) / 53.1 (b) | 49.1 (a) / 53.1 (b) | 53.1 (a) / 49.1 (b) | 49.1 (a) / 49.1 (b) |
| step_settle | N = 24 | <= 150 ns | 49.08 (a) / 49.08 (b) | 45.08 (a) / 49.08 (b) | 57.08 (a) / 57.08 (b) | 49.08 (a) / 45.08 (b) |
| jitter | N = 24 | <= 4 ps | 2.042 (a) / 1.627 (b) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| uncovered_low | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| uncovered_high | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| logic | - | <= 0 cases | 0 (a) / 0 (b) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 30 (a) / 30 (b) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - / - | n/a | n/a | n/a |
<!-- results table: end -->

This stop's runs of main's cut:
- Logic bench (`signoff sim signoff/rotrak.toml logic --corner tt --out build/logic-main`, on
  7518b6e, 2026-12-22 08:25 UTC, whose rtl/ and benches/logic/ are main's): failures 0, cases 34
  (logic_cases: 34 against 30 in the table).
- Model bench at the four corners in all three modes on main's cut (`signoff sim
  signoff/rotrak.toml model --corner C --out build/m-C`, on 88dc1eb, 2026-12-22 11:48 to 12:01
  UTC, four at once): every model row met; the figures equal run (a)'s in the table to its four
  digits (cold start 3.736 to 3.796 us, bandwidth 7.743 to 11.62 MHz, no peaking, step settling
  45.08 to 57.08 ns, mode change 216 to 260 ns, jitter 2.042 ps at tt, N = 24, both uncovered
  references flagged), so capturing the lock-sense inputs on the falling edge moved none of them.

What the issue "A pump that matches, lock sensing that holds by construction, and benches that
run wherever the specification reaches" left on main:
- The logic captures ld_up, ld_dn and ld_cmp on the reference clock's falling edge, half a period
  from their change (60 to 175 ps after the reference edge), then through its two-flop
  synchronisers; the timing the flow's SDC must hold is in docs/registers.md, "Timing the flow
  must hold". The logic bench has 34 named cases, among them ld_cmp changing at the clock's edge
  +-20 ps, a bad cycle in six over 600 cycles, the valid bit after a manual write, and a
  structural check of the synthesised netlist that each asynchronous input passes its
  synchroniser; tests/test_logic_bugs.py applies four deliberate test bugs to copies (no
  synchronisers, a loss counter that never leaks, a manual write that keeps its valid bit,
  ld_cmp on the rising edge), and each fails the bench.
- The comments of cpump.sp (each current pair's sigma(dI/I) from its measured gm/I, and the
  time UP and DN are both on), pfd.sp (the DN arming race), sel_gate.sp (the floating xb) and
  refbuf.sp (its loads), and every size's reason where it was "not recorded".

What was built and measured on branches, and is not on main (the merged design's ff loops ran
at a quarter to a half of the old pace in the kit's step trap's retries, past the CI's cost;
docs/failures/issue23-main-cut.md), each with its figures in signoff/pending:
- lock_sense sampling before its precharge by construction, with two identical channels and a
  block bench whose sel comes from the real select gate (lock-sense-thresholds);
- the PFD's DN cell armed only inside the window, and a keeper on the select gate's xb
  (pfd-dn-arming, injection-handback); the hand-back bench's slack read at refc (start-margin);
- rc_cal's latch reset at power-up, which ran the loop bench to its figures at tt, 0.665 V, and
  the three decks that drove ref from an ideal source (rc-cal-power-up);
- the cause of e_k's scatter at N = 16: the simulator's step grid (loop-settling);
- the pump sized for matching, twice, both worse; the mismatch bench's split by block
  (stretch-static-phase-mismatch).

The move of every row from the run before (a) is in docs/issue18-moves.md and from (a) to (b) in
docs/wire-load-moves.md; the narrative of those runs is in docs/run-records.md. Plots
(docs/plots/) are of runs (a) and (b).

## Cost

From run (a) (`.ci/run` on 0457ba5, nothing else on the machine; read from the run folders' file
times; limit: each bench's `minutes` in signoff/rotrak.toml, at least 2.5 times its time there).
The logic bench now takes about 8 s (its structural check adds Yosys), against a limit of 0.5
min; the rest is unchanged in code. This stop made no whole CI run of main's cut, so these are
not of it (signoff/pending, ci-cost).

| bench | runs | time per run in (a) | core-min in (a) | limit | the last stop's CI run (4792cb3) |
|---|---|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | 23.2 to 27.6 (ff, N = 16 / 24: 32.0 / 34.0) min | 216.8 | 105 min | 19.1 to 36.0 min (182.1) |
| osc | 4 | 4.7 to 6.4 min | 21.2 | 26 min (21 in (a)) | 3.7 to 5.0 min (17.0) |
| filter | 4 | 0.9 to 1.0 min | 3.8 | 5 min | 0.7 to 0.7 min (2.8) |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 2.9 to 6.3 min | 53.3 | 26 min | 2.8 to 6.0 min (51.0) |
| mismatch | 1 (tt) | 10.3 min | 10.3 | 35 min | 9.0 min (9.0) |
| logic | 1 | 0.0 min (0.1 min now) | 0.0 | 0.5 min | 0.0 min (0.0) |
| all | 30 | | 305.4 | | (261.9) |

`.ci/run` of (a): 40 min 59 s wall, 300.2 core-minutes (`time`, user; 5.1 system); the benches'
run folders' times add up to 305.4 minutes: within the 400 core-minutes and 55 minutes that this
machine allows, with about 100 core-minutes left for the flow and the faults to come. Against the
last stop's run: the loop at ff makes one 3.33 ps closed run at both N now (the trap at 5 and
4.0 ps falls in the first 18 ns, so little is lost before it), and the core has 12 devices more
(the front end); the filter bench, whose circuit did not change, took 0.9 to 1.0 min against 0.7,
so part of the rise is the machine's (the filter took 1.1 to 1.3 min in the CI run on a78f7f0,
two stops ago). The slowest chain is the loop at ff, N = 24 (34.0 min). `make wire` (run (b)) took
49 min 27 s wall with six benches at once (its loops 21.0 to 24.4 min, none trapped at 0.30 fF;
269.6 minutes of run folders), beside two to three block-bench runs in a third clone.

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
