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

**The block bench with the ring's real out:** see "Block bench" below.
