# logic: codes calibrated at 0 C lose lock when the die heats to 105 C (ff, N = 24)

**What failed.** The issue "Codes calibrated at 0 C lose lock when the die heats to 105 C: ff,
0.735 V, N = 24" held the logic's codes from a calibration at 0 C (band 12, pump code 27 or 28,
rtrim 27) while the whole core ran at 105 C: clk_out at 5.72 GHz (-46 400 ppm), no cycle in lock.

**The row.** The thermal bench (benches/thermal.py; benches/design.toml, rows temp_hold and
temp_hold_freq; `make thermal`) calibrates at one end of 0 to 105 C as the loop bench makes its
presets and runs the whole transistor loop at the other end with those codes, at tt, ss and ff,
both run temperatures and both modes. Its counts are real-valued; the chip's are a window's whole
count, floor(x) or floor(x) + 1 by its phase against div, so the bench runs every band that the
logic's search can end at (coredeck.search_outcomes), each with its own pump code.
- Its first form ran the mirror's band only (`signoff run benches/design.toml --only spec -j 8`
  in a worktree of 5909445, 2026-12-23 18:28 to 19:17 UTC): 11 of the 12 cases locked (every
  tt and ss case, ff N = 16 both ways, ff N = 24 with codes from 105 C), with vctrl at the end
  0.327 to 0.468 V. At ff, N = 24 with codes from 0 C the mirror took band 11 (band 12 counted
  80.11, under 81), and the run stopped on the injected-edge premise: an injection before the
  release left a runt on out that the buffer did not pass, so the pairing of clk_out's edges
  with out's from the run's start was one edge off (buffer delays read 185.7 to 196.4 ps against
  a 166.8 ps period; 29.1 ps paired by time). lockmeas.check_injected_edges now pairs from rest
  over the first edges only (rest_pairs) and then by the one offset whose delays match; on that
  run's closed loop made again with its raw file (band 11, code 23) band 11 locks, 86 ns after
  the release, pair offset -1.
- In its second form (every band the search can end at; branch i38-before, 789ae32, on the
  logic of before: `signoff sim benches/design.toml thermal --corner ff --at temp=105 --at
  ndiv=24`, 19:40 UTC on) the same case takes bands 11 and 12 (band 12: counts 68.91 / 80.07 /
  83.97, pump code 33, the issue's band). Band 11 locked (vctrl 0.440 V at the end); band 12's
  run had not ended at the bench's 90 minutes, slowed by a CI run beside it. Band 12's closed
  run made alone (benches/thermal.py's run_at for band 12 and pump code 33 from that run's
  calibration, 2026-12-23 21:12 to 22:16 UTC, at the lowest priority beside a CI run): not in
  lock (no lock could begin within 600 ns of the release), clk_out -502 551 ppm over the last
  200 ns, vctrl 0.051 V at the end: the loop ran to the bottom of its control, where the issue's
  run had found clk_out at 5.72 GHz. The row is missed on this design.

**Cause.** The band search keeps the slowest band whose count with the filter forced to mid is
at least 81, so the lock sits just below fmid, and the ring's tuning flattens above fmid (at ff,
0 C, band 12: 5.178 / 6.018 / 6.393 GHz at flo, fmid and the pump's compliance top c_hi). From 0
to 105 C the ring slows by 5 to 7 % at tt and ff, more than the flattened top holds: with ff's
0 C codes, band 12 tops at 5.94 GHz at 105 C (c_hi 0.569 V there), 1.0 % short of 6.0 GHz, and
band 11 (the pick when band 12 reads 80) has 3.8 % left. Which of the two a chip picks is the
window's phase against div. Over the osc bench's band tables at 0 and 105 C (tools/band_margins.py
on `signoff sim signoff/rotrak.toml osc --corner C --at temp=T`, C tt, ss, ff, T 0 and 105, main
6f2bc12, 2026-12-23 18:22 to 18:40 UTC), the least reach above the lock at the far temperature
is -1.0 % (ff, N = 24, 0 to 105 C, band 12), the reach below it 27.1 % or more, and the ring at
the preset starts up to 5.4 % slow there.

**Attempt 1 (branch i38-flo, 462f240 to 7a40972; not on main).** The band search with the filter
forced low, keeping the fastest band whose count there is at most 78 (KEEP_LO; the search on the
inverted code; c_mid then counted at fmid), so that the lock lies just above flo and the whole
flattened top is left above it. On the same tables: reach above +8.4 % at least (tt, N = 24,
band 5), below 23.1 %, flo 1.3 % below the target at calibration, the ring 3.0 % fast or more
at the preset (thresholds 75 to 77 at flo and 84 or 85 at fmid leave 3.8 %). The thermal bench
on it (`signoff sim benches/design.toml thermal --corner tt,ss,ff -j 6`, a worktree of 5c2b698,
2026-12-23 19:38 to 21:11 UTC, stopped then for the CI run): every band of 9 of the 12 cases
locked (tt and ss N = 16 both ways, tt N = 24 both ways with bands 4 and 5 from 0 C, ss N = 24
from 0 C, ff N = 16 both ways); ss N = 24 from 105 C locked with band 1, band 0 not run; ff
N = 24 not run to its end either way. The model's select gate stalled on it (its lags as
tau(p) ddt(p), docs/failures/model-selgate-lag-stall.md; mended on the branch). `.ci/run` on a
clean clone of 7ec72eb (2026-12-23 20:18 to 21:10 UTC, beside the thermal runs at nice 19):
SIGNOFF FAIL, spec 18 of 20: the bandwidth after trim 6.478 MHz at ss_cold, N = 16 (8 values
6.478 to 10.992 MHz; the pump code from the parabola's slope at a lock near flo left alpha at
1.61e-5 A/V against 2.0e-5 there, and 2.31e-5 at ss, N = 16), and no jitter at tt, N = 24: the
noise budget's ring operating point at the new lock (vctrl 0.346 V) lay outside the rails, and
without its nodeset ngspice's dynamic gmin stepping failed. Every other row was met in that run (the loop's
rows at every corner-mode: spur -37.93 to -54.48 dBc, step_match 1.25 to 2.21 %; the model's
cold start 3.772 to 3.848 us). So main kept the search at fmid; a next attempt had to carry
the pump code's slope to a lock low in the band and the noise budget's operating point there.

