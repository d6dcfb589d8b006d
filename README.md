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

Status: **not signed off**. Two CI runs of this stop (`.ci/run` on a clean clone with shared/
beside it, CI=true and an empty HOME, which runs `make test`: the Python tests, then `signoff run
signoff/rotrak.toml -j 8` at the four corners), both **SIGNOFF OPEN** (`.ci/run` exit 0; everything
that failed is on the pending list), with the same figures to the last digit (their
spec/values.csv files are equal): run 1 on commit "Failure note: candidate fixes of the period-2
memory ..." (b71f4de), 2026-12-20, 12:43 to 13:47 UTC, 63 min 45 s (a helper's two simulations
beside its first 12 minutes); run 2 on commit "Loop bench: a step response that cannot be
measured leaves step_match unprinted ..." (373ac3d), 13:50 to 14:42 UTC, 52 min 30 s, with the
benches' limits of signoff/rotrak.toml as they stand. The figures below are run 1's (the results
table names it); the commits after run 2 change only docs and docstrings; the simulations are
deterministic, one thread each, fixed seeds.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-20 (README, "Results", says what the run was). Runs: (a) CI run, .ci/run on a clean clone with shared/ beside it, CI=true and an empty HOME, commit 'Failure note: candidate fixes of the period-2 memory ...' (b71f4de), 12:43 to 13:47 UTC (63 min 45 s), SIGNOFF OPEN, figures from its runs' command logs (the loop bench at ff, N = 16 was not in lock and printed no window figures). A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners.

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.522 (a) | 1.014 (a) | 0.9783 (a) | 2.372 (a) |
| band_high | - | >= 6.3 GHz | 10.24 (a) | 6.932 (a) | 7.346 (a) | 14.61 (a) |
| band_overlap | - | >= 3 % | 51.82 (a) | 52.88 (a) | 55.07 (a) | 51.21 (a) |
| filter_poles | - | <= 5 % | 0.2156 (a) | 2.183 (a) | 1.993 (a) | 0.9363 (a) |
| lock | N = 16 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 0 (a) |
| lock | N = 24 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| spur | N = 16 | <= -30 dBc | -43.45 (a) | -33.36 (a) | -40.4 (a) | - |
| spur | N = 24 | <= -30 dBc | -44.55 (a) | -39.86 (a) | -34.42 (a) | -39.44 (a) |
| power | N = 24 | <= 6.5 mW | 0.3805 (a) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 53.91 (a) | 41.47 (a) | 24.84 (a) | - |
| step_match | N = 24 | <= 20 % | 26.89 (a) | 6.165 (a) | 5.252 (a) | 44.97 (a) |
| static_phase (stretch) | N = 16 | <= 4 ps | 1.253 (a) | 5.442 (a) | 2.775 (a) | - |
| static_phase (stretch) | N = 24 | <= 4 ps | 1.541 (a) | 5.915 (a) | 6.543 (a) | 0.9334 (a) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 34.07 (a) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 11.91 (a) | 11.04 (a) | 8.302 (a) | 10.13 (a) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 10.83 (a) | 11.35 (a) | 9.099 (a) | 9.904 (a) |
| cold_start | N = 16 | <= 5 us | 3.728 (a) | 3.752 (a) | 3.772 (a) | 3.752 (a) |
| cold_start | N = 24 | <= 5 us | 3.752 (a) | 3.788 (a) | 3.748 (a) | 3.752 (a) |
| mode_change | - | <= 600 ns | 220 (a) | 252 (a) | 232 (a) | 216 (a) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) | 49.1 (a) | 53.1 (a) | 49.1 (a) |
| step_settle | N = 24 | <= 150 ns | 49.08 (a) | 49.08 (a) | 53.08 (a) | 49.08 (a) |
| jitter | N = 24 | <= 4 ps | 1.959 (a) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| uncovered_low | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| uncovered_high | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| logic | - | <= 0 cases | 0 (a) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 27 (a) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - | n/a | n/a | n/a |
<!-- results table: end -->

What the figures say, row by row (the CI run above):
- Bands, start-up, mode change, step settling, bandwidth, jitter, uncovered references and the
  logic are met at every corner they name. filter_poles is met with the new fit (the dominant three
  poles of a model that holds the follower's zero pair and next pole, residual 1e-7; 0.22 / 2.18 /
  1.99 / 0.94 % at tt / ss / ss_cold / ff, against 0.14 / 1.24 / 0.96 / 0.82 % from the plain
  three-pole fit, whose figure depended on its weighting: docs/failures/filter-three-pole-fit-bias.md).
  cold_start is 3.73 to 3.79 us, about 84 ns later than before: the pump code is now computed by a
  serial datapath (3110 cells against 9361, 22 more cycles; docs/registers.md).
