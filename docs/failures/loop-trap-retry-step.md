# Loop bench: the closed run's trap retry at 3.33 ps made the loop at ff the CI's longest chain

**What failed.** In every CI run so far the closed run at ff falls into the kit's step trap at
5 ps within its first 7 ns (4.15 ns at N = 16, 6.64 ns at N = 24, node b0, in the CI run on
8a9376a) and is made again at 3.33 ps: 201.4 k and 209.0 k time points against 137.0 k and
146.8 k at the other corners, 56.2 and 60.7 minutes a bench. The loop at ff starts when the osc
bench of a corner ends (15 to 20 minutes in), so it sets the CI's wall time (81 min 23 s on
8a9376a against the 80 aimed at). A step pacer over the start-up did not keep the 5 ps run out
of the trap (docs/failures/step-trap-cause.md, "A later probe").

**Fix.** The retry at 4.0 ps (benches/loop.py, TRAP_RETRY_PS): still finer than the 5 ps at
which every other closed run is made, the fine windows around the reference edges kept. Runs:
`signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=16` and `--at ndiv=24` on main at
4a96a37 with the retry at 4.0 ps (a scratch branch, run folders build/r4_ff16 and build/r4_ff24
of its worktree), 2026-12-21 04:13 to 05:11 UTC, beside six other simulations; both fell into the
trap at 5 ps and reached their end at 4.0 ps. Against the 3.33 ps runs of the CI run on 8a9376a
(the same design, presets and decks but the retry's step):

| figure | ff, N = 16: 3.33 ps / 4.0 ps | ff, N = 24: 3.33 ps / 4.0 ps |
|---|---|---|
| time points | 201 416 / 169 140 | 208 987 / 178 015 |
| closed run (min) | 46.7 / 39.5 | 51.7 / 43.3 |
| locked | 1 / 1 | 1 / 1 |
| lock time (ns) | 58.10 / 58.10 | 46.08 / 46.08 |
| static phase (ps) | 3.578 / 3.294 | 3.601 / 3.462 |
| spur (dBc) | -35.89 / -36.56 | -33.47 / -33.66 |
| step_match (%) | 8.86 / 9.50 | 6.30 / 6.22 |
| power (mW) | 0.5222 / 0.5227 | 0.5711 / 0.5719 |

The coarser retry errs on the optimistic side of static phase and spur by at most 0.28 ps and
0.7 dB at ff (the margins there: spur 3.5 and 5.9 dB, static phase a stretch row); the kit's trap
is not monotonic in the step, so a run can still fall in at 4.0 ps after a change, and a second
fall fails the run as before.
