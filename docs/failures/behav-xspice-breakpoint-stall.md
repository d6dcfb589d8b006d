# behavioural loop: the transient stalls at a reference breakpoint

**Seen** (2026-12-19, the first draft of the behavioural loop script, its first run: the ring free-running
with inj_en = 0, vctrl forced to 0.40 V, behavioural blocks only, 1 ps max step, trap, uic): the
transient reached 11.0 ns and made no further progress (ngspice kept printing the reference value
1.10000e-08 for more than 10 minutes, at full load, without a "timestep too small" abort).
Stored time points before it show the same collapse beginning at the 9.0 ns reference edge: about
20 consecutive steps shorter than 1 fs there.

**Cause.** The reference's PULSE breakpoints, in a deck that holds XSPICE instances (the behavioural
divider, select gate and PFD are built of XSPICE gates and bridges). After a breakpoint ngspice cuts
the next step to a tenth of the gap to the following breakpoint, and in its XSPICE build the
floor that keeps that step above twice the minimum step is compiled out; at 11.0 ns the step fell
to a size that does not move the time, and the run stalled. Found by elimination, 2 ps max step
unless said, each case run to 13 ns:
- reference source held at 0 V: no stall;
- reference pulse kept but connected to nothing (all three blocks' `ref` inputs tied to 0): stall,
  so no block's response to the edge is needed, only the source's breakpoints;
- XSPICE blocks taken out of the deck (pulse kept): no stall;
- pulse delayed by 1.3 ps, or a 2 ps instead of a 1 ps max step: no stall (the collapse depends on
  where the steps fall, so these are not fixes);
- `.option minbreak=1e-14`: still stalls;
- a reference without breakpoints (below): no stall.

**Fix.** While any behavioural XSPICE block is in the deck, the behavioural loop script uses a
reference without breakpoints: V = 0.35 (1 + tanh(140 sin(2 pi 250 MHz (t - 2 ns)))), a square
wave whose 10-90 % edges take about 10 ps, rising through mid-supply at 2 ns + k 4 ns as the
transistor bench's pulse does. Once the PFD, select gate and divider are all transistors the deck has
no XSPICE instance and takes the bench's pulse again. The runs also use the transistor bench's
2 ps max step.