**Attempt 2 (main, 2026-12-24).** The band search stays at fmid and keeps the slowest band whose
count there is at least 85 (rtl/rotrak_seq.sv, KEEP_CNT; 81 before), so that the lock lies 6.25 %
to a band step below fmid, in the steep part of the curve between flo and fmid. On the same
tables (made again on this design, 2026-12-24 00:33 to 00:45 UTC; docs/architecture.md, "Band
choice over temperature"): reach above the lock at the far temperature +3.8 % at least (ff,
N = 24, band 11 from 0 C, the band that locked in the first form's run), below it 19.2 %, flo
1.2 % below the target at calibration, the ring at the preset 0.9 % slow at worst (across the
range; 6.25 % fast or more at the calibration's temperature). The two things that stopped
attempt 1 are mended with it: the pump code's counts c_lo and c_mid over 160 cycles (the issue
"Bandwidth after trim at ff, N = 24 ...": its note, docs/failures/bandwidth-circuit-counts.md,
gives the bandwidth on the circuit at every corner-mode, 7.63 to 11.72 MHz over every count
reading), and the noise budget's ring operating point at the new lock (a gmin stepping that a
later stepping recovers is accepted when the point lies within the rails; docs/failures/
noise-ring-dc-point.md, "Seen again"): jitter 2.010 ps at tt, N = 24 (`signoff sim
signoff/rotrak.toml model --corner tt,ss,ss_cold,ff -j 5`, 2026-12-24 01:45 to 03:10 UTC). The
model's select gate takes the lag form of 0603246 (its cold start stalled again at tt, N = 16
with the ring 6 % fast at the preset: docs/failures/model-selgate-lag-stall.md).
The thermal bench on this design (`signoff sim benches/design.toml thermal --corner tt,ss,ff -j
5` in the project's tree at f652ed7, whose circuits, band rule and pump-code mirror are this
change's; 2026-12-24 01:42 UTC on, beside the model and bw_circuit benches and then a `.ci/run`):

- Met in 7 of the 12 cases, every band locked and clk_out at N x 250 MHz (0 ppm over the last 200
  ns), the lock 62 to 90 ns after the release: tt, N = 16 from 105 C (band 11, code 26; vctrl
  0.330 V at the end) and from 0 C (bands 11 and 12, codes 19 and 23; 0.338 and 0.376 V); tt,
  N = 24 from 105 C (band 4, 0.307 V) and from 0 C (band 5, 0.373 V); ss, N = 16 from 105 C (band
  5, 0.311 V) and from 0 C (band 6, 0.351 V); ss, N = 24 from 105 C (band 0, 0.286 V).
- The other five (ss, N = 24 from 0 C; ff, both modes, both ways) ran past the bench's 90 minutes
  while the `.ci/run` took the machine, and were made again (`signoff sim benches/design.toml
  thermal --corner C --at ndiv=N --at temp=T`, one a case, five at once, from 04:56 UTC, on the
  project's tree of then: the circuits, band rule and pump-code mirror of f652ed7; the bench's
  time-out 240 minutes; 04:56 to 05:57 UTC): all five met, every band locked and 0 ppm, the
  lock 54 to 98 ns after the release: ss, N = 24 from 0 C (band 1, code 22; vctrl 0.352 V at the
  end); ff, N = 16 from 105 C (band 19, 0.329 V) and from 0 C (bands 20 and 21, codes 18 and 21;
  0.374 and 0.409 V); ff, N = 24 from 105 C (band 9, 0.313 V) and from 0 C, the issue's case
  (bands 10 and 11, codes 18 and 23; 0.377 and 0.440 V, the latter 0.13 V below c_hi at 105 C).
- So the rows temp_hold and temp_hold_freq are met in all 12 cases, with every band the search
  can end at; they stay in benches/design.toml, not in CI (README, "Cost").
