# Model bench: its cost in CI (12 runs, about 100 core-minutes) and the savings made

**Seen.** In the CI run of 2026-12-21 (README, "Cost", run (a)) the model bench's 12 runs took
about 100 core-minutes: 4.1 to 5.2 min with ndiv at tt, ss_cold and ff; 10.2 and 10.5 min at ss,
where the block measurements' ring transient fell into the kit's step trap at its 2 ps max step and
was made again whole at 1 ps; 16.4 min at tt, N = 24, where the noise budget (11.7 min of it) had
its kicked ring run fall into the trap at 1.02 ps and made the pair of runs again at 0.68 ps; 7.1
to 12.4 min without ndiv. The loop bench's 8 runs also spend about 3 minutes each in
model_loop.step_response's block measurements (the ring at 23 segments), though its model run holds
one band.

**Causes** (the fine runs below, each the code before this change at the same corner and mode,
on this machine):
- At ss the ring's transient (23 segments, 51 ns) traps at 28.933 ns, the switch from band 31
  at the mid level to band 0 at the high level (the control voltage and all five bits change
  together; log `blocks/ring/ring_trap.log` of the fine run at ss, N = 16). The retry made the
  whole 51 ns again at 1 ps: 14.6 k points at 2 ps and about 51 k at 1 ps, where 26 k would do.
- At tt, N = 24 the noise budget's kicked run traps at 1.02 ps (T/166) 39.3 ns into its 45.1 ns
  (39 285 of 67 100 rows) and the pair runs again at 0.68 ps: 154 s (control) + 110 s (trapped
  kick) + 192 s + 204 s of the budget's 11.5 min.
- step_response measured the ring at all 23 segments (and a pilot) to run one band.

**Fix (made).**
1. benches/lib/model_meas.py, _ring_freqs: a ring transient that falls into the trap keeps the
   measure of the segments it completed (its partial raw data, which ngspice writes up to the
   abort) and runs the rest alone at half the step, led in by the segment before the first
   incomplete one for that segment's whole length (not measured), so that every segment starts
   from the switch it has in the whole transient. Where there is no trap (tt, ss_cold, ff in
   CI) the decks and figures are those of the code before. A trap in the continuation fails, as
   a second trap did before; the retry is counted in trap_retries, which the bench now prints.
2. benches/lib/noise_budget.py: the ISF's pair of ring runs at T/110 (1.53 ps at 6 GHz) instead
   of T/166, and a trapped pair made again at T/249 (the step that passes at tt, N = 24) instead
   of 2/3 of the first step. Tried before (docs/failures/model-bench-checks-and-cost.md, "Tried
   and not taken", tt N = 24, 2026-12-20): T/110 moved jitter_ps by +0.55 % and the two
   transients took 137 s against 247 s.
3. benches/lib/model_loop.py, step_response (preset_blocks): the ring at the preset band only,
   from the caller's own free runs at flo, fmid and fhi when it passes them (ring_free: each
   frequency at its run's own control voltage, which must lie within 20 mV of the filter's
   forced level), else measured at that band (pilot and three
   segments, model_meas.ring_band_meas); the filter and pump measured as before. The model's
   ring then holds the band's measured periods at the three levels (model_meas.band_osc), not the
   23-segment fit's value at that band, which at tt, band 5 lay 0.85 to 1.17 % faster than the
   band measured alone.

**Tried and not taken.** The ring's transient as one deck a control level (only the band steps
inside a deck) with band 0 taken from the pilot, and each deck led in by three periods: at ss, N =
16 (`signoff sim signoff/rotrak.toml model --corner ss --at ndiv=16`, 13:30:33 to 13:40:05 UTC, 9.5
min, user 5.1 min, load 8 to 12, four runs of this work at once for nine minutes of it) it passed
at 2 ps with no trap (blocks 337 s against 477 s), but band 0's periods moved by +0.07 to +0.20 %
(the pilot's segments follow other switches than the transient's: the ring's frequency keeps some
memory of the segment before), the fhi count at band 7 crossed an integer (85.09 -> 84.98) and the
logic's pump code went 37 -> 42: bw_mhz 10.107 -> 11.854 (+17 %), step_check_pct 1.383 -> 1.263,
lock_time_us 3.744 -> 3.740. The continuation above keeps each segment's switch.

**Errors against the fine runs.** The fine runs are the code before this change (commit ef0a16c, a
copy of its tree run as the project runs it); "savings" the code of this change with the filter's
plain three-pole fit put back (a scratch copy, so that the savings' errors stand apart from the new
fit's moves, given under "The filter's fit" below); every run on this machine, 2026-12-21, beside
the other workers' simulations (load average 8 to 12 on 8 cores, 6 to 11 ngspice processes; two
runs of this work at a time but where said), so the minutes carry the load: the same tt, N = 16
deck took 4.1 min in one run and 8.9 min in another. User time (`/usr/bin/time -v`, core-minutes)
is given beside the wall time.

