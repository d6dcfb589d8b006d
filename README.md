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

Status: **not signed off**. The CI run of this stop: `.ci/run` on a clean clone with shared/
beside it, CI=true and an empty HOME (it runs `make test`: the Python tests, then `signoff run
signoff/rotrak.toml -j 8` at the four corners), on commit "Merge branch 'mm' ..." (3332fb1),
2026-12-20, 17:48 to 19:16 UTC, 87 min 37 s, **SIGNOFF OPEN** (`.ci/run` exit 0; everything that
failed is on the pending list), with one helper simulation beside it the whole time. It is the
first run of every row with this stop's repairs: the ring's two keepers (the injection's memory),
the divider's static flops, the PFD's reference delay resized, lock_sense re-centred, every code
and enable bit through a logic cell's output resistance, one step-trap retry in every bench, and
the mismatch slice rebuilt from ring.sp. **One design change came after it**: the PFD's reference
delay is taken out and lock_sense goes back to its cut without the delay's copy (commit 713ae40,
docs/failures/pfd-delay-after-keepers.md), run by the loop bench at the four corner-modes where
the CI run failed (runs b to e below) and not at the other four, nor in a whole CI run. So the
table mixes two designs, each cell marked with its run: the rows of the other benches and the loop
at tt N = 16, ss_cold N = 16 and ff are the CI run's, with the delay.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-20 (README, "Results", says what the runs were). Runs: (a) CI run, .ci/run on a clean clone with shared/ beside it, CI=true and an empty HOME, commit 'Merge branch 'mm' ...' (3332fb1), 17:48 to 19:16 UTC (87 min 37 s), SIGNOFF OPEN, figures from its runs' command logs (the loop bench at ss_cold, N = 24 was not in lock and printed no window figures; the mismatch bench was cut off at its 32-minute limit); (b) loop bench at ss_cold, N = 24 on commit 'pfd: no reference delay ...' (713ae40, the PFD as it is now), signoff sim, 19:11 to 19:55 UTC; (c) the same at ss, N = 24; (d) the same at tt, N = 24; (e) the same at ss, N = 16. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners.

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.382 (a) | 0.9143 (a) | 0.9429 (a) | 2.098 (a) |
| band_high | - | >= 6.3 GHz | 10.71 (a) | 7.475 (a) | 8.162 (a) | 14.45 (a) |
| band_overlap | - | >= 3 % | 50.94 (a) | 54.04 (a) | 50.09 (a) | 51.09 (a) |
| filter_poles | - | <= 5 % | 0.2156 (a) | 2.183 (a) | 1.993 (a) | 0.9363 (a) |
| lock | N = 16 | >= 1 | 1 (a) | 1 (e) | 1 (a) | 1 (a) |
| lock | N = 24 | >= 1 | 1 (d) | 1 (c) | 1 (b) | 1 (a) |
| spur | N = 16 | <= -30 dBc | -33.98 (a) | -37.3 (e) | -30.86 (a) | -41.26 (a) |
| spur | N = 24 | <= -30 dBc | -40.5 (d) | -34.11 (c) | -44.28 (b) | -36.13 (a) |
| power | N = 24 | <= 6.5 mW | 0.3774 (d) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 9.915 (a) | 5.906 (e) | 6.51 (a) | 12.62 (a) |
| step_match | N = 24 | <= 20 % | 2.698 (d) | 1.143 (c) | 2.014 (b) | 8.394 (a) |
| static_phase (stretch) | N = 16 | <= 4 ps | 5.126 (a) | 2.699 (e) | 7.27 (a) | 1.852 (a) |
| static_phase (stretch) | N = 24 | <= 4 ps | 1.509 (d) | 2.129 (c) | 0.05709 (b) | 1.692 (a) |
| static_phase_mismatch (stretch) | - | <= 4 ps | - | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 9.958 (a) | 11.96 (a) | 8.93 (a) | 10.72 (a) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 9.425 (a) | 10.03 (a) | 8.347 (a) | 9.799 (a) |
| cold_start | N = 16 | <= 5 us | 3.756 (a) | 3.732 (a) | 3.76 (a) | 3.736 (a) |
| cold_start | N = 24 | <= 5 us | 3.756 (a) | 3.768 (a) | 3.76 (a) | 3.76 (a) |
| mode_change | - | <= 600 ns | 224 (a) | 232 (a) | 232 (a) | 216 (a) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) | 49.1 (a) | 53.1 (a) | 49.1 (a) |
| step_settle | N = 24 | <= 150 ns | 53.08 (a) | 53.08 (a) | 53.08 (a) | 49.08 (a) |
| jitter | N = 24 | <= 4 ps | 2.07 (a) | n/a | n/a | n/a |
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
- Bands, filter, start-up, mode change, step settling, bandwidth, jitter (2.07 ps), uncovered
  references and the logic are met at every corner they name, as before.
- The injection's memory is cut (the ring's fb and out keepers; docs/failures/handback-out-keeper.md; hand-back
  bench, `signoff sim benches/design.toml handback --corner C --at ndiv=16`, 2026-12-20:
  0.06 to 0.14 under the 20 ps kick at the four corners and the fast condition, against 0.78 at
  tt and a limit cycle at ff before). With it, **ff, N = 16 locks** (spur -41.3 dBc) and
  **step_match is met wherever it was measured** (3.2 to 12.6 %, against 24.8 to 53.9 % at five
  corners before); docs/plots/step_tt_16.png shows the transistors' step on the model's.
