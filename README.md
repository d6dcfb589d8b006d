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

Status: **not signed off**. Three whole runs of this stop, the first two `.ci/run` on a clean
clone with shared/ beside it, CI=true and an empty HOME (it runs `make test`: the Python tests,
then `signoff run signoff/rotrak.toml -j 8` at the four corners), nothing else on the machine:

- The first, on commit "Pending: rows lock, spur and step_match off ..." (a387edb), 2026-12-20,
  22:01 to 23:11 UTC, 69 min 44 s: **SIGNOFF OPEN** (`.ci/run` exit 0; what failed, the flow's
  three rows, is on the pending list). Its `make wire` (from 23:11 UTC) failed the osc bench at
  ss: the divider's highest clock at 0.30 fF lay below the bench's list
  (docs/failures/divider-wire-fmax.md). That run was stopped at 23:54 UTC for the repair, when
  its loop runs at tt and ss, N = 16 had ended.
- (a) on commit "divider: RT's stage 1 PMOS at 2 fins ..." (8a9376a: the divider repaired, its
  list in the osc bench from 4 GHz), 2026-12-20 23:54 to 2026-12-21 01:15 UTC, 81 min 23 s:
  **SIGNOFF FAIL**, on one row: jitter at tt, N = 24 had no figure, since the noise budget's
  kicked ring run fell into the kit's step trap at 39.3 ns and the noise budget had no retry.
  Every other row gave the verdict of the first run.
- (c) `make wire` (every wire load 0.30 fF) in the clone of (a), on the same commit, from
  2026-12-21 01:15 to 02:35 UTC, 79 min 10 s: **SIGNOFF FAIL** (below).
- The commit after them, "Noise budget: the pair of kicked ring runs retries ..." (ec5c50d),
  gives the noise budget's two ring runs the step-trap retry that every other bench has and sets
  every bench's limit at 1.5 times its time in (a). (b): the model bench at tt, N = 24 on it,
  `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=24 --out build/nz`, 2026-12-21
  01:19 to 01:38 UTC, beside (c): its kicked run trapped at 1.02 ps, the pair ran again at
  0.68 ps, jitter 2.05 ps. The commits after it change docs and the pending list only; the
  landing's CI is the first whole run of that code.

