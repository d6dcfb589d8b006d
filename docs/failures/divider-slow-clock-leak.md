# The divider miscounts with a slow clock at ss: the TSPC F cell's floating nodes leak (/12 at N = 16, 1.42 GHz)

**What failed.** At ss (105 C), band 31 with the filter forced low, the divider divided by 12 at
N = 16 and never marked `last` (the note "The divider miscounts at N = 16 when the ring's out
swings 0.04 to 0.42 V (ss, band 31, flo)"). That note put it down to out's swing. It is not the
swing.

**Cause.** Scratch runs at ss, 0.15 fF, trap, one thread, 2026-12-20 (decks in the worktree's
build/p1, not kept; the corner's header and netlist from `signoff sim` of a scratch configuration):

- The ring deck of the osc bench at band 31, vctrl 0.289 V (ss's flo), 4.5 ps max step, rstb
  released at 0.5 ns: out swings 0.040 to 0.417 V at 1.416 GHz, but the divider's clock inverter
  gives `ck` 0.009 to 0.665 V, a full swing. T0 divides right (q0 rises every 2.00 clk periods);
  q1 rises at irregular times (2.46, 1.84, 2.40, 1.84 ns apart against 2.82 ns), so the F1/F2
  cell (/2 at N = 16) goes wrong; div's period is 12 clk periods, sb never falls, `last` never
  rises.
- The divider alone with an ideal full-swing clock (10 ps edges) at 1.416 GHz: the same, div
  every 12 clk periods and no `last`. So the cause lies in the divider, not in the ring's swing.
- T0 (a TSPC toggle on ck) held its count with an ideal clock at 1.416, 1.0 and 0.7 GHz (its
  nodes float for up to half a clk period, 0.71 ns at 0.7 GHz). The F1/F2 cell's nodes float
  for half a q0 period (0.71 ns at a 1.416 GHz clock) and leak away at 105 C: its stage-1 nodes
  float once the flop's own output has changed (F1 samples its own q1 through the NOR, F2
  samples q1 that changes at the same q0 edge). At band 16 (2.6 GHz, 0.38 ns) they held.
- With F1/F2 made static (below) and T2, T3 still TSPC, the ideal-clock divider held at 1.2 and
  1.416 GHz but divided by 8 (N = 16) and 12 (N = 24) at 1.0 GHz: T3, whose nodes float for half
  its period (8 clk periods at N = 16), leaked next.

**Fix** (circuits/divider.sp, "Why static flops in F1, F2, T3"): F1, F2 and T3 are static
transmission-gate master-slave flops (each latch closed by a clocked inverter, the reset in the
slave's output NOR or NAND), clocked by q0 and a local inverter q0b (F1, F2) or by t2 and its
inverter (T3); F2 takes F1's slave node (NOT q1) as its input and gives q2b from its own output
NOR, so the F2 -> T2 ripple has no extra inverter. T0, T2 and RT stay TSPC. 90 -> 115 devices.

Kept TSPC where the N = 16 ripple sits: in N = 16 the terminal state is entered at a q0 rise by
q1, q2b and t2 together (T2 toggles on q2b's rise), so sb falls a ripple q0 -> F2 -> T2 -> S after
that rise and must be down at RT's first sampling edge, one clk period later. A static T2 put
that ripple past one period at 10 GHz at ss (`last` never rose there; the TSPC T2 holds); F2 with an inverter
after its output (q2b = NOT q2) cut ff at 0.30 fF from 14 to 12 GHz, below the fastest count
there (13.98 GHz, note "Ring band plan runs", doubled wire loads).

**Figures, divider alone** (ideal clock, 10 ps edges, rstb released at 0.51 ns, 3 N + 4 periods,
uic; counted: out's falling edges between `last` rises and between div rises; 2 GHz grid at the
top, as the osc bench's list):

| corner, load | slowest clock tried, both N | highest clock, N = 16 and 24 (before) | fastest count (note "Ring band plan runs") |
|---|---|---|---|
| ss, 0.15 fF | 0.5 GHz divides (before: 1.416 GHz gives /12) | 10 GHz (10) | 6.82 GHz |
| tt, 0.15 fF | not run | 14 GHz (16) | 10.08 GHz |
| ss_cold, 0.15 fF | not run | 10 GHz (12) | 7.17 GHz |
| ff, 0.15 fF | not run | 18 GHz (20) | 14.47 GHz |
| ff, 0.30 fF | not run | 14 GHz (14) | 13.98 GHz |

The highest clock fell by one grid step at tt, ss_cold and ff (0.15 fF): the static F cell's
clock-to-Q is longer than the TSPC one's on the N = 16 ripple. Every corner keeps the divider
above its fastest count; at ff with doubled loads the margin stays what it was (14 against
13.98 GHz), and the other helper's keeper on fb slows the bands by about 10 %.

## Block bench with the ring's real out

benches/blocks/divider_ring.py (docstring): the osc bench's ring deck with its core loads, the
filter's forced levels measured at the corner, the control stepping flo -> fmid -> fhi in one run
per band and N; every interval between two `last` marks must hold N of out's falling edges,
every level at least N + 1 covered periods, each mark one period wide, the first mark N - 1 or
N edges after the release. Run through a scratch configuration that holds only this bench
(`signoff sim build/div.toml divring --corner C --out build/div-ring-C`, 0.15 fF, 2026-12-20,
one ngspice at a time, the machine shared with other helpers' runs).

With the old divider (TSPC in every stage; the same bench through a scratch configuration whose
cells come from a copy of circuits/ with the old divider.sp, `--bands 31 --ndiv 16`, ss): out
0.000 to 0.425 V at flo (1.417 GHz), and no `last` mark at flo, fmid (1.684 GHz) or fhi
(1.786 GHz): count_ok 0 at all three, divider_ring_ok 0, exit 1. So band 31 at ss failed at every
forced level, not only at flo.

With the new divider, 0.15 fF ("yes": count_ok 1):

tt (bench 6.6 min, 8 ngspice runs, step-trap reruns included):

| band | level | f (GHz) | out (V) | N = 16 | N = 24 | last_delay_ps (N = 16) |
|---|---|---|---|---|---|---|
| 0 | flo | 8.190 | -0.000 to 0.540 | yes | yes | 23.0 |
| 0 | fmid | 9.547 | -0.000 to 0.574 | yes | yes | 22.7 |
| 0 | fhi | 10.024 | 0.000 to 0.585 | yes | yes | 22.6 |
| 16 | flo | 3.159 | 0.018 to 0.475 | yes | yes | 25.3 |
| 16 | fmid | 3.778 | 0.027 to 0.499 | yes | yes | 25.4 |
| 16 | fhi | 4.009 | 0.030 to 0.507 | yes | yes | 25.5 |
| 31 | flo | 2.016 | 0.027 to 0.467 | yes | yes | 24.8 |
| 31 | fmid | 2.421 | 0.037 to 0.489 | yes | yes | 24.9 |
| 31 | fhi | 2.574 | 0.041 to 0.494 | yes | yes | 24.8 |

ss (bench 6.17 min, 6 ngspice runs, step-trap reruns included):

| band | level | f (GHz) | out (V) | N = 16 | N = 24 | last_delay_ps (N = 16) |
|---|---|---|---|---|---|---|
| 0 | flo | 5.609 | 0.001 to 0.491 | yes | yes | 31.7 |
| 0 | fmid | 6.462 | 0.001 to 0.522 | yes | yes | 30.5 |
| 0 | fhi | 6.774 | 0.002 to 0.533 | yes | yes | 30.4 |
| 16 | flo | 2.219 | 0.027 to 0.430 | yes | yes | 30.5 |
| 16 | fmid | 2.626 | 0.037 to 0.448 | yes | yes | 30.9 |
| 16 | fhi | 2.780 | 0.040 to 0.455 | yes | yes | 31.0 |
| 31 | flo | 1.417 | 0.000 to 0.425 | yes | yes | 27.4 |
| 31 | fmid | 1.684 | 0.049 to 0.438 | yes | yes | 27.7 |
| 31 | fhi | 1.786 | 0.054 to 0.444 | yes | yes | 27.7 |

ss_cold (bench 8.24 min, 7 ngspice runs, step-trap reruns included):

| band | level | f (GHz) | out (V) | N = 16 | N = 24 | last_delay_ps (N = 16) |
|---|---|---|---|---|---|---|
| 0 | flo | 5.451 | -0.001 to 0.516 | yes | yes | 30.9 |
| 0 | fmid | 6.665 | -0.001 to 0.554 | yes | yes | 29.7 |
| 0 | fhi | 7.137 | -0.001 to 0.567 | yes | yes | 29.6 |
| 16 | flo | 1.958 | 0.007 to 0.460 | yes | yes | 35.5 |
| 16 | fmid | 2.449 | 0.013 to 0.489 | yes | yes | 35.7 |
| 16 | fhi | 2.656 | 0.016 to 0.498 | yes | yes | 35.5 |
| 31 | flo | 1.232 | -0.000 to 0.453 | yes | yes | 35.4 |
| 31 | fmid | 1.543 | 0.020 to 0.479 | yes | yes | 35.5 |
| 31 | fhi | 1.676 | 0.023 to 0.488 | yes | yes | 35.2 |

ff (bench 9.36 min, 9 ngspice runs, step-trap reruns included):

| band | level | f (GHz) | out (V) | N = 16 | N = 24 | last_delay_ps (N = 16) |
|---|---|---|---|---|---|---|
| 0 | flo | 12.091 | -0.001 to 0.578 | NO | NO | 17.6 |
| 0 | fmid | 13.786 | 0.000 to 0.612 | yes | yes | 17.5 |
| 0 | fhi | 14.341 | 0.001 to 0.622 | yes | yes | 17.5 |
| 16 | flo | 4.818 | 0.023 to 0.505 | NO | NO | 19.7 |
| 16 | fmid | 5.644 | 0.031 to 0.531 | yes | yes | 19.7 |
| 16 | fhi | 5.933 | 0.034 to 0.538 | yes | yes | 19.7 |
| 31 | flo | 3.099 | 0.032 to 0.499 | yes | yes | 19.9 |
| 31 | fmid | 3.644 | 0.044 to 0.517 | yes | yes | 19.8 |
| 31 | fhi | 3.838 | 0.047 to 0.524 | yes | yes | 19.9 |

At tt, ss and ss_cold every point holds (divider_ring_ok 1). At ff every interval between two
marks holds N at every point, but at flo of bands 0 and 16 the first mark came N - 2 edges after
the release (14 at N = 16, 22 at N = 24), so count_ok is 0 there and the bench exits 1 (open,
below).

**Doubled wire loads (0.30 fF), open.** ss (`-D wire_ff=0.30`): band 0, N = 16, flo (5.417 GHz,
out 0.001 to 0.495 V): no `last` mark at all at flo; the first came 47 edges after the release,
in fmid, and the intervals after it held 16; three runs gave the same, and the bench stopped
there ("the levels still held too few periods"). So at 0.30 fF, ss, band 0, flo the divider
does not mark `last`; div was not saved, so whether it counts is not known. The other points at
0.30 fF were not run (ff at 0.30 fF was started and stopped at the session's end).

**Open.**
- ss at 0.30 fF, band 0, flo: no `last` (above). Not analysed: a run with div and the inner
  nodes saved is next; the old divider at the same point (scratch configuration, `--bands 0
  --ndiv 16`, ss, 0.30 fF) gives the same: no mark at flo, the first 47 edges after the
  release, and a mark 0.79 periods wide at fmid; `last` comes 52.5 / 49.6 ps after out's edge
  at fmid / fhi there, against about 30 ps at 0.15 fF. So it is older than this change, and
  lies in the `last` path at 0.30 fF (RT's sampling of sb, or sb's ripple), not in the count
  stages that this change made static.
- ff, 0.15 fF, flo of bands 0 and 16: the first mark after N - 2 edges from the release
  (circuits/divider.sp says N - 1 or N, from the ideal-clock bench). The bench counts out's
  edges after rstb starts to rise, at its own threshold; an out edge just before the release
  that reaches T0 through the clock inverter after it may be counted by the divider and not by
  the bench. Not settled: either the reset's own uncertainty is one edge more with the ring's
  clock at ff, or the bench's window misses one edge. Intervals between marks hold N there.
- The bench's time: 6.2 (ss), 6.6 (tt), 8.2 (ss_cold), 9.4 min (ff, three step-trap reruns) on
  a shared machine, over the 5 minutes aimed at.

**`last`'s delay after out's falling edge** (bench figure last_delay_ps: `last` at vdd/2 after
out's falling crossing at the bench's threshold, mean over the marks of the level), band 16,
N = 16, old divider (`--bands 16 --ndiv 16` through the scratch configuration) against new:
tt flo / fmid / fhi 25.63 / 25.53 / 25.65 ps against 25.3 / 25.4 / 25.5 ps; ss 30.50 / 30.83 /
30.93 ps against 30.50 / 30.90 / 31.04 ps. RT, the flop that makes `last`, and the clock
inverter are unchanged; the move is within 0.35 ps.

**Hand-back** (`signoff sim benches/design.toml handback --corner C --at ndiv=16 --out
build/div-hb-C`, new divider, 2026-12-20), against the same bench's figures on the old divider
(the note on the hand-back's period-two memory, its table):

| corner | slack / margin (ps) | slow_slack, slow_caught | memory_small / memory_20ps | spur (dBc) | first period (ps) | run |
|---|---|---|---|---|---|---|
| tt, new | 78.85 / +30.10 | 31.00, 1 | 0.760 / 0.783 | -59.37 | +0.455 | 11.8 min |
| tt, old | 78.8 / +30.1 | | 0.760 / 0.783 | -59.9 | +0.45 | |
| ss, new | 74.42 / +25.67 | 26.13, 1 | 0.505 / 0.470 | -38.79 | +2.64 | 17.2 min |
| ss, old | 74.4 / +25.7 | | 0.504 / 0.469 | -38.8 | +2.64 | |

Bands 14 (tt) and 6 (ss), as before; the window's timing did not move.