- In the CI run the spur failed at tt N = 24 (-28.3 dBc), ss N = 16 (-29.7) and ss N = 24 (-26.3),
  and ss_cold, N = 24 was not in lock (e_k +8.5 to +10.9 ps, on the edge of the +-10 ps window):
  the static phase had risen to +5.1 to +8.1 ps. Cause: the PFD's reference delay put the injected
  edge early to cancel the ring's late hand-back, which the keepers removed, so it only pushed the
  injected edge 5 to 10 ps early (docs/failures/pfd-delay-after-keepers.md). Without the delay
  (runs b to e) those four lock, with spur -34.1 to -44.3 dBc, static phase 0.06 to 2.70 ps and
  step_match 1.1 to 5.9 %. tt N = 16, ss_cold N = 16 and ff are not run without it (their CI
  figures, with the delay: static phase 5.13, 7.27, 1.85 / 1.69 ps; e moves by about -4 to -6 ps
  without it), so rows lock, spur and step_match stay open until a whole run.
- The mismatch bench (stretch) now builds its slice from ring.sp and makes its own presets; it
  was cut off at its 32-minute limit in this run (its run on the helper's branch: 19.63 ps, 20.6
  min, before the PFD's resize), so the row has no figure here.
- The loop bench checks its premises (the step seen, the injected edge the buffered copy of the
  ring's, power positive, lock after the step too).
- Everything unmet, and why, is in `signoff/pending`.

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png`, `lock_ff_16.png` (the lock transient and the 20 ps step,
transistors against the model), from the CI run above; `noise_tt_24.png` and
`noise_isf_tt_24.png` (the phase noise by source and the ring's impulse sensitivity), from the CI
run of 2026-12-20 on b71f4de (before the keepers; not drawn again in this run); `noise_tt_16.png` (a noise driver run of
an earlier stop, docs/noise.md).

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name, eight benches at once; each bench runs one ngspice (one thread)
at a time. Times from the CI run named in "Results" (`.ci/run` on a clean clone, commit 3332fb1,
2026-12-20, 17:48 to 19:16 UTC, with one helper simulation beside it throughout, so 9 simulations
on 8 cores), read from its run folders' file times and the benches' printed times; the CI run of
2026-12-20 on 373ac3d (before this stop's repairs) in brackets; the limit is each bench's
`minutes` in signoff/rotrak.toml:

| bench | runs | time per run in this CI run [before] | limit |
|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | N = 16: 44.1 to 44.3 min [27.1 to 27.5] (presets 4.0 to 6.3 min, closed run 32.3 to 36.9 min for 137.0 k time points); N = 24: 49.5 to 50.7 min [30.4 to 32.1] (presets 6.1 to 10.9 min, closed run 38.6 to 41.5 min for 146.8 k points); ff: the 5 ps run fell into the kit's step trap and ran again at 3.33 ps: 60.5 min at N = 16 (201.4 k points) [29.0] and 65.2 min at N = 24 (209.0 k points) [38.3] | 70 min, now 98 |
| osc | 4 | 17.6 (ff) to 21.8 min (ss_cold) [10.1 to 13.7] | 25 min, now 33 |
| filter | 4 | 1.5 to 1.6 min [1.0 to 1.1] | 5 min |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 4.7 to 7.9 min with ndiv, 11.2 min at tt, N = 24 (with the noise budget), 9.9 to 12.3 min without ndiv [2.8 to 7.2] | 15 min, now 19 |
| mismatch | 1 (tt) | cut off at its limit, 31.5 min [12.8]: its presets now run the whole core (about 5 min), then 20 seeds of about 1.5 min | 32 min, now 50 |
| logic | 1 | 3 s [2 s] | 5 min |

Wall time: 87 min 37 s (`time` of `.ci/run`: 544 min user) [52 min 30 s, 358 min user]: over the
issue's 80 minutes, within CI's 120. The slowest chain: the osc benches first (rows band_* come
first in the limits, 17.6 to 21.8 min), then the loop benches at ss_cold and ff, started when they
ended; the loop at ff, N = 24 ended last, 65.2 min after its start, 5 min inside its limit.

Why it grew: the same time points cost 1.6 to 1.8 times as much in every transistor bench (loop
tt, N = 16: 36.9 min for 137.0 k points against 21.4 min). The ring's keepers (14 devices), the
divider's static flops (25), and the ninth simulation on 8 cores (about 12 %) account for part
of it; the rest (more Newton iterations a point with the keepers' feedback, or the bits' source
resistors as new unknowns) was not measured. The limits of the model bench (19 min) and the
mismatch bench (50 min) are now about 1.5 times their times in this run (the mismatch bench's
from its helper run, 20.6 min on a machine with 5 to 7 other simulations, and the 31.5 min here);
the loop's (98 min) and the osc's (33 min) are now 1.5 times their slowest runs here (65.2 and
21.8 min; they were 70 and 25, 1.07 and 1.15 times), so that a loaded machine does not cut a
figure off; the cost itself is to be won back (signoff/pending, ci-cost). Open for cost: the step trap
at ff (a deck-level chgtol = 1e-17 passes at 5 ps, docs/failures/step-trap-cause.md, with an
error not yet measured), and the device count.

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