The table: 0.15 fF from (a), with (b)'s figures at tt, N = 24 in their place; 0.30 fF from (c).

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-20/21 (README, "Results", says what the runs were). Runs: (a) CI run, .ci/run on a clean clone, commit 8a9376a, 2026-12-20 23:54 to 2026-12-21 01:15 UTC, SIGNOFF FAIL (jitter gave no figure); (b) the model bench at tt, N = 24 on commit ec5c50d (the noise budget's retry), signoff sim, 2026-12-21 01:19 to 01:38 UTC; (c) make wire in the clone of (a), commit 8a9376a, from 2026-12-21 01:15 UTC, 2026-12-21 01:15 to 02:35 UTC, SIGNOFF FAIL [0.30 fF]. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners. Each cell: the figure at 0.15 fF / at 0.30 fF (the doubled wire load).

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.382 (a) / 1.335 (c) | 0.9143 (a) / 0.8794 (c) | 0.9429 (a) / 0.9108 (c) | 2.099 (a) / 2.028 (c) |
| band_high | - | >= 6.3 GHz | 10.71 (a) / 9.902 (c) | 7.475 (a) / 6.899 (c) | 8.163 (a) / 7.524 (c) | 14.45 (a) / 13.42 (c) |
| band_overlap | - | >= 3 % | 50.95 (a) / 46.42 (c) | 54.04 (a) / 52.66 (c) | 50.09 (a) / 48.57 (c) | 51.09 (a) / 49.02 (c) |
| filter_poles | - | <= 5 % | 0.2156 (a) / 0.9016 (c) | 2.183 (a) / 2.572 (c) | 1.993 (a) / 2.09 (c) | 0.9363 (a) / 0.5165 (c) |
| lock | N = 16 | >= 1 | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) |
| lock | N = 24 | >= 1 | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) |
| spur | N = 16 | <= -30 dBc | -40.28 (a) / -34.77 (c) | -37.29 (a) / -32.15 (c) | -40.19 (a) / -36.29 (c) | -35.89 (a) / -34.28 (c) |
| spur | N = 24 | <= -30 dBc | -40.5 (a) / -34.45 (c) | -34.11 (a) / -26.59 (c) | -44.26 (a) / -29.28 (c) | -33.47 (a) / -32.28 (c) |
| power | N = 24 | <= 6.5 mW | 0.3775 (a) / 0.3809 (c) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 8.203 (a) / 4.034 (c) | 6.117 (a) / 3.198 (c) | 7.839 (a) / 7.296 (c) | 8.864 (a) / 11.15 (c) |
| step_match | N = 24 | <= 20 % | 2.741 (a) / 1.741 (c) | 1.087 (a) / 1.354 (c) | 2.04 (a) / 1.903 (c) | 6.3 (a) / 2.895 (c) |
| static_phase (stretch) | N = 16 | <= 4 ps | 2.166 (a) / 3.695 (c) | 2.704 (a) / 5.242 (c) | 1.617 (a) / 3.344 (c) | 3.578 (a) / 4.696 (c) |
| static_phase (stretch) | N = 24 | <= 4 ps | 1.512 (a) / 2.591 (c) | 2.131 (a) / 3.774 (c) | 0.0606 (a) / 3.265 (c) | 3.601 (a) / 3.923 (c) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 13.76 (a) / 17.66 (c) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 9.958 (a) / 10.01 (c) | 10.11 (a) / 10.05 (c) | 8.931 (a) / 7.979 (c) | 10.72 (a) / 10.02 (c) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 9.427 (b) / 10.68 (c) | 11.16 (a) / 11.01 (c) | 8.348 (a) / 7.491 (c) | 9.801 (a) / 10.25 (c) |
| cold_start | N = 16 | <= 5 us | 3.752 (a) / 3.752 (c) | 3.744 (a) / 3.764 (c) | 3.768 (a) / 3.764 (c) | 3.736 (a) / 3.756 (c) |
| cold_start | N = 24 | <= 5 us | 3.76 (b) / 3.748 (c) | 3.76 (a) / 3.764 (c) | 3.756 (a) / 3.776 (c) | 3.756 (a) / 3.752 (c) |
| mode_change | - | <= 600 ns | 224 (a) / 216 (c) | 224 (a) / 232 (c) | 232 (a) / 232 (c) | 220 (a) / 220 (c) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) / 49.1 (c) | 49.1 (a) / 49.1 (c) | 49.1 (a) / 53.1 (c) | 49.1 (a) / 49.1 (c) |
| step_settle | N = 24 | <= 150 ns | 49.08 (b) / 49.08 (c) | 49.08 (a) / 49.08 (c) | 53.08 (a) / 57.08 (c) | 49.08 (a) / 49.08 (c) |
| jitter | N = 24 | <= 4 ps | 2.053 (b) / 2.223e+05 (c) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) / 0 (c) | 0 (a) / 0 (c) | 0 (a) / 0 (c) | 0 (a) / 0 (c) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (b) / 0 (c) | 0 (a) / 0 (c) | 0 (a) / 0 (c) | 0 (a) / 0 (c) |
| uncovered_low | - | >= 1 | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) |
| uncovered_high | - | >= 1 | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) | 1 (a) / 1 (c) |
| logic | - | <= 0 cases | 0 (a) / 0 (c) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 27 (a) / 27 (c) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - / - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - / - | n/a | n/a | n/a |
<!-- results table: end -->

