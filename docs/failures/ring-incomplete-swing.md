# ring: the mux input never reached the rail, so the ring remembered each phase error

**Symptom.** The N = 16 closed loop at tt kept a two-cycle limit cycle in e_k (+20.8 / -14.5 ps
with the NMOS-switch bank, +40 / -64 ps and growing with the transmission-gate bank;
`signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=16`, 2026-12-18 and 2026-12-19).

**Cause**, read from a rerun that saved the ring's nodes (band 23, pump code 22, 2 ps max step,
150 ns): in free running `fb`, the mux input, swung only from 0.10 to 0.55 V (`out` 0.10 to
0.69 V). Both starved stages were starved on their falling edges, so `fb` (the pull-up of the second
stage) rose only as fast as `out` fell, a starved ramp, and `out` rose again before `fb` had reached
the rail. When the ring was fast and waited for the reference, `fb` kept rising to 0.70 V, and the
falling edge that the injected edge starts took 86 ps instead of 55 ps: the cycle after a wait came
late by about as much as the wait (a gain near one around lock). When the ring was slow, the
reference came before `fb` had risen; the mux handed back with `fb` low and the ring kept its own
phase. Together: a fast cycle made the next one slow and the reverse.

**Fix.** Both stages (`starved_inv`) are now starved on their rising edges, through a PMOS
mirrored from vctrl, and fall through an unstarved NMOS. The node still moving when the reference
edge comes is `fb`, on its starved rising ramp; the edge that the injection starts pulls it down
several times faster than the ramp rose, so a wait moves the next cycle by a small fraction of
the wait. A first try that starved only the first stage's rising edge failed in another way
(docs/failures/ring-window-closed.md). With both stages rising-edge starved the N = 16 loop locks
with a steady e_k of +7.8 ps and no limit cycle (`signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=16`, band 21, pump code 17, 2026-12-19); in free runs at band 19 `fb` swings 0.12 to
0.60 V and `out` 0.00 to 0.57 V.
