# Model bench: checks that could not fail, and its cost

**What failed.** A review of the model bench (benches/model.py) found checks that could not
fail:
- step_settle_ns: model_figs.settle_time returned 0 when no e_k of the 300 ns after the step
  lay outside the 0.4 ps band, so a step that never reached the loop (a reference without its
  delay, an e_k that never moved) passed the row step_settle with 0 ns.
- step_check_pct (the linear loop's step response against the model's own transient) was
  printed and gated nothing.
- Silent fallbacks: trim code 16 when the netlist had no rc_cal (model.py); an lpf without
  trim ports measured untrimmed and the ring's lock-sense load left out when the netlist had
  none (benches/lib/model_meas.py); the noise budget, too, ran an lpf without trim ports.
- Stale values: the pump's 63 codes a side were 63 `op`/`print` pairs in one ngspice run; a
  failed `op` leaves the last plot current and its `print` repeats the previous code's current
  (the tools notes: a failed measurement keeps its old value). The noise budget's pump deck
  had two such pairs. Data and raw files were not removed before a run, so a run that failed
  to write one could leave an older one to be read (the noise budget's filter deck runs up to
  five times in one folder).

**Fix.** step_settle_ns comes only from a measured step (model_figs.check_step, else the bench
fails): the reference edges after it are 20 ps late against the grid of the 10 before (within
1 fs), e_k over those 10 cycles lies within the band, the first e_k after the step lies below
-0.4 ps (the injected edge follows the reference at once: the linear loop's first cycle is
-20 ps), and the output's phase over the last 10 cycles lies within 10 % of 20 ps;
settle_time fails when no sample is outside the band. step_check_pct over 10 % fails the
bench (model_figs.step_check_pct). No rc_cal, an lpf without r0..r4 or a ring without one of
its loads fails. Each pump point is marked: a source set to the code before each `op` and
printed with the current (model_meas.marked_values: the markers must be the codes, in order,
each with one value); the noise budget's pump deck likewise. What a deck writes is removed
before it runs (model_meas._fresh; noise_budget._run removes every file the deck's `write`
and `wrdata` name, and its log). Tests: tests/test_model_figs.py, tests/test_model_meas.py,
tests/test_noise_budget.py, tests/test_model_deck.py (each fails on the code before).
In the runs below (2026-12-20, all four corners) the step's premises held with margin: the
reference edges 20.000 ps late, e_k before the step within 0.027 to 0.086 ps of its mean, the
first e_k after it -19.95 to -20.05 ps, the output's phase at the end 19.99 to 20.00 ps.

**Cost.** The bench ran ngspice one run at a time already (model.py, benches/lib/rccal.py and
noise_budget.py start each run and wait for it). What was changed, with its saving in time
points (which do not depend on the machine's load):
- osc.va's pace while the injection is on: T/40 in the runs with the logic (T/80 before; its
  own kappa from free runs of osc.va alone, benches/lib/model_deck.py, KAPPA). The preset runs
  of the closed-loop bench keep T/80: its model run (run_preset, tt, N = 24, the baseline's
  parameters, step at 0.8 us, 1.1 us) gave the same 851927 time points and bit-identical
  waveforms with the code before and after.
- The 1 ps pace from 150 ns before the phase step (250 ns before).
- The mode-change run: 0.8 us from each mode change's write to the next and to the end (1 us).
- The uncovered runs: T/14 while the ring runs free (T/20, with its kappa), max step 80 ps
  (50 ps), 880 reference cycles (940; cal_fail comes about 850 cycles after the write).
