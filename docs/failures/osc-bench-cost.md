# osc bench: its cost, and two levels measured before the ring had settled

**What failed.** The osc bench (rows band_low, band_high, band_overlap) took 12.5 min (tt) to
17.2 min (ss_cold) in the CI run of 2026-12-21 on a clean machine and passed its 26-minute limit
at ss and ss_cold on a machine 1.3 to 1.9 times slower (the issue on the CI's cost). The aim set
for it: at most 6 min a corner at ss_cold under a CI-like load, with the same rows and checks.

**Where the time went.** The fine runs below (the bench of commit ef0a16c, run here), timed
from their run folders' file times (each ngspice run's log is written as it ends; the bench runs
one at a time):

| part | tt | ss_cold |
|---|---|---|
| DC points (filter, pump) | 2 s | 2 s |
| 32 free runs (the band table) | 13.4 min, 120.3 k points kept | 17.9 min, 161.7 k points kept |
| of which in runs that fell into the step trap, and their reruns at half the step | 1 fall (code 26: 23 s, then 44 s at 2.25 ps) | 5 falls (codes 9, 21, 25, 28, 30: 93 s lost, 12.9 k points, then reruns at half the step) |
| the divider's bisection | 5 runs, 0.8 min | 7 runs, 1.3 min |

A free run's time point cost about 6 ms there (about 2.5 ms a point for the divider runs).
Probe runs of one free-run deck, ss_cold code 29 (4.5 ps max step, 5791 points, one ngspice
beside run r1-ss_cold and other projects' runs, 2026-12-21 13:29 to 13:31 UTC), user time:
33.1 s with the whole divider, 21.8 s with only its clock stage (the clock inverter, and the
eight devices on its output ck as gate loads, their drains and sources on their bulk's rail),
15.2 s without the divider. With the clock stage every level's periods came within 0.01 ps of
the whole divider's (1006.27 against 1006.28 ps at end_lo, 801.32 against 801.33 at flo's first
period, 578.60 against 578.60 at end_hi); without the divider the ring ran 0.11 % fast. The
divider's 115 devices, whose inner edges are the deck's fastest, cost most of a free run's time,
and the ring sees them only through ck. The four decks that fell into the step trap at 4.5 ps in
the fine ss_cold run (codes 21, 25, 28, 30; code 9 fell in at 3.67 ps) all reached their ends with the clock stage at
4.5 ps, and codes 21 and 30 at 6 and 8 ps too (at 8 ps the periods scattered by up to 0.05 %,
at 6 ps by 0.01 %).

**What was changed** (benches/osc.py, tests/test_osc.py, tests/cases/osc_divider_like.sp):
- The free runs carry the divider's clock stage in the divider's place (clock_stage: built from
  the corner's divider netlist at every run; the devices on the clock pin as they stand, the
  devices on the node they drive as gate loads, that node's capacitors; it fails on a clock pin
  that reaches a drain or source). The lowest code, where the bank's capacitance is least and the
  divider's share of the load largest, runs once more with the whole divider through the same
  levels at the same step; the bench fails when any of its seven frequencies moves by more than
  0.05 % (divider_load_err_pct; 0.0043 to 0.0090 % in the runs below).
- The free runs' slow branch at 1/(72 f) of the interpolated frequency, capped at 6 ps (4.5 ps
  before). The bench before took 1/(80 f) of guesses 10 % slow, i.e. 1/(72 f) of the true
  frequency, so the step's error bound stays where it was; the cap had been set by the step trap
  with the whole divider (note "osc bench: coarser steps for the free runs, held back by the
  kit's step trap"). A run whose step is coarser than 1.10 times the rule at its measured
  frequency goes again (STEP_SLACK, in place of "fewer than 40 steps a cycle"). No run below
  fell into the trap.
- The divider: two runs, N = 16 and N = 24, at 1.10 times the fastest frequency that the
  sequencer counts, in place of the bisection over 4 to 28 GHz (5 to 8 runs). The claim is now
  "the divider divides at both N at 1.10 times the fastest count", which gives the sequencer's
  counts 10 % of margin where the list's 1 GHz steps gave 0 to 1 GHz; the premise that a divider
  that divides at a clock divides at every slower one is the same as before. divider_fmax_ghz is
  gone; divider_check_ghz, divider_n16_ok and divider_n24_ok are printed. At the doubled wire
  loads the note "The divider's highest clock with the doubled wire loads" found the divider
  dividing at 13 to 19 % over the fastest count (tt 11, ss 8, ss_cold 8.5, ff 15 GHz, a 1 GHz
  grid and 0.5 GHz at ss_cold), and the README's results give 9 to 19 % on the bench's 1 GHz
  list (9 % at ss_cold, 8 GHz, where 8.5 GHz held in those runs): 10 % holds at every corner as
  those runs stand, with 3 % to spare at tt. Not run here at 0.30 fF.
- Levels of N_PERIODS = 2 periods at least (3 before). The codes run in code_order (the lowest
  and the highest code, then each interval's middle) and every interior code is guessed from its
  measured neighbours (guess_between: periods interpolated linearly in the code, 0.97 of it),
  where every interior code was guessed 10 % slow from the two end codes; the highest code is
  guessed from the lowest by the bank's rule (guess_from, 0.85 of it, its step's slow branch at
  1.5 times the guess) in place of a rough first guess at twice the slow margin (tt: 8347 points
  at 3.27 ps before, 3397 at 4.80 ps after). The bank's ratio moves with the corner: code 31 over code 0 at fmid came
  out 0.217 at tt, 0.197 at ss_cold and about 0.27 at ff, where the rule gives 0.212.
- Each level's periods are its settled ones (below), with at most five runs a code.
- The threads and the semaphore that shared the one ngspice process between the band table and
  the divider's bisection are gone: everything runs in turn.
- Tidiness: the docstring's and comments' run records are in the last section of this note.

**Two levels measured before the ring had settled (found here).** The first cut with shorter
levels (run r1 below: the whole divider, N_PERIODS = 2, neighbour guesses) moved flo by -3.5 to
+2.6 % at the fast codes at ss_cold, where every other point moved by less than 0.12 %. A long
run of ss_cold code 1 (the clock stage, 2 ps, flo held 7 ns after the step from c_lo,
13:32 UTC) gave the periods after the step 209.95, 184.14, 180.51, 180.18, then 180.15 ps
(5.5509 GHz) to the end: after the step from c_lo, where the ring runs at its low end with vpg
near the supply, vpg falls by about 0.35 V, which takes about 0.5 ns, and the bench's window,
from 0.12 ns after the step, took the first periods into its mean. The fine run's flo there was
5.4445 GHz (1.9 % slow), its Kd and S at the fast bands as much off, and which periods fell in
the window set the figure. At ss the same holds at c_lo: code 0 stepped from end_lo to c_lo
(0.056 to 0.167 V, the starving device at the edge of conduction) ran at 225.1, 224.3, 222.5,
219.9, 217.4, 215.5, 214.3, 213.7, 213.4, 213.2 ps and then within 0.05 % of 213.0 ps from
about 2.4 ns after the step (a long run, 13:54 UTC), where the bench's window ends before 1 ns.
The bench now takes each level's periods from the first within SETTLE_TOL (0.05 %) of the
window's last (settled); a level whose leading periods are left out settles that much longer for
the codes after it, and one still settling at its end settles for all of its length in a rerun
(at most five runs a code). At ss code 0 runs again until c_lo has settled, and the c_lo level
of every later code is then about 3 ns longer, which is most of the bench's extra time at ss;
the fine run's c_lo at ss, and with it band_overlap_compliance_pct there, was off by up to 4.6 %
(below). At tt and ss_cold c_lo lies where the ring runs at its low end already (its frequency
equals end_lo's), and settles at once.

Settled references for flo (each point its own run of the whole divider from the supply ramp,
1 ps max step, 8 periods after 0.6 ns: the bench's --check measure, measure_fixed, on each fine
run's header and cells; tt 13:48 to 13:51 UTC, ss_cold 14:42 to 14:43 UTC; after: runs r6-tt and
r6-ss_cold):

| corner | code | point | reference (GHz) | fine | after | fine against reference | after against reference |
|---|---|---|---|---|---|---|---|
| tt | 0 | flo | 8.66538 | 8.6350 | 8.6502 | -0.35 % | -0.18 % |
| tt | 0 | fmid | 10.03468 | 10.0147 | 10.0135 | -0.20 % | -0.21 % |
| tt | 1 | flo | 7.83854 | 7.8015 | 7.8266 | -0.47 % | -0.15 % |
| tt | 1 | fmid | 9.14847 | 9.1322 | 9.1326 | -0.18 % | -0.17 % |
| tt | 2 | flo | 7.12213 | 7.1062 | 7.1131 | -0.22 % | -0.13 % |
| tt | 2 | fmid | 8.35674 | 8.3439 | 8.3443 | -0.15 % | -0.15 % |
| tt | 3 | flo | 6.50762 | 6.4719 | 6.5014 | -0.55 % | -0.10 % |
| tt | 3 | fmid | 7.66167 | 7.6522 | 7.6526 | -0.12 % | -0.12 % |
| tt | 5 | flo | 5.51864 | 5.5123 | 5.5151 | -0.11 % | -0.06 % |
| tt | 5 | fmid | 6.52397 | 6.5183 | 6.5188 | -0.09 % | -0.08 % |
| tt | 12 | flo | 3.56353 | 3.5613 | 3.5615 | -0.06 % | -0.06 % |
| tt | 12 | fmid | 4.22779 | 4.2240 | 4.2241 | -0.09 % | -0.09 % |
| ss_cold | 0 | flo | 6.19249 | 6.0400 | 6.1865 | -2.46 % | -0.10 % |
| ss_cold | 1 | flo | 5.55544 | 5.4445 | 5.5507 | -2.00 % | -0.09 % |
| ss_cold | 2 | flo | 5.00311 | 4.9510 | 4.9994 | -1.04 % | -0.07 % |
| ss_cold | 3 | flo | 4.53464 | 4.3802 | 4.5310 | -3.41 % | -0.08 % |
| ss_cold | 6 | flo | 3.49573 | 3.4842 | 3.4937 | -0.33 % | -0.06 % |

After the change flo lies below the reference by as much as fmid does (the step's error at 2 ps
against 1 ps at 8 to 10 GHz), where the fine run's flo lay up to 0.45 % (tt) and 3.3 % (ss_cold)
further below. At
ss_cold the long run above gave code 1's settled flo at 5.5509 GHz: after the change 5.5507 GHz,
the fine run 5.4445 GHz. At ss the long run gave code 0's c_lo within 0.05 % of 213.0 ps (4.695
GHz) from 2.4 ns after the step: after the change 4.6943 GHz (213.02 ps), the fine run 4.4860 GHz (222.92 ps).

**Errors against the fine run.** Fine: the bench of commit ef0a16c, run here; after: this
change. Every figure the bench prints; differences in the last column (relative in brackets).
The simulations are deterministic (the same deck gives the same figures). The flo-based figures
(S, Kd, pump_code_exact, the counts at flo) and, at ss, c_lo and band_overlap_compliance_pct
move because the fine run's flo and c_lo were unsettled (above), not by a saving's error; the
rest move by the step (6 ps in place of 4.5 ps at the slowest codes, each code's step from its
own interpolated frequency) and by which periods fall in the shorter windows. The rows' figures
(band_low_ghz, band_high_ghz, band_overlap_pct) moved by 0.013 % at most at tt and ss_cold and
by 0.07 % at ss and ff (band_overlap_pct: 54.040 to 54.078 % at ss, 51.086 to 51.122 % at ff);
every band, count (flo, fmid, fhi), pump code and cal_ok is the same.

tt (fine: build/fine-tt; after: build/r6-tt):

| figure | fine | after | difference |
|---|---|---|---|
| bands_monotonic | 1 | 1 | +0 (+0.000 %) |
| step_max_near_4g_pct | 5.34797 | 5.3518 | +0.00383 (+0.072 %) |
| band_4g | 12 | 12 | +0 (+0.000 %) |
| band_4g_error_pct | 5.59998 | 5.60345 | +0.00347 (+0.062 %) |
| band_4g_step_slower_pct | 5.08997 | 5.09338 | +0.00341 (+0.067 %) |
| band_4g_step_faster_pct | 5.34797 | 5.3518 | +0.00383 (+0.072 %) |
| band_4g_s_per_v | -1.23881 | -1.23826 | +0.00055 (-0.044 %) |
| band_4g_kd_ps_per_v | -294.061 | -293.922 | +0.139 (-0.047 %) |
| band_4g_pump_code | 25 | 25 | +0 (+0.000 %) |
| band_4g_pump_code_exact | 34.0065 | 34.0226 | +0.0161 (+0.047 %) |
| band_4g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| step_max_near_6g_pct | 8.08958 | 8.08937 | -0.00021 (-0.003 %) |
| band_6g | 5 | 5 | +0 (+0.000 %) |
| band_6g_error_pct | 8.63868 | 8.64742 | +0.00874 (+0.101 %) |
| band_6g_step_slower_pct | 7.63079 | 7.62627 | -0.00452 (-0.059 %) |
| band_6g_step_faster_pct | 8.08958 | 8.08937 | -0.00021 (-0.003 %) |
| band_6g_s_per_v | -1.20943 | -1.20686 | +0.00257 (-0.212 %) |
| band_6g_kd_ps_per_v | -186.045 | -185.633 | +0.412 (-0.221 %) |
| band_6g_pump_code | 23 | 23 | +0 (+0.000 %) |
| band_6g_pump_code_exact | 35.8336 | 35.9131 | +0.0795 (+0.222 %) |
| band_6g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| band_low_ghz | 1.3821 | 1.382 | -0.0001 (-0.007 %) |
| band_high_ghz | 10.7079 | 10.7089 | +0.001 (+0.009 %) |
| band_overlap_pct | 50.946 | 50.9418 | -0.0042 (-0.008 %) |
| band_overlap_compliance_pct | 49.8653 | 49.8748 | +0.0095 (+0.019 %) |
| fastest_count_ghz | 10.4882 | 10.4889 | +0.0007 (+0.007 %) |
| divider_fmax_ghz | 16 | (not printed) | |
| vctrl_flo_v | 0.301874 | 0.301874 | +0 (+0.000 %) |
| vctrl_fmid_v | 0.399085 | 0.399085 | +0 (+0.000 %) |
| vctrl_fhi_v | 0.49582 | 0.49582 | +0 (+0.000 %) |
| vctrl_end_lo_v | 0.0366309 | 0.0366309 | +0 (+0.000 %) |
| vctrl_end_hi_v | 0.658039 | 0.658039 | +0 (+0.000 %) |
| vctrl_c_lo_v | 0.125075 | 0.125075 | +0 (+0.000 %) |
| vctrl_c_hi_v | 0.581804 | 0.581804 | +0 (+0.000 %) |
| bench_minutes | 14.25 | 5.51589 | -8.734 (-61.292 %) |
| trap_retries | 1 | 0 | -1 (-100.000 %) |
| divider_check_ghz | (not printed) | 11.5377 | |
| divider_n16_ok | (not printed) | 1 | |
| divider_n24_ok | (not printed) | 1 | |
| divider_load_err_pct | (not printed) | 0.00895489 | |

ss_cold (fine: build/fine-ss_cold; after: build/r6-ss_cold):

| figure | fine | after | difference |
|---|---|---|---|
| bands_monotonic | 1 | 1 | +0 (+0.000 %) |
| step_max_near_4g_pct | 8.27119 | 8.29123 | +0.02004 (+0.242 %) |
| band_4g | 6 | 6 | +0 (+0.000 %) |
| band_4g_error_pct | 8.15665 | 8.16182 | +0.00517 (+0.063 %) |
| band_4g_step_slower_pct | 7.70362 | 7.71965 | +0.01603 (+0.208 %) |
| band_4g_step_faster_pct | 8.27119 | 8.29123 | +0.02004 (+0.242 %) |
| band_4g_s_per_v | -1.69621 | -1.67882 | +0.01739 (-1.025 %) |
| band_4g_kd_ps_per_v | -392.987 | -388.93 | +4.057 (-1.032 %) |
| band_4g_pump_code | 19 | 19 | +0 (+0.000 %) |
| band_4g_pump_code_exact | 25.4461 | 25.7116 | +0.2655 (+1.043 %) |
| band_4g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| step_max_near_6g_pct | 10.2481 | 10.2679 | +0.0198 (+0.193 %) |
| band_6g | 2 | 2 | +0 (+0.000 %) |
| band_6g_error_pct | 2.19767 | 2.21942 | +0.02175 (+0.990 %) |
| band_6g_step_slower_pct | 9.86652 | 9.8753 | +0.00878 (+0.089 %) |
| band_6g_step_faster_pct | 10.2481 | 10.2679 | +0.0198 (+0.193 %) |
| band_6g_s_per_v | -1.65587 | -1.5923 | +0.06357 (-3.839 %) |
| band_6g_kd_ps_per_v | -270.693 | -260.227 | +10.47 (-3.866 %) |
| band_6g_pump_code | 27 | 27 | +0 (+0.000 %) |
| band_6g_pump_code_exact | 24.6282 | 25.6187 | +0.9905 (+4.022 %) |
| band_6g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| band_low_ghz | 0.942913 | 0.942835 | -7.8e-05 (-0.008 %) |
| band_high_ghz | 8.16253 | 8.16289 | +0.00036 (+0.004 %) |
| band_overlap_pct | 50.092 | 50.0984 | +0.0064 (+0.013 %) |
| band_overlap_compliance_pct | 48.7776 | 48.783 | +0.0054 (+0.011 %) |
| fastest_count_ghz | 7.94818 | 7.94848 | +0.0003 (+0.004 %) |
| divider_fmax_ghz | 12 | (not printed) | |
| vctrl_flo_v | 0.285735 | 0.285735 | +0 (+0.000 %) |
| vctrl_fmid_v | 0.378133 | 0.378133 | +0 (+0.000 %) |
| vctrl_fhi_v | 0.470133 | 0.470133 | +0 (+0.000 %) |
| vctrl_end_lo_v | 0.0345934 | 0.0345934 | +0 (+0.000 %) |
| vctrl_end_hi_v | 0.62696 | 0.62696 | +0 (+0.000 %) |
| vctrl_c_lo_v | 0.115442 | 0.115442 | +0 (+0.000 %) |
| vctrl_c_hi_v | 0.5524 | 0.5524 | +0 (+0.000 %) |
| bench_minutes | 19.1718 | 6.32923 | -12.84 (-66.987 %) |
| trap_retries | 5 | 0 | -5 (-100.000 %) |
| divider_check_ghz | (not printed) | 8.74332 | |
| divider_n16_ok | (not printed) | 1 | |
| divider_n24_ok | (not printed) | 1 | |
| divider_load_err_pct | (not printed) | 0.00456303 | |

ss (fine: build/fine-ss; after: build/r6-ss):

| figure | fine | after | difference |
|---|---|---|---|
| bands_monotonic | 1 | 1 | +0 (+0.000 %) |
| step_max_near_4g_pct | 7.68867 | 7.69627 | +0.0076 (+0.099 %) |
| band_4g | 6 | 6 | +0 (+0.000 %) |
| band_4g_error_pct | 5.0261 | 5.04294 | +0.01684 (+0.335 %) |
| band_4g_step_slower_pct | 7.2229 | 7.23329 | +0.01039 (+0.144 %) |
| band_4g_step_faster_pct | 7.68867 | 7.69627 | +0.0076 (+0.099 %) |
| band_4g_s_per_v | -1.21256 | -1.21051 | +0.00205 (-0.169 %) |
| band_4g_kd_ps_per_v | -289.881 | -289.341 | +0.54 (-0.186 %) |
| band_4g_pump_code | 25 | 25 | +0 (+0.000 %) |
| band_4g_pump_code_exact | 34.4969 | 34.5613 | +0.0644 (+0.187 %) |
| band_4g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| step_max_near_6g_pct | 9.8416 | 9.82961 | -0.01199 (-0.122 %) |
| band_6g | 1 | 1 | +0 (+0.000 %) |
| band_6g_error_pct | 5.88492 | 5.92172 | +0.0368 (+0.625 %) |
| band_6g_step_slower_pct | 9.55086 | 9.56055 | +0.00969 (+0.101 %) |
| band_6g_step_faster_pct | 9.8416 | 9.82961 | -0.01199 (-0.122 %) |
| band_6g_s_per_v | -1.12922 | -1.11634 | +0.01288 (-1.141 %) |
| band_6g_kd_ps_per_v | -178.521 | -176.419 | +2.102 (-1.177 %) |
| band_6g_pump_code | 29 | 29 | +0 (+0.000 %) |
| band_6g_pump_code_exact | 37.3438 | 37.7889 | +0.4451 (+1.192 %) |
| band_6g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| band_low_ghz | 0.914293 | 0.91426 | -3.3e-05 (-0.004 %) |
| band_high_ghz | 7.47542 | 7.47617 | +0.00075 (+0.010 %) |
| band_overlap_pct | 54.04 | 54.0776 | +0.0376 (+0.070 %) |
| band_overlap_compliance_pct | 50.6219 | 43.9595 | -6.662 (-13.161 %) |
| fastest_count_ghz | 7.30747 | 7.30868 | +0.00121 (+0.017 %) |
| divider_fmax_ghz | 11 | (not printed) | |
| vctrl_flo_v | 0.289245 | 0.289245 | +0 (+0.000 %) |
| vctrl_fmid_v | 0.380931 | 0.380931 | +0 (+0.000 %) |
| vctrl_fhi_v | 0.471878 | 0.471878 | +0 (+0.000 %) |
| vctrl_end_lo_v | 0.0560333 | 0.0560333 | +0 (+0.000 %) |
| vctrl_end_hi_v | 0.622128 | 0.622128 | +0 (+0.000 %) |
| vctrl_c_lo_v | 0.167323 | 0.167323 | +0 (+0.000 %) |
| vctrl_c_hi_v | 0.530812 | 0.530812 | +0 (+0.000 %) |
| bench_minutes | 15.4187 | 7.08016 | -8.339 (-54.081 %) |
| trap_retries | 0 | 0 | +0 |
| divider_check_ghz | (not printed) | 8.03954 | |
| divider_n16_ok | (not printed) | 1 | |
| divider_n24_ok | (not printed) | 1 | |
| divider_load_err_pct | (not printed) | 0.00425755 | |

ff (fine: build/fine-ff; after: build/r6-ff):

| figure | fine | after | difference |
|---|---|---|---|
| bands_monotonic | 1 | 1 | +0 (+0.000 %) |
| step_max_near_4g_pct | 3.51501 | 3.51955 | +0.00454 (+0.129 %) |
| band_4g | 22 | 22 | +0 (+0.000 %) |
| band_4g_error_pct | 3.36083 | 3.35745 | -0.00338 (-0.101 %) |
| band_4g_step_slower_pct | 3.27839 | 3.26838 | -0.01001 (-0.305 %) |
| band_4g_step_faster_pct | 3.3769 | 3.37449 | -0.00241 (-0.071 %) |
| band_4g_s_per_v | -1.05195 | -1.05293 | -0.00098 (+0.093 %) |
| band_4g_kd_ps_per_v | -254.979 | -255.224 | -0.245 (+0.096 %) |
| band_4g_pump_code | 31 | 31 | +0 (+0.000 %) |
| band_4g_pump_code_exact | 39.2189 | 39.1812 | -0.0377 (-0.096 %) |
| band_4g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| step_max_near_6g_pct | 5.40454 | 5.40567 | +0.00113 (+0.021 %) |
| band_6g | 12 | 12 | +0 (+0.000 %) |
| band_6g_error_pct | 1.42904 | 1.44184 | +0.0128 (+0.896 %) |
| band_6g_step_slower_pct | 4.88102 | 4.88911 | +0.00809 (+0.166 %) |
| band_6g_step_faster_pct | 5.0356 | 5.02747 | -0.00813 (-0.161 %) |
| band_6g_s_per_v | -1.02901 | -1.02568 | +0.00333 (-0.324 %) |
| band_6g_kd_ps_per_v | -169.451 | -168.88 | +0.571 (-0.337 %) |
| band_6g_pump_code | 34 | 34 | +0 (+0.000 %) |
| band_6g_pump_code_exact | 39.3427 | 39.4758 | +0.1331 (+0.338 %) |
| band_6g_cal_ok | 1 | 1 | +0 (+0.000 %) |
| band_low_ghz | 2.09853 | 2.09842 | -0.00011 (-0.005 %) |
| band_high_ghz | 14.4537 | 14.4545 | +0.0008 (+0.006 %) |
| band_overlap_pct | 51.086 | 51.1215 | +0.0355 (+0.069 %) |
| band_overlap_compliance_pct | 50.3529 | 50.3391 | -0.0138 (-0.027 %) |
| fastest_count_ghz | 14.22 | 14.2213 | +0.0013 (+0.009 %) |
| divider_fmax_ghz | 20 | (not printed) | |
| vctrl_flo_v | 0.316895 | 0.316895 | +0 (+0.000 %) |
| vctrl_fmid_v | 0.419122 | 0.419122 | +0 (+0.000 %) |
| vctrl_fhi_v | 0.520954 | 0.520954 | +0 (+0.000 %) |
| vctrl_end_lo_v | 0.0315481 | 0.0315481 | +0 (+0.000 %) |
| vctrl_end_hi_v | 0.691474 | 0.691474 | +0 (+0.000 %) |
| vctrl_c_lo_v | 0.117438 | 0.117438 | +0 (+0.000 %) |
| vctrl_c_hi_v | 0.6212 | 0.6212 | +0 (+0.000 %) |
| bench_minutes | 14.8556 | 5.2982 | -9.557 (-64.335 %) |
| trap_retries | 1 | 0 | -1 (-100.000 %) |
| divider_check_ghz | (not printed) | 15.6434 | |
| divider_n16_ok | (not printed) | 1 | |
| divider_n24_ok | (not printed) | 1 | |
| divider_load_err_pct | (not printed) | 0.00844752 | |

Band table, largest relative difference of any code (after against fine), by point:

| corner | end_lo | c_lo | flo | fmid | fhi | c_hi | end_hi | Kd | S |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.013 % (code 26) | -0.036 % (code 31) | +0.534 % (code 6) | -0.076 % (code 26) | -0.080 % (code 26) | -0.097 % (code 26) | -0.078 % (code 26) | -2.563 % (code 6) | -2.564 % (code 6) |
| ss_cold | -0.027 % (code 9) | -0.031 % (code 9) | +3.443 % (code 3) | -0.080 % (code 21) | -0.082 % (code 9) | -0.091 % (code 21) | -0.097 % (code 9) | -12.295 % (code 3) | -12.325 % (code 3) |
| ss | -0.031 % (code 20) | +4.643 % (code 0) | +0.749 % (code 2) | +0.053 % (code 20) | -0.053 % (code 19) | -0.052 % (code 17) | -0.049 % (code 20) | -3.853 % (code 2) | -3.843 % (code 2) |
| ff | +0.045 % (code 2) | +0.060 % (code 2) | +0.218 % (code 0) | -0.062 % (code 31) | -0.062 % (code 31) | -0.090 % (code 31) | -0.072 % (code 31) | -1.365 % (code 0) | -1.291 % (code 0) |

**Cost** (this machine, 8 cores, one bench run beside another of these runs and other projects'
simulations; the load average was 6.8 to 10.2 during the fine runs and 7.0 to 7.9 during the
after runs, where a CI run puts 8 benches on the 8 cores; the earlier after-runs r3 at a load of
8 to 13 took 5.8 min at tt, 5.9 at ss_cold and 5.3 at ff with -1 to +10 % of r6's points; a point's
time moves by about 30 % from run to run with the load, the points do not):

| corner | fine: minutes (user s) | free-run points kept, trap falls, divider runs | after: minutes (user s) | free-run points, trap falls, divider runs | after / fine (wall, user) |
|---|---|---|---|---|---|
| tt | 14.27 (818) | 120.3 k, 1, 5 | 5.54 (329) | 89.5 k and 2.8 k in the whole divider's run, 0, 2 | 0.39, 0.40 |
| ss_cold | 19.19 (1111) | 161.7 k, 5, 7 | 6.35 (378) | 100.4 k and 2.8 k in the whole divider's run, 0, 2 | 0.33, 0.34 |
| ss | 15.46 (907) | 134.6 k, 0, 8 | 7.10 (423) | 115.1 k and 4.1 k in the whole divider's run, 0, 2 | 0.46, 0.47 |
| ff | 14.88 (873) | 117.2 k, 1, 8 | 5.32 (317) | 81.2 k and 2.3 k in the whole divider's run, 0, 2 | 0.36, 0.36 |

**Runs** (`signoff sim signoff/rotrak.toml osc --corner C --out build/NAME` under `/usr/bin/time
-v`, 2026-12-21; the code of ef0a16c run from this worktree with benches/osc.py of that commit
put back for the run's start):

| run | code | corner | start to end (UTC) | minutes (user s) | beside it | figures |
|---|---|---|---|---|---|---|
| fine-tt | ef0a16c | tt | 13:08:43 to 13:22:59 | 14.27 (818) | fine-ss_cold; load 6.8 to 9.4 | the tables above |
| fine-ss_cold | ef0a16c | ss_cold | 13:08:43 to 13:27:54 | 19.19 (1111) | fine-tt; load 6.8 to 9.4 | the tables above |
| r1-ss_cold | whole divider, N_PERIODS 2, neighbour guesses, two divider runs, no settling rule | ss_cold | 13:28:21 to 13:39:19 | 10.98 (639) | probes, r2-tt; load 8.1 to 13.2 | flo -3.5 to +2.6 % at codes 0 to 11, every other point within 0.12 % |
| r2-tt | as r1 with the clock stage and the 6 ps cap | tt | 13:35:09 to 13:40:54 | 5.78 (331) | r1, r2-ss_cold; load 13 | flo -0.85 % at code 1; divider_load_err_pct 0.009 |
| r2-ss_cold | as r2-tt | ss_cold | 13:39:43 to 13:45:18 | 5.62 (322) | r2-tt, r3-tt; load 10 to 13 | as r1 at flo; no trap fall |
| r3-tt | as r2 with the settling rule | tt | 13:42:14 to 13:47:57 | 5.76 (336) | r2-ss_cold, r3-ss_cold; load 9 to 10 | band table within 0.05 % of r6-tt, Kd and S within 0.24 % |
| r3-ss_cold | as r3-tt | ss_cold | 13:46:12 to 13:52:02 | 5.87 (344) | r3-tt, ref-tt; load 9 to 10 | band table within 0.04 % of r6-ss_cold, Kd and S within 0.12 % |
| r3-ss | as r3-tt | ss | 13:52:04 to 13:52:30 | failed | r3-ff | "osc_c00: no clean measure after three runs": c_lo still settling (the long run above) |
| r3-ff | as r3-tt | ff | 13:52:47 to 13:58:03 | 5.28 (307) | r3-ss, r4-ss; load 8 to 10 | code 31 at a 4.8 ps step (1/(53 f)): c_hi and end_hi there -0.13 % against fine; hence STEP_SLACK |
| r4-ss | as r3 with a level settling for all its length, five runs | ss | 13:54:20 to 14:01:10 | 6.85 (399) | r3-ff, fine-ff; load 8 to 10 | band table within 0.03 % of r6-ss, Kd and S within 0.09 % |
| fine-ff | ef0a16c | ff | 14:00:04 to 14:14:56 | 14.88 (873) | fine-ss; load 9 to 10 | the tables above |
| fine-ss | ef0a16c | ss | 14:01:28 to 14:16:53 | 15.46 (907) | fine-ff; load 9 to 10 | the tables above |
| r5-tt, r5-ss_cold | as r4 with STEP_SLACK and the slow branch at 1/(80 f) of the interpolated frequency | tt, ss_cold | 14:20:29 to 14:27:00 | 6.32 (376), 6.53 (388) | each other; load 7.4 | superseded by r6 (10 % more points) |
| r6-tt | this change (ba226a4) | tt | 14:28:19 to 14:33:50 | 5.54 (329) | r6-ss_cold; load 7.2 to 7.9, 4 ngspice on the machine at 14:30 | the tables above |
| r6-ss_cold | this change | ss_cold | 14:28:19 to 14:34:39 | 6.35 (378) | r6-tt | the tables above |
| r6-ss | this change | ss | 14:35:41 to 14:42:46 | 7.10 (423) | r6-ff, ref-ss_cold; load 7.0 to 7.2 | the tables above |
| r6-ff | this change | ff | 14:35:41 to 14:41:00 | 5.32 (317) | r6-ss | the tables above |

Besides these: the probes of the ss_cold code 29 deck (13:29 to 13:31), the trap decks with the
clock stage (13:31 to 13:33), the long runs of ss_cold code 1 at flo (13:32) and ss code 0 at
c_lo (13:53), each by ngspice alone in build/exp; the references ref-tt (13:48 to 13:51) and
ref-ss_cold (14:42:04 to 14:43:09) by measure_fixed on the fine runs' headers and cells (build/ref-C);
three runs stopped by hand (the first r5-tt and r5-ss_cold at 14:19, r5-ss and r5-ff at 14:28,
after their code had changed). Every run folder is under build/ of the worktree (not committed).

**Where it stands.** Under the load above the bench took 5.3 (ff) to 7.1 min (ss) a corner
against 14.3 to 19.2 (2.2 to 3.0 times less wall and user time), 1447 user seconds for the four
corners against 3709. The aim of 6 min at ss_cold is met at a load of 8 to 13 (r3-ss_cold, 5.87
min) and missed by 0.35 min in r6-ss_cold (6.35 min at a load of 7 to 8, with 1.2 % more points:
a point's time moves with the machine's state); ss is now the slowest corner (7.1 min), from
c_lo's 3 ns of settling on every code.

**Not done.** The divider ring bench (the divider clocked by the real ring) and the doubled wire
loads (`make wire`) were not run with this change; the limit (`minutes` of the osc bench in
signoff/rotrak.toml) was not changed here (2.5 times the slowest run here, 7.1 min at ss, is 18
min). Not tried: stand-ins for the PFD and the select gate (a probe of ss_cold code 29 without
both took 33 % less time, but the ring ran 1.2 % faster: they load it, and a stand-in would need
the check that the divider's clock stage has).

**Moved here from the bench's docstring and comments** (run records of 2026-12-19 and
2026-12-20 behind rules that stay):
- The step rule: against the 2 ps runs of the CI run of 2026-12-19 a free run's frequency fell
  by 301 % times the growth of (step f)^2 (ff code 25 at 4 ps: -0.075 % at 4.56 GHz; ss_cold code
  12 at 3.81 ps: -0.028 %; ss_cold code 30 at 5 ps: -0.017 % at 1.78 GHz; probe runs of that
  run's decks, 2026-12-20); 1/(80 f) then keeps a frequency within about 0.05 % of its 2 ps
  figure and 1/(50 f) within about 0.12 %. With the whole divider the step trap struck 4 of the
  12 runs at 6 ps, 1 of 6 at 5 to 5.9 ps and 1 of 13 at 4 to 5 ps (tt and ss_cold, 2026-12-20;
  probe runs: tt code 20 at 3.49 ps, ff code 13 at 2.96 ps); with the 4.5 ps cap and the ramp's
  corners, ss_cold still had 6 falls at 3.4 and 4.5 ps and ff 5 at 2.6 to 3.5 ps.
- The supply ramp's corners: without them 7 of the 8 falls of the bench's run at ff
  (2026-12-20) came on the ramp; ff code 31 at 4.5 ps fell in at 14.1 ps, and with the corners
  reached its end (6306 points against 6178 for its length over the step).
- The step trap's retry: ss_cold code 12 fell in at 4.26 ps while codes 13 to 20 ran at 4.45 to
  5.83 ps; the CI run's ss code 17 failed at 2 ps and reached its end at 1 ps (2026-12-19).
- The order of the levels: stepping vctrl down, c_lo came out 1.6 % fast against a separate
  run (tt, 2026-12-19); the first period after a step was not settled (ss_cold code 30 at flo:
  775.9 ps, then 791.8, 792.3, 792.3 ps; a 2 ps probe run of the deck of the CI run of
  2026-12-19).
- The divider's list: it ran from 8 to 28 GHz in 2 GHz steps before, which gave 0 GHz at ss
  with the doubled wire loads (note "The divider's highest clock with the doubled wire loads");
  run whole in the CI run of 2026-12-19 every frequency below the first failure held (16, 12 and
  20 GHz at tt, ss_cold and ff).
