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
the step against the model; `make wire` reruns every row with the wire loads doubled. The logic
goes through the kit's stock OpenROAD flow (`flow/`), four planted faults show that the benches
catch a broken design (`tests/faults/`), and the datasheet, **docs/datasheet.md**, is generated
from the runs by tools/datasheet.py: pins, supply and conditions, the register map, the mode
table, the start-up timing, every row's figure with its corner, mode, wire load and source, the
noise budget and the flow's figures. `signoff/pending` lists all that is open.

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

Status: **SIGNOFF PASS** in both runs below (`signoff run`'s last line; only SIGNOFF PASS is signed
off), with the stretch row static_phase_mismatch missed (a stretch row is noted, not judged) and the
project's own open aims in `signoff/pending`. The release run (`--release`) is below the table.
The datasheet, docs/datasheet.md, is generated from these two runs (tools/datasheet.py). The table
is of these runs of d328a7b (the commits after it change docs, generated tables, the Makefile's
plot targets, .ci/run's tool check and a comment of signoff/rotrak.toml):

- (a) `.ci/run` on a clean clone of d328a7b (shared/ copied beside it, CI=true, an empty HOME,
  nothing else on the machine; `time bash .ci/run`), 2026-12-22 22:39:32 to 23:32:23 UTC, 52 min
  51 s: **SIGNOFF PASS**.
- (b) `make wire` in the same clone right after (a), 2026-12-22 23:35:08 to 2026-12-23 00:27:35
  UTC, 52 min 27 s: **SIGNOFF PASS**, nothing else on the machine.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-22 (README, "Results", says what the runs were), both SIGNOFF PASS. Runs: (a) .ci/run on a clean clone of d328a7b, 2026-12-22 22:39 to 23:32 UTC; (b) make wire in the same clone, 23:35 to 00:28 UTC [0.30 fF]. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners. Each cell: the figure at 0.15 fF / at 0.30 fF (the doubled wire load).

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
| step_match | N = 16 | <= 20 % | 1.43 (a) / 1.361 (b) | 1.109 (a) / 1.543 (b) | 2.395 (a) / 2.15 (b) | 1.58 (a) / 1.849 (b) |
| step_match | N = 24 | <= 20 % | 1.373 (a) / 2.162 (b) | 1.214 (a) / 1.716 (b) | 2.64 (a) / 2.277 (b) | 2.065 (a) / 2.538 (b) |
| static_phase (stretch) | N = 16 | <= 4 ps | 1.702 (a) / 2.278 (b) | 2.771 (a) / 3.724 (b) | 1.34 (a) / 1.656 (b) | 1.879 (a) / 2.577 (b) |
| static_phase (stretch) | N = 24 | <= 4 ps | 1.096 (a) / 1.613 (b) | 1.867 (a) / 2.901 (b) | 0.06578 (a) / 0.314 (b) | 1.712 (a) / 2.361 (b) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 14.51 (a) / 18.56 (b) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 10.62 (a) / 9.715 (b) | 10.05 (a) / 9.803 (b) | 8.508 (a) / 8.275 (b) | 11.18 (a) / 10.86 (b) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 11.34 (a) / 12.18 (b) | 11.52 (a) / 10.62 (b) | 7.697 (a) / 7.481 (b) | 10.16 (a) / 10.84 (b) |
| cold_start | N = 16 | <= 5 us | 3.748 (a) / 3.736 (b) | 3.764 (a) / 3.756 (b) | 3.756 (a) / 3.736 (b) | 3.724 (a) / 3.752 (b) |
| cold_start | N = 24 | <= 5 us | 3.74 (a) / 3.748 (b) | 3.752 (a) / 3.756 (b) | 3.792 (a) / 3.74 (b) | 3.748 (a) / 3.744 (b) |
| mode_change | - | <= 600 ns | 216 (a) / 216 (b) | 228 (a) / 220 (b) | 252 (a) / 204 (b) | 212 (a) / 212 (b) |
| step_settle | N = 16 | <= 150 ns | 53.09 (a) / 53.09 (b) | 57.09 (a) / 53.09 (b) | 61.09 (a) / 57.09 (b) | 53.09 (a) / 53.09 (b) |
| step_settle | N = 24 | <= 150 ns | 49.07 (a) / 49.07 (b) | 53.07 (a) / 53.07 (b) | 61.06 (a) / 57.06 (b) | 53.07 (a) / 53.07 (b) |
| jitter | N = 24 | <= 4 ps | 1.995 (a) / 1.622 (b) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| uncovered_low | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| uncovered_high | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| logic | - | <= 0 cases | 0 (a) / 0 (b) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 34 (a) / 34 (b) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | 126.2 (a) / 126.2 (b) | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | 19.48 (a) / 19.48 (b) | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | 0 (a) / 0 (b) | n/a | n/a | n/a |
<!-- results table: end -->

Every row is met at every corner-mode at both loads but the stretch row static_phase_mismatch
(14.51 / 18.56 ps against 4; its analysis and three attempts in signoff/pending). The least
margins: spur -36.12 dBc at ss, N = 16, 0.30 fF (against -30), the stretch row static_phase
3.72 ps there (against 4), bandwidth 7.48 MHz at ss_cold, N = 24, 0.30 fF (against 7), and the
flow's hold slack 19.48 ps at the fast corner. Every figure of the analog rows equals the run
before's (the README of 6052087: .ci/run on 6a045e8): the circuits and their benches did not
change; docs/wire-load-moves.md (`make moves`) gives the moves from (a) to (b). The flow's rows
are wire-independent (the same run at both loads).

What the issue "The logic routed on ASAP7, four planted faults, a datasheet generated from the
runs, and the release run" put on main: the logic's flow (README, "The logic's flow"), with the
div domain's reset synchroniser in rtl/rotrak_divcnt.sv that its first run called for; four
planted faults (README, "Faults"), each caught in (a) and in (b) (faults 4 of 4); the register
map's one machine-readable source, docs/regmap.toml, which tools/regmap.py checks each way
against the RTL, the logic bench and docs/registers.md (tests/test_regmap.py); the model bench's
start-up steps (startup_*_ns, from the logic's outputs in its own run); and the datasheet.
Design failures of this issue: docs/failures/flow-div-reset-recovery.md and
flow-klayout-drc-cost.md. Plots (docs/plots/) are of run (a) (equal byte for byte to those of the
run before but flow_layout.png, new) and of (b) (tuning_wire.png), but noise_tt_16.png (the noise
driver at N = 16 of 2026-12-19, docs/noise.md).

**The release run.** `signoff run signoff/rotrak.toml --release -j 8` on a clean clone of 71bb669
(shared/ beside it, an empty HOME, nothing else on the machine; the commits after it change docs
only), 2026-12-23 00:36:19 to 01:26:23 UTC, 50 min 5 s; its spec/values.csv equals run (a)'s line
for line. Its last line:

    SIGNOFF PASS rotrak-w0.15: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

What stands open at the release: the stretch row static_phase_mismatch, missed (14.51 ps against
4; signoff notes a stretch row, it does not judge it), whose pending row gives its best figure, the
analysis and three attempts for the specification's owner to decide on `out_of_reach`; and the
project's own aims of earlier issues in signoff/pending (band steps, start margin, lock-sense
thresholds, the hand-back's memory, the divider's swing, the tuning gain's share of the jitter, the
PFD's DN arming, the step trap, the loop's settling, the model's timing cost), none a row of the
specification.

## Cost

Each bench's time is its runs' time in run (a), read from the run folders (a run's time from the
write of its command file, command.log.cmd, to the last write of its command.log); a fault's time
is its run folder's (run.log.cmd to run.log, under build/signoff/rotrak-w0.15/faults/). signoff
runs the benches eight at a time, then the four faults at once, each rerunning its row alone.

| bench | runs | time per run in (a) | core-min in (a) | limit | 2.5 x slowest | the run before (6a045e8) |
|---|---|---|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | 22.1 to 25.4 (ff, N = 16 / 24: 30.3 / 32.0) min | 204.7 | 105 min | 80.0 | 22.2 to 27.1 (30.7 / 33.8) min (210.6) |
| osc | 4 | 4.7 to 6.3 min | 21.2 | 26 min | 15.7 | 4.1 to 5.8 min (19.0) |
| filter | 4 | 1.0 to 1.1 min | 4.3 | 5 min | 2.7 | 0.86 to 0.95 min (3.6) |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 4.3 to 8.4 min | 72.3 | 30 min | 20.9 | 4.1 to 8.6 min (74.9) |
| mismatch | 1 (tt) | 9.5 min | 9.5 | 35 min | 23.9 | 10.3 min (10.3) |
| logic | 1 | 0.07 min (4 s) | 0.07 | 0.5 min | 0.18 | 0.04 min |
| flow | 1 (two threads) | 7.9 min | 11.6 (user time of its steps, two threads) | 30 min | 19.8 | new |
| all benches | 31 | | 323.7 (the flow at its user time) | | | (318.4) |
| fault lockdet_bad_cycle_weight_one | the logic bench | 3 s | 0.05 | (logic's 0.5 min) | | new |
| fault lpf_trim_bit2_on_r1 | the filter bench at 4 corners | 122 s (all four) | about 4 | (filter's 5 min) | | new |
| fault lpf_c2_on_vctrl | the model at tt, N = 24 | 7.7 min | 7.7 | (model's 30 min) | 19.3 | new |
| fault sdc_div_period_ns | the flow | 8.8 min | 13.4 (user time of its steps) | (flow's 30 min) | 22.0 | new |

`.ci/run` of (a): 52 min 51 s wall, 341.7 core-minutes (`time`, user; 8.0 system), the Python tests
included: the spec group took 2599 s (43.3 min) and the faults 528 s (8.8 min), within the 400
core-minutes and 55 minutes that this machine allows (58 core-minutes and 2 minutes to spare).
The slowest chain is the loop at ff, N = 24 (32.0 min: its closed run falls into the step trap at
5 and 4.0 ps and runs at 3.33 ps), then the faults, whose slowest is the flow's (8.8 min); the
flow bench itself started 35 minutes into the run, when a slot came free. On a machine 2.4 times
slower the loop would take some 77 minutes, under its 105-minute limit. `make
wire` (run (b)) took 52 min 27 s wall (344.7 core-minutes, `time`, user), its faults 534 s; the
release run 50 min 5 s (328.6 core-minutes), its faults 520 s.

Run (c), the check before the stop: `.ci/run` on a clean clone of 348869f (shared/ beside it,
CI=true, an empty HOME, nothing else on the machine; `time bash .ci/run`), 2026-12-23 01:31:01 to
02:21:03 UTC: **SIGNOFF PASS**, 50 min 3 s wall, 325.5 core-minutes (`time`, user; 7.6 system),
the spec group 2458 s and the faults 488 s (4 of 4 caught); its spec/values.csv equals (a)'s line
for line. Its benches (run folders): loop 21.0 to 24.4 min (ff, N = 16 / 24: 28.3 / 30.4; limit
105, 2.5 x 30.4 = 76.1), osc 4.5 to 6.1 (26; 15.3), filter 0.9 (5; 2.3), model 4.0 to 7.6 (30;
19.1), mismatch 9.3 (35; 23.2), logic 0.04 (0.5; 0.1), flow 7.3 (30; 18.2; 10.8 min of user
time); faults: logic 4 s, filter 107 s, jitter 7.2 min, flow 8.1 min. The commit after it
(f95f429) changes flow/run.sh (an unused variable and a guard on report.py dropped) and a comment
of flow/config.mk: its flow bench alone was run again (below, "The logic's flow").

## The logic's flow

`flow/run.sh` (the command bench `flow`, `no_corners`: the flow times its own library corners)
takes rtl/*.sv through ORFS on asap7 from synthesis (Yosys with read_slang) to the final GDS with
flow/config.mk (synthesis on the slow library, `CORNERS = slow fast`, `HOLD_SLACK_MARGIN` 20 ps,
45 % core utilisation, density 0.55, two threads) and flow/rotrak_ctrl.sdc (ps and fF: clk_ref
4000 ps, div 1000 ps, a 5 % derate early and late, the lock-sense inputs captured on the falling
edge, input and output budgets for the core's ports with their loads and driving cells read from
the core's netlist at each run by flow/core_loads.py, and false paths only into synchronisers'
first stages, each with its reason); then flow/sta.tcl times the routed block with the flow's
extracted parasitics at each library corner alone (setup at the slow corner, hold at the fast
one). Rows flow_setup, flow_hold, flow_drc; the block's figures (cells, area, utilisation,
flip-flops) go to the datasheet, and `make layout-png` draws docs/plots/flow_layout.png from the
run's GDS. flow_drc counts the detailed router's markers after its last pass and its antenna
violations; the kit's KLayout deck (ORFS's `make drc`) is not in CI (it spent minutes a rule on
the cells' device layers: docs/failures/flow-klayout-drc-cost.md) and is `make flow-drc`. The
flow's `make lvs` fails as installed on this machine and is no row: nothing here checks the
routed netlist against the synthesised one but the flow's own steps. The first run found the div
counter's reset release untimed against div; rtl/rotrak_divcnt.sv now releases it through a
reset synchroniser (docs/failures/flow-div-reset-recovery.md). The flow bench alone on f95f429 (`signoff sim
signoff/rotrak.toml flow --out build/fl-final`, 2026-12-23 02:23 to 02:30 UTC): setup 126.18 ps,
hold 19.48 ps, 0 markers, 4430 cells, 6.7 min, as in runs (a) and (c).

## Faults

Four `[[fault]]` entries in signoff/rotrak.toml (specification, section 11), each a patch in
tests/faults/ whose first lines say that it is a deliberate test bug; signoff's faults check
applies each to a copy of the project and reruns its row, which must turn from met to missed
(docs/faults.md gives each slip, why a designer could make it and the runs behind it):

| fault | where | row that catches it |
|---|---|---|
| lpf_trim_bit2_on_r1 | circuit: the filter's bit-2 trim switches on r1 | filter_poles (filter bench, tt, ss, ss_cold; ff stays within 5 %) |
| lpf_c2_on_vctrl | circuit: the filter's C2 to vctrl instead of vss | jitter (the model at tt, N = 24: the resistors' noise no longer rolls off) |
| lockdet_bad_cycle_weight_one | logic: a bad cycle adds 1, not 4, to the loss count | logic (six scenarios of the logic bench miss) |
| sdc_div_period_ns | the flow's constraints: div's period in ns (1.0) where the flow reads ps | flow_setup |

The specification's fourth fault belongs in a layout; on ASAP7 nothing analog is drawn and the
project has no layout of its own, so the fourth is in the flow's constraints instead.

## Tools

The project needs `signoff`, the sign-off command on this machine (`signoff help`): it judges every
row of the specification from the benches' printed figures. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`. It also needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT` and
ngspice's shared library (libngspice, through which the loop bench steers its closed run and its
presets while they run: benches/lib/ngshared.py), OpenVAF
(the model's Verilog-A), Verilator (the logic in the model, through ngspice's d_cosim), Icarus
Verilog (the logic bench), and Python 3 (the venv that the commands below make: numpy, scipy,
control, matplotlib, pytest), and for the flow ORFS in `$FLOW_HOME` (OpenROAD, Yosys with
read_slang) and KLayout (`$PYTHON_EXE`'s klayout module draws the layout's picture).
`.ci/run` fails when one of these tools is missing.

## Commands

    make main    # the main job: the whole sign-off run at every corner; figures in
                 # build/signoff-main.txt, plots to docs/plots/; fails when signoff fails
    make wire    # the doubled-load rerun (every wire load 0.30 fF, specification section 7):
                 # the whole sign-off run in build/signoff/rotrak-w0.30; not in CI (README, "Results")
    make moves   # docs/wire-load-moves.md and docs/plots/tuning_wire.png (tools/wire_moves.py)
                 # from the last 0.15 fF run (make test or make main) and make wire's run
    make flow    # the logic's flow bench alone; make layout-png draws its picture, make plots
                 # copies the last run's plots, make flow-drc runs the kit's KLayout deck (not in CI)
    make test    # the tests: Python tests of the measurement code (tests/), then the whole
                 # signoff run; prints signoff/pending; fails on SIGNOFF FAIL or ERROR

The datasheet after `make test` (or `make main`) and `make wire`: `.venv/bin/python
tools/datasheet.py --run CI=build/signoff/rotrak-w0.15 --run wire=build/signoff/rotrak-w0.30
--text "CI=..." --text "wire=..." --out docs/datasheet.md` (each --text names its run: command,
commit, dates); docs/datasheet.md of this stop was made so from runs (a) and (b).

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
- `flow/`: the logic's OpenROAD flow: config.mk, the SDC, the script (`run.sh`), the per-corner
  timing (`sta.tcl`), the core's loads for the SDC (`core_loads.py`) and the report (`report.py`).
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
  and of the benches' wiring (every row's figure printed by its bench); `tests/faults/`, the
  planted faults' patches.
- `docs/`: the datasheet (`datasheet.md`, generated), the register map's source (`regmap.toml`),
  the planted faults (`faults.md`), the architecture contract, the port changes, the register map, the noise budget,
  `failures/` (one note for each design failure met, with its cause and fix, and the run records
  moved out of the circuits' comments; `failures/README.md` lists them by block), `plots/`, and
  `results_table.py` (writes the results table above from a run's spec/values.csv).
- `tools/`: `datasheet.py` (docs/datasheet.md from a CI run's and make wire's folders),
  `regmap.py` (the register map's source against the RTL, the logic bench and docs/registers.md),
  `draw_layout.py` (the routed block's picture), `model_table.py`, `wire_moves.py` (the move report
  of the doubled wire load, `make moves`) and `table_moves.py` (every row's move against an
  earlier commit's README results table).
- `docs/run-records.md`: the run narrative of earlier stops, moved out of this README.
- `signoff/`: the configuration, the locked limits and the pending list.
