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
beside it, CI=true and an empty HOME; nothing else ran on the machine but, for the run's last
9 minutes (22:24 to 22:33 UTC, while only its loop at ff, N = 24 was left), the doubled-load
rerun (b) in a second clean clone of the same commit:

- (a) `.ci/run` (it runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml
  -j 8` at the four corners) on commit "Loop bench: a third closed run at 3.33 ps after the step trap ..." (4792cb3),
  2026-12-21 21:51:42 to 22:33:09 UTC, 41 min 26 s: **SIGNOFF OPEN** (exit 0: what failed, the flow's three rows and the stretch rows static_phase at ss and ff, N = 16 and static_phase_mismatch, is on the pending list).
- (b) `make wire JOBS=6` (every wire load 0.30 fF, specification section 7) in a clean clone of
  the same commit, from 2026-12-21 22:24:22 UTC: not finished when this README was written; what its runs had given by then is in signoff/pending, wire-0.30, and below.

What changed in the circuits (issue "A reference driven as a chip drives it, a spur that holds at
both loads and under mismatch, and a lock detector that a stopped loop cannot fool"):
- The reference enters through the core's own buffer refbuf (circuits/refbuf.sp): the pin into
  two matched branches, refc to the PFD and the mux (one edge for both), refs to the select
  gate, rc_cal and lock_sense. Every bench drives the pin through the measured output resistance
  of the kit's BUFx4f (716 ohm at tt) with 10 ps edges, and every port net of the core carries
  its wire load. The loop bench checks the reference's grid and step on the source and that the
  pin follows it at one delay (docs/failures/loop-ref-pin-lag.md).
- The select gate drives the mux's own select line selm, released once ref and fb are high (the
  fb keeper holds fb at the rail), so the mux hands back as a free cycle would; sel (the PFD's
  and lock_sense's window) is released on ref and out as before
  (docs/failures/handback-level-safe-release.md). This removed the ring's first-period excess F
  (3.2 ps at ss, N = 24, 0.30 fF before; +0.0 to +0.3 ps after): the doubled-load spur's attempt
  2 of 3. Attempt 3, a full-scale replica of the mux path on both PFD inputs, brought the static
  phase to 0.2 to 1.4 ps where it ran, but made the ff, N = 16 closed run fall into the kit's
  step trap at its retry, and is not merged (docs/failures/pfd-replica-front-end.md on branch
  i18-fe).
- lock_sense gives a comparison sign ld_cmp that changes once in every window in which it
  compared, and the lock detector counts a cycle as good only when both flags are 0 and ld_cmp
  changed: a loop whose comparisons stop (divider stalled, injection off, flags stuck at 0) can
  no longer be counted into lock (three named logic cases;
  docs/failures/lock-sense-stopped-comparisons.md). Its block bench now runs on real edges (the
  real PFD from refbuf and the ring's fb stage, the real pump as the load): thresholds
  +9.5 / -6.1 ps (ff) to +13.4 / -14.2 ps (ss) about the zero-charge point (signoff/pending,
  lock-sense-thresholds; docs/failures/lock-sense-real-edges.md).
- The mismatch bench's slice takes the reference through refbuf, holds rc_cal and the port
  nets' loads, closes the ring around each measured edge and gives each seed's spur from its e
  and measured F (docs/failures/mismatch-refbuf-and-spur.md).
The move of every row, corner and mode from the CI run of the last stop (on a78f7f0) to run (a)
is in [docs/issue18-moves.md](docs/issue18-moves.md) (tools/wire_moves.py with two labels).
This README's commit differs from 4792cb3 in the README, docs/, the plots and signoff/pending
only; `.ci/run` was not run again on it (a whole run takes 41 minutes here, more than was left of
this session).

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-21 (README, "Results", says what the run was). Runs: (a) CI run, .ci/run on a clean clone, commit 4792cb3, 2026-12-21 21:51 to 22:33 UTC, SIGNOFF OPEN. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners.

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.382 (a) | 0.914 (a) | 0.9426 (a) | 2.097 (a) |
| band_high | - | >= 6.3 GHz | 10.69 (a) | 7.46 (a) | 8.148 (a) | 14.42 (a) |
| band_overlap | - | >= 3 % | 50.96 (a) | 54.04 (a) | 50.11 (a) | 51.09 (a) |
| filter_poles | - | <= 5 % | 0.2156 (a) | 2.183 (a) | 1.993 (a) | 0.9363 (a) |
| lock | N = 16 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| lock | N = 24 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| spur | N = 16 | <= -30 dBc | -36.68 (a) | -35.7 (a) | -37.52 (a) | -35.67 (a) |
| spur | N = 24 | <= -30 dBc | -38.93 (a) | -35.5 (a) | -36.91 (a) | -32.37 (a) |
| power | N = 24 | <= 6.5 mW | 0.3815 (a) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 7.992 (a) | 5.907 (a) | 8.774 (a) | 10.08 (a) |
| step_match | N = 24 | <= 20 % | 3.568 (a) | 1.25 (a) | 3.382 (a) | 4.292 (a) |
| static_phase (stretch) | N = 16 | <= 4 ps | 3.299 (a) | 4.175 (a) | 3.096 (a) | 4.005 (a) |
| static_phase (stretch) | N = 24 | <= 4 ps | 2.632 (a) | 3.596 (a) | 3.485 (a) | 3.897 (a) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 18.35 (a) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 9.273 (a) | 9.159 (a) | 7.888 (a) | 11.17 (a) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 10.96 (a) | 9.972 (a) | 9.713 (a) | 10.95 (a) |
| cold_start | N = 16 | <= 5 us | 3.76 (a) | 3.772 (a) | 3.768 (a) | 3.748 (a) |
| cold_start | N = 24 | <= 5 us | 3.752 (a) | 3.768 (a) | 3.748 (a) | 3.752 (a) |
| mode_change | - | <= 600 ns | 228 (a) | 236 (a) | 240 (a) | 216 (a) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) | 53.1 (a) | 53.1 (a) | 45.1 (a) |
| step_settle | N = 24 | <= 150 ns | 49.08 (a) | 53.08 (a) | 49.08 (a) | 49.08 (a) |
| jitter | N = 24 | <= 4 ps | 2.128 (a) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| uncovered_low | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| uncovered_high | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| logic | - | <= 0 cases | 0 (a) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 30 (a) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - | n/a | n/a | n/a |
<!-- results table: end -->

What the figures say, row by row (at 0.15 fF: run (a); the doubled load: run (b), below):
- **Every row of the specification is met at every corner and mode it names** but the flow's
  three (not built: the next issue), the stretch row static_phase at ss and ff, N = 16 (4.18 and 4.00 ps against 4), and the
  stretch row static_phase_mismatch (18.35 ps against 4 ps: |mean| 2.72 ps + 3 sigma 15.63 ps
  over 20 seeds at tt, N = 24; 7 of the 20 seeds miss -30 dBc by their own e and F; no offset
  trim in this design); all three on the pending list.
- Lock at all eight corner-modes, in the lock part and again from 150 ns after the step to the
  end; spur -32.37 (ff, N = 24) to -38.93 dBc (tt, N = 24) against -30 (the issue's aim, -33 or less at all eight, met); static
  phase 2.63 (tt, N = 24) to 4.18 ps (ss, N = 16) against the stretch 4 ps; step_match 1.25 (ss, N = 24) to 10.08 % (ff, N = 16) against 20; power
  0.381 mW at tt, N = 24; jitter 2.13 ps at tt, N = 24 against 4 ps; the model's rows
  (bandwidth 7.9 to 11.2 MHz, no peaking, cold start 3.75 to 3.77 us, mode change 216 to 240
  ns, step settling 45 to 53 ns) met.
- Against the CI run of the last stop (on a78f7f0; every move in docs/issue18-moves.md): with the
  mux handing back on ref and fb the ring's first period after the injection carries no excess
  (F +0.2 to +0.3 ps, from up to 3.2 ps), and the spur follows the static phase alone. The
  static phase rose by 0.46 to 1.42 ps at all eight (ss, N = 16 3.53 -> 4.18 ps and ff, N = 16
  3.53 -> 4.00 ps, now over the stretch 4 ps), and the spur moved by -1.2 (ss, N = 24: -34.31 ->
  -35.50 dBc) to +6.6 dB (ss_cold, N = 16: -44.10 -> -37.52); ff, N = 24 went from -33.43 to
  -32.37 dBc, within the limit of -30 but over the issue's aim of -33 (signoff/pending,
  wire-0.30-spur). Why the static phase rose with selm was not split by block. The refbuf's
  delay (about 11 ps from the pin to refc at tt) is common to the PFD and the mux: with refbuf
  alone, tt, N = 24 gave -40.68 dBc against -40.48 (`signoff sim signoff/rotrak.toml loop
  --corner tt --at ndiv=24`, 2026-12-21 18:36 to 19:08 UTC). The model's start-up rows moved by under
  4 %; its bandwidth by -16.5 to +16.2 % (ss, N = 16 10.96 -> 9.16 MHz; tt, N = 24 9.44 ->
  10.96 MHz), with the pump code that the model's Kd gives (58 for 52 at tt, N = 24), within
  the limits; power rose about 1 % (the buffer and the new gates), 0.38 mW at tt, N = 24.
- The lock detector can no longer be fooled by a stopped loop: logic bench 30 named cases, the
  three stopped-comparison scenarios among them (logic_cases 30, failures 0).
- The loop bench checks its premises (the reference's source on the grid before the step and
  20 ps late after it, the pin behind it at one delay, the windows of finer steps on from their
  gate only, the injected edge the buffered copy of the ring's, power positive, lock after the
  step too). At ff the closed runs fall into the kit's step trap at 5 ps and are made again at
  4.0 ps, and at ff, N = 24 once more at 3.33 ps (signoff/pending, step-trap;
  docs/failures/loop-ff24-trap-ref-pin.md).
- Everything unmet, and why, is in `signoff/pending`.

The doubled wire loads: `make wire` on this commit, run (b), had not ended when this README was
written (its loop at ff, N = 24 takes three closed runs after the step trap; the model and
mismatch runs at 0.30 fF were still running), so it has no verdict, and
docs/wire-load-moves.md is still that of the make wire on 55ba5ed (earlier circuits and
benches): `make moves` was not run on this commit. What its finished runs printed (their
command logs, read at 22:56 UTC), at 0.30 fF against 0.15 fF in run (a):
- osc and filter at all four corners within their limits: band_high 6.88 GHz at ss (7.48 at
  0.15 fF), and the divider alone divides right at 1.10 times the fastest count at all four
  corners (the check that the last make wire could not run).
- Lock at all six loop corner-modes that had ended (ff not yet); the spur within -30 dBc at all
  six, -30.63 dBc at ss, N = 24 the worst (-35.50 at 0.15 fF; -26.59 before this issue), -30.80 at
  ss, N = 16; step_match 0.91 to 7.29 %.
- The stretch static phase at 0.30 fF: 3.98 ps at tt, N = 24, and 4.44 to 6.69 ps at the other
  five (signoff/pending, wire-0.30-static-phase).
- The model's eight runs with ndiv (read at 23:05 UTC): bandwidth 7.94 to 12.05 MHz, no peaking,
  cold start 3.75 to 3.77 us, step settling 49 to 69 ns, jitter 2.00 ps at tt, N = 24, all
  within their limits; static_phase_mismatch 22.68 ps (sigma 5.92 ps, 9 of 20 seeds missing
  -30 dBc).
The figures at 0.30 fF stand in signoff/pending (wire-0.30 and the rows under wire-0.30-*).

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png`, `lock_ff_16.png` (the lock transient and the 20 ps step,
transistors against the model), `noise_tt_24.png` and `noise_isf_tt_24.png` (the phase noise by
source and the ring's impulse sensitivity), all from run (a); `noise_tt_16.png` (a noise driver
run of an earlier stop, docs/noise.md); `tuning_wire.png` (both loads) from the runs on 55ba5ed
by `make moves` (earlier circuits).

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name, eight benches at once; each bench runs one ngspice (one thread)
at a time. Times from run (a) of "Results" (`.ci/run` on a clean clone, commit 4792cb3,
2026-12-21 21:51:42 to 22:33:09 UTC; the doubled-load rerun (b) beside it for its last 9
minutes, when only the loop at ff, N = 24 was left), read from the run folders' file times; the
limit is each bench's `minutes` in signoff/rotrak.toml, at least 2.5 times the bench's slowest
run there (so that a machine of this kind 1.9 times slower still passes); the last column gives
the CI run of the last stop (a78f7f0, 2026-12-21 16:49:23 to 17:41:28 UTC, 52 min 04 s, 371.7
core-minutes), on this machine then:

| bench | runs | time per run in (a) | core-min in (a) | limit | the last stop's CI run (a78f7f0) |
|---|---|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | 19.1 to 21.4 (ff, N = 16 / 24: 23.6 / 36.0) min | 182.1 | 105 min | 29.1 to 39.5 min (265.8) |
| osc | 4 | 3.7 to 5.0 min | 17.0 | 21 min | 5.3 to 7.0 min (24.1) |
| filter | 4 | 0.7 min | 2.8 | 5 min | 1.1 to 1.3 min (4.6) |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 2.8 to 6.0 min | 51.0 | 26 min | 4.2 to 9.8 min (73.5) |
| mismatch | 1 (tt) | 9.0 min | 9.0 | 35 min | 10.1 min (10.1) |
| logic | 1 | 2 s | 0.0 | 0.2 min | 0.1 min (0.1) |
| all | 30 | | 261.9 | | (378.2) |

`.ci/run` of (a): 41 min 26 s wall, 255.4 core-minutes (`time`, user; 4.9 system); the benches'
run folders' times add up to 261.9 minutes. The same benches took 20 to 40 % less time in every
run than in the last stop's CI run, although this stop's core has about 60 devices more (the
reference buffer, the select gate's selm, the comparison sign) and its loop at ff, N = 24 now
runs three closed runs (5 ps and 4.0 ps fell into the step trap, 3.33 ps ran to the end: 36.0
min): the machine of this session runs faster than the one of the last stop's CI run (machines
of this kind run 1.3 to 1.9 times apart), so the two columns are of two machines, not a saving.
The failed first CI run of this stop (6ac682c, 21:09:58 to 21:42:18 UTC, SIGNOFF FAIL on the
step trap at ff, N = 24, docs/failures/loop-ff24-trap-ref-pin.md) took 32 min 25 s and 233.8
core-minutes with that run cut short. On the last stop's machine this stop's benches would take,
scaled by the 0.65 ratio of the loop's six non-ff runs (the same circuits but for this stop's
changes), about 394 core-minutes and 64 minutes wall (an estimate, not a run): over the
55-minute aim and near the 400 core-minutes there (signoff/pending, ci-cost). The slowest
chain is the loop at ff, N = 24, whose three closed runs end last.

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
