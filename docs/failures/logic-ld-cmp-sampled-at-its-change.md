# logic: ld_cmp sampled on the clock edge where it changes

**Seen** (issue "A pump that matches, lock sensing that holds by construction, and benches that
run wherever the specification reaches", finding on the lock detector's ld_cmp check): lock_sense
changes `ld_up`, `ld_dn` and `ld_cmp` 60 to 175 ps after the reference's rising edge, and
rtl/rotrak_lockdet.sv sampled them on `clk_ref`'s rising edge, which at the flops is that edge
plus the clock tree. A bench of the issue with the change moved to the clock edge +-5 ps gave
"never locks, 1595 of 3111 cycles bad"; the logic bench could not see it, since its stand-in
always changed the three 150 ps after an ideal edge.

**Cause.** Nothing held the sample away from the change. Where the change lands at the sampling
edge, jitter puts one sample before a change and the next after the following change: two samples
read the same `ld_cmp`, the cycle counts as bad, and at one bad share above one in five the lock
drops (or never comes).

**Fix.** Each of the three is captured on `clk_ref`'s falling edge, half a period from its change,
then passes the two-flop synchroniser as before (rtl/rotrak_lockdet.sv; the flags too, so that
each sample holds one comparison's three values). The latency is unchanged. The window the flow's
SDC must hold is in "rotrak logic: register map, sequencer and start-up timing", section "Timing the flow must hold". The stand-in's change time is
now settable (`sense_dly_ps`, `sense_jit_ps`), and the logic bench's scenario
lock_sense_change_at_clock_edge puts the changes 20 ps before and after the rising edge in turn:
the loop locks and holds (2026-12-22, `signoff sim signoff/rotrak.toml logic --corner tt --out
build/lg-final`, failures = 0, cases = 34). With `ld_cmp` captured on the rising edge again
(tests/cases/logic_bugs/ld_cmp_rising_edge.patch, on a copy) that scenario gives no lock flag in
2000 cycles (tests/test_logic_bugs.py).
