# mismatch bench: 31 minutes a run, most of it in 0.3 ps steps that a step pacer forced

**What failed.** The mismatch bench (benches/mismatch.py, row static_phase_mismatch, tt only)
took 31.5 minutes in CI run (a) of the README's "Cost" section, against a share of the issue's
400 core-minute budget for CI of at most about 14 minutes on this machine under a CI-like load.

**Where the time went.** The fine run: `signoff sim signoff/rotrak.toml mismatch --corner tt
--out build/mm-fine` in the worktree of branch mm at ef0a16c (the code before this change),
2026-12-21 13:08:40 to 13:39:14 UTC, 30.57 minutes (`time`: 1804 s user), beside six to ten
other simulations (load average 8 to 12 on the 8 cores; from 13:17 one of the probes below, from
13:28 a candidate run, one at a time). From its run folders' file times:

| part | fine run |
|---|---|
| bit driver and the trim calibration on rc_cal | 0.33 min |
| band search, 4 free runs of the core (bands 8, 24, 5, 6 at mid) | 3.52 min |
| free runs at band 5 forced low, to mid (the band search's run made again) and high | 2.88 min |
| outd's calibration, 5 slice runs | 4.70 min |
| nominal, 1 slice run | 0.98 min |
| 20 seeds, 1 slice run each (none run again) | 18.15 min |

A slice run took about 55 s. Its deck (seed 0, the second calibration run) made again with
`rusage all`: 6625 time points, 17 084 Newton iterations, 55.9 s, 92 % of it in the device load.
5776 of its 6586 accepted points lay in the windows that the step pacer (an isolated PWL source
with a corner every 2 ps over 0 to 0.6 ns and 0.54 ns around each of the three edges) covered,
at a median step of 0.31 ps: ngspice cuts the step after each breakpoint to a tenth of the
shorter of the last step and the gap to the next breakpoint, and the integration order to one,
so a corner every 2 ps allows at best steps of 0.2, 0.4, 0.8 and 0.6 ps, not 2 ps. Between the
windows the step was 10 ps.

**What was tried.** Probes: that deck (seed 0, outd's calibration run 2 of the fine run: out high
37.56 ps, outd fall to fb rise 36.23 ps in the deck) run once each by ngspice with only its
pacer and max step changed, measured with the bench's own measure(), 2026-12-21 13:17 to 13:27
UTC, beside the fine run and six to ten other simulations (so the seconds move with the load):

| pacer, max step | time points | user s | z (ps) | e at clk_out (ps) |
|---|---|---|---|---|
| corners every 2 ps, 10 ps (the bench before) | 6625 | 46.6 | -13.759 | -3.184 |
| corners every 5 ps, 10 ps | 4428 | 31.8 | -13.723 | -3.120 |
| corners every 10 ps, 10 ps | 3302 | 29.7 | -13.726 | -3.160 |
| none, 2 ps | 5435 | 35.3 | -13.740 | -3.116 |
| none, 5 ps | 2980 | 23.8 | -13.766 | -3.145 |
| none, 10 ps | 2170 | 19.4 | -13.773 | -3.125 |
| none, 20 ps | 1808 | 18.2 | -13.744 | -3.128 |
| none, 40 ps | 1615 | 15.1 | -13.864 | -3.229 |
| start-up only (10 ps corners), 40 ps | 2050 | 16.3 | -13.866 | -3.217 |

With chgtol = 1e-17 the truncation control takes small steps at the edges without a pacer; at
40 ps the charge of each cycle moved by about 1 % (-0.1465 to -0.1449 fC) and z by -0.1 ps, so
20 ps is the coarsest kept. The fine run's last decks of seeds 1 to 4, without a pacer at 20 ps:
e = -2.195, 1.879, -9.595, 0.122 ps against the fine run's -2.278, 1.813, -9.612, 0.137 ps
(-0.015 to +0.083 ps; 13:27 to 13:31 UTC, the same load); none fell into the step trap.

A first candidate (fixes 1 to 3 below, `--out build/mm-cand1`, 13:28:49 to 13:40:58 UTC, 12.12
minutes, beside the fine run and other simulations) also took the calibration's last run as the
nominal. Its zero lay 3 ps from the middle of its two cycles (fb-minus-ref -22.55 and +1.41 ps), and
nominal_ps came out at -2.883 against the fine run's -3.251 ps; the same slice centred on its zero
(fb-minus-ref -25.55 and -1.60 ps; outd's timing rounded to 0.01 ps; the bench's run_seed from a
scratch script, 13:41 UTC) gave -3.147 ps. The line through two cycles 3 ps off-centre errs by about
0.26 ps here, so the nominal is kept as a run of its own, centred on the calibration's zero, as
before.

**Fix** (benches/mismatch.py, docstring "Time step"; tests/test_mismatch.py):
1. No step pacer: the slice runs at a max step of 20 ps with chgtol = 1e-17 (made again at 10 ps
   if it falls into the step trap): about 1750 to 1810 time points a run in place of 6625.
2. outd's calibration steps by the slope it sees (mismatch.calibration_step: the full step first,
   then 1 / (1 - b) of the way, b the slope of the measured value against the deck's over the last
   two runs, kept between 0.2 and 1), in place of a fixed half step; the tolerance (1 ps) and the
   limit of 8 runs are unchanged. At tt it settled in 3 runs in place of 5.
3. The band search's run at mid of the chosen band is kept with its control (band_search), in
   place of the same deck run again for the control; the presets make 6 free runs in place of 7.

