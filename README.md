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
static phase and the step against the model; `make wire` reruns every row with the wire loads
doubled. The logic's OpenROAD flow and the datasheet come with the next issue (`signoff/pending`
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

The timing of the injection (which edge opens the select window, which releases it, what the PFD
compares) is in docs/architecture.md, "Ring and injection timing"; ports are those of the blocks
page, with the changes recorded in docs/blocks.md; the register map, the sequencer's states and the
start-up timing are in docs/registers.md.

## Results

Status: **not signed off**. The whole run of this stop's code, on a clean clone with shared/
beside it, CI=true and an empty HOME; nothing else ran on the machine but, for the run's first
8 minutes (15:56 to 16:04 UTC), one probe simulation of this stop (the earlier presets' band
search repeated at ss_cold, N = 24: docs/failures/loop-bench-cost.md):

- (a) `.ci/run` (it runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml
  -j 8` at the four corners) on commit "Loop bench: static_drift_ps printed ..." (cd98aa7),
  2026-12-21 15:55:44 to 16:46:06 UTC, 50 min 22 s: **SIGNOFF OPEN** (exit 0: what failed, the
  flow's three rows and the stretch row static_phase_mismatch, is on the pending list).

The circuits are those of the runs of the last stops (only comments changed since: each circuit
now gives its topology and its sizes' reasons in a few lines, the run records are in
docs/failures/). What changed is in the benches (issue "A sign-off that fits the slowest machine
of its kind ..."): the loop's closed run is steered while it runs and puts the 20 ps step 200 ns
after the lock that it sees, its presets are one free run steered as the sequencer steers the
chip, its static phase is taken over the last 100 ns before the step as the specification
defines it (docs/failures/loop-bench-cost.md); the osc bench measures the ring with the divider's
clock stage and checks the divider at 1.10 times the fastest count (docs/failures/
osc-bench-cost.md); the model bench continues its ring measurement after the step trap and fits
the filter as the filter bench does (docs/failures/model-bench-cost.md); the mismatch slice runs
at a 20 ps max step (docs/failures/mismatch-bench-cost.md). Each note gives its saving's error on
each figure against a run of the earlier code.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-21 (README, "Results", says what the run was). Runs: (a) CI run, .ci/run on a clean clone, commit cd98aa7, 2026-12-21 15:55 to 16:46 UTC, SIGNOFF OPEN. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners.

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.382 (a) | 0.9143 (a) | 0.9428 (a) | 2.098 (a) |
| band_high | - | >= 6.3 GHz | 10.71 (a) | 7.476 (a) | 8.163 (a) | 14.45 (a) |
| band_overlap | - | >= 3 % | 50.94 (a) | 54.08 (a) | 50.1 (a) | 51.12 (a) |
| filter_poles | - | <= 5 % | 0.2156 (a) | 2.183 (a) | 1.993 (a) | 0.9363 (a) |
| lock | N = 16 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| lock | N = 24 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| spur | N = 16 | <= -30 dBc | -42.16 (a) | -37.76 (a) | -44.1 (a) | -36.47 (a) |
| spur | N = 24 | <= -30 dBc | -40.48 (a) | -34.31 (a) | -36.53 (a) | -33.43 (a) |
| power | N = 24 | <= 6.5 mW | 0.3776 (a) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 6.341 (a) | 6.464 (a) | 9.139 (a) | 10.14 (a) |
| step_match | N = 24 | <= 20 % | 2.388 (a) | 0.9421 (a) | 1.889 (a) | 6.475 (a) |
| static_phase (stretch) | N = 16 | <= 4 ps | 2.84 (a) | 3.533 (a) | 1.888 (a) | 3.528 (a) |
| static_phase (stretch) | N = 24 | <= 4 ps | 1.798 (a) | 2.547 (a) | 2.062 (a) | 3.141 (a) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 13.72 (a) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 9.969 (a) | 10.96 (a) | 8.972 (a) | 10.72 (a) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 9.437 (a) | 10.09 (a) | 8.384 (a) | 9.799 (a) |
| cold_start | N = 16 | <= 5 us | 3.752 (a) | 3.732 (a) | 3.768 (a) | 3.736 (a) |
| cold_start | N = 24 | <= 5 us | 3.76 (a) | 3.768 (a) | 3.756 (a) | 3.756 (a) |
| mode_change | - | <= 600 ns | 224 (a) | 232 (a) | 232 (a) | 220 (a) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) | 49.1 (a) | 49.1 (a) | 49.1 (a) |
| step_settle | N = 24 | <= 150 ns | 49.08 (a) | 53.08 (a) | 53.08 (a) | 49.08 (a) |
| jitter | N = 24 | <= 4 ps | 2.097 (a) | n/a | n/a | n/a |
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

What the figures say, row by row (at 0.15 fF: run (a); the doubled load: below):
- **Every row of the specification is met at every corner and mode it names**, but the flow's
  three (not built: the next issue) and the stretch row static_phase_mismatch (13.72 ps against
  4 ps: |mean| 2.89 ps + 3 sigma 10.83 ps over 20 seeds at tt, N = 24; no offset trim in this
  design; pending).
- Lock at all eight corner-modes, in the lock part and again from 150 ns after the step to the
  end; spur -44.1 (ss_cold, N = 16) to -33.4 dBc (ff, N = 24) against -30; static phase 1.80
  (tt, N = 24) to 3.53 ps (ss, N = 16) against the stretch 4 ps; step_match 0.9 (ss, N = 24) to
  10.1 % (ff, N = 16) against 20; power 0.378 mW at tt, N = 24; jitter 2.10 ps at tt, N = 24
  against 4 ps. Every figure equals that of the CI run on f6eb528 (the same benches but the
  retries' chains and the printed static_drift_ps; values.csv compared).
- Against the CI run of the last stop (on 55ba5ed, the earlier benches) the loop's figures moved
  with three changes of the bench, none a step-size error (docs/failures/loop-bench-cost.md):
  the static phase's span (now the specification's last 100 ns before the step, not the whole
  lock window); the step's instant (now 200 ns after the lock, 50 to 66 ns earlier), where the
  loop is still settling at some corners (static_drift_ps, the mean e_k of the last 50 ns before
  the step less that of the 50 before: 0.00 to 1.00 ps, largest at ss_cold; signoff/pending,
  loop-settling); and at ss_cold, N = 24 the presets' band (2 in place of 1: the earlier free
  runs measured band 2 before the forced control had settled), which moves the spur there from
  -44.26 to -36.53 dBc and the static phase from 0.06 to 2.06 ps. At N = 16 e_k also
  scatters by 1 to 2 ps rms from cycle to cycle at tt and ss_cold, which step_match carries.
- The injection's memory is cut (the ring's fb and out keepers; docs/failures/handback-out-keeper.md;
  hand-back bench, `signoff sim benches/design.toml handback --corner C --at ndiv=16`,
  2026-12-20: 0.06 to 0.14 under the 20 ps kick at the four corners and the fast condition,
  against 0.78 at tt and a limit cycle at ff before).
- The loop bench checks its premises (the reference on the grid before the step and 20 ps late
  after it, the windows of finer steps on from their gate only, the injected edge the buffered
  copy of the ring's, power positive, lock after the step too). At ff the closed run at 5 ps
  falls into the kit's step trap in its first 22 ns and is made again at 4.0 ps at both N
  (signoff/pending, step-trap; its error against 3.33 ps: docs/failures/loop-trap-retry-step.md).
- Everything unmet, and why, is in `signoff/pending`.

The doubled wire loads: `make wire` was not run again on this stop's benches (signoff/pending,
wire-0.30). Its last record is of the earlier benches: `make wire` (every wire load 0.30 fF,
specification section 7) in a clean clone of 55ba5ed, 2026-12-21 06:49:37 to 07:50:49 UTC,
61 min 12 s: **SIGNOFF FAIL**, on the spur at ss and ss_cold, N = 24 (-26.6 and -29.3 dBc
against -30; the flow's three rows not built). The move of every row, corner and mode of that
run against the CI run on the same commit is in [docs/wire-load-moves.md](docs/wire-load-moves.md)
(generated by `make moves`, tools/wire_moves.py); docs/plots/tuning_wire.png gives the tuning
curves at both loads at ss_cold and ff. Unmet there (signoff/pending, keys wire-0.30-*): the
spur at ss and ss_cold, N = 24, the stretch row static_phase at ss and ff, N = 16 (5.24 and 4.70
ps against 4) and static_phase_mismatch (17.66 ps). The largest moves and why:
- The band tops fell 7.2 to 7.8 % (band_high 6.90 GHz at ss, 7.52 at ss_cold, still over 6.3):
  every local net's wire load is doubled, the ring's nodes among them.
- The divider's highest clock on the osc bench's 1 GHz list then fell by a quarter to a third
  and stayed 9 to 19 % over the fastest count (docs/failures/divider-wire-fmax.md); the osc bench
  now checks the divider at 1.10 times that count, not run at 0.30 fF.
- The static phase and the spur move together: on the mismatch bench's nominal slice at ss,
  N = 24 the PFD and pump's zero-charge point moves -4.2 ps with the load
  (docs/failures/pfd-wire-spur.md); a first repair (the PFD at twice its width, branch spur, not
  merged) gave -29.60 dBc at ss, N = 24 (signoff/pending, wire-0.30-spur, attempt 1 of 3).

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png`, `lock_ff_16.png` (the lock transient and the 20 ps step,
transistors against the model), `noise_tt_24.png` and `noise_isf_tt_24.png` (the phase noise by
source and the ring's impulse sensitivity), all from run (a); `noise_tt_16.png` (a noise driver
run of an earlier stop, docs/noise.md); `tuning_wire.png` (both loads) from the runs on 55ba5ed
by `make moves`.

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name, eight benches at once; each bench runs one ngspice (one thread)
at a time. Times from run (a) of "Results" (`.ci/run` on a clean clone, commit cd98aa7,
2026-12-21 15:55:44 to 16:46:06 UTC, one probe of this stop beside it for its first 8 minutes)
and from the CI run on f6eb528 (15:01:35 to 15:52:04 UTC, 50 min 29 s, 359.9 core-minutes, nothing
else on the machine), read from their run folders' file times; the limit is each
bench's `minutes` in signoff/rotrak.toml, at least 2.5 times the bench's slowest run there (so
that a machine of this kind 1.9 times slower still passes); the last column gives the same
benches of the earlier code (ef0a16c) on the slower machine of the issue's review (2026-12-21,
1.3 to 1.9 times slower than run (a) of the last stop):

