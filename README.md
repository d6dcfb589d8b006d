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
corners; commit "Loop bench: 110 minutes before signoff stops it ...", 2026-12-19, 20:45 to 22:29
UTC, 104 min) ended in **SIGNOFF FAIL**: the osc bench at ss stopped at band code 17 ("Timestep
too small" at the free run's stop time), so the band rows at ss had no figure, and the rows that
the pending list holds failed (lock, spur and step_match; the flow rows). The osc bench was then
mended (a free run that falls into the kit's step trap is run once more at half the max step)
and run alone at ss on that commit (`signoff sim signoff/rotrak.toml osc --corner ss`, 22:00 to
22:25 UTC): band rows met. The pending list was then written from those runs; the whole `.ci/run`
was not run again on the final commit, whose changes after the CI run's commit are that osc
mend (the osc decks at the other corners did not fall into the trap and are run unchanged),
the Makefile's `main` target, the results-table script, the text-column reader of the filter,
model and noise code moved into one function (benches/lib/spice.py, read_cols; same code), the
hand-back design check's slow count, docs and the pending list. On the final tree the model bench at tt N = 16 and the filter bench at tt
(`signoff sim signoff/rotrak.toml model --corner tt --at ndiv=16`, `... filter --corner tt`,
22:33 to 22:42 UTC) gave the CI run's figures to the last digit (bandwidth 10.9001 MHz, cold
start 3.64401 us, filter_poles 0.1383 %); the noise budget's reader was not run there.

<!-- results table: begin -->
<!-- generated by docs/results_table.py from the spec/values.csv of the runs named below; do not edit by hand -->

Sign-off figures of this stop, 2026-12-19 (README, "Results", says what each run was). Runs: (a) CI run, .ci/run on a clean clone with an empty HOME, commit 'Loop bench: 110 minutes before signoff stops it ...', 20:45 to 22:29 UTC, figures from its runs' command logs (its spec/values.csv leaves out a row one of whose runs gave no value); (b) osc bench alone at ss (signoff sim signoff/rotrak.toml osc --corner ss), commit 'osc bench: a free run that falls into the kit's step trap is run once more at half the max step', 22:00 to 22:25 UTC, where the CI run's osc bench at ss had stopped at code 17. A cell is the figure and the run it came from; '-' where no run gave a figure; 'n/a' where the row names other corners.

| row | mode | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|
| band_low | - | <= 3.8 GHz | 1.522 (a) | 1.014 (b) | 0.9783 (a) | 2.372 (a) |
| band_high | - | >= 6.3 GHz | 10.24 (a) | 6.932 (b) | 7.346 (a) | 14.61 (a) |
| band_overlap | - | >= 3 % | 51.82 (a) | 52.89 (b) | 55.08 (a) | 51.21 (a) |
| filter_poles | - | <= 5 % | 0.1383 (a) | 1.243 (a) | 0.9573 (a) | 0.8211 (a) |
| lock | N = 16 | >= 1 | 1 (a) | 1 (a) | 1 (a) | - |
| lock | N = 24 | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| spur | N = 16 | <= -30 dBc | -28.31 (a) | -28.22 (a) | -28.06 (a) | - |
| spur | N = 24 | <= -30 dBc | -24.2 (a) | -22.97 (a) | -24.91 (a) | -23.12 (a) |
| power | N = 24 | <= 6.5 mW | 0.3807 (a) | n/a | n/a | n/a |
| step_match | N = 16 | <= 20 % | 46.31 (a) | 33.18 (a) | 19.62 (a) | - |
| step_match | N = 24 | <= 20 % | 21.82 (a) | 4.866 (a) | 5.592 (a) | 39.54 (a) |
| static_phase (stretch) | N = 16 | <= 4 ps | 5.379 (a) | 4.915 (a) | 6.064 (a) | - |
| static_phase (stretch) | N = 24 | <= 4 ps | 5.306 (a) | 3.536 (a) | 3.926 (a) | 6.551 (a) |
| static_phase_mismatch (stretch) | - | <= 4 ps | 18.05 (a) | n/a | n/a | n/a |
| bandwidth | N = 16 | >= 7 and <= 13 MHz | 10.9 (a) | 10.13 (a) | 8.304 (a) | 11.22 (a) |
| bandwidth | N = 24 | >= 7 and <= 13 MHz | 10.83 (a) | 11.38 (a) | 9.1 (a) | 9.914 (a) |
| cold_start | N = 16 | <= 5 us | 3.644 (a) | 3.668 (a) | 3.684 (a) | 3.632 (a) |
| cold_start | N = 24 | <= 5 us | 3.668 (a) | 3.676 (a) | 3.66 (a) | 3.664 (a) |
| mode_change | - | <= 600 ns | 220 (a) | 228 (a) | 232 (a) | 216 (a) |
| step_settle | N = 16 | <= 150 ns | 49.1 (a) | 49.1 (a) | 53.1 (a) | 49.1 (a) |
| step_settle | N = 24 | <= 150 ns | 49.08 (a) | 49.08 (a) | 53.08 (a) | 49.08 (a) |
| jitter | N = 24 | <= 4 ps | 1.959 (a) | n/a | n/a | n/a |
| peaking (stretch) | N = 16 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| peaking (stretch) | N = 24 | <= 0.1 dB | 0 (a) | 0 (a) | 0 (a) | 0 (a) |
| uncovered_low | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| uncovered_high | - | >= 1 | 1 (a) | 1 (a) | 1 (a) | 1 (a) |
| logic | - | <= 0 cases | 0 (a) | n/a | n/a | n/a |
| logic_cases | - | >= 10 cases | 26 (a) | n/a | n/a | n/a |
| flow_setup | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_hold | - | >= 0 ps | - | n/a | n/a | n/a |
| flow_drc | - | <= 0 markers | - | n/a | n/a | n/a |
<!-- results table: end -->

What the figures say, row by row (CI run above unless named):
- Bands, filter, start-up, mode change, step settling, bandwidth, jitter, uncovered references
  and the logic are met at every corner they name. The RC calibration puts the filter's poles
  within 1.3 % at every corner (trim codes 12, 2, 2, 27 at tt, ss, ss_cold, ff). The bandwidth
  after the logic's trim is 8.3 to 11.4 MHz with no peaking, now that the pump code takes the
  ring's slope where the loop operates and the trim code (docs/failures/model-bandwidth-
  corners.md, attempt 2): Kd is still counted at flo and fhi, as the specification's "Logic"
  asks, and the band search's last count, at fmid, places the operating point on the curve
  (docs/registers.md). Jitter 1.96 ps at tt N = 24 (ring
  64 %, filter 36 %; docs/noise.md).
