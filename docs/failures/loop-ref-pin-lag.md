# Loop bench: the reference pin behind the clock buffer's resistance failed the grid premise

**Seen.** With the reference driven as a chip drives it (the source through the measured output
resistance of the kit's BUFx4f into the core's pin, whose load is refbuf's input inverter and the
pin's wire; circuits/refbuf.sp), the loop bench at ss, N = 24, 0.30 fF (`signoff sim
signoff/rotrak.toml loop --corner ss --at ndiv=24 -D wire_ff=0.30`, 2026-12-21, on a helper's
branch from main 72288d2) ended after its whole closed run with "the reference edges before the
step lie 0.81 ps off the grid, not 0": the premise check read the pin's edges against the ideal
grid with a 0.5 ps tolerance. At tt, N = 24 the same check had passed.

**Cause.** The pin lags its source by the RC of the driver's resistance (716 ohm at tt, about
1.08 kohm at ss) into the pin's load: 0.41 to 0.81 ps over the runs of that day. The check's
premise (the reference's edges lie on the grid, then 20 ps late) is about the source, and the
pin's delay is a property of the circuit, not an error of the step.

**Fix.** benches/loop.py saves the source node v(ref_drv) as well as the pin: the grid and the
step are checked on the source's edges at the old tolerance, and the pin is checked to follow its
source at one delay before and after the step (pin_delay: each source edge against the next pin
edge, no scatter over STEP_REF_TOL_PS on either side, the same delay on both sides), printed as
ref_pin_delay_ps. e_k, the static phase, the spur and the step response are taken from the pin,
as before. Tests: tests/test_loop_checks.py (a pin 3.2 ps behind its source; a pin that took the
step twice, scatters, leads its source or misses edges fails). Two helpers' branches had each
made a fix of their own; one widened the tolerance to 2 ps before the step, which would have
eased the premise, and main's fix replaced both at the merge.