| run | command | UTC | wall min | user min |
|---|---|---|---|---|
| fine tt, N = 24 | `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=24 --out build/b-tt24` | 13:09:26 to 13:26:27 | 17.0 | 15.6 |
| fine ss, N = 16 | `... model --corner ss --at ndiv=16 --out build/b-ss16` | 13:09:27 to 13:19:41 | 10.2 | 9.3 |
| fine tt, N = 16 | `... model --corner tt --at ndiv=16 --out build/b-tt16` | 13:26:27 to 13:30:37 | 4.2 | 3.8 |
| fine tt, all three runs | `... model --corner tt --out build/b-ttnone` (signoff runs the three at once) | 13:30:39 to 13:43:09 | 12.5 (no ndiv) | |
| savings ss, N = 16 | as fine, `--out build/s-ss16` | 13:44:12 to 13:50:33 | 6.3 | 6.0 |
| savings tt, N = 24 | as fine, `--out build/s-tt24` | 13:44:14 to 13:52:16 | 8.0 | 7.5 |
| this change ss, N = 16 | as fine, `--out build/f-ss16` | 13:50:33 to 13:57:08 | 6.6 | 6.2 |
| this change tt, N = 24 | as fine, `--out build/f-tt24` | 13:52:16 to 13:59:51 | 7.6 | 7.1 |
| this change tt, N = 16 | as fine, `--out build/f-tt16` | 13:59:51 to 14:04:39 | 4.8 | 4.3 |
| fine ss, no ndiv | benches/model.py run directly with the environment signoff gives it (the fine ss run's header without ndiv, its cells and start-up folder), scratch folder build/d/b-ssnone | 14:04:41 to 14:17:47 | 13.1 | 12.2 |
| savings ss, no ndiv | the same, build/d/s-ssnone | 14:11:12 to 14:21:07 | 9.9 | 9.1 |
| this change tt, no ndiv | the same on the fine tt run's header, build/d/f-ttnone | 14:17:47 to 14:25:10 | 7.4 | 6.7 |
| fine ss, N = 24 | `... model --corner ss --at ndiv=24 --out build/b-ss24` | 14:22:15 to 14:30:56 | 8.7 | 8.4 |
| savings ss, N = 24 | as fine, `--out build/s-ss24` | 14:25:15 to 14:32:06 | 6.9 | 6.5 |

Every figure the bench prints for the row, fine against savings (figures not listed are equal):

| run | figure | fine | savings | difference |
|---|---|---|---|---|
| ss, N = 16 | ring_fit_err_pct | 3.179 | 3.17175 | -0.00725 |
| ss, N = 16 | pump_fit_err_pct, trim_code, band, peaking_db, step_settle_ns | 0.561889, 2, 7, 0, 49.1027 | equal | 0 |
| ss, N = 16 | model_ring_err_pct | 0.375063 | 0.376908 | +0.001845 |
| ss, N = 16 | pump_code | 37 | 39 | +2 |
| ss, N = 16 | bw_mhz | 10.1068 | 10.8949 | +0.788 (+7.8 %) |
| ss, N = 16 | lock_time_us | 3.74401 | 3.73601 | -0.008 (two reference cycles) |
| ss, N = 16 | release_to_lock_ns | 175.992 | 167.999 | -7.99 |
| ss, N = 16 | step_check_pct | 1.38275 | 1.24567 | -0.137 |
| ss, N = 24 | ring_fit_err_pct | 3.179 | 3.17175 | -0.00725 |
| ss, N = 24 | pump_code | 31 | 29 | -2 |
| ss, N = 24 | bw_mhz | 11.1592 | 10.0274 | -1.132 (-10.1 %) |
| ss, N = 24 | lock_time_us | 3.76001 | 3.76801 | +0.008 (two reference cycles) |
| ss, N = 24 | release_to_lock_ns | 191.994 | 199.998 | +8.0 |
| ss, N = 24 | step_check_pct | 1.15759 | 1.38727 | +0.230 |
| ss, N = 24 | model_ring_err_pct | 0.113596 | 0.113975 | +0.000379 |
| ss, N = 24 | pump_fit_err_pct, trim_code, band, peaking_db, step_settle_ns | 0.561889, 2, 1, 0, 49.0753 | equal | 0 |
| ss, no ndiv | ring_fit_err_pct | 3.179 | 3.17175 | -0.00725 |
| ss, no ndiv | mode_change_ns | 224.012 | 232.012 | +8 (two reference cycles) |
| ss, no ndiv | uncovered_low_flagged, uncovered_high_flagged, pump_fit_err_pct, trim_code | 1, 1, 0.561889, 2 | equal | 0 |
| tt, N = 24 | jitter_ps | 2.05333 | 2.09729 | +0.0440 (+2.14 %) |
| tt, N = 24 | every other figure (lock_time_us 3.76001, step_settle_ns 49.0753, bw_mhz 9.42712, peaking_db 0, step_check_pct 1.48338, band 6, pump_code 26, ...) | | equal | 0 |

At ss the trapped transient (the fine run's, the same deck) completed 13 of its 23 segments at 2
ps; the fine run measured them again at 1 ps. The 2 ps step itself puts band 0's period +0.09 to
+0.11 % above 1 ps's at the low and mid levels (+0.03 to +0.09 % at bands 1 to 8), the fit's
periods at band 7 move by +260, +384 and -4 ppm at the three levels, the mid level's count (80
reference cycles) from 80.505 to 80.474, and the logic's pump code by two steps, which moves bw_mhz
by 7.8 %: the knife edge of the N = 16 pump code (docs/failures/model-ring-segments-pump-code.md),
here met by the step size that the other three corners already use for these segments. At N = 24
(band 1) the same moves the pump code 31 -> 29 and bw_mhz by -10.1 %. These are the largest errors
of the savings: every ss figure that follows from the ring's fit now carries the 2 ps step's numerics, as tt,
ss_cold and ff always did, and the N = 16 and 24 pump codes at ss move with them; keeping the fine
run's ss figures exactly needs the whole transient at 1 ps again (the code before), about 3.5
core-minutes in each ss run. At tt, N = 24 (no trap in the ring) only the noise budget changed: the
pair at 1.54 ps (no trap; control 80 s, kicked 89 s) against the fine run's 0.68 ps (after its trap
at 1.02 ps): jitter +2.14 %, the ISF's floor 11.5 fs rms against 1.93 fs (steps 86.7 against 76.5
fs rms), linearity 9.7 % against 4.1 %; the budget took 3.2 min against 11.5. Without ndiv at ss
the same trap (13 of 25 segments completed) gave blocks in 334 s against 518 s; the references that
no band covers came out 48.76 and 358.86 MHz against 48.75 and 358.87 MHz, cal_fail at 17414 and
2387 ns against 17416 and 2387 ns, the mode-change run 1.549 M points either way. Where no trap
falls (tt, N = 16 and without ndiv, and in CI ss_cold and ff), the savings change no deck of the
model bench: their figures are those of the fine runs (not run again here).