- The closed transistor loop locks at seven of eight corners and modes from the sequencer's
  presets, in 38 to 70 ns after release; at ff N = 16 the run stops at lock_sense's flag
  (docs/failures/lock-sense-loop-timestep.md). Power at tt N = 24: 0.38 mW against 6.5 mW.
- The spur fails everywhere (-22.97 to -28.31 dBc against -30 dBc): the sharp hand-back cut the
  first period after the injected edge from +12 to +3 to +5 ps (docs/failures/handback-sharp-
  release.md), and what is left is mostly the static phase error of about 5 ps, which the
  injected period carries.
- step_match is met at ss N = 24, ss_cold N = 16 and 24 (4.9 to 19.6 %) and fails at tt N = 16 and
  24, ss N = 16 and ff N = 24 (21.8 to 46.3 %): the transistors' phase after the step alternates
  from cycle to cycle (docs/failures/loop-step-alternation.md). Static phase (stretch) 3.5 to
  6.6 ps; mismatch (stretch) 18.05 ps.
- Everything unmet, and why, is in `signoff/pending`.

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the 32 bands at each
corner, from the CI run) and `tuning_ss.png` (from the osc run at ss named above);
`lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`, `lock_ss_16.png`,
`step_ss_16.png` (the lock transient and the 20 ps step, transistors against the model, from the
CI run's loop benches); `noise_tt_24.png` and `noise_isf_tt_24.png` (the phase noise by source and
the ring's impulse sensitivity, from the CI run's model bench at tt N = 24); `noise_tt_16.png`
(a noise driver run, docs/noise.md).

## Cost

CI runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`, every bench at
every corner that its rows name. Times per bench run (corner and mode), from the CI run of
2026-12-19 named in "Results" (104 min in all, 20:45 to 22:29 UTC; `spec` 6159 s), read from its
benches' printed times:

| bench | runs | time per run in the CI run |
|---|---|---|
| loop | 8 (4 corners x 2 modes) | closed run 36.7 to 41.9 min at N = 16 (131.8 k time points at 5 ps) and 56.0 to 57.6 min at N = 24 (197.0 k at 3.33 ps), plus 7.0 to 13.1 min of presets and about 1 min of the model's step; ff N = 16 stopped 2 ns after release (signoff/pending, rotrak:spec:lock) |
| osc | 4 | 19.1 (ff), 22.1 (tt) and 29.5 min (ss_cold), on two processes each; ss stopped at code 17; alone at ss after the mend, 25 min |
| filter | 4 | 2.2 min (from its command logs' times) |
| model | 12 (4 corners x ndiv 16, 24 and once without) | 8.7 to 13.7 min with ndiv, 18.1 min at tt N = 24 (with the noise budget), 20.2 to 21.7 min without ndiv |
| mismatch | 1 (tt) | 21.9 min |
| logic | 1 | under 1 min |

Wall time of the CI run: 104 min (20:45 to 22:29 UTC), SIGNOFF FAIL (the osc bench at ss, see
"Results"); its slowest bench run was the loop at tt, N = 24: 57.6 min of closed run plus 10.7 min
of presets and the model's step. A second `.ci/run` on a clean clone of the final commit, with
shared/ beside it as CI lays it out (`CI=true`, an empty HOME), was started at 22:42 UTC; at about
105 min it cannot end inside this session, and its end was not seen (the filter and osc benches
had begun when it was last looked at): no `.ci/run` on the final commit has been seen to end.

The slowest chain was the loop at ss_cold and ff, N = 24: started about 20 minutes after the run
began (the eight cores were full), then 7 to 12 min of presets and 56 to 57 min of closed run.
The issue's aims, one closed-loop run in 25 minutes or less and the whole CI in 60 minutes or
less, are not met (signoff/pending, loop-run-time): the CI takes 104 of its 120 minutes, so the
next issue's doubled configuration cannot fit beside it without a cheaper closed run.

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
