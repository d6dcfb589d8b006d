# rotrak

rotrak is an injection-locked ring clock multiplier (a multiplying delay-locked loop, MDLL) for the
transmit serializer of a serial link, on the ASAP7 kit at 0.7 V +-5 %, 0 to 105 C: a 250 MHz
reference in, 4.0 GHz (N = 16) or 6.0 GHz (N = 24) out. A three-stage current-starved ring takes a
clean reference edge in place of every Nth edge of its own, so its jitter cannot build up beyond N
cycles; a frequency-tracking loop (a PFD gated by the select window, a charge pump with a 6-bit
current DAC, a third-order filter) trims the ring so that the injected edge lands where the ring's
own would have. The loop is designed by pole-zero positioning on a third-order Gaussian closed
loop, and the filter is derived from it (docs/architecture.md, "Loop design values").

This cut calibrates itself and runs every row at the four corners of the locked limits (tt, ss,
ss_cold, ff): the logic (`rtl/`: sequencer, lock detector, stored codes, registers) trims the
filter's time constants against the reference through an RC replica, searches the band, measures
Kd and sets the pump code; a behavioural model (`model/`: Verilog-A ring, filter, pump, PFD and
select gate, the real logic through d_cosim) gives the start-up, mode-change, bandwidth and step
rows, with a noise budget for the jitter; the whole transistor loop gives lock, spur, power,
static phase and the step against the model. The logic's OpenROAD flow, the doubled wire loads
and the datasheet come with the next issues (`signoff/pending` lists all that is open).

## Block diagram