step_response (the loop bench's model step) at tt, N = 24, called by a scratch script with the loop
bench's presets made as benches/loop.py makes them on the fine run's header and cells (band 5, pump
code 22, trim 12, step at 345 ns; presets 13:19:42 to 13:25:26), one run at a time: fine (the code
before) 13:25:26 to 13:28:15, 2.80 min; ring measured at the band 13:29:06 to 13:30:33, 1.43 min;
from the presets' free runs 14:21:09 to 14:22:10, 1.00 min (each frequency at its free run's
control voltage; a first run of 13:28:15 to 13:29:06, 0.83 min, held them at the filter's forced
levels, 1 mV from those, and came within 0.107 ps). The output's phase per cycle over the 75 cycles
after the step against the fine run's: from the free runs at most 0.151 ps (cycle 11, rms 0.045
ps), measured at the band at most 0.080 ps (cycle 4, rms 0.023 ps), 0.8 % and 0.4 % of the step;
the model's lock after the release 58.1 ns (fine and at the band) and 62.1 ns (free runs). The
presets' free runs lay 1 mV from the filter's forced levels (0.3010 and 0.4948 V against 0.3019 and
0.4958 V). The same at ss, N = 16 (band 6, pump code 32, trim 2, step at 345 ns; presets 13:57:11
to 14:00:26 on the fine ss run's header and cells): fine 14:00:26 to 14:08:58, 8.50 min (its
23-segment ring fell into the trap and ran again whole at 1 ps); from the presets' free runs
14:08:58 to 14:09:49, 0.83 min; measured at the band 14:09:49 to 14:11:12, 1.36 min. Phase per
cycle against the fine run's: from the free runs at most 0.198 ps (cycle 5, rms 0.068 ps), measured
at the band at most 0.176 ps (cycle 15, rms 0.058 ps), 1.0 % and 0.9 % of the step (the row
step_match allows 20 % between model and transistors); the model's lock after the release moved
from 78.1 to 50.1 ns (before the step at 345 ns either way). The free runs lay 3.3 and 5.0 mV below
the filter's forced levels (0.2859 and 0.4669 V against 0.2892 and 0.4719 V), so the model ring
holds each frequency at its free run's own control voltage.

