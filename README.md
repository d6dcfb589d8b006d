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

Status: **not signed off**. Two whole runs of this stop's code, on a clean clone with shared/
beside it, CI=true and an empty HOME, nothing else on the machine:

- (a) `.ci/run` (it runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml
  -j 8` at the four corners) on commit "Pending: the noise budget's 0.30 fF failure repaired
  ..." (55ba5ed), 2026-12-21 05:35:58 to 06:49:34 UTC, 73 min 36 s: **SIGNOFF OPEN** (exit 0:
  what failed, the flow's three rows and the stretch row static_phase_mismatch, is on the
  pending list).
- (b) `make wire` (every wire load 0.30 fF, specification section 7) in the clone of (a), on the
  same commit, 2026-12-21 06:49:37 to 07:50:49 UTC, 61 min 12 s: **SIGNOFF FAIL** (`make wire`
  exits non-zero), on the spur at ss and ss_cold, N = 24 (below).

The circuits are those of the last stop's runs on 8a9376a (only comments changed since). What
changed is in the benches: the noise budget checks its DC bias points against the rails
(docs/failures/noise-budget-trap-and-wire.md), the loop's closed run retries the kit's step trap
at 4.0 ps in place of 3.33 ps (docs/failures/loop-trap-retry-step.md), and the divider ring bench
(not in CI) reads its first-mark rule from the run (docs/failures/divider-ring-first-mark.md).
So every figure of (a) equals that of the CI run on 8a9376a but at ff, where the closed runs
took the 4.0 ps retry, and jitter, which that run did not give.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-21 (README, "Results", says what the runs were). Runs: (a) CI run, .ci/run on a clean clone, commit 55ba5ed, 2026-12-21 05:35 to 06:49 UTC, SIGNOFF OPEN; (b) make wire in the clone of (a), commit 55ba5ed, 2026-12-21 06:49 to 07:50 UTC, SIGNOFF FAIL [0.30 fF]. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners. Each cell: the figure at 0.15 fF / at 0.30 fF (the doubled wire load).

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.382 (a) / 1.335 (b) | 0.9143 (a) / 0.8794 (b) | 0.9429 (a) / 0.9108 (b) | 2.099 (a) / 2.028 (b) |
| band_high | - | >= 6.3 GHz | 10.71 (a) / 9.902 (b) | 7.475 (a) / 6.899 (b) | 8.163 (a) / 7.524 (b) | 14.45 (a) / 13.42 (b) |
| band_overlap | - | >= 3 % | 50.95 (a) / 46.42 (b) | 54.04 (a) / 52.66 (b) | 50.09 (a) / 48.57 (b) | 51.09 (a) / 49.02 (b) |
| filter_poles | - | <= 5 % | 0.2156 (a) / 0.9016 (b) | 2.183 (a) / 2.572 (b) | 1.993 (a) / 2.09 (b) | 0.9363 (a) / 0.5165 (b) |
| lock | N = 16 | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| lock | N = 24 | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| spur | N = 16 | <= -30 dBc | -40.28 (a) / -34.77 (b) | -37.29 (a) / -32.15 (b) | -40.19 (a) / -36.29 (b) | -36.56 (a) / -34.28 (b) |
| spur | N = 24 | <= -30 dBc | -40.5 (a) / -34.45 (b) | -34.11 (a) / -26.59 (b) | -44.26 (a) / -29.28 (b) | -33.66 (a) / -32.28 (b) |
| power | N = 24 | <= 6.5 mW | 0.3775 (a) / 0.3809 (b) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 8.203 (a) / 4.034 (b) | 6.117 (a) / 3.198 (b) | 7.839 (a) / 7.296 (b) | 9.5 (a) / 11.15 (b) |
| step_match | N = 24 | <= 20 % | 2.741 (a) / 1.741 (b) | 1.087 (a) / 1.354 (b) | 2.04 (a) / 1.903 (b) | 6.218 (a) / 2.895 (b) |
| static_phase (stretch) | N = 16 | <= 4 ps | 2.166 (a) / 3.695 (b) | 2.704 (a) / 5.242 (b) | 1.617 (a) / 3.344 (b) | 3.294 (a) / 4.696 (b) |
| static_phase (stretch) | N = 24 | <= 4 ps | 1.512 (a) / 2.591 (b) | 2.131 (a) / 3.774 (b) | 0.0606 (a) / 3.265 (b) | 3.462 (a) / 3.923 (b) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 13.76 (a) / 17.66 (b) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 9.958 (a) / 10.01 (b) | 10.11 (a) / 10.05 (b) | 8.931 (a) / 7.979 (b) | 10.72 (a) / 10.02 (b) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 9.427 (a) / 10.68 (b) | 11.16 (a) / 11.01 (b) | 8.348 (a) / 7.491 (b) | 9.801 (a) / 10.25 (b) |
| cold_start | N = 16 | <= 5 us | 3.752 (a) / 3.752 (b) | 3.744 (a) / 3.764 (b) | 3.768 (a) / 3.764 (b) | 3.736 (a) / 3.756 (b) |
| cold_start | N = 24 | <= 5 us | 3.76 (a) / 3.748 (b) | 3.76 (a) / 3.764 (b) | 3.756 (a) / 3.776 (b) | 3.756 (a) / 3.752 (b) |
| mode_change | - | <= 600 ns | 224 (a) / 216 (b) | 224 (a) / 232 (b) | 232 (a) / 232 (b) | 220 (a) / 220 (b) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) / 49.1 (b) | 49.1 (a) / 49.1 (b) | 49.1 (a) / 53.1 (b) | 49.1 (a) / 49.1 (b) |
| step_settle | N = 24 | <= 150 ns | 49.08 (a) / 49.08 (b) | 49.08 (a) / 49.08 (b) | 53.08 (a) / 57.08 (b) | 49.08 (a) / 49.08 (b) |
| jitter | N = 24 | <= 4 ps | 2.053 (a) / 2.042 (b) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) | 0 (a) / 0 (b) |
| uncovered_low | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| uncovered_high | - | >= 1 | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) | 1 (a) / 1 (b) |
| logic | - | <= 0 cases | 0 (a) / 0 (b) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 27 (a) / 27 (b) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - / - | n/a | n/a | n/a |
<!-- results table: end -->

What the figures say, row by row (at 0.15 fF: run (a); the doubled load: below):
- **Every row of the specification is met at every corner and mode it names**, but the flow's
  three (not built: the next issue) and the stretch row static_phase_mismatch (13.76 ps against
  4 ps: |mean| 2.95 ps + 3 sigma 10.81 ps over 20 seeds at tt, N = 24; no offset trim in this
  design; pending).
- Lock at all eight corner-modes, in the lock part and again from 150 ns after the step to the
  end; spur -33.7 (ff, N = 24) to -44.3 dBc (ss_cold, N = 24) against -30; static phase 0.06 to
  3.46 ps (stretch, 4 ps); step_match 1.1 to 9.5 % against 20; power 0.377 mW at tt, N = 24;
  jitter 2.05 ps at tt, N = 24 against 4 ps (ring 1.74, filter 1.09, pump 0.08 ps).
- The injection's memory is cut (the ring's fb and out keepers; docs/failures/handback-out-keeper.md;
  hand-back bench, `signoff sim benches/design.toml handback --corner C --at ndiv=16`,
  2026-12-20: 0.06 to 0.14 under the 20 ps kick at the four corners and the fast condition,
  against 0.78 at tt and a limit cycle at ff before). docs/plots/step_tt_16.png shows the
  transistors' step on the model's, with no alternation left.
- The PFD has no reference delay any more (it cancelled the old ring's late hand-back, which the
  keepers removed, and then pushed the injected edge 5 to 10 ps early;
  docs/failures/pfd-delay-after-keepers.md).
- The loop bench checks its premises (the step seen, the injected edge the buffered copy of the
  ring's, power positive, lock after the step too). At ff the closed run at 5 ps fell into the
  kit's step trap and was made again at 4.0 ps at both N, as the bench does for every run
  (signoff/pending, step-trap); against the 3.33 ps retry of the run on 8a9376a the ff figures
  moved by at most 0.28 ps static phase, 0.7 dB spur and 0.64 points step_match
  (docs/failures/loop-trap-retry-step.md).
- Everything unmet, and why, is in `signoff/pending`.

The doubled wire loads (run (b), `make wire`, specification section 7): **SIGNOFF FAIL**, on the
spur at ss and ss_cold, N = 24 (and the flow's three rows, not built). The
circuits and the loop's decks at 0.30 fF are those of the last stop's `make wire` on 8a9376a (its
closed runs at ff did not fall into the trap at 0.30 fF, there or here), so every figure but
jitter equals that run's. The move of every row, corner and mode, with the oscillator's own
moves (the band the rule picks for each target, Kd, S, the steps beside it, the divider's highest
clock), is in [docs/wire-load-moves.md](docs/wire-load-moves.md), generated by `make moves`
(tools/wire_moves.py) from (a) and (b); docs/plots/tuning_wire.png gives the tuning curves at both
loads at ss_cold and ff. Unmet at 0.30 fF (signoff/pending, keys wire-0.30-*): spur at ss and
ss_cold, N = 24 (-26.6 and -29.3 dBc against -30), the stretch row static_phase at ss and ff,
N = 16 (5.24 and 4.70 ps against 4) and static_phase_mismatch (17.66 ps, 13.76 at 0.15 fF); lock,
step_match, the bands, the filter, power and every model row are met at every corner, jitter
among them (2.04 ps at tt, N = 24: the noise budget now solves a bias point that leaves the
rails again without its nodeset; on 8a9376a it printed 222298 ps from such a point). The largest
moves and why:
- The band tops fall 7.2 to 7.8 % (band_high 6.90 GHz at ss, 7.52 at ss_cold, still over 6.3):
  every local net's wire load is doubled, the ring's nodes among them (the share of each net was
  not split out).
- The divider's highest clock falls by a quarter to a third (tt 16 -> 11, ss 11 -> 8, ss_cold
  12 -> 8, ff 20 -> 15 GHz on the osc bench's 1 GHz list) and stays 9 to 19 % over the fastest
  count (docs/failures/divider-wire-fmax.md); the divider ring bench counts right with the ring's
  real swing at both loads (signoff/pending, divider-swing).
- The static phase and the spur move together. On the mismatch bench's nominal slice at ss,
  N = 24 the PFD and pump's zero-charge point moves -4.2 ps with the load: 2.3 ps of it in the
  PFD's own and output nets, 0.5 ps in the pump's source nodes, 1.2 ps with the ring's loads,
  which move the paths to the output with it (docs/failures/pfd-wire-spur.md). A first repair,
  the PFD at twice its width (branch spur, not merged), gave -29.60 dBc at ss and -31.46 dBc at
  ss_cold, N = 24 at 0.30 fF (static phase 1.15 and 1.44 ps), but its ff, N = 16 closed run at
  0.15 fF fell into the kit's step trap twice, and what is left at ss is the ring's first period
  after the injected edge (+4.07 ps), not the static phase (signoff/pending, wire-0.30-spur,
  attempt 1 of 3).

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png`, `lock_ff_16.png` (the lock transient and the 20 ps step,
transistors against the model), `noise_tt_24.png` and `noise_isf_tt_24.png` (the phase noise by
source and the ring's impulse sensitivity), all from run (a); `noise_tt_16.png` (a noise driver
run of an earlier stop, docs/noise.md); `tuning_wire.png` (both loads) from (a) and (b) by `make moves`.

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name, eight benches at once; each bench runs one ngspice (one thread)
at a time. Times from run (a) of "Results" (`.ci/run` on a clean clone, commit 55ba5ed,
2026-12-21 05:35:58 to 06:49:34 UTC, nothing else on the machine), read from its run folders'
file times and the benches' printed times, with the CI run of the last stop on 8a9376a (the same
circuits, the loop's ff retry at 3.33 ps) in brackets; the limit is each bench's `minutes` in
signoff/rotrak.toml, set after (a) to about 1.5 times the bench's slowest run there, rounded up
to a whole minute (the logic's kept at a tenth); (a) itself ran with the limits in brackets, set
the same way after the run on 8a9376a:

| bench | runs | time per run in (a) [on 8a9376a] | limit [in (a)] |
|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | N = 16: 36.9 to 41.7 min [39.8 to 43.4] (presets 3.8 to 4.6 min, closed run 137.0 k time points); N = 24: 42.7 to 46.9 min [46.4 to 50.2] (presets 5.3 to 7.7 min, 146.8 k points); ff: the 5 ps closed run fell into the kit's step trap and was made again at 4.0 ps: 48.0 min at N = 16 (169.1 k points) [56.2, 201.4 k at 3.33 ps] and 52.4 min at N = 24 (178.0 k points) [60.7, 209.0 k] | 79 min [92] |
| osc | 4 | 12.5 (tt) to 17.2 min (ss_cold) [15.1 to 20.0] | 26 min [30] |
| filter | 4 | 1.4 min [1.2 to 1.3] | 3 min [2] |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 4.1 to 5.2 min with ndiv at tt, ss_cold and ff, 10.2 and 10.5 min at ss (its ring measurement's deck fell into the step trap at 2 ps and ran again at 1 ps in all three ss runs), 16.4 min at tt, N = 24 (with the noise budget, 11.7 min of it: its kicked ring run fell into the trap at 1.02 ps and the pair ran again at 0.68 ps), 7.1 to 12.4 min without ndiv [4.3 to 13.4; tt, N = 24 10.8, its noise budget cut short by the trap] | 25 min [28] |
| mismatch | 1 (tt) | 31.5 min [33.7] | 48 min [51] |
| logic | 1 | 2 s [2 s] | 0.1 min [0.1] |

Wall time of (a): 73 min 36 s (`time` of `.ci/run`: 537 min user), within the 80 minutes aimed
at and CI's 120; the run on 8a9376a took 81 min 23 s (583 min user), the one before it on
a387edb 69 min 44 s, and the project's CI on the last stop's landing 65 min 15 s (3915 s, the
issue tool). The slowest chain: the osc benches and the filter start together (rows band_* and
filter_poles come first in the limits), the loop at tt and ss takes the filter's places a minute
later, the loop at ss_cold and ff the osc's when they end (the loop at ff, N = 24 at 17.2 min, when
osc at ss_cold ends), and the model at ss, no ndiv, ended last (06:49:34), 3.3 min after the loop
at ff, N = 24. The 4.0 ps retry took 8.2 and 8.3 minutes off the loop at ff. The same closed runs
at tt, ss and ss_cold took from 1 % more to 12 % less than on 8a9376a for the same time points (tt, N = 16:
29.3 against 32.3 min); the machine's speed from run to run moves a bench's time by about as much
(the cause not measured). Open for cost: the step trap at ff (signoff/pending, step-trap), which
still makes the loop at ff the longest bench, and the device count.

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
kick that measures the injection's memory) and `divider_ring` (the divider clocked by the ring's
real out at bands 0, 16, 31 and the filter's three forced levels).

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
