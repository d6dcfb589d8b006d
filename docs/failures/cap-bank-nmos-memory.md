# cap_bank: NMOS-only switches let the bank capacitors creep

**Symptom.** With `sel` set from the mux output (docs/failures/sel-mid-edge-switch.md), the N = 16
closed loop at tt (`signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=16`, band 23, pump
code 29, 2026-12-18) never locked: from about 120 ns after release e_k alternated between +20.8 ps
and -14.5 ps, cycle after cycle, to the end of the run (370 ns). N = 24 (band 10) locked, at a
constant e_k of +8.0 ps.

**First cause found**, read edge by edge from a rerun that saved the ring's nodes: the period right
after an injection depended on the phase error of the cycle before it. Where `fb` had risen 34 ps
before the reference (the ring fast, waiting for the reference), `fb` fell 43.7 ps after the
injected `out` edge; where it had risen 8 ps before, 19.4 ps after. The bank switches were NMOS
only: an NMOS passes the high level weakly, so each bank capacitor charged quickly to about
vdd - Vt and then crept on below threshold by an amount that grew with the time the node had been
high, and the next falling edge had more charge to remove.

**Fix made.** Each bit's switch is a transmission gate (NMOS gate b_i, PMOS gate NOT b_i; five 1-fin
inverters make the complements inside the bank), so each capacitor follows the node over the whole
swing; `cap_bank` gains a `vdd` port (docs/blocks.md). The whole capacitor now counts over the
whole swing, so the unit went from 0.54 fF to 0.155 fF for the same step.

**What it did not fix.** The rerun with the transmission-gate bank (band 23, code 22, same command,
2026-12-19) alternated by +40 / -64 ps and grew until it broke. The creep was not the main
mechanism: the mux input `fb` never reached the rail, see docs/failures/ring-incomplete-swing.md.
The transmission gates stay, since a node whose charge depends on how long it was high is a memory
of the same kind.