```
 ref (250 MHz) --+----------------------+-----------------------------+
                 |                      |                             |
                 v                      v                             v
          +-------------+  sel   +------------------------------+   out   +--------+
 last --->|  sel_gate   |------->| ring                         |----+--->| outbuf |--> clk_out
          | (set on y,  |---+    |  inj_mux -> y                |    |    +--------+    (20 fF)
          |  release on |   |    |  starved_inv -> out          |    |
          |  ref & out) |   |    |  starved_inv -> fb           |    |
          +-------------+   |    |  cap_bank b[4:0] on out, fb  |    |
                ^           |    +------------------------------+    |
                |           |        ^ vctrl        | fb             |
                |           v        |              v                |
   +------------+----+   +-----------------+  up/dn   +-------+  iin  +--------------------+
   | divider /16 /24 |   | pfd, gated by   |--------->| cpump |------>| lpf: integrating C |
   | (TSPC, nsel)    |   | sel (ref vs fb) |    |     | c[5:0]|       | + Sallen-Key       |
   +-----------------+   +-----------------+    |     +-------+       | biquad; r[4:0] trim|
        ^ out    | div                          v         ^ vbn vbp   | forced fmid/flo/fhi|
        |        |                       +------------+   |           +---------+----------+
        +--- out |                       | lock_sense |   |                     |
                 |                       +------------+   |                     +--> vctrl
                 |                          | ld_up ld_dn  |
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

The timing of the injection (which edge opens the select window, which releases it, what the PFD
compares) is in docs/architecture.md, "Ring and injection timing"; ports are those of the blocks
page, with the changes recorded in docs/blocks.md; the register map, the sequencer's states and the
start-up timing are in docs/registers.md.

## Results

Status: **not signed off**. The CI run of this stop (`.ci/run` on a clean clone with an empty HOME,
which runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8` at the four
corners; commit "Pending list for the corners stage", 2026-12-19, 15:27 to 16:21 UTC, 54 min) ended in
**SIGNOFF FAIL**: 11 of 20 rows met, and rows failed that the pending list did not hold (lock,
spur, power, step_match, jitter). The loop bench had stopped at every corner: after the closed
run at tt N = 24 and ss N = 16 on a rounding in its own check (mended in commit "Loop bench: find
the spur record's first reference edge"), and before it elsewhere for the causes in
`signoff/pending`. The mended loop bench was then run alone at tt N = 24 and ss N = 16 on a clean clone of commit
"Loop bench: find the spur record's first reference edge", and at ss_cold N = 16 and N = 24 on
one of commit "Loop bench: a free run of a slow band is made again" (`signoff sim
signoff/rotrak.toml loop --corner C --at ndiv=N`, 2026-12-19, 16:09 to 17:00 UTC, four at a time);
at ss_cold N = 16 it stopped at rc_cal's node as at tt N = 16 and ff. The pending list was then
written from those runs; the whole `.ci/run` was not run again on the final commit.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-19 (README, "Results", says what each run was). Runs: (a) CI run, .ci/run on a clean clone, commit 'Pending list for the corners stage'; (b) loop bench alone, tt N = 24, commit 'Loop bench: find the spur record's first reference edge'; (c) loop bench alone, ss N = 16, same commit; (d) loop bench alone, ss_cold N = 24, commit 'Loop bench: a free run of a slow band is made again'. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners.

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.531 (a) | 1.021 (a) | 0.9836 (a) | 2.387 (a) |
| band_high | - | >= 6.3 GHz | 10.31 (a) | 6.976 (a) | 7.379 (a) | 14.71 (a) |
| band_overlap | - | >= 3 % | 51.76 (a) | 52.82 (a) | 55 (a) | 51.21 (a) |
| filter_poles | - | <= 5 % | 0.1383 (a) | 1.243 (a) | 0.9573 (a) | 0.8211 (a) |
| lock | N = 16 | >= 1 | - | 1 (c) | - | - |
| lock | N = 24 | >= 1 | 1 (b) | - | 1 (d) | - |
| spur | N = 16 | <= -30 dBc | - | -23.56 (c) | - | - |
| spur | N = 24 | <= -30 dBc | -18.62 (b) | - | -18.21 (d) | - |
| power | N = 24 | <= 6.5 mW | 0.3817 (b) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | - | 27.33 (c) | - | - |
| step_match | N = 24 | <= 20 % | 11.23 (b) | - | 3.722 (d) | - |
| static_phase (stretch) | N = 16 | <= 4 ps | - | 4.928 (c) | - | - |
| static_phase (stretch) | N = 24 | <= 4 ps | 5.036 (b) | - | 3.987 (d) | - |
| static_phase_mismatch (stretch) | - | <= 4 ps | 36.23 (a) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 11.75 (a) | 11.85 (a) | 9.629 (a) | 14.78 (a) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 15.35 (a) | 17.24 (a) | 7.537 (a) | 17.56 (a) |
| cold_start | N = 16 | <= 5 us | 3.284 (a) | 3.288 (a) | 3.308 (a) | 3.3 (a) |
| cold_start | N = 24 | <= 5 us | 3.32 (a) | 3.52 (a) | 3.3 (a) | 3.316 (a) |
| mode_change | - | <= 600 ns | 240 (a) | 448 (a) | 228 (a) | 232 (a) |
| step_settle | N = 16 | <= 150 ns | 45.1 (a) | 49.1 (a) | 49.1 (a) | 69.1 (a) |
| step_settle | N = 24 | <= 150 ns | 73.08 (a) | 73.08 (a) | 57.08 (a) | 69.08 (a) |
| jitter | N = 24 | <= 4 ps | - | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0.01829 (a) | 0.4958 (a) | 0 (a) | 0.3116 (a) |
| uncovered_low | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| uncovered_high | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| logic | - | <= 0 cases | 0 (a) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 26 (a) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - | n/a | n/a | n/a |
<!-- results table: end -->

What the figures say, row by row:
- Bands, filter, start-up, mode change, step settling, uncovered references and the logic are met
  at every corner they name. The RC calibration puts the filter's poles within 1.3 % at every
  corner (trim codes 12, 2, 2, 27 at tt, ss, ss_cold, ff).
- The closed transistor loop locks where it ran (tt N = 24, ss N = 16, ss_cold N = 24) with the
  sequencer's presets (tt N = 24: band 6, +2.70 % at mid, pump code 34, trim 12), but the spur fails
  (-18.6, -23.6, -18.2 dBc): the band plan's wider ring tripled the hand-back disturbance
  (docs/failures/ring-wide-handback-spur.md). On the ring before the band plan, tt N = 24 gave
  -34.15 dBc (README, "Cost"). The loop gave no figure at tt N = 16, ss_cold N = 16 and ff (the RC
  replica's idle comparator, docs/failures/rc-cal-idle-metastable.md) and at ss N = 24 (band 0's
  output swing, docs/failures/ring-out-swing-ss.md).
- Power at tt N = 24: 0.38 mW against 6.5 mW. step_match: 11.2 % at tt N = 24, 3.7 % at ss_cold
  N = 24, 27.3 % at ss N = 16 (the transistors' first cycle after the step overshoots to 25.5 ps).
  Static phase (stretch): 5.0, 4.9 and 4.0 ps.
- The model's bandwidth after the logic's trim is outside 7 to 13 MHz at 4 of 8 corners and modes
  (docs/failures/model-bandwidth-corners.md); the jitter was not measured on the present ring (the
  noise budget's DC points of the ring do not converge); on the ring before the band plan it was
  2.86 ps at tt N = 24 (docs/noise.md).
- Everything unmet, and why, is in `signoff/pending`.

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner, from the CI run); `lock_tt_24.png` and `step_tt_24.png` (the lock
transient, and the 20 ps step, transistors against the model, tt N = 24), `lock_ss_16.png` and
`step_ss_16.png` (ss N = 16), from the loop bench runs named above; `noise_tt_24.png`,
`noise_tt_16.png`, `noise_isf_tt_24.png` (the phase noise by source and the ring's impulse
sensitivity, from the noise budget's own runs on the ring before the band plan, docs/noise.md).

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name. Times per bench run (corner and mode), from the CI run of
2026-12-19 (`.ci/run` on a clean clone, 54 min in all) unless named otherwise:

| bench | runs | time per run in the CI run (from its command logs' times) |
|---|---|---|
| loop | 8 (4 corners x 2 modes) | tt N = 24 50.9 min and ss N = 16 36.9 min (both to the end of the closed run, where they stopped); the five others stopped in 2.8 to 10.1 min. Run alone, four at a time: tt N = 24 35.5 min closed loop + 5.6 min presets + about 4 min for the model's step |
| osc | 4 | 13.6 (ff) to 20.4 min (ss_cold), on two processes each |
| filter | 4 | 1.3 to 1.4 min |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 6.8 to 15.0 min |
| mismatch | 1 (tt) | 22.2 min |
| logic | 1 | under 1 min |

Wall time of the CI run: 54 min (15:27 to 16:21 UTC), SIGNOFF FAIL; its slowest bench run was
the loop at tt N = 24, 50.9 min to where it stopped. No `.ci/run` on the final commit has ended:
one started at 16:58 UTC was seen only to 17:19 (the session's end came first).

The issue's aims, one closed-loop run in 25 minutes or less and the whole CI in 60 minutes or
less, are not shown: the CI run took 54 min because five loop runs stopped early; with every loop
run to its end it is estimated at 65 to 75 min (signoff/pending, loop-run-time).

How the closed-loop run was made cheap, and what it costs in accuracy (docs/failures/loop-fine-part.md):
one max step for the whole run, 50 steps a cycle of the output (3.33 ps at N = 24, 5 ps at
N = 16), against the first cut's 2 ps with a fine part of 200 steps a cycle. Checked against one
fine reference run (1.5 ps max step, 400 steps a cycle over the last 17 reference cycles before
the step; tt, N = 24, the design before the corner repairs, 2026-12-19, `signoff sim` of
benches/loop.py with those options; 535.8 k time points, 117 min on the loaded machine) against
the same run at 3.3 ps throughout (186.4 k points, 48 min): spur -34.15 against -34.35 dBc (+0.20
dB), static phase (mean e_k over 100 to 230 ns) 1.20 against 1.43 ps (-0.23 ps), hand-back
pattern peak-to-peak 4.83 against 4.61 ps, power 0.2157 against 0.2155 mW, output phase after the
20 ps step within 0.43 ps (2.1 % of the step, the unit of step_match). Lock time (start of the
in-lock run) 2.1 against 14.1 ns after release. N = 16 at 5 ps was run once (124 k points, lock,
spur -42.7 dBc) with no fine reference of its own. The presets come from the band search (a few
rounds of 15 ns free runs), the RC calibration (5 short transients of rc_cal) and two free runs
for Kd; the model's step run adds its block measurements and about a minute.

## Tools

The project needs `signoff`, the sign-off command on this machine (`signoff help`): it judges every
row of the specification from the benches' printed figures. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`. It also needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, OpenVAF
(the model's Verilog-A), Verilator (the logic in the model, through ngspice's d_cosim), Icarus
Verilog (the logic bench), and Python 3 (the venv that the commands below make: numpy, scipy,
control, matplotlib, pytest). `.ci/run` fails when one of these tools is missing.

## Commands

    make main    # the main job: the whole sign-off run at every corner; figures in
                 # build/signoff-main.txt, plots to docs/plots/
    make test    # the tests: Python tests of the measurement code (tests/), then the whole
                 # signoff run; prints signoff/pending; fails on SIGNOFF FAIL or ERROR

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench at one
corner: `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24 --out build/me` (or `make
osc`, `make filter`, `make loop16`, `make loop24`, `make model24`, `make logic`). Design checks
that no row reads are in `signoff/design.toml`: `acq` (the whole loop from the sequencer's band
or one a few codes off it) and `handback` (the injection hand-back without the loop).

## Layout of the project

- `circuits/`: one block a file, each a hand-written SPICE subcircuit whose comments give its
  topology and the reason for each size; `ring.sp` and `rotrak_core.sp` are included by the decks.
- `rtl/`: the logic, synthesisable SystemVerilog (top `rotrak_ctrl`).
- `model/`: the behavioural model's Verilog-A blocks and its d_cosim wrapper, and the filter's
  design script (`filter_design.py`).
- `benches/`: `osc.py` (bands), `filter.py` (the RC calibration, then the pole fit), `loop.py`
  (the closed transistor loop and the step against the model), `model.py` (the behavioural loop
  with the real logic, and the noise budget), `mismatch.py` (20 seeds), `logic/` (the logic's
  SystemVerilog bench), `acq.py` and `handback.py` (design checks), `lib/` (their deck builders
  and measurement code), `blocks/` (block benches, plain ngspice decks), `noise/` (the noise
  budget's driver). The first behavioural loop (benches/behav) is retired: the model covers it
  (docs/failures/behav-pfd-swap-n16.md).
- `tests/`: Python tests of the measurement code on cases in `tests/cases/` whose answers are known
  in closed form.
- `docs/`: the architecture contract, the port changes, the register map, the noise budget,
  `failures/` (one note for each design failure met, with its cause and fix), `plots/`, and
  `results_table.py` (writes the results table above from a run's spec/values.csv).
- `signoff/`: the configuration, the locked limits, the design-check configuration and the pending
  list.