| bench | runs | time per run in (a) | core-min in (a) | same code, clean run of f6eb528 | limit | earlier code on the review's machine |
|---|---|---|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | 29.8 to 33.6 (ff at 4.0 ps: 34.4 and 36.5) min | 258.3 | 27.5 to 38.0 min (249.6) | 105 min | 61.0 to 76.1 min |
| osc | 4 | 5.9 to 8.3 min | 27.1 | 5.3 to 7.5 min (24.3) | 21 min | 23.8 to over 26 (cut off at ss, ss_cold) min |
| filter | 4 | 1.2 to 1.3 min | 5.1 | 1.1 min (4.5) | 5 min | 2.3 min |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 3.8 to 9.7 min | 70.8 | 3.6 to 10.3 min (78.9) | 26 min | up to 19.2 min |
| mismatch | 1 (tt) | 8.6 min | 8.6 | 9.1 min (9.1) | 35 min | 41.0 min |
| logic | 1 | 2 s | 0.0 | 2 s (0.0) | 0.2 min | - |
| all | 30 | | 369.9 | (366.5) | | about 830 core-min |

`.ci/run` of (a): 50 min 22 s wall, 356.8 core-minutes (`time`, user; 6.1 system); the benches'
run folders' times add up to 369.9 minutes. The benches as they are now, run one at a time while
they were made, beside 8 to 12 other simulations on the 8 cores (a stand-in for a slower machine;
docs/failures/*-bench-cost.md): loop 46 to 50 min at tt and ff (intermediate code of this stop),
osc 5.3 to 7.1, model 4.8 to 9.9, mismatch 11.3 (13.1 at 0.30 fF). The earlier code took 537
core-minutes and 73 min 36 s here (the CI run on 55ba5ed) and about 830 on the review's machine.
The aim was 340 core-minutes for today's benches, so that the flow and the faults fit in 400:
they take 356.8 (signoff/pending, ci-cost). The slowest chain: the osc and filter benches
start together, the loop at tt and ss a minute later on the filter's places, the loop at ss_cold
and ff on the osc's when they end (5 to 8 minutes in), the model and mismatch runs as the loop's
free their places; the loop at ff, at 4.0 ps after the step trap, ends last but for the model's
last runs.

The landing commit's own run: `.ci/run` on a clean clone of a78f7f0 (this README's commit but for this paragraph), 2026-12-21 16:49:23 to 17:41:28 UTC, nothing else on the machine: exit 0, SIGNOFF OPEN, 52 min 04 s wall, 371.7 core-minutes user, figures identical to (a) (values.csv compared); bench times from its run folders: loop 29.1 to 34.0 (ff at 4.0 ps: 37.3 and 39.5) min ( 265.8 core-min); osc 5.3 to 7.0 min ( 24.1 core-min); filter 1.1 to 1.3 min ( 4.6 core-min); model 4.2 to 9.8 min ( 73.5 core-min); mismatch 10.1 min ( 10.1 core-min); logic 0.1 min ( 0.1 core-min); all ( 378.2 core-min). Every limit is at least 2.5 times these too (the loop's slowest, 39.5 min at ff, against 105).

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
- `tools/`: `wire_moves.py` (the move report of the doubled wire load, `make moves`).
- `signoff/`: the configuration, the locked limits and the pending list.