Time points, before -> after: cold start and step run 1.18 to 1.49 M -> 0.97 to 1.21 M (-17 to
-20 %); mode-change run 2.44 to 2.56 M -> 1.56 to 1.68 M (-34 to -36 %); uncovered runs 0.29
to 0.31 M -> 0.19 to 0.20 M (high, -34 %) and 0.64 to 0.70 M -> 0.43 to 0.48 M (low, -32 %).
The block measurements (filter, pump, the ring's pilot and transient) and the noise budget
are unchanged. The same decks run back to back by ngspice alone (2026-12-20, load 1 to 9
from other projects): the cold start and step run at tt, N = 24, 104 and 114 s against 124 and
115 s before; the mode-change run at tt 168 s against 257 s. The whole bench at tt, N = 24,
one run at a time: 8.6 min, and 8.3 min before (run after it, at a lower load).

**Errors against the finer run.** The finer run is the commit before this change, run the same
way (`signoff sim signoff/rotrak.toml model --corner C -j 1`, C = tt, ss, ff, ss_cold, all three
runs a corner, two at a time; 2026-12-20; before: build/md-base-tt24 for tt N = 24 and
build/md-base-C; after: build/md-new2-tt24, build/md-new1-tt16 for tt N = 16 and
build/md-new1-C; bench_minutes carries the machine's load, +-20 %). The simulations are
deterministic: two runs of each code at one corner gave the same figures (tt N = 24 and ss
N = 24 before, tt N = 16 after). Unchanged at every run: the block figures
(ring_fit_err_pct, pump_fit_err_pct, trim_code, model_ring_err_pct), band and pump_code at
N = 16 and 24 (so the N = 16 pump code's knife edge was not touched: the calibration's counts
come before the injection), the codes in the mode-change run, the uncovered flags and
cal_fail's times. In the mode-change run the lock flags came within one cycle (4 ns) of their
times before (mode_change_ns moved only at ss_cold: 236.0 -> 232.0 ns). All figures:

| run | figure | before | after | difference |
|---|---|---|---|---|
| tt_ndiv_16 | ring_fit_err_pct | 2.5717 | 2.5717 | +0 (+0.000 %) |
| tt_ndiv_16 | pump_fit_err_pct | 0.501493 | 0.501493 | +0 (+0.000 %) |
| tt_ndiv_16 | trim_code | 12 | 12 | +0 (+0.000 %) |
| tt_ndiv_16 | lock_time_us | 3.65601 | 3.66001 | +0.004 (+0.109 %) |
| tt_ndiv_16 | step_settle_ns | 49.1027 | 49.1027 | +0 (+0.000 %) |
| tt_ndiv_16 | bw_mhz | 11.9082 | 11.9072 | -0.001 (-0.008 %) |
| tt_ndiv_16 | peaking_db | 0 | 0 | +0 |
| tt_ndiv_16 | step_check_pct | 1.57415 | 1.43198 | -0.1422 (-9.032 %) |
| tt_ndiv_16 | model_ring_err_pct | 0.375202 | 0.375202 | +0 (+0.000 %) |
| tt_ndiv_16 | band | 15 | 15 | +0 (+0.000 %) |
| tt_ndiv_16 | pump_code | 34 | 34 | +0 (+0.000 %) |
| tt_ndiv_16 | release_to_lock_ns | 175.996 | 179.996 | +4 (+2.273 %) |
| tt_ndiv_16 | bench_minutes | 4.57043 | 3.66531 | -0.9051 |
| tt_ndiv_24 | ring_fit_err_pct | 2.5717 | 2.5717 | +0 (+0.000 %) |
| tt_ndiv_24 | pump_fit_err_pct | 0.501493 | 0.501493 | +0 (+0.000 %) |
| tt_ndiv_24 | trim_code | 12 | 12 | +0 (+0.000 %) |
| tt_ndiv_24 | lock_time_us | 3.66801 | 3.66801 | +0 (+0.000 %) |
| tt_ndiv_24 | step_settle_ns | 49.0753 | 49.0753 | +0 (+0.000 %) |
| tt_ndiv_24 | bw_mhz | 10.8325 | 10.833 | +0.0005 (+0.005 %) |
| tt_ndiv_24 | peaking_db | 0 | 0 | +0 |
| tt_ndiv_24 | step_check_pct | 1.35246 | 1.4114 | +0.05894 (+4.358 %) |
| tt_ndiv_24 | model_ring_err_pct | 0.0938258 | 0.0938258 | +0 (+0.000 %) |
| tt_ndiv_24 | band | 6 | 6 | +0 (+0.000 %) |
| tt_ndiv_24 | pump_code | 27 | 27 | +0 (+0.000 %) |
| tt_ndiv_24 | release_to_lock_ns | 187.995 | 187.995 | +0 (+0.000 %) |
| tt_ndiv_24 | jitter_ps | 1.95852 | 1.95856 | +4e-05 (+0.002 %) |
| tt_ndiv_24 | bench_minutes | 8.91195 | 9.28255 | +0.3706 |
| tt | ring_fit_err_pct | 2.5717 | 2.5717 | +0 (+0.000 %) |
| tt | pump_fit_err_pct | 0.501493 | 0.501493 | +0 (+0.000 %) |
| tt | trim_code | 12 | 12 | +0 (+0.000 %) |
| tt | mode_change_ns | 220.012 | 220.012 | +0 (+0.000 %) |
| tt | uncovered_low_flagged | 1 | 1 | +0 (+0.000 %) |
| tt | uncovered_high_flagged | 1 | 1 | +0 (+0.000 %) |
| tt | bench_minutes | 7.38977 | 6.22817 | -1.162 |
| ss_ndiv_16 | ring_fit_err_pct | 2.63314 | 2.63314 | +0 (+0.000 %) |
| ss_ndiv_16 | pump_fit_err_pct | 0.534675 | 0.534675 | +0 (+0.000 %) |
| ss_ndiv_16 | trim_code | 2 | 2 | +0 (+0.000 %) |
| ss_ndiv_16 | lock_time_us | 3.65201 | 3.65601 | +0.004 (+0.110 %) |
| ss_ndiv_16 | step_settle_ns | 49.1027 | 49.1027 | +0 (+0.000 %) |
| ss_ndiv_16 | bw_mhz | 11.0386 | 11.0367 | -0.0019 (-0.017 %) |
| ss_ndiv_16 | peaking_db | 0 | 0 | +0 |
| ss_ndiv_16 | step_check_pct | 1.45257 | 1.74412 | +0.2915 (+20.071 %) |
| ss_ndiv_16 | model_ring_err_pct | 0.358335 | 0.358335 | +0 (+0.000 %) |
| ss_ndiv_16 | band | 7 | 7 | +0 (+0.000 %) |
| ss_ndiv_16 | pump_code | 36 | 36 | +0 (+0.000 %) |
| ss_ndiv_16 | release_to_lock_ns | 171.997 | 175.997 | +4 (+2.326 %) |
| ss_ndiv_16 | bench_minutes | 4.37274 | 4.0214 | -0.3513 |
| ss_ndiv_24 | ring_fit_err_pct | 2.63314 | 2.63314 | +0 (+0.000 %) |
| ss_ndiv_24 | pump_fit_err_pct | 0.534675 | 0.534675 | +0 (+0.000 %) |
| ss_ndiv_24 | trim_code | 2 | 2 | +0 (+0.000 %) |
| ss_ndiv_24 | lock_time_us | 3.69601 | 3.69601 | +0 (+0.000 %) |
| ss_ndiv_24 | step_settle_ns | 49.0753 | 49.0753 | +0 (+0.000 %) |
| ss_ndiv_24 | bw_mhz | 11.351 | 11.3518 | +0.0008 (+0.007 %) |
| ss_ndiv_24 | peaking_db | 0 | 0 | +0 |
| ss_ndiv_24 | step_check_pct | 1.40758 | 1.45501 | +0.04743 (+3.370 %) |
| ss_ndiv_24 | model_ring_err_pct | 0.172625 | 0.172625 | +0 (+0.000 %) |
| ss_ndiv_24 | band | 0 | 0 | +0 |
| ss_ndiv_24 | pump_code | 30 | 30 | +0 (+0.000 %) |
| ss_ndiv_24 | release_to_lock_ns | 215.998 | 215.998 | +0 (+0.000 %) |
| ss_ndiv_24 | bench_minutes | 4.80891 | 3.94982 | -0.8591 |
| ss | ring_fit_err_pct | 2.63314 | 2.63314 | +0 (+0.000 %) |
| ss | pump_fit_err_pct | 0.534675 | 0.534675 | +0 (+0.000 %) |
| ss | trim_code | 2 | 2 | +0 (+0.000 %) |
| ss | mode_change_ns | 228.012 | 228.012 | +0 (+0.000 %) |
| ss | uncovered_low_flagged | 1 | 1 | +0 (+0.000 %) |
| ss | uncovered_high_flagged | 1 | 1 | +0 (+0.000 %) |
| ss | bench_minutes | 9.03122 | 7.55621 | -1.475 |
| ff_ndiv_16 | ring_fit_err_pct | 2.4233 | 2.4233 | +0 (+0.000 %) |
| ff_ndiv_16 | pump_fit_err_pct | 0.572367 | 0.572367 | +0 (+0.000 %) |
| ff_ndiv_16 | trim_code | 27 | 27 | +0 (+0.000 %) |
| ff_ndiv_16 | lock_time_us | 3.64401 | 3.64401 | +0 (+0.000 %) |
| ff_ndiv_16 | step_settle_ns | 49.1027 | 53.1027 | +4 (+8.146 %) |
| ff_ndiv_16 | bw_mhz | 10.1282 | 10.1274 | -0.0008 (-0.008 %) |
| ff_ndiv_16 | peaking_db | 0 | 0 | +0 |
| ff_ndiv_16 | step_check_pct | 1.17668 | 0.871505 | -0.3052 (-25.935 %) |
| ff_ndiv_16 | model_ring_err_pct | 0.384173 | 0.384173 | +0 (+0.000 %) |
| ff_ndiv_16 | band | 27 | 27 | +0 (+0.000 %) |
| ff_ndiv_16 | pump_code | 28 | 28 | +0 (+0.000 %) |
| ff_ndiv_16 | release_to_lock_ns | 163.999 | 163.999 | +0 (+0.000 %) |
| ff_ndiv_16 | bench_minutes | 3.88576 | 3.81727 | -0.06849 |
| ff_ndiv_24 | ring_fit_err_pct | 2.4233 | 2.4233 | +0 (+0.000 %) |
| ff_ndiv_24 | pump_fit_err_pct | 0.572367 | 0.572367 | +0 (+0.000 %) |
| ff_ndiv_24 | trim_code | 27 | 27 | +0 (+0.000 %) |
| ff_ndiv_24 | lock_time_us | 3.66401 | 3.66401 | +0 (+0.000 %) |
| ff_ndiv_24 | step_settle_ns | 53.0753 | 49.0753 | -4 (-7.536 %) |
| ff_ndiv_24 | bw_mhz | 9.90378 | 9.90426 | +0.00048 (+0.005 %) |
| ff_ndiv_24 | peaking_db | 0 | 0 | +0 |
| ff_ndiv_24 | step_check_pct | 0.797933 | 1.23443 | +0.4365 (+54.703 %) |
| ff_ndiv_24 | model_ring_err_pct | 0.106529 | 0.106529 | +0 (+0.000 %) |
| ff_ndiv_24 | band | 14 | 14 | +0 (+0.000 %) |
| ff_ndiv_24 | pump_code | 24 | 24 | +0 (+0.000 %) |
| ff_ndiv_24 | release_to_lock_ns | 184 | 184 | +0 (+0.000 %) |
| ff_ndiv_24 | bench_minutes | 4.25077 | 3.64267 | -0.6081 |
| ff | ring_fit_err_pct | 2.4233 | 2.4233 | +0 (+0.000 %) |
| ff | pump_fit_err_pct | 0.572367 | 0.572367 | +0 (+0.000 %) |
| ff | trim_code | 27 | 27 | +0 (+0.000 %) |
| ff | mode_change_ns | 216.012 | 216.012 | +0 (+0.000 %) |
| ff | uncovered_low_flagged | 1 | 1 | +0 (+0.000 %) |
| ff | uncovered_high_flagged | 1 | 1 | +0 (+0.000 %) |
| ff | bench_minutes | 8.72351 | 7.08401 | -1.639 |
| ss_cold_ndiv_16 | ring_fit_err_pct | 2.85939 | 2.85939 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | pump_fit_err_pct | 0.683702 | 0.683702 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | trim_code | 2 | 2 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | lock_time_us | 3.68401 | 3.68401 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | step_settle_ns | 53.1027 | 53.1027 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | bw_mhz | 8.30185 | 8.30144 | -0.00041 (-0.005 %) |
| ss_cold_ndiv_16 | peaking_db | 0 | 0 | +0 |
| ss_cold_ndiv_16 | step_check_pct | 1.54738 | 1.68023 | +0.1328 (+8.585 %) |
| ss_cold_ndiv_16 | model_ring_err_pct | 0.277042 | 0.277042 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | band | 6 | 6 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | pump_code | 24 | 24 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | release_to_lock_ns | 203.994 | 203.994 | +0 (+0.000 %) |
| ss_cold_ndiv_16 | bench_minutes | 4.71839 | 4.29379 | -0.4246 |
| ss_cold_ndiv_24 | ring_fit_err_pct | 2.85939 | 2.85939 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | pump_fit_err_pct | 0.683702 | 0.683702 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | trim_code | 2 | 2 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | lock_time_us | 3.66401 | 3.66401 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | step_settle_ns | 53.0753 | 49.0753 | -4 (-7.536 %) |
| ss_cold_ndiv_24 | bw_mhz | 9.0985 | 9.09904 | +0.00054 (+0.006 %) |
| ss_cold_ndiv_24 | peaking_db | 0 | 0 | +0 |
| ss_cold_ndiv_24 | step_check_pct | 0.894356 | 1.40067 | +0.5063 (+56.612 %) |
| ss_cold_ndiv_24 | model_ring_err_pct | 0.0956213 | 0.0956213 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | band | 1 | 1 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | pump_code | 31 | 31 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | release_to_lock_ns | 183.997 | 183.997 | +0 (+0.000 %) |
| ss_cold_ndiv_24 | bench_minutes | 6.08022 | 4.95415 | -1.126 |
| ss_cold | ring_fit_err_pct | 2.85939 | 2.85939 | +0 (+0.000 %) |
| ss_cold | pump_fit_err_pct | 0.683702 | 0.683702 | +0 (+0.000 %) |
| ss_cold | trim_code | 2 | 2 | +0 (+0.000 %) |
| ss_cold | mode_change_ns | 236.012 | 232.012 | -4 (-1.695 %) |
| ss_cold | uncovered_low_flagged | 1 | 1 | +0 (+0.000 %) |
| ss_cold | uncovered_high_flagged | 1 | 1 | +0 (+0.000 %) |
| ss_cold | bench_minutes | 9.63317 | 7.29696 | -2.336 |

lock_time_us and release_to_lock_ns move by one reference cycle (4 ns) at most (the
acquisition at T/40); bw_mhz within 0.02 % (Kd at the lock voltage, the mean of vctrl before
the step); jitter_ps within 0.01 %. step_settle_ns moved by one cycle at three runs (ff: 49.1
-> 53.1 ns at N = 16, 53.1 -> 49.1 ns at N = 24; ss_cold, N = 24: 53.1 -> 49.1 ns), and
step_check_pct by up to 0.51: both are the numerics of the step response, e_k at the 0.1 ps
level. At ff, N = 24 the e_k of the cycle 52 ns after the
step, the one nearest the 0.4 ps band, was 0.433 ps before, 0.337 ps after, and 0.241 ps with
T/40 and the fine pace from 250 ns before the step (a run of this change with only that set
back, build/md-var250-ff24: step_settle_ns 49.08, step_check_pct 1.68): the shorter fine pace
does not bias it. The CI run of 2026-12-20 (README, "Results") of the code before gave 49.08 at
ff, N = 24 and 53.08 at ss_cold, N = 24, where the runs of the same code here gave 53.08 and
53.08; and 3.676 us of lock_time_us at ss, N = 24, where both runs here gave 3.696: the CI run
and the runs here differ at that level.

**Tried and not taken.**
- The ring's divider as its clock input stage (the noise budget's stand-in, 85 devices to 4;
  a scratch ring_meas on the tt N = 24 baseline's cells and levels, 2026-12-20): the ring's
  pilot and transient in 65 s against about 100 s, but the fit's periods moved by up to
  1.4e-4 (bands 0, 6, 15, 31 at the three levels), seven times the 2e-5 that moves the N = 16
  pump code (docs/failures/model-ring-segments-pump-code.md).
- The noise budget's ISF transients at a coarser step (scratch runs of noise_budget.run at the
  tt N = 24 baseline's codes, Kd and filter, vctrl 0.3726 V, 2026-12-20; reference: T/166,
  1.01 ps, jitter 1.95983 ps, floor 3.96 fs rms against steps of 118.0 fs rms): T/133 (1.27
  ps) jitter +0.17 %, floor 6.78 fs, steps 122.2 fs, at most 20 % fewer points; T/110 (1.53 ps)
  jitter +0.55 %, floor 11.9 fs, steps 125.2 fs, the two transients in 137 s against 247 s. The
  kicks' steps move with the step size by 3 to 6 % and the floor doubles or triples. A spacing
  of 2.5 periods between kicks (not a whole number) moved each kick off its planned phase
  (linearity 118 %): the spacing must stay whole.

**Run times** (one core each, two model benches at a time on the machine beside other
projects' simulations, load 5 to 9 on 8 cores, so the minutes carry some +-20 %): see
docs/failures/model-design-runs.md (moved there from benches/model.py's docstring).