**Result.** `signoff sim signoff/rotrak.toml mismatch --corner tt --out build/mm-cand2` on the
fixed code, 2026-12-21 13:42:40 to 13:54:01 UTC, 11.34 minutes (`time`: 679 s user, 11 min 22 s
wall), beside six to ten other simulations of other worktrees (load average 8.5 to 10.5) and none
of this one's: presets 5.19 min (bit driver and trim 0.30, band search 3.30, flo and fhi 1.60),
calibration 3 runs and nominal 1.05 min, 20 seeds 5.10 min (about 15 s a slice run); 24 slice
runs, no seed run again, no step trap. The presets are now nearly half of the bench: their free
runs are coredeck's (15 ns of the whole core at 3.33 ps) and were not changed.

| figure | fine run | fixed | error |
|---|---|---|---|
| static_phase_ps | 13.763 | 13.752 | -0.011 ps (-0.08 %) |
| mean_ps | -2.952 | -2.911 | +0.041 ps |
| sigma_ps | 3.604 | 3.614 | +0.010 ps (+0.3 %) |
| nominal_ps | -3.251 | -3.202 | +0.049 ps |
| at out: abs(mean) + 3 sigma | 13.890 | 13.881 | -0.009 ps |
| band, pump code, control | 5, 22, 0.3422 V | 5, 22, 0.3422 V | none |
| outd in the deck: out high, fall to fb rise | 36.57, 32.96 ps | 36.51, 31.67 ps | -0.06, -1.29 |

The last row is the calibrations' end points; both lie within their 1 ps tolerance of what their
own last run measured (36.49 and 32.18 ps in the fine run, 36.47 and 32.13 ps here).

Each seed's static phase e at clk_out (ps), fine run / fixed (difference):

| seed | e | seed | e |
|---|---|---|---|
| 1 | -2.278 / -2.305 (-0.027) | 11 | -2.765 / -2.758 (+0.007) |
| 2 | 1.813 / 1.887 (+0.074) | 12 | -5.029 / -4.973 (+0.056) |
| 3 | -9.612 / -9.590 (+0.022) | 13 | -6.069 / -5.892 (+0.177) |
| 4 | 0.137 / 0.195 (+0.058) | 14 | 0.062 / 0.072 (+0.010) |
| 5 | -6.226 / -6.188 (+0.038) | 15 | -0.815 / -0.727 (+0.088) |
| 6 | 1.053 / 1.001 (-0.052) | 16 | -2.795 / -2.821 (-0.026) |
| 7 | -4.702 / -4.664 (+0.038) | 17 | -0.909 / -0.914 (-0.005) |
| 8 | -7.576 / -7.620 (-0.044) | 18 | -10.680 / -10.675 (+0.005) |
| 9 | -1.389 / -1.188 (+0.201) | 19 | -2.259 / -2.242 (+0.017) |
| 10 | 0.718 / 0.861 (+0.143) | 20 | 0.285 / 0.322 (+0.037) |

The differences: mean +0.041 ps, standard deviation 0.069 ps, largest 0.201 ps (seed 9), against
a sigma of 3.6 ps; they hold both the coarser step and the other end point of the calibration.

**At the doubled wire load** (the rerun of the specification's section 7, which runs this bench
too): `signoff sim signoff/rotrak.toml mismatch --corner tt -D wire_ff=0.30`, the code before this
change (an export of ef0a16c under build/ of this worktree, `--out build/mm-fine-w30`) and the
fixed code (`--out build/mm-new-w30`), side by side, 2026-12-21 from 13:55:40 UTC (to 14:24:51
and 14:08:44), beside about eight other simulations: 29.15 against 13.06 minutes (1731 against
764 s user); presets band 4, pump code 22, control 0.3376 V in both (the band search took five
runs); the fixed code's calibration settled in 3 runs (the old one in 5), 24 slice runs, no seed
run again, no step trap.

| figure (0.30 fF) | code before | fixed | error |
|---|---|---|---|
| static_phase_ps | 17.658 | 17.702 | +0.044 ps (+0.25 %) |
| mean_ps | -4.951 | -4.870 | +0.081 ps |
| sigma_ps | 4.236 | 4.277 | +0.041 ps (+1.0 %) |
| nominal_ps | -5.189 | -5.155 | +0.034 ps |
| at out: abs(mean) + 3 sigma | 17.705 | 17.719 | +0.014 ps |

Seed by seed the fixed run's e lay -0.061 to +0.226 ps from the old one's (mean +0.081,
standard deviation 0.081 ps).

**Moved from the bench's docstring** (its run log before the band plan's band 5 at tt): `signoff
sim CONFIG mismatch --corner tt`, CONFIG a design configuration with this bench and all twelve
cells, 2026-12-20, 16:14 to 16:36 UTC, machine shared with other runs: presets trim code 12,
band 6 (+1.98 % at mid), pump code 30 (the loop bench's at tt, N = 24), control 0.3812 V;
static_phase_ps = 19.63 (mean -0.23 ps, sigma 6.47 ps; at out 19.70 ps), nominal_ps = +1.53 ps
(the closed loop's static phase at tt, N = 24: 1.54 ps in the CI run of 2026-12-20, 1.66 ps in
pfd-zero-charge-point.md), 42 slice runs (3 calibration runs, 1 nominal, 20 seeds with 2 run
again), presets 4.79 min, sim_minutes = 20.64; with the PFD's reference delay and lock_sense as
they were before their changes of the same day (pfd-delay-mismatch.md, lock-sense-pfd-delay.md).
That run's calibration set each run's measured values for the next in full (it settled in 3 runs
at tt); a half step came after it, for ff, where the full step alternated (out high 45.5, 38.2,
46.4 ps in runs 1 to 3).