**The filter's fit** (this change against savings, the same runs' other settings): the model filter
is now the three dominant poles of the filter bench's fit (benches/lib/poles.py, dominant_poles; at
tt and ss the kept model is three poles, a zero pair and a fourth pole, rms relative residual
0.85e-6 to 2.6e-6, where the plain fit left 0.028 and 0.060). The pair moves by -0.23 % (tt) and
-1.21 % (ss) in magnitude, the gain k by -0.5 % and -2.4 %, the trim's step rstep from 2.09 to 2.21
% a code (tt) and from 2.01 to 1.90 % (ss). The figures (this change against savings; the codes and
every block figure equal):

| run | figure | savings | this change | difference |
|---|---|---|---|---|
| tt, N = 16 (against the fine run: the savings change nothing there) | bw_mhz | 9.95838 | 9.96946 | +0.011 (+0.11 %) |
| tt, N = 16 | step_check_pct | 1.93358 | 1.64843 | -0.285 |
| tt, N = 16 | release_to_lock_ns | 183.998 | 183.999 | +0.001 |
| tt, N = 24 | bw_mhz | 9.42712 | 9.4369 | +0.0098 (+0.10 %) |
| tt, N = 24 | step_check_pct | 1.48338 | 1.22119 | -0.262 |
| tt, N = 24 | jitter_ps | 2.09729 | 2.09741 | +0.00012 (+0.006 %) |
| ss, N = 16 | bw_mhz | 10.8949 | 10.9621 | +0.067 (+0.62 %) |
| ss, N = 16 | step_check_pct | 1.24567 | 1.91181 | +0.666 |
| ss, N = 16 | lock_time_us | 3.73601 | 3.73201 | -0.004 (one reference cycle) |
| ss, N = 16 | release_to_lock_ns | 167.999 | 163.997 | -4.0 |

peaking_db stays 0, step_settle_ns, band and pump_code stay, lock_time_us stays at tt. Without
ndiv at tt every figure stays (mode_change_ns 224.012, both uncovered flags 1; the mode-change
run 1 601 755 points against 1 602 035). The bw moves
agree with the same loop computed from the fine runs' own AC data under either fit (scratch script:
+0.11 %, +0.10 %, +0.61 %).

**For benches/loop.py** (not changed here): step_response takes the ring from the loop bench's own
free runs when it passes them, at no simulation cost:
`model_loop.step_response(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
os.path.join(work, "model"), ndiv, band, code, rtrim, tm["t_step"], vdd=vdd, log=log,
ring_free={"flo": (flo, vlo), "fmid": (fband, None), "fhi": (fhi, vhi)})`, with flo, vlo, fhi, vhi
from its coredeck.free_run calls and fband from coredeck.pick_band. Called as now (no ring_free) it
measures the ring at the preset band.

**Open.** The aim of the issue (the 12 runs at most 45 core-minutes, none over 8 minutes) is not
met by these savings. Taken from CI run (a)'s times, they save about 3.5 min in each of the three
ss runs (the ring's trap) and about 8 min at tt, N = 24 (the budget's trap and step): about 19 of
the 100 core-minutes (here, under load 7 to 13: ss N = 16 10.2 -> 6.3 min, N = 24 8.7 -> 6.9, no
ndiv 13.1 -> 9.9, tt N = 24 17.0 -> 8.0), and step_response about 1.4 to 2 min in each of the loop
bench's 8 runs. What remains: the ring's block measurement in every run (the pilot and 23 or 25
segments at 2 ps, 18.6 k points in 2.3 to 2.6 min at tt under load, about 30 core-minutes over the
12 runs), the cold start and step run (1.15 M points at tt, N = 24; by the paces' arithmetic, not
counted: about 0.47 M of them the 1 ps pace over the 470 ns around the step, 0.43 M the free runs
of the calibration at T/20, 0.22 M the injected T/40 between release and the pace) and the
mode-change run (1.6 M points, 4.6 min at tt under load). Any change to the ring's numerics (its
step, its segments' order or length, a stand-in for its divider) moves the fit's periods by 1e-4 to
1e-3, and the N = 16 pump code, which moves with 2e-5
(docs/failures/model-ring-segments-pump-code.md), follows it: bw_mhz then moves by 8 to 17 % at N =
16. Until the logic's pump code is not on such a knife edge, the model bench's N = 16 figures do
not resolve better than that, whatever its numerics. The three runs of a corner measure the same
blocks three times; one run measuring them once would save about two thirds of their cost, but the
rows' `at` (locked limits) ask for three runs.