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

The PFD takes ref and fb each through a copy of the mux path that its edge stands for (circuits/pfd.sp,
"Front end"). The timing of the injection (which edge opens the select window, which releases it, what the PFD
compares) is in docs/architecture.md, "Ring and injection timing"; ports are those of the blocks
page, with the changes recorded in docs/blocks.md; the register map, the sequencer's states and the
start-up timing are in docs/registers.md.

## Results

Status: **not signed off**. The whole run of this stop's code, on a clean clone with shared/
beside it, CI=true and an empty HOME, with nothing else on the machine, and the doubled-load rerun
of the same commit after it:

- (a) `.ci/run` (it runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml
  -j 8` at the four corners) on commit "mismatch-closing-out-tail: the note's title as the index
  gives it" (0457ba5), 2026-12-22 00:29:11 to 01:10:10 UTC, 40 min 59 s: **SIGNOFF OPEN** (exit
  0: what failed, the flow's three rows and the stretch row static_phase_mismatch, is on the
  pending list).
- (b) `make wire JOBS=6` (every wire load 0.30 fF, specification section 7) in a clean clone of
  the same commit, 2026-12-22 01:11:01 to 02:00:28 UTC (49 min 27 s): **SIGNOFF OPEN**. Beside it, two at a time in a third clone,
  the hand-back bench at N = 24, 0.30 fF and lock_sense's block bench at both loads, each at the
  four corners (benches/design.toml; signoff/pending, injection-handback and
  lock-sense-thresholds); lock_sense's on the two commits after 0457ba5 that mend that bench
  (docs/failures/lock-sense-bench-op-deck.md).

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
  (3.2 ps at ss, N = 24, 0.30 fF before; +0.3 ps after): the doubled-load spur's attempt 2.
- The PFD takes each input through a full-scale copy of the mux path that its edge stands for
  (the always-on transmission gate, the 8-fin inverter, y's gate load), so the mux's path
  difference and its move with the wire load are common to both inputs and the cells see sharp
  edges (circuits/pfd.sp, "Front end"; docs/failures/pfd-replica-front-end.md): attempt 3, merged
  with attempt 2 once the closed run's trap chain had its 3.33 ps step (the ff, N = 16 run falls
  in at 5 and 4.0 ps and runs to the end at 3.33 ps).
- lock_sense gives a comparison sign ld_cmp that changes once in every window in which it
  compared, and the lock detector counts a cycle as good only when both flags are 0 and ld_cmp
  changed: a loop whose comparisons stop (divider stalled, injection off, flags stuck at 0) can
  no longer be counted into lock (three named logic cases;
  docs/failures/lock-sense-stopped-comparisons.md). Its block bench runs on real edges (the real
  PFD from refbuf and the ring's fb stage, the real pump as the load; signoff/pending,
  lock-sense-thresholds; docs/failures/lock-sense-real-edges.md).
- The mismatch bench's slice takes the reference through refbuf, holds rc_cal and the port
  nets' loads, closes the ring around each measured edge and gives each seed's spur from its e
  and measured F (docs/failures/mismatch-refbuf-and-spur.md, mismatch-closing-out-tail.md).

The move of every row, corner and mode from the CI run before this issue (on a78f7f0) to run (a)
is in [docs/issue18-moves.md](docs/issue18-moves.md); the move of each from run (a) to run (b),
with the oscillator's own, in [docs/wire-load-moves.md](docs/wire-load-moves.md) (both by
tools/wire_moves.py). After 0457ba5 only lock_sense's block bench (not in CI) and the mismatch
bench's operating-point deck that it shares changed, with a test, beside the README, docs/, the
plots and signoff/pending. `.ci/run` on clean clones (the same conditions) of 73f1497, 2026-12-22
02:04:32 to 02:47:53 UTC (43 min 21 s, 308.5 core-minutes user), and of 75284d6 (a comment of
circuits/pfd.sp and a failure note more), 02:51:36 to 03:36:44 UTC (45 min 08 s, 327.7
core-minutes user, 5.7 system): both SIGNOFF OPEN, each with a spec/values.csv identical to run
(a)'s. Bench times in the run on 75284d6 (the machine ran some 10 % slower than in run (a)): loop
25.1 to 28.9 min (ff, N = 16 / 24: 34.7 / 36.9), osc 4.9 to 6.7, filter 0.8 to 0.9, model 3.3 to
7.1, mismatch 12.6, logic under 0.1 min; 333.3 minutes of run folders; each limit still at least
2.5 times its bench's slowest run (mismatch 35 against 31.5). This README's commit differs from
75284d6 in this paragraph only.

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

What the figures say, row by row (0.15 fF: run (a); 0.30 fF: run (b)):
- **Every row of the specification is met at every corner and mode it names, at both loads**,
  but the flow's three (not built: the next issue) and the stretch row static_phase_mismatch
  (12.33 ps at 0.15 fF and 16.41 ps at 0.30 fF against 4 ps; signoff/pending,
  stretch-static-phase-mismatch).
- Lock at all eight corner-modes at both loads, in the lock part and again from 150 ns after the
  step to the end. Spur -37.66 (ss_cold, N = 24) to -60.31 dBc (tt, N = 16) at 0.15 fF and
  -38.35 (ss, N = 16) to -47.98 dBc at 0.30 fF, against -30: the issue's aims (-33 or less at all
  eight at 0.15 fF, -30 or less at 0.30 fF) met. Static phase 0.53 to 1.98 ps at 0.15 fF and 0.40
  to 2.90 ps at 0.30 fF: the stretch 4 ps met at every corner-mode at both loads (it was missed at
  ss and ff, N = 16 at 0.15 fF and at five corner-modes at 0.30 fF before the front end).
  step_match 2.30 to 11.65 % at 0.15 fF and 1.63 to 16.16 % at 0.30 fF against 20 (ff, N = 16 at
  0.30 fF has the least margin). Power 0.407 / 0.413 mW at tt, N = 24; jitter 2.04 / 1.63 ps at
  tt, N = 24 against 4 ps; the model's rows (bandwidth 7.6 to 11.6 MHz, no peaking, cold start
  3.72 to 3.80 us, mode change 216 to 260 ns, step settling 45 to 57 ns) met at both loads.
- Under mismatch (the mismatch bench, 20 seeds at tt, N = 24): sigma(e) 3.93 ps at 0.15 fF
  (5.21 ps with selm alone, 3.60 ps before this issue) and 4.75 ps at 0.30 fF, the issue's aim of
  1.8 ps not met; by each seed's own e and F, 5 of 20 seeds miss -30 dBc at 0.15 fF (worst
  -27.08) and 9 of 20 at 0.30 fF (worst -24.62). So the spur row, met on the nominal design at
  every corner with 7 dB or more of margin, would be missed on about a quarter of dies at tt by
  this estimate: the spread is the PFD and pump's zero-charge point, and this design has no
  offset trim (signoff/pending, stretch-static-phase-mismatch).
- Against the CI run before this issue (on a78f7f0; every move in docs/issue18-moves.md): the
  spur fell by 1.1 (ss_cold, N = 24) to 18.2 dB (tt, N = 16) and the static phase by 1.1 to
  2.0 ps at every corner-mode; power rose by up to 9.5 % (ss, N = 24; 0.3776 -> 0.4065 mW at tt,
  N = 24: the reference buffer, the select gate's selm, the front end's fb copy, which switches
  every ring period); the model's bandwidth moved by -7.6 to +15.2 % within its limits.
- The lock detector can no longer be fooled by a stopped loop: logic bench 30 named cases, the
  three stopped-comparison scenarios among them (logic_cases 30, failures 0). lock_sense's
  thresholds about the zero-charge point (its block bench on real edges, with the front end):
  +10.2 / -10.1 ps at tt, +12.9 / -15.4 at ss, +11.2 / -13.8 at ss_cold, +9.4 / -6.4 at ff at
  0.15 fF; at ss and 0.30 fF the bench stops on its own set-up premise, which shows the UP
  channel's clock some 7 ps before sel's fall in the core there (signoff/pending, lock-sense-thresholds).
- The hand-back at N = 24, 0.30 fF (hand-back bench, four corners): memory 0.06 to 0.17 under a
  small kick and 0.02 to 0.06 under a 20 ps kick, within 0.2; the first period's excess F +0.23
  to +0.26 ps; a ring that starts 1.3 % slow is still not caught at any corner
  (signoff/pending, start-margin, injection-handback).
- The loop bench checks its premises (the reference's source on the grid before the step and
  20 ps late after it, the pin behind it at one delay, the windows of finer steps on from their
  gate only, the injected edge the buffered copy of the ring's, power positive, lock after the
  step too). At ff both closed runs at 0.15 fF fall into the kit's step trap at 5 and 4.0 ps
  (node ref) and run to the end at 3.33 ps; at 0.30 fF none fell in (signoff/pending, step-trap).
- Everything unmet, and why, is in `signoff/pending`.

The doubled wire loads (run (b) against run (a), the same commit; every row, corner and mode and
the oscillator's own moves in [docs/wire-load-moves.md](docs/wire-load-moves.md)). The largest
moves and why:
- The static phase about doubles at N = 24 (tt 0.53 -> 1.09 ps, ss 1.03 -> 2.11 ps) and rises
  0.2 to 0.9 ps at N = 16: the front end makes the mux's path difference common to both PFD
  inputs, and what is left of the wire move lies on nets it does not reach, the PFD's output
  nets and the pump's switch nodes (the slice split in docs/failures/pfd-replica-front-end.md);
  the spur follows it (tt, N = 16 -60.31 -> -45.15 dBc).
- The bands slow by 3 to 8 %: band_high at ss 7.29 -> 6.72 GHz (limit 6.3), and the sequencer's
  band moves one code faster at seven of the eight corner-modes; Kd moves by -6.7 to +6.6 %.
- step_match at ff, N = 16 11.65 -> 16.16 % (limit 20): that run's step response, not split.
- The filter's three-pole fit: 0.22 -> 0.90 % at tt, 2.18 -> 0.33 % at ss; the filter's own
  nets carry the wire load, and the fit's residual is of the order of the move.
- Jitter 2.04 -> 1.63 ps at tt, N = 24 (the model's noise budget with the ring at 0.30 fF); its
  split by source at the doubled load was not read.
- The divider alone divides right at 1.10 times the fastest count at all four corners at both
  loads (10.35 GHz at tt at 0.30 fF).

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png`, `lock_ff_16.png` (the lock transient and the 20 ps step,
transistors against the model), `noise_tt_24.png` and `noise_isf_tt_24.png` (the phase noise by
source and the ring's impulse sensitivity), all from run (a); `tuning_wire.png` (the bands at
both loads at ss_cold and ff) from runs (a) and (b) by tools/wire_moves.py; `noise_tt_16.png` (a
noise driver run of an earlier stop, docs/noise.md).

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name, eight benches at once; each bench runs one ngspice (one thread)
at a time. Times from run (a) of "Results" (`.ci/run` on a clean clone, commit 0457ba5,
2026-12-22 00:29:11 to 01:10:10 UTC, nothing else on the machine), read from the run folders'
file times; the limit is each bench's `minutes` in signoff/rotrak.toml, at least 2.5 times the
bench's slowest run there (so that a machine of this kind 1.9 times slower still passes); the last
column gives the CI run of the last stop (4792cb3, 2026-12-21 21:51:42 to 22:33:09 UTC, 41 min 26 s,
255.4 core-minutes), on this machine then:

| bench | runs | time per run in (a) | core-min in (a) | limit | the last stop's CI run (4792cb3) |
|---|---|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | 23.2 to 27.6 (ff, N = 16 / 24: 32.0 / 34.0) min | 216.8 | 105 min | 19.1 to 36.0 min (182.1) |
| osc | 4 | 4.7 to 6.4 min | 21.2 | 21 min | 3.7 to 5.0 min (17.0) |
| filter | 4 | 0.9 to 1.0 min | 3.8 | 5 min | 0.7 to 0.7 min (2.8) |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 2.9 to 6.3 min | 53.3 | 26 min | 2.8 to 6.0 min (51.0) |
| mismatch | 1 (tt) | 10.3 min | 10.3 | 35 min | 9.0 min (9.0) |
| logic | 1 | 0.0 min | 0.0 | 0.2 min | 0.0 min (0.0) |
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
- `tools/`: `wire_moves.py` (the move report of the doubled wire load, `make moves`).
- `signoff/`: the configuration, the locked limits and the pending list.
