# Model bench: shorter ring segments moved the logic's pump code at N = 16

**What failed.** The ring's free-run segments of the block measurements were cut to 6.5 expected
periods each, with the first two periods after each switch left out (benches/lib/model_meas.py,
ring_meas; before: 2 ns, 4 ns for bands 16 and 31, with the first 0.5 ns left out). At N = 16
the logic then set a pump code two steps off the CI run's of 2026-12-19 at every corner run: tt
32 -> 34, ss 34 -> 36, ff 30 -> 28; the figures that follow from the code moved with it: bw_mhz
10.9001 -> 11.9089 (+9.3 %) at tt, 10.1271 -> 11.0388 (+9.0 %) at ss, 11.2211 -> 10.1286
(-9.7 %) at ff, and lock_time_us, step_settle_ns, step_check_pct and release_to_lock_ns (runs
outside CI, 2026-12-20: `signoff sim signoff/rotrak.toml model --corner tt -j 2 --out
build/mc-tt`, the same again with `-j 1 --out build/mc-tt2` with the same figures, `--corner ss
-j 1 --out build/mc-ss` and `--corner ff -j 2 --out build/mc-ff`). At N = 24 the codes stayed
at all three corners, and bw_mhz moved by -0.005 % (tt), -0.23 % (ss) and -0.11 % (ff).

**Figures.** The ring fit moved by little: ring_fit_err_pct 2.56795 -> 2.5717 (tt), 2.63172 ->
2.63314 (ss). The counts that the fits give (the windows' length taken as 80 periods of
N x 250 MHz, so that the count in lock is 80), at flo, fmid, fhi at the logic's band, CI run's
fit -> this one's:

| corner, N, band | flo             | fmid            | fhi             |
|-----------------|-----------------|-----------------|-----------------|
| tt, 16, 15      | 66.861 -> 66.840 | 80.216 -> 80.214 | 85.250 -> 85.256 |
| tt, 24, 6       | 69.629 -> 69.626 | 82.862 -> 82.860 | 87.746 -> 87.746 |
| ss, 16, 7       | 69.518 -> 69.489 | 81.602 -> 81.580 | 86.194 -> 86.188 |
| ss, 24, 0       | 74.775 -> 74.767 | 86.212 -> 86.193 | 90.366 -> 90.361 |
| ff, 16, 27      | 68.474 -> 68.480 | 80.481 -> 80.485 | 84.743 -> 84.747 |
| ff, 24, 14      | 69.936 -> 69.942 | 82.088 -> 82.085 | 86.352 -> 86.349 |

