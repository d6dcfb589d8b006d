# model: the runs behind the loop model's settings and the bench's run times (moved out of the code)

**What this is.** The run records that stood in the model bench's docstring, in the block
measurements' and the step response's docstrings and in the comments of model_deck.py and of
model/*.va, moved here so that the code keeps only its topology and each value's reason. The
text is as it stood (the code before the commit that added this note holds it in place); the
figures and times belong to the code of their dates, not to the present one.

**benches/model.py, "Run time"** (2026-12-20):

Run time, one core each (runs outside CI, two model benches at a time beside other projects'
simulations, load 5 to 9 on the 8 cores, so the minutes carry +-20 %; 2026-12-20:
`signoff sim signoff/rotrak.toml model --corner C -j 1 --out build/md-new1-C`, C = tt, ss, ff,
ss_cold, all three runs a corner, and `--at ndiv=24 --out build/md-new2-tt24`): with ndiv 3.4
to 5.0 min (block measurements 82 to 167 s, the ring's pilot and transient most of it; the cold
start and step run 80 to 119 s, 0.97 to 1.21 M time points), tt N = 24 with the noise budget
8.0 and 9.3 min (the budget 4.0 and 4.6 min, its two ring transients for the ISF 214 and 252 s
of it); without ndiv 6.2 (tt), 7.6 (ss), 7.1 (ff) and 7.3 (ss_cold) min (the mode-change run
1.56 to 1.68 M time points in 159 to 183 s, the uncovered runs 0.19 to 0.20 M and 0.43 to 0.48
M points, 21 to 62 s each). The same runs of the code before (T/80 while injected, the fine
pace from 250 ns before the step, 1 us mode-change windows, the uncovered runs at T/20 for 940
cycles; build/md-base-C): with ndiv 3.9 to 6.1 min (cold start and step run 1.18 to 1.49 M
points), tt N = 24 8.8 and 8.9 min, without ndiv 7.4 (tt), 9.0 (ss), 8.7 (ff) and 9.6 (ss_cold)
min (mode-change run 2.44 to 2.56 M points). One run at a time (load 1 to 7): tt N = 24 8.6
min (build/md-new3-tt24-alone) against 8.3 min for the code before (build/md-base3-tt24-alone,
run after it at a lower load); the same decks run back to back by ngspice alone: the cold start
and step run at tt, N = 24, 104 and 114 s against 124 and 115 s (19 % fewer points, the ones
left out mostly cheap ones of the 1 ps pace), the mode-change run at tt 168 s against 257 s. In
the CI run of 2026-12-20: 7.3 to 9.8 min with ndiv, 14.9 at tt N = 24, 15.7 to 17.9 without.
What sets the time points: osc.va's step bound, T/40 while the injection is on (model_deck's
NFINE_LOGIC, with its own kappa; the closed-loop bench's preset runs keep T/80) and T/20 while
the ring free-runs for the logic's counts (8 to 12 ps), T/14 in the uncovered runs, where the
ring only runs free; 1 ps from 150 ns before the phase step to the end (0.47 M points); the
breakpoints of the bridges' edges about 5 % (steps below 1 ps). A T/20 pace in lock lost the
lock (docs/failures/model-coarse-pace-in-lock.md). The cost of a time point: 45 us a Newton
iteration, 3.5 iterations a point (the replica's comparator as a B source took about a fifth
of it; model/calq.va). The block measurements and the noise
budget are as before: a divider stand-in in the ring's transient and a coarser step in the
ISF's were tried and not taken (docs/failures/model-bench-checks-and-cost.md).
Against the code before (the finer settings, the same corners, the table in
docs/failures/model-bench-checks-and-cost.md): the block figures, band and pump code at both
N (the calibration's counts come before the injection, so the N = 16 pump code's knife edge,
docs/failures/model-ring-segments-pump-code.md, is not touched), the uncovered flags and
cal_fail's times unchanged; mode_change_ns unchanged but at ss_cold (-4 ns, one cycle);
lock_time_us and release_to_lock_ns within one cycle (4 ns); bw_mhz within 0.02 %; jitter_ps
within 0.01 %; step_settle_ns by one cycle at three runs (ff both N, ss_cold N = 24) and
step_check_pct by up to 0.51: e_k at the 0.1 ps level of the step response's numerics.

**benches/lib/model_meas.py, ring_meas's segments** (2026-12-20): Until 2026-12-20 every segment lasted 2 ns (4 ns for bands 16 and up,
  6 ns for the extra ones) with its first 0.5 ns left out: 60 ns of transient at every corner (72 ns
  with the band edges) at the 2 ps max step, against 35 ns (44 ns) at tt and 51 ns (65 ns) at ss
  now, plus the pilot's 3.6 ns (runs outside CI, `signoff sim signoff/rotrak.toml model --corner tt
  -j 1 --out build/mc-tt2`, the same at ss, 2026-12-20). The slow bands' second period, which the
  0.5 ns kept, was 0.2 to 0.7 % off (docs/failures/model-ring-segments-pump-code.md).

**benches/lib/model_loop.py, step_response's cost** (2026-12-20): the block measurements (about
3 minutes at tt on one core: filter, pump, the ring's pilot of 3 segments and one transient of
23; 164 to 169 s in the model bench's runs at tt, `signoff sim signoff/rotrak.toml model --corner
tt -j 2 --out build/mc-tt`, 2026-12-20, run outside CI) and one model run of t_step + 300 ns
(about 20 s a microsecond). Against the CI run of 2026-12-19 (its loop bench's presets at tt,
step at 345 ns: N = 16 band 14, pump code 30, trim 12; N = 24 band 6, code 30, trim 12; the
function called by a scratch script on that run's header and cells, 2026-12-20, 219 and 218 s on
one core): the phase per cycle over the 75 cycles after the step within 0.080 ps (N = 16, rms
0.034 ps) and 0.068 ps (N = 24, rms 0.029 ps) of the code before the shorter ring segments,
0.4 % of the step at most.

**benches/lib/model_meas.py, SETTLE_PERIODS**: the 2nd period after a segment's switch was
within 0.75 %, the 3rd within 0.13 % of the settled period (free runs of 2 to 6 ns a segment at
tt, ss_cold and ff, CI run of 2026-12-19). BAND_SLOPE = 0.12 held the period of every band at
tt, ss_cold and ff in the same run.

**benches/lib/model_deck.py, KAPPA**: free runs of osc.va alone (trap, band 0) at kappa 3.05368
gave periods 1.00073 (T / 80) and 1.02136 to 1.02152 (T / 20) times T for T = 80 to 300 ps
(2026-12-19); again 2026-12-20 (T = 80, 160, 300 and 700 ps, 350 periods): 1.000733 to
1.000736 (T / 80), 1.004998 to 1.005001 (T / 40), 1.021423 to 1.021426 (T / 20), 1.051660 to
1.051677 (T / 14; each period within 0.5 % rms of the mean). Each KAPPA is 3.05368 times the
ratio at its bound.

**benches/lib/model_deck.py, DLS**: pfd.va alone (20 ps input ramps, trap, 2026-12-19): with
trst = 8 ps and dls = 23 ps the flags rise for a lead or lag of 10 ps and more and stay 0 at 8
ps; dls = 20 ps gave 8 ps.

**benches/model.py, UNCOVERED_TMAX**: T / 14 of the slowest band was 47 ps at tt, 70 ps at ss
and 73 ps at ss_cold (the lowest band edges of the CI run of 2026-12-19).

**model/calq.va**: the same equation as a B source in the deck took about a quarter of the load
time of a 400 ns stretch of the cold-start deck at tt (2026-12-20); the compiled module costs
less a Newton iteration.

**model/selgate.va**: a first version that reset the master too lost late sets, and the model's
loop then stayed free-running after an overshoot to the slow side; a first version with one
clock threshold set sel on a falling clock as the natural edge passed the mux (tt, N = 24,
2026-12-19; docs/failures/model-select-gate.md).

**model/osc.va**: a parabola in T put the tuning curve 0.9 % off halfway between the mid and high
levels, one in f 1.6 % off halfway between the low and mid levels; in log f the largest of the
check points was 0.9 % (tt, 2026-12-19, model_meas.py's segments).

**benches/noise/driver.py**: its defaults until this change were the band plan's ring at tt:
N = 24 band 6, pump code 34 (the loop bench's presets, README "Results"), Kd -197 ps/V (S =
-1.22 /V at 6.181 GHz, the osc bench's figure in circuits/ring.sp); N = 16 band 14, code 33, Kd
-309 ps/V (S = -1.27 /V at 4.104 GHz); rtrim 12 (the logic's trim code at tt in the CI run of
2026-12-19). They are now required inputs.
