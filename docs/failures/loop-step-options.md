# Loop bench: coarser steps and looser tolerances do not make the closed run cheap enough

**What was tried** (the issue's aim: one closed-loop run, lock plus step, in 25 minutes or less on
one core). All on the closed-loop deck of the CI run of 2026-12-19 (tt, N = 24, band 6, pump code
30, trim 12, commit "Loop bench: 110 minutes before signoff stops it ..."; the circuits have not
changed since), one ngspice thread each, on this machine, 2026-12-20.

1. **Solver options over the first 40 ns** (start-up, release at 20 ns, acquisition), eight runs
   side by side (the load of a CI run), `rusage all`:

   | max step, options | time points | Newton iterations | wall (s) |
   |---|---|---|---|
   | 3.33 ps (the CI's N = 24 step) | 12 176 | 43 123 | 179 |
   | 3.33 ps, reltol = 2e-3 | 12 176 | 42 061 | 168 |
   | 3.33 ps, vntol = 1e-5, abstol = 1e-10 | 12 176 | 41 442 | 178 |
   | 5 ps | 8 149 | 31 490 | 131 |
   | 5 ps, reltol = 2e-3 | 8 149 | 30 752 | 138 |
   | 5 ps, gear | stopped at 6.9 k points, "Timestep too small" | | |
   | 8 ps, chgtol = 1e-16 | 10 080 | 39 397 | 161 |
   | 10 ps | stopped at once, "Timestep too small" | | |

   The steps sit at the max step throughout (the truncation control never asks for smaller
   ones at the default chgtol), so the cost is the max step's: looser tolerances save nothing,
   and a tighter chgtol under a larger max step takes the small steps itself. Alone on the
   machine the 3.33 ps run took 148 s (12.2 ms a point, 3.5 iterations a point, 91 % of the time
   in the device load of the core's 384 BSIM-CMG devices).

2. **The whole closed run at 5 ps at N = 24** (`benches/loop.py --coarse-ps 5` with the CI run's
   header and netlist at tt, N = 24, run outside signoff with signoff's environment set by hand;
   presets from 2 ps free runs as in the CI run, so the same band 6, pump code 30, trim 12): 131.8 k
   time points in 34.5 min (the CI's 3.33 ps run: 197.0 k in 57.6 min). Against the 3.33 ps run:

   | figure | 3.33 ps (CI) | 5 ps | difference |
   |---|---|---|---|
   | lock time (ns after release) | 58.1 | 58.1 | 0 |
   | static_phase_ps | 5.31 | 4.35 | -0.96 |
   | spur_dbc | -24.20 | -25.14 | -0.94 dB |
   | handback_injected_ps | +4.86 | +3.91 | -0.95 |
   | handback_first_ps | +4.09 | +4.10 | +0.01 |
   | step_match_pct | 21.82 | 21.10 | -0.72 |
   | power_mw | 0.3807 | 0.3813 | +0.0006 |

   The coarser step moves the injected period (the PFD's and pump's pulses, 20 to 40 ps long, get
   four to eight points) by a picosecond, and flatters the static phase and the spur by about
   1 ps and 1 dB: the same direction as from 1.5 ps to 3.3 ps (-0.23 ps, docs/failures/
   loop-fine-part.md), four times as large. A sign-off figure that errs by 1 dB on the optimistic
   side of a binding row is not taken: N = 24 stays at 3.33 ps.

3. **4 ps at N = 24** (the same way, presets from 3.33 ps free runs: band 6, code 30): the run
   stopped at 22.005 ns, at the first reference edge after the release, with "Timestep too
   small ... vr2#branch"; the 5 ps run passed that point. The kit's step trap (tool notes) is not
   monotonic in the max step, so a run at any step above 3.33 ps can fall into it; ff, N = 16 fell
   into it at 5 ps in the CI run (docs/failures/lock-sense-loop-timestep.md).

4. **Fine steps only around each reference edge** (the same way, 2026-12-20, presets from the
   free runs at the closed run's step: band 6 / code 30 at N = 24, band 14 / code 30 at N = 16,
   the CI run's presets): a step pacer, an isolated sine under a Gaussian envelope centred 25 ps
   after every reference rising edge (sigma 15 ps), makes trap take steps of about 1.9 ps from
   about 26 ps before to 76 ps after the edge, where the PFD's pulses, the pump's current and the
   injected edge lie, and the max step elsewhere (4.4 % more points at N = 24 in a 14 ns probe).
   Against runs at 3.33 ps throughout (the CI run at N = 24; at N = 16 a run made for this,
   `benches/loop.py --coarse-ps 3.33` at tt, N = 16: 197.0 k points, 38.6 min):

   | figure | N = 16: 3.33 ps | 5 ps (CI) | 5 ps + window | N = 24: 3.33 ps (CI) | 5 ps | 5 ps + window |
   |---|---|---|---|---|---|---|
   | static_phase_ps | 5.84 | 5.38 | 5.98 | 5.31 | 4.35 | 4.65 |
   | spur_dbc | -27.40 | -28.31 | -27.44 | -24.20 | -25.14 | -24.41 |
   | handback_injected_ps | +5.25 | +4.68 | +5.36 | +4.86 | +3.91 | +4.17 |
   | handback_first_ps | +3.84 | +3.46 | +3.72 | +4.09 | +4.10 | +4.47 |
   | step_match_pct | 46.07 | 46.31 | 45.68 | 21.82 | 21.10 | 21.28 |
   | lock time (ns) | 70.1 | 66.1 | 70.1 | 58.1 | 58.1 | 58.1 |
   | time points | 197.0 k | 131.8 k | 137.2 k | 197.0 k | 131.8 k | 137.2 k |

   At N = 16 the window brings every figure to the 3.33 ps run's within 0.14 ps, 0.04 dB and
   0.4 % of step_match, at 4 % more points than 5 ps alone: the N = 16 closed run now takes it.
   At N = 24 (33 steps a cycle elsewhere) 0.66 ps of the static phase is left: the edge before the
   injected one, about 140 ps before the reference edge, lies outside the window, so N = 24 keeps
   3.33 ps throughout. Untried: a window at N = 24 wide enough for that edge (about -200 to
   +100 ps, some 940 points a cycle against 1200 at 3.33 ps).

**Cause.** The closed run's length is set by the specification (lock no later than 600 ns after
release and 200 ns in lock, then 300 ns after the 20 ps step: about 650 ns with the bench's
margins), its cost per time point by the core's device count, and its time points by the max
step, which accuracy and the step trap hold at 3.33 ps (N = 24) and 5 ps (N = 16). At 15.7 ms a
point under a CI run's load that is about 35 min at N = 16 and 57 min at N = 24.

**Fix.** Made: the free runs of the presets at 50 steps a cycle of the target (3.33 / 5 ps, from
2 ps: -0.08 % on the frequencies, 4.5 k points against 7.5 k a run; design-check probes at tt,
N = 24, band 6, forced mid and high, 2026-12-20), one retry at 3.33 ps of a closed run that
falls into the step trap (at 2 ps for a free run), and at N = 16 the window of fine steps
around each reference edge (item 4), which costs 4 % and takes away the 5 ps step's bias. Not
made: a closed run of 25 minutes; the row stays in signoff/pending (loop-run-time).

**5. N = 24 at 5 ps with a wide window** (issue "Every row again with doubled wire loads ...",
Phase A; 2026-12-20, 10:27 to 11:13 UTC, the loop bench of this stop: one closed run, the spur's
record the 16 reference cycles before the step, presets one ngspice at a time; tt, N = 24, presets
band 6, pump code 30, trim 12 in all three; the machine loaded with about nine runs on eight
cores). A: `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24 --out build/lp-A24` (the
new default: 5 ps, the pacer's 1.5 ps from -200 to +100 ps around each reference edge, which holds
the ring's last natural edge before the injected one); B: the same deck run with `--window 2.6
-50 44` (about 3.3 ps in the window); R: `--coarse-ps 3.33 --window 0 0 0` (the CI run's 3.33 ps
throughout, the reference):

| figure | R: 3.33 ps | A: 5 ps + 1.5 ps window | A - R | B: 5 ps + 2.6 ps window | B - R |
|---|---|---|---|---|---|
| static_phase_ps | 1.665 | 1.541 | -0.12 | 1.615 | -0.05 |
| spur_dbc | -44.91 | -44.55 | +0.36 dB | -44.53 | +0.38 dB |
| step_match_pct | 27.20 | 26.89 | -0.31 | 25.28 | -1.92 |
| handback_first_ps | +2.84 | +2.92 | +0.08 | +2.90 | +0.06 |
| handback_injected_ps | -2.28 | -2.22 | +0.06 | -2.36 | -0.08 |
| power_mw | 0.3799 | 0.3805 | +0.0006 | 0.3806 | +0.0007 |
| lock_time_ns | 46.09 | 46.09 | 0 | 46.09 | 0 |
| time points | 197.0 k | 146.8 k | -25 % | 137.9 k | -30 % |
| closed run | 32.4 min | 29.0 min | -11 % | 26.9 min | -17 % |

R gives the CI run's figures of 2026-12-20 at 3.33 ps (static phase 1.665 ps, step_match 27.18 %)
but for the spur, whose record moved from 140 ns after release to the 16 cycles before the step
(-44.74 there, -44.91 here). The window's steps cost more Newton iterations than the steps they
replace (11.8 ms a point against 9.9 ms), so 25 % fewer points save 11 % of the time. A is taken:
its errors are 0.12 ps on the static phase, 0.36 dB on the spur (pessimistic) and 0.31 points on
step_match; B's 1.9 points on step_match (optimistic) are not.

**Later (2026-12-20).** The retry of a trapped run is now spice.run_trap_retry, the one handling
of every bench (the same steps here: 3.33 ps for a closed run, 2 ps for a free run), and the
trap's cause was probed: it is the simulator's, not the ideal bit sources' (the bits are now
driven through the kit buffer's output resistance; docs/failures/step-trap-cause.md).
