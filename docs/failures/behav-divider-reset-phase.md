# behavioural divider: the injection window after reset

**Seen** (2026-12-19, behavioural loop, N = 16, band 26 preset 0.54 % slow, run to 320 ns): `sel` never
rose; vctrl stayed at 0.4000 V after the release, e_k stayed at 0.07 ps and the count of output
edges per reference cycle was 16 with a 15 every 11 cycles or so: the ring was running free, never
injected, and the lock measure reported a lock only at the end of the run.

**Cause.** The behavioural divider (XSPICE `d_fdiv` counters) gated its clock while rstb = 0, with an
initial count of 0, so `last` went high at the first counted edge, right after the reset was
released at 10 ns (a reference rising edge). Its injection window (the select gate sets on the
ring's `y` edge in the `last` cycle) then came about 0.4 ns after each reference rising edge,
where the reference is high; the select gate's reset (ref and out both high) cleared `sel` at
once, every time. With the ring only 0.5 % off the target, the window drifted by about 20 ps a
reference cycle and would have needed about 100 cycles to reach the low half of the reference.
The transistor divider does not do this: its reset makes the first `last` come after N - 1 or
N falling edges, about one reference period after the release, just before a reference rising
edge.

**Fix.** Initial count 1 in the behavioural divider's counters: measured on a bench of the block
alone (ideal 4 GHz clock, rstb released at 1 ns), `last` now first rises after the 15th falling
edge after the release and falls after the 16th, as the transistor divider's.
