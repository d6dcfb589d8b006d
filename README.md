# rotrak

rotrak is an injection-locked ring clock multiplier (a multiplying delay-locked loop, MDLL) for the
transmit serializer of a serial link, on the ASAP7 kit at 0.7 V +-5 %, 0 to 105 C: a 250 MHz
reference in, 4.0 GHz (N = 16) or 6.0 GHz (N = 24) out. A three-stage current-starved ring takes a
clean reference edge in place of every Nth edge of its own, so its jitter cannot build up beyond N
cycles; a frequency-tracking loop (a PFD gated by the select window, a charge pump with a 6-bit
current DAC whose UP and DN currents are steered, never switched off, and matched by a servo, a
third-order filter) trims the ring so that the injected edge lands where the ring's own would
have. The loop is designed by pole-zero positioning on a third-order Gaussian closed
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

Status: **SIGNOFF PASS** in run (a) below (`signoff run`'s last line; only SIGNOFF PASS is signed
off), with the stretch row static_phase_mismatch missed (out of reach by the locked limits; a
stretch row is noted, not judged) and the project's own open aims in `signoff/pending`:

- (a) `.ci/run` on a clean clone of e348828 (shared/ copied beside it, CI=true, an empty HOME;
  `time bash .ci/run`, started with `setsid`, beside five closed-loop runs of the thermal bench
  at the lowest priority), 2026-12-24 03:06:25 to 04:51:26 UTC, 105 min 0 s: **SIGNOFF PASS**
  (spec 21 of 21 with the project's row model_kd, faults 4 of 4). Far over this machine's 55
  minutes and 400 core-minutes (README, "Cost"; signoff/pending, ci-cost).
- The moves against the table of 0f81b43 (the run on 09f1c93) are in docs/issue38-moves.md
  (tools/table_moves.py): the band search's new rule and count windows move the loop's, the
  model's and the start-up rows ("What the issues ... put on main", below).
- The design rows of benches/design.toml, not in CI: bw_circuit_min and bw_circuit_max (`make
  bwcirc`) and temp_hold and temp_hold_freq (`make thermal`); their runs are below and in
  docs/failures/bandwidth-circuit-counts.md and docs/failures/thermal-band-reach.md.
- `make wire` (the doubled wire load), `make moves` and the release run were not run on this
  design (signoff/pending, wire-rerun).
- The commits after e348828 change docs, the datasheet, the results table and the move report
  from (a) (docs/results_table.py and tools/wire_moves.py take the project's own rows of
  signoff/rotrak.toml), signoff/pending, the benches' time-outs (`minutes`) in
  signoff/rotrak.toml and benches/design.toml, and the design bench bw_circuit (no study table
  of every pump code). (b) `.ci/run` on a clean clone of fcb2e26, the last of those commits that
  the CI reads (the same way, beside the thermal bench's last two closed runs until 06:06 UTC),
  2026-12-24 05:41:25 to 07:41:24 UTC, 119 min 58 s: **SIGNOFF PASS** (spec 21 of 21, faults 4 of
  4), every figure the same as (a)'s; 791.6 core-minutes. The commits after fcb2e26 change docs,
  signoff/pending and the benches' time-outs (2.5 times their times in (b)).

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-24 (README, "Results", says what the run was), SIGNOFF PASS; make wire was not run on this design, so no figure at 0.30 fF stands. Runs: (a) .ci/run on a clean clone of e348828, 2026-12-24 03:06:25 to 04:51:26 UTC, 0.15 fF. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners.

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.379 (a) | 0.9128 (a) | 0.941 (a) | 2.091 (a) |
| band_high | - | >= 6.3 GHz | 10.41 (a) | 7.292 (a) | 7.957 (a) | 14.01 (a) |
| band_overlap | - | >= 3 % | 50.62 (a) | 53.61 (a) | 50.03 (a) | 50.64 (a) |
| filter_poles | - | <= 5 % | 0.2156 (a) | 2.183 (a) | 1.993 (a) | 0.9363 (a) |
| lock | N = 16 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| lock | N = 24 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| spur | N = 16 | <= -30 dBc | -51.91 (a) | -54.3 (a) | -42.5 (a) | -56.09 (a) |
| spur | N = 24 | <= -30 dBc | -45.35 (a) | -38.64 (a) | -45.85 (a) | -46.01 (a) |
| power | N = 24 | <= 6.5 mW | 0.4129 (a) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 2.051 (a) | 1.233 (a) | 1.207 (a) | 1.797 (a) |
| step_match | N = 24 | <= 20 % | 0.9559 (a) | 1.67 (a) | 2.016 (a) | 2.439 (a) |
| static_phase (stretch) | N = 16 | <= 4 ps | 0.7733 (a) | 0.2926 (a) | 1.934 (a) | 0.5176 (a) |
| static_phase (stretch) | N = 24 | <= 4 ps | 0.5713 (a) | 0.9696 (a) | 0.9508 (a) | 0.5162 (a) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 7.639 (a) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 9.273 (a) | 9.382 (a) | 7.678 (a) | 8.876 (a) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 9.486 (a) | 8.738 (a) | 7.732 (a) | 9.512 (a) |
| cold_start | N = 16 | <= 5 us | 4.424 (a) | 4.424 (a) | 4.432 (a) | 4.424 (a) |
| cold_start | N = 24 | <= 5 us | 4.416 (a) | 4.432 (a) | 4.436 (a) | 4.412 (a) |
| mode_change | - | <= 600 ns | 248 (a) | 248 (a) | 260 (a) | 248 (a) |
| step_settle | N = 16 | <= 150 ns | 61.09 (a) | 53.09 (a) | 61.09 (a) | 57.09 (a) |
| step_settle | N = 24 | <= 150 ns | 57.07 (a) | 61.07 (a) | 61.06 (a) | 53.07 (a) |
| jitter | N = 24 | <= 4 ps | 2.01 (a) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| uncovered_low | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| uncovered_high | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| logic | - | <= 0 cases | 0 (a) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 34 (a) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | 216 (a) | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | 16.93 (a) | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | 0 (a) | n/a | n/a | n/a |
| model_kd | N = 16 | >= -10 and <= 10 % | -2.834 (a) | -4.833 (a) | -1.234 (a) | 0.9039 (a) |
| model_kd | N = 24 | >= -10 and <= 10 % | 0.06338 (a) | -6.477 (a) | -2.814 (a) | 2.396 (a) |
<!-- results table: end -->

Every row is met at every corner-mode at 0.15 fF; the stretch row static_phase_mismatch stands at
7.639 ps against 4 (its pending row gives the split by block). The least margins: spur -38.64 dBc
at ss, N = 24 (against -30), bandwidth 7.678 MHz at ss_cold, N = 16 (against 7), cold start
4.436 us at ss_cold, N = 24 (against 5), model_kd -6.477 % at ss, N = 24 (against 10), and the
flow's hold slack 16.93 ps at the fast corner.

**Moves** against the table of 0f81b43 (docs/issue38-moves.md): the cold start 16.5 to 18.7 %
longer (640 ns more of counting: c_lo and c_mid over 160 cycles); the model's bandwidth -16.4 to
+8.0 % (the lock lower in the band, and the model ring's bands around the pick measured on their
own); the loop's spur -5.2 to +4.5 %, step_match within 0.54 points and the static phase within
0.50 ps (the ring starts from a band 6 to 14 % fast now); the mode change -8 to +32 ns; the
jitter -0.7 %; the osc, filter and logic rows unchanged.

What the issues "Codes calibrated at 0 C lose lock when the die heats to 105 C: ff, 0.735 V,
N = 24" and "Bandwidth after trim at ff, N = 24: 6.1 MHz on the circuit against 7 to 13 MHz,
while the model reports 9.59" put on main:

- **Band choice over temperature** (the first issue's mend, attempt 2 of 3; docs/failures/
  thermal-band-reach.md): the band search keeps the slowest band whose count at fmid is at least
  85 (81 before; rtl/rotrak_seq.sv, KEEP_CNT), so the lock lies 6.25 % to a band step below fmid,
  in the steep part of the curve between flo and fmid, and the flattened top is left above it for
  the ring's slowing over 0 to 105 C: over the osc bench's band tables at 0 and 105 C the least
  reach above the lock at the far temperature is +3.8 % (-1.0 % before; docs/architecture.md,
  "Band choice over temperature"). The thermal rows (benches/design.toml, `make thermal`) are met
  in all 12 cases, every band the search can end at locked with clk_out at N x 250 MHz: at ff,
  N = 24 with codes from 0 C and the loop at 105 C, bands 10 and 11 lock at 0.377 and 0.440 V
  (`signoff sim benches/design.toml thermal --corner tt,ss,ff -j 5` on f652ed7's circuits and
  rule, 2026-12-24 01:42 to 03:08 UTC, seven cases; the other five, which ran past the bench's
  90 minutes beside the `.ci/run`, made again one a case, 04:56 to 05:57 UTC; docs/failures/
  thermal-band-reach.md).
- **The count windows** (the second issue's cause 1; docs/failures/bandwidth-circuit-counts.md):
  c_lo and c_mid, to which the pump code is the most sensitive, are counted over 160 reference
  cycles and c_hi over 80 (KD_CYC; the band search's counts stay at 80 cycles); KX 87600 on the
  pump's scale, the level of 43800 before. The cold start takes 640 ns more (4.412 to 4.436 us
  in run (a), against 5 us). The serial pump datapath at these parameters against its single-cycle
  form: 4 412 553 vectors, no mismatch (benches/logic/run_pump_equiv.sh, 2026-12-24 01:31 UTC).
- **The row on the circuit** (asked first): the bw_circuit bench (benches/bw_circuit.py; benches/
  design.toml, the project's rows bw_circuit_min and bw_circuit_max; `make bwcirc`) takes the
  codes as the loop bench makes its presets, every band the search can end at and every whole
  reading of its three counts, and computes the bandwidth after trim from the ring's Kd at the
  lock (a fine control sweep), the pump at its codes at the lock voltage and the filter's AC
  there. On this design it is met at every corner-mode: 7.631 to 11.72 MHz over every reading
  (least ss_cold, N = 24, greatest tt, N = 16; `signoff sim benches/design.toml bw_circuit
  --corner tt,ss,ss_cold,ff --at ndiv=16,24 -j 3` on ec4b85a, 2026-12-24 04:54 to 05:27 UTC:
  both rows met on the schematic).
- **The model's ring** (cause 2): the bands around the logic's pick in each mode are measured on
  their own and osc.va carries their periods (model_meas.fix_bands), so the model picks the
  circuit's band (it picked one band slower at tt and ss, N = 16, before); the project's row
  model_kd (signoff/rotrak.toml) checks the model ring's Kd at its lock against the transistor
  ring's at the same band and voltage, within 10 %: -6.477 to +2.396 % in run (a).
- **Mended on the way**: the noise budget accepts a gmin stepping that a later stepping of the
  same cascade recovers, with the point within the rails (the ring's operating point at the new
  lock; docs/failures/noise-ring-dc-point.md, "Seen again"); the model's select gate takes the
  explicit lag of 0603246 (docs/failures/model-selgate-lag-stall.md); the bw_circuit bench
  measures the filter at the lock voltage by moving its tie until vctrl is there, and the pump at
  the codes it needs.

## Cost

Each bench's time is its runs' time in runs (b) and (a), read from the run folders (a run's time
from the write of its command file, command.log.cmd, to the last write of its command.log); the
faults' phase is signoff's own figure. signoff runs the benches eight at a time, then the four
faults at once, each rerunning its row alone. The limits are 2.5 times the slowest run in (b).

| bench | runs | time per run in (b) | sum in (b) | limit | 2.5 x slowest in (b) | in (a) | the run before (.ci/run on 09f1c93, 2026-12-23 21:12 UTC) |
|---|---|---|---|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | 54.6 to 61.7 (ff, N = 16 / 24: 73.8 / 78.2) min | 504.0 min | 200 min | 195.5 | 46.6 to 53.2 (63.1 / 68.7) min | 29.1 to 33.0 (37.7 / 41.5) min |
| osc | 4 | 10.9 to 14.2 min | 50.5 min | 36 min | 35.5 | 8.6 to 11.2 min | 6.1 to 8.1 min |
| filter | 4 | 2.1 to 2.3 min | 9.0 min | 6 min | 5.8 | 1.5 to 1.7 min | 1.5 to 1.7 min |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 10.4 to 17.1 min | 161.3 min | 43 min | 42.8 | 10.0 to 15.8 min | 4.9 to 8.7 min |
| mismatch | 1 (tt) | 28.9 min | 28.9 min | 73 min | 72.3 | 25.6 min | 15.2 min |
| logic | 1 | 0.1 min | 0.1 min | 0.5 min | 0.3 | 0.1 min | 0.05 min |
| flow | 1 (two threads) | 15.9 min | 15.9 min (wall; two threads) | 40 min | 39.8 | 14.9 min | 7.8 min |
| faults (4 at once) | | 954 s (15.9 min) | | | | 864 s | 523 s |

`.ci/run` of (b): 119 min 58 s wall, 791.6 core-minutes (`time`, user; 8.6 system), the spec
group 6151 s (102.5 min), the faults 954 s; of (a): 105 min 0 s, 704.9 core-minutes, 5336 s and
864 s. Both are far over the 55 minutes and 400 core-minutes that this machine allows, and (b)
took the CI's whole 120 minutes (signoff/pending, ci-cost). This change
adds work to the model bench (the bands around the pick measured on their own, the ring check at
the lock, the cold start 640 ns longer and its step 600 ns later), whose runs took 1.8 to 2.0
times as long as in the run before; that share was not timed apart from the machine's pace. The
machine ran slow: the flow bench, whose RTL gained a few gates, took 1.9 times as long, and the
loop's closed runs, whose circuits did not change, took 17.6 to 19.9 ms a time point
(tt, N = 16: 131 068 points in 2455 s) against 11.6 ms in the run before and 9.7 ms the day
before, with about as many points; (b), with the same figures, ran slower still. Beside (a), the
thermal bench's five closed runs went on at the lowest priority (their session's autogroup at
nice 19; 2 to 9 % of a core each by `top`, 03:34 UTC); beside the first 25 minutes of (b), two at
the normal priority. Each bench's limit now holds 2.5 times its time in (b) (signoff/rotrak.toml,
`minutes`). No bench was made cheaper in this stop.

The design benches are not in CI. The thermal bench (rows temp_hold and temp_hold_freq, `make
thermal`): a closed run of 23 to 47 minutes a band in this stop's runs (fifteen closed runs for
the twelve cases, two bands in three of them; ff at 0 C 32 to 35 minutes, at 105 C 23 to 28),
476 core-minutes of closed runs and their calibrations besides. The bw_circuit bench (rows bw_circuit_min and bw_circuit_max, `make bwcirc`): 8.0 to 15.6
minutes a corner-mode, 82 minutes for the eight (the run on ec4b85a, three at once).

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
    make thermal # codes calibrated at one end of 0 to 105 C held while the transistor loop runs
                 # at the other (design rows temp_hold, temp_hold_freq at tt, ss, ff, both run
                 # temperatures and modes; benches/thermal.py); not in CI (README, "Cost")
    make bwcirc  # the bandwidth after trim from the transistor blocks at the logic's codes, over
                 # every whole reading of its counts (design rows bw_circuit_min, bw_circuit_max
                 # at every corner, both modes; benches/bw_circuit.py); not in CI (README, "Cost")
    make moves   # docs/wire-load-moves.md and docs/plots/tuning_wire.png (tools/wire_moves.py)
                 # from the last 0.15 fF run (make test or make main) and make wire's run
    make flow    # the logic's flow bench alone; make layout-png draws its picture, make plots
                 # copies the last run's plots, make flow-drc runs the kit's KLayout deck (not in CI)
    make test    # the tests: Python tests of the measurement code (tests/), then the whole
                 # signoff run; prints signoff/pending; fails on SIGNOFF FAIL or ERROR

The datasheet after `make test` (or `make main`) and `make wire`: `.venv/bin/python
tools/datasheet.py --run CI=build/signoff/rotrak-w0.15 --run wire=build/signoff/rotrak-w0.30
--text "CI=..." --text "wire=..." --out docs/datasheet.md` (each --text names its run: command,
commit, dates); docs/datasheet.md of this stop was made so from run (a) alone (make wire was not run on this design).

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench at one
corner: `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24 --out build/me` (or `make
osc`, `make filter`, `make loop16`, `make loop24`, `make model24`, `make logic`). Design checks
that no row reads are in `benches/design.toml`: `acq` (the whole loop from the sequencer's band
or one a few codes off it), `handback` (the injection hand-back without the loop, with the phase
kick that measures the injection's memory), `divider_ring` (the divider clocked by the ring's
real out at bands 0, 16, 31 and the filter's three forced levels) and `lock_sense` (the lock-sense
thresholds about the PFD and pump's zero-charge point, with the real PFD from real edges and the
pump as its load, and the comparison sign `ld_cmp`). The same file holds the project's own rows
temp_hold and temp_hold_freq (not the specification's: no locked limit) with their bench
`thermal`, run by `make thermal` (`signoff sim benches/design.toml thermal --corner tt,ss,ff`:
every corner and `at` of the rows, each row's verdict in the run's spec/table.md; `signoff run`
on that file would judge the specification's rows too, which have no bench there), and the rows
bw_circuit_min and bw_circuit_max with their bench `bw_circuit`, run by `make bwcirc` (the same
way, at tt, ss, ss_cold and ff).

## Layout of the project

- `circuits/`: one block a file, each a hand-written SPICE subcircuit whose comments give its
  topology and the reason for each size; `ring.sp` and `rotrak_core.sp` are included by the decks.
- `rtl/`: the logic, synthesisable SystemVerilog (top `rotrak_ctrl`).
- `flow/`: the logic's OpenROAD flow: config.mk, the SDC, the script (`run.sh`), the per-corner
  timing (`sta.tcl`), the core's loads for the SDC (`core_loads.py`) and the report (`report.py`).
- `model/`: the behavioural model's Verilog-A blocks and its d_cosim wrapper, and the filter's
  design script (`filter_design.py`).
- `benches/`: `osc.py` (bands), `filter.py` (the RC calibration, then the pole fit), `thermal.py`
  (codes from one end of the temperature range, the whole loop at the other), `loop.py`
  (the closed transistor loop and the step against the model; its runs are steered while they
  run by `lib/closed_driver.py` and `lib/free_driver.py`, through `lib/ngshared.py`, with
  `lib/steplan.py` placing the step after the lock), `model.py` (the behavioural loop
  with the real logic, and the noise budget), `mismatch.py` (20 seeds, with each die's lock flags), `logic/` (the logic's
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
  `band_margins.py` (a band search rule against 0 to 105 C, from the osc bench's band tables),
  `draw_layout.py` (the routed block's picture), `model_table.py`, `wire_moves.py` (the move report
  of the doubled wire load, `make moves`) and `table_moves.py` (every row's move against an
  earlier commit's README results table).
- `docs/run-records.md`: the run narrative of earlier stops, moved out of this README.
- `signoff/`: the configuration, the locked limits and the pending list.
