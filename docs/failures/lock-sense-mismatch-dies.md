# lock_sense: three of 20 mismatch dies do not read good at their own zero-charge point

**Seen.** The mismatch bench with its flag cycles (benches/mismatch.py, docstring "Lock-sense
flags"; the run `signoff sim signoff/rotrak.toml mismatch --corner tt --out build/mm-flags` on
branch i29-mm at 6b092cd, main's circuits, 2026-12-23 05:59 to 06:19 UTC; N = 24, 0.15 fF) reads
lock_sense's flags in two injected cycles about each die's own zero-charge point z (1.3 to 1.7 ps
either side) and judges them by the lock detector's rule (rtl/rotrak_lockdet.sv: ld_up = 0,
ld_dn = 0 and ld_cmp changed). The nominal and 17 of the 20 seeds read good; three do not:

| seed | z (ps) | e (ps) | ld_up at z - 1.4 / z + 1.6 ps | ld_dn | reading at z |
|---|---|---|---|---|---|
| 8 | 8.371 | 5.940 | 0 / 1 | 0 / 0 | ld_up's threshold inside the bracket: marginal |
| 11 | 8.744 | 8.949 | 1 / 1 | 0 / 0 | ld_up = 1: every cycle bad |
| 18 | 5.927 | 2.484 | 0 / 1 | 0 / 0 | ld_up's threshold inside the bracket: marginal |

All three sit on the UP side (the reference ahead of the ring at the flags), and all three are in
lock by the specification's meaning (|e| within 10 ps: 5.9, 8.9 and 2.5 ps). Seed 11's detector
would read its cycles as bad (ld_up = 1 on both sides of z) and not set `locked`; seeds 8 and 18
sit on a threshold, where a running loop's jitter about z would make a share of the cycles bad
(reasoning from the slice's static reading: no closed loop was run with these draws) (32 good
cycles in a row set `locked`; in lock, a bad share above one in five for long drops it: "rotrak
logic: register map, sequencer and start-up timing", "Lock detector"). Seed 10 (z 7.375 ps) reads
good.

**Cause** (from these figures; no run split it by block). The flags' window is fixed about the
nominal zero-charge point (about -9.7 to +8.4 ps about it at tt in the block bench: "lock_sense:
the sample came before sel's precharge only by timing; the two channels differed"), while a
die's z moves with its PFD and pump mismatch: over the 20 seeds z has a mean of 1.53 ps and a
sigma of 4.11 ps against the nominal's 0.674 ps, so the dies with z some 5 to 8 ps above the
nominal's reach the UP threshold; lock_sense's own mismatch moves the threshold too (seed 18
reads ld_up within 1.6 ps above a z of 5.9 ps, where the block bench's UP threshold lies 8.4 ps
above the zero-charge point). The UP side is also the narrower one (+8.4 against -9.7 ps).

**Fix.** Not made here: the circuits are not this task's (the finding goes on the project's list).
What it would take, by reasoning only (not simulated): a window that follows the die's own
zero-charge point rather than the nominal's (the thresholds as a skew about where the pump's
charge is zero, not about dt = 0 at the PFD), or one wide enough for the spread of z (4.1 ps
sigma) and of the thresholds' own mismatch, which the +-10 +- 3 ps aim of the block does not
leave. Twenty seeds give the share only roughly (3 of 20).