What the figures say, row by row (at 0.15 fF: runs (a) and (b); the doubled load: below):
- **Every row of the specification is met at every corner and mode it names**, but the flow's
  three (not built: the next issue) and the stretch row static_phase_mismatch (13.76 ps against
  4 ps: |mean| 2.95 ps + 3 sigma 10.81 ps over 20 seeds at tt, N = 24; no offset trim in this
  design; pending), and jitter in (a), which (b) gives (2.05 ps against 4 ps; 2.07 ps in the first run).
- Lock at all eight corner-modes, in the lock part and again from 150 ns after the step to the
  end; spur -33.5 (ff, N = 24) to -44.3 dBc (ss_cold, N = 24) against -30; static phase 0.06 to
  3.60 ps (stretch, 4 ps); step_match 1.1 to 8.9 % against 20; power 0.377 mW at tt, N = 24.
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
  kit's step trap and was made again at 3.33 ps at both N, as the bench does for every run
  (signoff/pending, step-trap).
- The divider repair moved the 0.15 fF figures little: against the first run, static phase by at most
  0.05 ps, step_match by at most 0.21 points, spur by at most 0.03 dB; the model's bandwidth at ss
  moved 11.96 -> 10.11 MHz (N = 16) and 10.03 -> 11.16 MHz (N = 24), within 7 to 13.
- Everything unmet, and why, is in `signoff/pending`.