- The loop locks at seven of the eight corners and modes (46 to 86 ns after release) and is in
  lock again after the step at all seven; the spur is met there (-33.4 to -44.6 dBc). At ff,
  N = 16 it is not in lock: the loop acquires (e_k within +-2 ps 140 to 200 ns after release), then
  the injected ring's period-2 mode grows out of the lock by about 1.07 a cycle and leaves the
  +-10 ps window before the step (docs/plots/lock_ff_16.png, docs/failures/loop-ff16-not-in-lock.md).
  The hand-back bench's new phase kick measures the injection's memory behind it (each cycle's
  error carried into the next with the opposite sign): 0.78 at tt, 0.47 at ss, 0.28 at ss_cold,
  N = 16, a limit cycle at ff (docs/failures/handback-period-two-memory.md); a keeper on fb cuts it
  to 0.23 to 0.33 but slows the bands 5 to 12 % and is not merged (docs/failures/handback-fb-keeper.md).
- The loop bench's band is now the logic's (count >= 81, 1.25 % above the target; it was the
  slowest band not slower than the target): ss_cold, N = 24 now starts from band 0 (+9.55 %), with
  the spur -34.4 dBc (-42.5 in the CI run before) and the static phase 6.54 ps (4.43); ff, N = 24
  from band 13 (+4.85 %), -39.4 dBc (-43.6); ff, N = 16 from band 26 (+2.95 %; band 27, +0.28 %,
  before). The spur's record is now the 16 reference cycles before the step (it was 140 ns after
  release): tt N = 16 -43.45 dBc (was -46.16).
- step_match fails at five of seven (24.8 to 53.9 %; met at ss and ss_cold N = 24): the
  transistors' phase after the step alternates, the same period-2 memory, which the model's ring
  has not. Static phase (stretch) 0.93 to 6.54 ps, over 4 ps at ss (both modes) and ss_cold
  N = 24; mismatch (stretch) 34.07 ps, from a slice whose loads and codes are not the current
  design's (signoff/pending).
- The loop bench now checks its premises: the reference edges after the step lie 20 ps late; the
  clk_out edge taken as injected is the buffered copy of the ring's injected out edge (buffer 32 to
  59 ps, reference to out 46 to 72 ps, under one output period at every corner); the power is
  positive; lock is judged after the step too (specification, row lock).
