# Run records of earlier stops

The narrative of each stop's runs and circuit changes, moved out of the README, which keeps the
current results table, its runs and the cost. Newest first. Each figure names the run that made it;
each stop's results table stands in the README of that stop's last commit.

## Issue "A pump whose matching can be bought with area, a PFD armed by construction, and a centred lock-sense window" (stop of 2026-12-23)

The stop's run (a), `.ci/run` on a clean clone of 7c5716a (2026-12-23 08:59:57 to 09:50:02 UTC,
50 min 5 s, 326.5 core-minutes, SIGNOFF PASS), makes the README's table of 6f2bc12, which holds
each bench's time in it. What the README of that stop said the issue put on main, as it stood:

- **The pump** (circuits/cpump.sp; docs/failures/cpump-steering-servo.md, ten attempts): no
  switch in any current source. The UP source and the DN sink are always on, each steered by a
  single slvt switch (4 fins) between `out` and one shared dummy node; a long-channel servo
  amplifier sets DN's gate so that the dummy node sits at `out`, so while both are off KCL on
  that node makes DN's current equal UP's for the very devices that then switch to `out`
  (servoed match sigma(dI/I) 0.39 % at code 24, tt, from a DC run on the pump's own draws);
  replicas of UP and DN feed the dummy node while their side is on. The pump alone in the
  mismatch bench: sigma(e) 0.531 ps on seeds 1..20 and 0.502 ps on seeds 21..40 (aim
  1.2 ps; main's pump 4.03 ps; the runs are in signoff/pending, stretch-static-phase-mismatch).
  With the bias drawn too, 2.049 ps: the pump leaves a charge per comparison that does not
  scale with its current, so the bias's offset, which sets that current, now holds the largest
  share. Compliance at ss 0.15 to 0.50 V at code 32 (main's 0.155 to 0.529 V), 29 devices.
- **lock_sense** (circuits/lock_sense.sp; docs/failures/lock-sense-taps.md): `up` passes a copy
  of the PFD's dn transmission gate, so both channels see an inverter plus a gate from their PFD
  cells, and tau comes from a slvt gate load in place of the ideal Cm. On main's circuits the
  window centres 2 to 5 ps from the zero-charge point (the steering pump on main's PFD balances
  that far from the PFD cells' coincidence), and the thresholds miss +-10 +- 3 ps: attempt 3 of
  3, open (signoff/pending, lock-sense-thresholds). Under mismatch every die reads good
  (20 of 20, against 17 of 20 before).
- **The mismatch bench** prints each seed's lock flags: two more injected cycles in the same run,
  placed while it runs at the die's own zero-charge point -1.5 and +1.5 ps and read by the lock
  detector's rule (ld_up = 0, ld_dn = 0, ld_cmp changed), with `lock_good_seeds` the count
  (benches/mismatch.py, docstring "Lock-sense flags"; docs/failures/mismatch-lock-flags.md).
- **The PFD**: main keeps its PFD. The DN cell armed only inside the window, with the reset taken
  from the output stages (15.0 ps both-on time at tt), is built and in the project's history
  (1bfb05a, set back by 7cf5817): its late-fi case holds at all eight corner-loads, but every ff
  loop run on it, and on the faster reset alone, falls into the kit's step trap at the last
  retry; `.option chgtol=1e-17` carried its closed deck past the trap at about 1.4 times the
  points, which no full run, fine run or CI cost has judged yet (signoff/pending, pfd-dn-arming,
  pfd-both-on-time, step-trap).
- **The model's PFD measurement** at ff: up to two more halvings of a lock-sense bracket that the
  cycles' offsets leave too wide, and an operating point whose gmin stepping resolves several
  warnings accepted (docs/failures/model-pfd-op-and-bracket.md).
- The headers of cpump, pfd, lock_sense and sel_gate are cut to topology and sizes; their
  history is in docs/failures (cpump-steering-servo.md, pfd-design-runs.md, lock-sense-taps.md,
  sel-gate-design-runs.md).
- Not run on this design in this stop: `make wire` (so no figure at 0.30 fF stands for it), `make
  moves`, the release run.

## Issue "The logic routed on ASAP7, four planted faults, a datasheet generated from the runs, and the release run" (stop of 2026-12-22 to 23)

The stop put the logic's flow, four planted faults, the register map's source and the generated
datasheet on main. Its runs (a), `.ci/run` on a clean clone of d328a7b (2026-12-22 22:39 to 23:32
UTC, 52 min 51 s, 341.7 core-minutes) and (b), `make wire` in the same clone (23:35 to 00:28
UTC), both SIGNOFF PASS, and the release run on 71bb669 (00:36 to 01:26 UTC, SIGNOFF PASS), make
the README's table of c11382d; run (c), `.ci/run` on a clean clone of 348869f (01:31 to 02:21 UTC,
50 min 3 s, 325.5 core-minutes, SIGNOFF PASS), gave the same figures. The README of c11382d holds
each bench's time in those runs.

## Issue "A pump that matches, lock sensing that holds by construction, and benches that run wherever the specification reaches" (stops of 2026-12-22)

The first stop merged the issue's circuit and bench changes, found the ff loops running at a
quarter to a half of their pace in the step trap's retries, and cut main back to 96f7e64's
circuits with the logic's changes (docs/failures/issue23-main-cut.md). Its results table is the
README's of 54293a6 (runs of 0457ba5). The second stop brought the changes back one at a time,
each after the loop at ff, N = 16 and 24 ran at main's pace with it (same note, "Brought back"):
all but the PFD's DN arming, which fails the ff loop at the 3.33 ps retry. Its runs (a), `.ci/run`
on a clean clone of 4dc6fed (14:02 to 14:40 UTC, 38 min 0 s, 276.2 core-minutes) and (b), `make
wire` in the same clone (14:41 to 15:33 UTC), both SIGNOFF OPEN, make the README's table of
that stop's last commit.

## Issue "A reference driven as a chip drives it, a spur that holds at both loads and under mismatch, and a lock detector that a stopped loop cannot fool" (stop of 2026-12-22)

Status: **not signed off**. The whole run of this stop's code, on a clean clone with shared/
beside it, CI=true and an empty HOME, with nothing else on the machine, and the doubled-load rerun
of the same commit after it:

- (a) `.ci/run` (it runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml
  -j 8` at the four corners) on commit "mismatch-closing-out-tail: the note's title as the index
  gives it" (0457ba5), 2026-12-22 00:29:11 to 01:10:10 UTC, 40 min 59 s: **SIGNOFF OPEN** (exit
  0: what failed, the flow's three rows and the stretch row static_phase_mismatch, is on the
  pending list).
- (b) `make wire JOBS=6` (every wire load 0.30 fF, specification section 7) in a clean clone of
  the same commit, 2026-12-22 01:11:01 to 02:00:28 UTC (49 min 27 s): **SIGNOFF OPEN**. Beside it, two at a time in a third clone,
  the hand-back bench at N = 24, 0.30 fF and lock_sense's block bench at both loads, each at the
  four corners (benches/design.toml; signoff/pending, injection-handback and
  lock-sense-thresholds); lock_sense's on the two commits after 0457ba5 that mend that bench
  (docs/failures/lock-sense-bench-op-deck.md).

What changed in the circuits (issue "A reference driven as a chip drives it, a spur that holds at
both loads and under mismatch, and a lock detector that a stopped loop cannot fool"):
- The reference enters through the core's own buffer refbuf (circuits/refbuf.sp): the pin into
  two matched branches, refc to the PFD and the mux (one edge for both), refs to the select
  gate, rc_cal and lock_sense. Every bench drives the pin through the measured output resistance
  of the kit's BUFx4f (716 ohm at tt) with 10 ps edges, and every port net of the core carries
  its wire load. The loop bench checks the reference's grid and step on the source and that the
  pin follows it at one delay (docs/failures/loop-ref-pin-lag.md).
- The select gate drives the mux's own select line selm, released once ref and fb are high (the
  fb keeper holds fb at the rail), so the mux hands back as a free cycle would; sel (the PFD's
  and lock_sense's window) is released on ref and out as before
  (docs/failures/handback-level-safe-release.md). This removed the ring's first-period excess F
  (3.2 ps at ss, N = 24, 0.30 fF before; +0.3 ps after): the doubled-load spur's attempt 2.
- The PFD takes each input through a full-scale copy of the mux path that its edge stands for
  (the always-on transmission gate, the 8-fin inverter, y's gate load), so the mux's path
  difference and its move with the wire load are common to both inputs and the cells see sharp
  edges (circuits/pfd.sp, "Front end"; docs/failures/pfd-replica-front-end.md): attempt 3, merged
  with attempt 2 once the closed run's trap chain had its 3.33 ps step (the ff, N = 16 run falls
  in at 5 and 4.0 ps and runs to the end at 3.33 ps).
- lock_sense gives a comparison sign ld_cmp that changes once in every window in which it
  compared, and the lock detector counts a cycle as good only when both flags are 0 and ld_cmp
  changed: a loop whose comparisons stop (divider stalled, injection off, flags stuck at 0) can
  no longer be counted into lock (three named logic cases;
  docs/failures/lock-sense-stopped-comparisons.md). Its block bench runs on real edges (the real
  PFD from refbuf and the ring's fb stage, the real pump as the load; signoff/pending,
  lock-sense-thresholds; docs/failures/lock-sense-real-edges.md).
- The mismatch bench's slice takes the reference through refbuf, holds rc_cal and the port
  nets' loads, closes the ring around each measured edge and gives each seed's spur from its e
  and measured F (docs/failures/mismatch-refbuf-and-spur.md, mismatch-closing-out-tail.md).

The move of every row, corner and mode from the CI run before this issue (on a78f7f0) to run (a)
is in [docs/issue18-moves.md](docs/issue18-moves.md); the move of each from run (a) to run (b),
with the oscillator's own, in [docs/wire-load-moves.md](docs/wire-load-moves.md) (both by
tools/wire_moves.py). After 0457ba5 only lock_sense's block bench (not in CI) and the mismatch
bench's operating-point deck that it shares changed, with a test, beside the README, docs/, the
plots and signoff/pending. `.ci/run` on clean clones (the same conditions) of 73f1497, 2026-12-22
02:04:32 to 02:47:53 UTC (43 min 21 s, 308.5 core-minutes user), and of 75284d6 (a comment of
circuits/pfd.sp and a failure note more), 02:51:36 to 03:36:44 UTC (45 min 08 s, 327.7
core-minutes user, 5.7 system): both SIGNOFF OPEN, each with a spec/values.csv identical to run
(a)'s. Bench times in the run on 75284d6 (the machine ran some 10 % slower than in run (a)): loop
25.1 to 28.9 min (ff, N = 16 / 24: 34.7 / 36.9), osc 4.9 to 6.7, filter 0.8 to 0.9, model 3.3 to
7.1, mismatch 12.6, logic under 0.1 min; 333.3 minutes of run folders; each limit still at least
2.5 times its bench's slowest run (mismatch 35 against 31.5). This README's commit differs from
75284d6 in this paragraph only.


What the figures say, row by row (0.15 fF: run (a); 0.30 fF: run (b)):
- **Every row of the specification is met at every corner and mode it names, at both loads**,
  but the flow's three (not built: the next issue) and the stretch row static_phase_mismatch
  (12.33 ps at 0.15 fF and 16.41 ps at 0.30 fF against 4 ps; signoff/pending,
  stretch-static-phase-mismatch).
- Lock at all eight corner-modes at both loads, in the lock part and again from 150 ns after the
  step to the end. Spur -37.66 (ss_cold, N = 24) to -60.31 dBc (tt, N = 16) at 0.15 fF and
  -38.35 (ss, N = 16) to -47.98 dBc at 0.30 fF, against -30: the issue's aims (-33 or less at all
  eight at 0.15 fF, -30 or less at 0.30 fF) met. Static phase 0.53 to 1.98 ps at 0.15 fF and 0.40
  to 2.90 ps at 0.30 fF: the stretch 4 ps met at every corner-mode at both loads (it was missed at
  ss and ff, N = 16 at 0.15 fF and at five corner-modes at 0.30 fF before the front end).
  step_match 2.30 to 11.65 % at 0.15 fF and 1.63 to 16.16 % at 0.30 fF against 20 (ff, N = 16 at
  0.30 fF has the least margin). Power 0.407 / 0.413 mW at tt, N = 24; jitter 2.04 / 1.63 ps at
  tt, N = 24 against 4 ps; the model's rows (bandwidth 7.6 to 11.6 MHz, no peaking, cold start
  3.72 to 3.80 us, mode change 216 to 260 ns, step settling 45 to 57 ns) met at both loads.
- Under mismatch (the mismatch bench, 20 seeds at tt, N = 24): sigma(e) 3.93 ps at 0.15 fF
  (5.21 ps with selm alone, 3.60 ps before this issue) and 4.75 ps at 0.30 fF, the issue's aim of
  1.8 ps not met; by each seed's own e and F, 5 of 20 seeds miss -30 dBc at 0.15 fF (worst
  -27.08) and 9 of 20 at 0.30 fF (worst -24.62). So the spur row, met on the nominal design at
  every corner with 7 dB or more of margin, would be missed on about a quarter of dies at tt by
  this estimate: the spread is the PFD and pump's zero-charge point, and this design has no
  offset trim (signoff/pending, stretch-static-phase-mismatch).
- Against the CI run before this issue (on a78f7f0; every move in docs/issue18-moves.md): the
  spur fell by 1.1 (ss_cold, N = 24) to 18.2 dB (tt, N = 16) and the static phase by 1.1 to
  2.0 ps at every corner-mode; power rose by up to 9.5 % (ss, N = 24; 0.3776 -> 0.4065 mW at tt,
  N = 24: the reference buffer, the select gate's selm, the front end's fb copy, which switches
  every ring period); the model's bandwidth moved by -7.6 to +15.2 % within its limits.
- The lock detector can no longer be fooled by a stopped loop: logic bench 30 named cases, the
  three stopped-comparison scenarios among them (logic_cases 30, failures 0). lock_sense's
  thresholds about the zero-charge point (its block bench on real edges, with the front end):
  +10.2 / -10.1 ps at tt, +12.9 / -15.4 at ss, +11.2 / -13.8 at ss_cold, +9.4 / -6.4 at ff at
  0.15 fF; at ss and 0.30 fF the bench stops on its own set-up premise, which shows the UP
  channel's clock some 7 ps before sel's fall in the core there (signoff/pending, lock-sense-thresholds).
- The hand-back at N = 24, 0.30 fF (hand-back bench, four corners): memory 0.06 to 0.17 under a
  small kick and 0.02 to 0.06 under a 20 ps kick, within 0.2; the first period's excess F +0.23
  to +0.26 ps; a ring that starts 1.3 % slow is still not caught at any corner
  (signoff/pending, start-margin, injection-handback).
- The loop bench checks its premises (the reference's source on the grid before the step and
  20 ps late after it, the pin behind it at one delay, the windows of finer steps on from their
  gate only, the injected edge the buffered copy of the ring's, power positive, lock after the
  step too). At ff both closed runs at 0.15 fF fall into the kit's step trap at 5 and 4.0 ps
  (node ref) and run to the end at 3.33 ps; at 0.30 fF none fell in (signoff/pending, step-trap).
- Everything unmet, and why, is in `signoff/pending`.

The doubled wire loads (run (b) against run (a), the same commit; every row, corner and mode and
the oscillator's own moves in [docs/wire-load-moves.md](docs/wire-load-moves.md)). The largest
moves and why:
- The static phase about doubles at N = 24 (tt 0.53 -> 1.09 ps, ss 1.03 -> 2.11 ps) and rises
  0.2 to 0.9 ps at N = 16: the front end makes the mux's path difference common to both PFD
  inputs, and what is left of the wire move lies on nets it does not reach, the PFD's output
  nets and the pump's switch nodes (the slice split in docs/failures/pfd-replica-front-end.md);
  the spur follows it (tt, N = 16 -60.31 -> -45.15 dBc).
- The bands slow by 3 to 8 %: band_high at ss 7.29 -> 6.72 GHz (limit 6.3), and the sequencer's
  band moves one code faster at seven of the eight corner-modes; Kd moves by -6.7 to +6.6 %.
- step_match at ff, N = 16 11.65 -> 16.16 % (limit 20): that run's step response, not split.
- The filter's three-pole fit: 0.22 -> 0.90 % at tt, 2.18 -> 0.33 % at ss; the filter's own
  nets carry the wire load, and the fit's residual is of the order of the move.
- Jitter 2.04 -> 1.63 ps at tt, N = 24 (the model's noise budget with the ring at 0.30 fF); its
  split by source at the doubled load was not read.
- The divider alone divides right at 1.10 times the fastest count at all four corners at both
  loads (10.35 GHz at tt at 0.30 fF).

Plots (docs/plots/): `tuning_tt.png`, `tuning_ss.png`, `tuning_ss_cold.png`, `tuning_ff.png` (the
32 bands at each corner), `lock_tt_24.png`, `step_tt_24.png`, `lock_tt_16.png`, `step_tt_16.png`,
`lock_ss_16.png`, `step_ss_16.png`, `lock_ff_16.png` (the lock transient and the 20 ps step,
transistors against the model), `noise_tt_24.png` and `noise_isf_tt_24.png` (the phase noise by
source and the ring's impulse sensitivity), all from run (a); `tuning_wire.png` (the bands at
both loads at ss_cold and ff) from runs (a) and (b) by tools/wire_moves.py; `noise_tt_16.png` (a
noise driver run of an earlier stop, docs/noise.md).
