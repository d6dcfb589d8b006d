# Loop bench at ff, N = 24: the closed run fell into the step trap at its retry, at the ref pin

**Seen.** In the CI run on 6ac682c (`.ci/run` on a clean clone, 2026-12-21 21:09:58 UTC on; the
first with refbuf, the mux's select line selm and lock_sense's comparison sign), the loop bench
at ff, N = 24 ended with "loop bench failed: ngspice reported 'Timestep too small'": its closed
run fell into the kit's step trap at the 5 ps max step (3.23 ns, "trouble with node ref") and
again at the 4.0 ps retry (200.0 ns, node ref), so the rows lock, spur, step_match and the stretch
row static_phase had no figure there and signoff ended in FAIL. The other seven corner-modes
locked (spur -35.5 to -38.9 dBc). The earlier design had fallen in at 5 ps at ff too, never at
4.0 ps (signoff/pending, step-trap).

**Cause.** Not isolated. The node named is now the core's ref pin, driven through the clock
buffer's measured resistance (about 550 ohm at ff) into a small load (the pin's wire and refbuf's
input inverter), a time constant well under a picosecond at each 10 ps reference edge. The trap
is the simulator's (docs/failures/step-trap-cause.md): a circuit change can move it anywhere.

**Fix.** The closed run's retry chain has a third run at 3.33 ps (benches/loop.py,
TRAP_RETRY_PS = (4.0, 3.33)), the max step at which the trap's note found the ff runs to pass; a
run that falls in at all three still fails. Its cost where it is needed: a 200 ns lost run at
4.0 ps and a whole run at 3.33 ps, about 20 % more points than at 4.0 ps. Not tried for want of
time: the buffer's own output capacitance beside its resistance (the pin's time constant), a
20 ps reference edge (the specification allows 10 to 20 ps), chgtol = 1e-17.