- Everything unmet, and why, is in `signoff/pending`.

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png` (the lock transient and the 20 ps step, transistors against the
model), `lock_ff_16.png` (the period-2 mode growing out of the lock at ff, N = 16),
`noise_tt_24.png` and `noise_isf_tt_24.png` (the phase noise by source and the ring's impulse
sensitivity), all from the CI run of 2026-12-20 above; `noise_tt_16.png` (a noise driver run of
an earlier stop, docs/noise.md).

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name, eight benches at once; each bench runs one ngspice (one thread)
at a time. Times from CI run 2 named in "Results" (`.ci/run` on a clean clone, commit 373ac3d,
2026-12-20, 13:50 to 14:42 UTC; run 1's in brackets), read from its benches' printed times and
its run folders' file times; the limit is each bench's `minutes` in signoff/rotrak.toml (a
time-out, about 1.5 times the bench's longest time in run 1, at least 5 minutes):

| bench | runs | time per run in CI run 2 [run 1] | limit |
|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | N = 16: 27.1 to 27.5 min [31.4 to 32.7] (presets 3.7 to 4.6 min, closed run 20.0 to 21.4 min for 137.0 k time points: 5 ps with about 1.9 ps from -26 to +76 ps around each reference edge, then the model's step); N = 24: 30.4 to 32.1 min [36.9 to 37.3] (presets 5.1 to 5.7 min, closed run 22.6 to 24.6 min for 146.8 k points: 5 ps with about 1.9 ps from -200 to +100 ps around each reference edge); ff: the 5 ps run fell into the kit's step trap (N = 16 at 13.4 ns, N = 24 at 0.2 ns) and ran again at 3.33 ps: 29.0 min [34.8] at N = 16 (201.4 k points, not in lock so no model step) and 38.3 min [46.3] at N = 24 (209.0 k points, presets 7.3 min) | 70 min |
| osc | 4 | 10.1 (tt), 11.2 (ss), 13.7 (ss_cold), 10.8 min (ff) [11.1 to 14.6] | 25 min |
| filter | 4 | 1.0 to 1.1 min [1.0 to 1.1] | 5 min |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 2.8 to 4.3 min with ndiv, 7.2 min at tt, N = 24 (with the noise budget), 5.6 to 6.6 min without ndiv [3.6 to 8.5, 6.3 to 7.3] | 15 min |
| mismatch | 1 (tt) | 12.8 min [15.1] | 25 min |
| logic | 1 | 2 s [3 s] | 5 min |

Wall time of CI run 2: 52 min 30 s (`time` of `.ci/run`: 358 min user); run 1: 63 min 45 s
(407 min user, with a helper's two simulations beside its first 12 minutes). Both within the
issue's 80 and CI's 120. The slowest chain: the osc benches first (rows band_* come first in the
limits), then the loop benches at ss_cold and ff, started when they ended (14:00 to 14:04 UTC in
run 2); the loop at ff, N = 24 ended last, 38.3 min after its start, with its step-trap retry.
The model and mismatch benches ran as the first loop benches ended (14:18 to 14:38 UTC).

What made it cheaper than the run of 2026-12-20 before (127 min), and what each saving costs in
accuracy:
- One ngspice at a time in every bench (the loop's presets and the osc bench had run two): no
  change to any figure.
- One closed run in the loop bench, never a second: a loop that is not in lock by the end of its
  lock part prints locked = 0 and its e_k (ff, N = 16 above), at no more cost than a locked run.
- N = 24 at 5 ps with the wide window, against 3.33 ps throughout (tt, 2026-12-20,
  docs/failures/loop-step-options.md, item 5): static phase -0.12 ps, spur +0.36 dB
  (pessimistic), step_match -0.31, hand-back figures within 0.08 ps, 25 % fewer time points and 11 %
  less time. N = 16 keeps its window (within 0.14 ps and 0.04 dB of 3.33 ps, item 4).
- The model bench (docs/failures/model-bench-checks-and-cost.md): the ring model's pace T/40 while
  injected with the logic, a shorter fine pace before the step, shorter mode-change windows and a
  coarser pace in the uncovered runs: 17 to 36 % fewer time points; lock and mode-change times move
  by at most one reference cycle, step_settle and step_check_pct at the 0.1 ps level of the step
  response, every other figure unchanged.
Open for cost: the step trap at ff, which makes the two ff loop benches the slowest
(signoff/pending, step-trap), and the device count (388 BSIM-CMG devices in the core, about a
quarter of them static in a closed run: trim switches, bias, the idle rc_cal, the bank's
inverters), not reduced.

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
                 # build/signoff-main.txt, plots to docs/plots/; fails when signoff fails
    make wire    # the doubled-load rerun (every wire load 0.30 fF, specification section 7):
                 # the whole sign-off run in build/signoff/rotrak-w0.30; not in CI, not run yet
    make moves   # docs/wire-load-moves.md and docs/plots/tuning_wire.png (tools/wire_moves.py)
                 # from the last 0.15 fF run (make test or make main) and make wire's run
    make test    # the tests: Python tests of the measurement code (tests/), then the whole
                 # signoff run; prints signoff/pending; fails on SIGNOFF FAIL or ERROR

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench at one
corner: `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24 --out build/me` (or `make
osc`, `make filter`, `make loop16`, `make loop24`, `make model24`, `make logic`). Design checks
that no row reads are in `benches/design.toml`: `acq` (the whole loop from the sequencer's band
or one a few codes off it), `handback` (the injection hand-back without the loop, with the phase
kick that measures the injection's memory) and `divider_ring` (the divider clocked by the ring's
real out at bands 0, 16, 31 and the filter's three forced levels).

## Layout of the project

- `circuits/`: one block a file, each a hand-written SPICE subcircuit whose comments give its
  topology and the reason for each size; `ring.sp` and `rotrak_core.sp` are included by the decks.
- `rtl/`: the logic, synthesisable SystemVerilog (top `rotrak_ctrl`).
- `model/`: the behavioural model's Verilog-A blocks and its d_cosim wrapper, and the filter's
  design script (`filter_design.py`).
- `benches/`: `osc.py` (bands), `filter.py` (the RC calibration, then the pole fit), `loop.py`
  (the closed transistor loop and the step against the model), `model.py` (the behavioural loop
  with the real logic, and the noise budget), `mismatch.py` (20 seeds), `logic/` (the logic's
  SystemVerilog bench), `acq.py` and `handback.py` (design checks; their configuration is
  `design.toml`), `lib/` (their deck builders
  and measurement code), `blocks/` (block benches, plain ngspice decks), `noise/` (the noise
  budget's driver). The first behavioural loop (benches/behav) is retired: the model covers it
  (docs/failures/behav-pfd-swap-n16.md).
- `tests/`: Python tests of the measurement code on cases in `tests/cases/` whose answers are known
  in closed form, of the deck and run helpers against stand-ins of ngspice and small real RC runs,
  and of the benches' wiring (every row's figure printed by its bench).
- `docs/`: the architecture contract, the port changes, the register map, the noise budget,
  `failures/` (one note for each design failure met, with its cause and fix, and the run records
  moved out of the circuits' comments; `failures/README.md` lists them by block), `plots/`, and
  `results_table.py` (writes the results table above from a run's spec/values.csv).
- `tools/`: `wire_moves.py` (the move report of the doubled wire load, `make moves`).
- `signoff/`: the configuration, the locked limits and the pending list.