The doubled wire loads (run (c), `make wire`, specification section 7): **SIGNOFF FAIL** (`make wire` exit non-zero; 2026-12-21 01:15 to 02:35 UTC, 79 min 10 s, nothing but run (b)'s 18 minutes beside it), on the same commit as (a). The
move of every row, corner and mode, with the oscillator's own moves (the band the rule picks for
each target, Kd, S, the steps beside it, the divider's highest clock), is in
[docs/wire-load-moves.md](docs/wire-load-moves.md), generated by `make moves` (tools/wire_moves.py)
from (a) and (c); docs/plots/tuning_wire.png gives the tuning curves at both loads at ss_cold and
ff. Unmet at 0.30 fF (signoff/pending, keys wire-0.30-*): spur at ss and ss_cold, N = 24 (-26.6 and -29.3 dBc against -30), the stretch row static_phase at ss and ff, N = 16 (5.24 and 4.70 ps against 4), static_phase_mismatch (17.66 ps, 13.76 at 0.15 fF), and jitter at tt, N = 24, where the noise budget printed 222298 ps, a failed measurement of the ring's noise at fb (signoff/pending, wire-0.30-jitter); lock, step_match, the bands, the filter, power and every other model row are met at every corner. The largest moves and why:
- The band tops fall 7.2 to 7.8 % (band_high 6.90 GHz at ss, 7.52 at ss_cold, still over 6.3):
  every local net's wire load is doubled, the ring's nodes among them (the share of each net was
  not split out).
- The divider's highest clock falls by a quarter to a third (tt 16 -> 11, ss 11 -> 8, ss_cold
  12 -> 8, ff 20 -> 15 GHz on the bench's 1 GHz list), and stays 9 to 19 % over the fastest
  count after the repair of this stop (docs/failures/divider-wire-fmax.md).
- The static phase and the spur move together: at tt and ss, N = 16 the period before the
  injected edge grows from +2.4 to +3.7 ps and from +2.8 to +5.3 ps in the hand-back pattern (the
  first run's loop logs at both loads, a387edb),
  the static phase from 2.17 to 3.70 and 2.70 to 5.24 ps, the spur from -40.3 to -34.8 and -37.3
  to -32.2 dBc; at ss, N = 24 the spur reaches -26.6 dBc (static phase 2.13 -> 3.77 ps). The
  PFD's zero-charge point moves against the ring's natural edge with the load; why, node by
  node, was not analysed, and no repair was made in this stop.

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png`, `lock_ff_16.png` (the lock transient and the 20 ps step,
transistors against the model), all from run (a); `noise_tt_24.png` and `noise_isf_tt_24.png`
(the phase noise by source and the ring's impulse sensitivity) from run (b); `noise_tt_16.png`
(a noise driver run of an earlier stop, docs/noise.md).

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name, eight benches at once; each bench runs one ngspice (one thread)
at a time. Times from run (a) of "Results" (`.ci/run` on a clean clone, commit 8a9376a, 2026-12-20
23:54 to 2026-12-21 01:15 UTC, nothing else on the machine), read from its run folders' file
times and the benches' printed times, with the first run (a387edb, the divider before its repair
and its list from 8 GHz) in brackets; the limit is each bench's `minutes` in signoff/rotrak.toml, set
after (a) to about 1.5 times the bench's slowest run there (rounded up to a whole minute, the
logic's to a tenth; the model's from run (b), whose noise budget takes the new retry); (a)
itself ran with the limits in brackets:

| bench | runs | time per run in (a) [in the first run] | limit [in (a)] |
|---|---|---|---|
| loop | 8 (4 corners x 2 modes) | N = 16: 39.8 to 43.4 min [36.7 to 37.3] (presets 3.6 to 4.9 min, closed run 137.0 k time points); N = 24: 46.4 to 50.2 min [42.4 to 43.4] (presets 4.9 to 7.9 min, 146.8 k points); ff: the 5 ps closed run fell into the kit's step trap and was made again at 3.33 ps: 56.2 min at N = 16 (201.4 k points) [49.9] and 60.7 min at N = 24 (209.0 k points) [53.7] | 92 min [81] |
| osc | 4 | 15.1 (tt) to 20.0 min (ss_cold) [14.0 to 15.5]: the divider's list from 4 GHz in 1 GHz steps adds a bisection step | 30 min [24] |
| filter | 4 | 1.2 to 1.3 min [0.9 to 1.0] | 2 min [1.5] |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 4.3 to 6.2 min with ndiv at tt, ss_cold and ff, 10.8 and 11.4 min at ss, 10.8 min at tt, N = 24 (with the noise budget, cut short by its trap), 7.5 to 13.4 min without ndiv [3.8 to 9.1]: at ss the ring measurement's deck fell into the step trap at 2 ps and ran again at 1 ps in all three runs; run (b), tt, N = 24 with the noise budget's retry (its kicked run trapped at 1.02 ps, the pair made again at 0.68 ps), 18.4 min beside (c)'s eight simulations | 28 min (1.5 times (b)) [14] |
| mismatch | 1 (tt) | 33.7 min (presets 7.3 min, then 20 seeds) [28.5] | 51 min [43] |
| logic | 1 | 2 s [2 s] | 0.1 min [0.1] |

Wall time of (a): 81 min 23 s (`time` of `.ci/run`: 583 min user), over the issue's 80 minutes,
within CI's 120; the first run took 69 min 44 s (498 min user). The slowest chain: the osc benches and the
filter start together (rows band_* and filter_poles come first in the limits), the loop at tt and
ss takes the filter's places a minute later, and the loop at ss_cold and ff the osc's when they
end; the loop at ff, N = 24 ended last, 60.7 min after its start [53.7]. Between the first run and (a)
the same closed runs took 10 to 16 % longer for the same time points (ff, N = 24: 3101 s against
2732 s for 209.0 k points; tt, N = 16: 32.3 against 29.0 min), with the loop's circuits unchanged
but for the divider's three PMOS (the same 115 devices): the cause was not measured; the osc
bench's longer list (about 1.5 min) and the model bench's trap at ss
(about 6 min a run, not on the longest chain) are the design's share. The CI run of 2026-12-20
on 3332fb1 took 87 min 37 s with one helper simulation beside it the whole time
(docs/failures/ci-cost-after-repairs.md). Open for cost (signoff/pending, ci-cost): the step trap
at ff (a deck-level chgtol = 1e-17 passes at 5 ps, docs/failures/step-trap-cause.md, with an
error not yet measured), which makes the loop at ff 10 to 15 minutes longer than at ss_cold and
so sets the CI's longest chain, and the device count.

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