No expected count crosses an integer. Scratch cold starts at tt, N = 16 to 3.75 us (2026-12-20,
one thread each, benches/lib/model_deck.py's logic deck of this branch): with the CI run's block
parameters pump code 32 (lock flag at 3650 ns), and with their ring periods scaled by 1 + 2e-5
and 1 - 2e-5, 32 both times (lock flag at 3670 and 3638 ns); with this branch's parameters
(code 34 in the bench) scaled by 1 + 2e-5, 34 (lock flag at 3638 ns), and by 1 - 2e-5, 32
(3674 ns). A change of the ring's periods by 2e-5 moves the code between 32 and 34 and the lock
flag by 4 to 9 reference cycles.

**Cause.** The logic sets the pump code from three counts of ring cycles (at flo, fmid and fhi;
the parabola's slope, rtl/rotrak_seq.sv, CALC datapath), integers near 80, and one count more
or less moves the code by one or two steps. Which integer a count takes depends on where the
ring's phase falls at the window's start, the sum of microseconds of free running, not only on
the expected count: at ff the expected counts moved by less than 0.01 and the code still moved,
and the three moves go both ways. At N = 16 the count at fmid lies near 80, so the curvature
term's factor cmid - 80 is 0 or 1 and one count changes Q by several per cent; at N = 24 it is
2 to 6, and the codes held. The old segments' 0.5 ns left out kept, at the slow bands (periods
of 0.3 to 0.8 ns), the second period after the switch, 0.2 to 0.7 % off the settled one (read
from the CI run's ring transients at tt, ss_cold and ff): the new fit is the settled ring's.

**Fix.** Not made: the CI run's codes are one draw of the same knife edge (2e-5 moves them), no
cheaper measurement reproduces the old fit to 1e-5, and the counts are the logic's (rtl/, outside
this work). The figures that follow from the pump code at N = 16 carry its quantum: two steps
are 6 % of the code and 9 % of bw_mhz; lock_time_us carries a few reference cycles (4 ns each).


**All figures against the CI run** (the CI run of 2026-12-19, the fine reference, against this
branch's runs outside CI of 2026-12-20: build/mc-tt2, build/mc-ss, build/mc-ff; bench_minutes on
one core each, two benches at a time on the shared machine):

| run | figure | CI run | this branch | difference |
|---|---|---|---|---|
| tt N = 16 | ring_fit_err_pct | 2.56795 | 2.5717 | +0.00375 (+0.15 %) |
| tt N = 16 | pump_fit_err_pct | 0.501493 | 0.501493 | +0 (+0.00 %) |
| tt N = 16 | trim_code | 12 | 12 | +0 (+0.00 %) |
| tt N = 16 | lock_time_us | 3.64401 | 3.65601 | +0.012 (+0.33 %) |
| tt N = 16 | step_settle_ns | 49.1027 | 45.1027 | -4 (-8.15 %) |
| tt N = 16 | bw_mhz | 10.9001 | 11.9089 | +1.009 (+9.25 %) |
| tt N = 16 | peaking_db | 0 | 0 | +0  |
| tt N = 16 | step_check_pct | 1.61566 | 1.88234 | +0.2667 (+16.51 %) |
| tt N = 16 | model_ring_err_pct | 0.375303 | 0.375201 | -0.000102 (-0.03 %) |
| tt N = 16 | band | 15 | 15 | +0 (+0.00 %) |
| tt N = 16 | pump_code | 32 | 34 | +2 (+6.25 %) |
| tt N = 16 | release_to_lock_ns | 163.996 | 175.996 | +12 (+7.32 %) |
| tt N = 16 | bench_minutes | 8.66369 | 5.84252 | -2.821  |
| tt N = 24 | ring_fit_err_pct | 2.56795 | 2.5717 | +0.00375 (+0.15 %) |
| tt N = 24 | pump_fit_err_pct | 0.501493 | 0.501493 | +0 (+0.00 %) |
| tt N = 24 | trim_code | 12 | 12 | +0 (+0.00 %) |
| tt N = 24 | lock_time_us | 3.66801 | 3.66801 | +0 (+0.00 %) |
| tt N = 24 | step_settle_ns | 49.0753 | 49.0753 | +0 (+0.00 %) |
| tt N = 24 | bw_mhz | 10.8328 | 10.8323 | -0.0005 (-0.00 %) |
| tt N = 24 | peaking_db | 0 | 0 | +0  |
| tt N = 24 | step_check_pct | 1.63593 | 1.19918 | -0.4368 (-26.70 %) |
| tt N = 24 | model_ring_err_pct | 0.0938239 | 0.0938212 | -2.7e-06 (-0.00 %) |
| tt N = 24 | band | 6 | 6 | +0 (+0.00 %) |
| tt N = 24 | pump_code | 27 | 27 | +0 (+0.00 %) |
| tt N = 24 | release_to_lock_ns | 187.999 | 187.995 | -0.004 (-0.00 %) |
| tt N = 24 | jitter_ps | 1.95922 | 1.95825 | -0.00097 (-0.05 %) |
| tt N = 24 | bench_minutes | 18.1177 | 12.579 | -5.539  |
| tt (no ndiv) | ring_fit_err_pct | 2.56795 | 2.5717 | +0.00375 (+0.15 %) |
| tt (no ndiv) | pump_fit_err_pct | 0.501493 | 0.501493 | +0 (+0.00 %) |
| tt (no ndiv) | trim_code | 12 | 12 | +0 (+0.00 %) |
| tt (no ndiv) | mode_change_ns | 220.012 | 220.012 | +0 (+0.00 %) |
| tt (no ndiv) | uncovered_low_flagged | 1 | 1 | +0 (+0.00 %) |
| tt (no ndiv) | uncovered_high_flagged | 1 | 1 | +0 (+0.00 %) |
| tt (no ndiv) | bench_minutes | 21.7448 | 11.9342 | -9.811  |
| ss N = 16 | ring_fit_err_pct | 2.63172 | 2.63314 | +0.00142 (+0.05 %) |
| ss N = 16 | pump_fit_err_pct | 0.534675 | 0.534675 | +0 (+0.00 %) |
| ss N = 16 | trim_code | 2 | 2 | +0 (+0.00 %) |
| ss N = 16 | lock_time_us | 3.66801 | 3.65201 | -0.016 (-0.44 %) |
| ss N = 16 | step_settle_ns | 49.1027 | 49.1027 | +0 (+0.00 %) |
| ss N = 16 | bw_mhz | 10.1271 | 11.0388 | +0.9117 (+9.00 %) |
| ss N = 16 | peaking_db | 0 | 0 | +0  |
| ss N = 16 | step_check_pct | 1.37482 | 1.53825 | +0.1634 (+11.89 %) |
| ss N = 16 | model_ring_err_pct | 0.35832 | 0.358335 | +1.5e-05 (+0.00 %) |
| ss N = 16 | band | 7 | 7 | +0 (+0.00 %) |
| ss N = 16 | pump_code | 34 | 36 | +2 (+5.88 %) |
| ss N = 16 | release_to_lock_ns | 187.998 | 171.997 | -16 (-8.51 %) |
| ss N = 16 | bench_minutes | 9.37542 | 6.9372 | -2.438  |
| ss N = 24 | ring_fit_err_pct | 2.63172 | 2.63314 | +0.00142 (+0.05 %) |
| ss N = 24 | pump_fit_err_pct | 0.534675 | 0.534675 | +0 (+0.00 %) |
| ss N = 24 | trim_code | 2 | 2 | +0 (+0.00 %) |
| ss N = 24 | lock_time_us | 3.67601 | 3.67601 | +0 (+0.00 %) |
| ss N = 24 | step_settle_ns | 49.0753 | 49.0753 | +0 (+0.00 %) |
| ss N = 24 | bw_mhz | 11.3772 | 11.351 | -0.0262 (-0.23 %) |
| ss N = 24 | peaking_db | 0 | 0 | +0  |
| ss N = 24 | step_check_pct | 1.43642 | 1.31901 | -0.1174 (-8.17 %) |
| ss N = 24 | model_ring_err_pct | 0.172366 | 0.172625 | +0.000259 (+0.15 %) |
| ss N = 24 | band | 0 | 0 | +0  |
| ss N = 24 | pump_code | 30 | 30 | +0 (+0.00 %) |
| ss N = 24 | release_to_lock_ns | 195.999 | 195.998 | -0.001 (-0.00 %) |
| ss N = 24 | bench_minutes | 10.0508 | 6.96487 | -3.086  |
| ss (no ndiv) | ring_fit_err_pct | 2.63172 | 2.63314 | +0.00142 (+0.05 %) |
| ss (no ndiv) | pump_fit_err_pct | 0.534675 | 0.534675 | +0 (+0.00 %) |
| ss (no ndiv) | trim_code | 2 | 2 | +0 (+0.00 %) |
| ss (no ndiv) | mode_change_ns | 228.012 | 228.012 | +0 (+0.00 %) |
| ss (no ndiv) | uncovered_low_flagged | 1 | 1 | +0 (+0.00 %) |
| ss (no ndiv) | uncovered_high_flagged | 1 | 1 | +0 (+0.00 %) |
| ss (no ndiv) | bench_minutes | 21.2282 | 13.926 | -7.302  |
| ff N = 16 | ring_fit_err_pct | 2.42554 | 2.42333 | -0.00221 (-0.09 %) |
| ff N = 16 | pump_fit_err_pct | 0.572367 | 0.572367 | +0 (+0.00 %) |
| ff N = 16 | trim_code | 27 | 27 | +0 (+0.00 %) |
| ff N = 16 | lock_time_us | 3.63201 | 3.64401 | +0.012 (+0.33 %) |
| ff N = 16 | step_settle_ns | 49.1027 | 49.1027 | +0 (+0.00 %) |
| ff N = 16 | bw_mhz | 11.2211 | 10.1286 | -1.092 (-9.74 %) |
| ff N = 16 | peaking_db | 0 | 0 | +0  |
| ff N = 16 | step_check_pct | 1.06609 | 1.63129 | +0.5652 (+53.02 %) |
| ff N = 16 | model_ring_err_pct | 0.384588 | 0.384524 | -6.4e-05 (-0.02 %) |
| ff N = 16 | band | 27 | 27 | +0 (+0.00 %) |
| ff N = 16 | pump_code | 30 | 28 | -2 (-6.67 %) |
| ff N = 16 | release_to_lock_ns | 151.993 | 163.994 | +12 (+7.90 %) |
| ff N = 16 | bench_minutes | 13.3147 | 5.31056 | -8.004  |
| ff N = 24 | ring_fit_err_pct | 2.42554 | 2.42333 | -0.00221 (-0.09 %) |
| ff N = 24 | pump_fit_err_pct | 0.572367 | 0.572367 | +0 (+0.00 %) |
| ff N = 24 | trim_code | 27 | 27 | +0 (+0.00 %) |
| ff N = 24 | lock_time_us | 3.66401 | 3.66401 | +0 (+0.00 %) |
| ff N = 24 | step_settle_ns | 49.0753 | 49.0753 | +0 (+0.00 %) |
| ff N = 24 | bw_mhz | 9.91433 | 9.90384 | -0.01049 (-0.11 %) |
| ff N = 24 | peaking_db | 0 | 0 | +0  |
| ff N = 24 | step_check_pct | 1.69978 | 1.49768 | -0.2021 (-11.89 %) |
| ff N = 24 | model_ring_err_pct | 0.106507 | 0.106529 | +2.2e-05 (+0.02 %) |
| ff N = 24 | band | 14 | 14 | +0 (+0.00 %) |
| ff N = 24 | pump_code | 24 | 24 | +0 (+0.00 %) |
| ff N = 24 | release_to_lock_ns | 183.998 | 183.999 | +0.001 (+0.00 %) |
| ff N = 24 | bench_minutes | 13.729 | 6.10974 | -7.619  |
| ff (no ndiv) | ring_fit_err_pct | 2.42554 | 2.42333 | -0.00221 (-0.09 %) |
| ff (no ndiv) | pump_fit_err_pct | 0.572367 | 0.572367 | +0 (+0.00 %) |
| ff (no ndiv) | trim_code | 27 | 27 | +0 (+0.00 %) |
| ff (no ndiv) | mode_change_ns | 216.012 | 216.012 | +0 (+0.00 %) |
| ff (no ndiv) | uncovered_low_flagged | 1 | 1 | +0 (+0.00 %) |
| ff (no ndiv) | uncovered_high_flagged | 1 | 1 | +0 (+0.00 %) |
| ff (no ndiv) | bench_minutes | 20.1981 | 12.0723 | -8.126  |
