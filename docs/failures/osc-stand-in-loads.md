# osc bench: stand-in load capacitors made the bands 18 % slower than in the core

**Seen.** The first osc bench loaded the ring's `out` with a fixed 1.0 fF and `fb` with 0.5 fF
standing in for the divider, select gate, PFD and buffer inputs; it gave band 0 at 7.921 GHz at
vctrl = 0.40 V (signoff sim signoff/rotrak.toml osc --corner tt, 2026-12-18). The loop bench's
free run of the same band in the whole core, vctrl forced to 0.398 V, ran at 9.348 GHz (signoff sim
signoff/rotrak.toml loop --corner tt --at ndiv=16, same day): 18 % faster. The band table, and
the rows band_low, band_high and band_overlap judged on it, described a ring that is not the one
in the loop.

**Cause.** The real gate loads are smaller than the guess: `out` sees 2 + 2 fins of the
divider's clock inverter, 1 + 1 of the buffer and 2 of the select gate; `fb` sees 4 fins of the
PFD and 3 of the select gate. At code 0 the stage nodes carry only about 2 fF, so 1 fF of
over-estimate is a large share of it.

**Fix.** The osc bench now loads the ring with the very blocks that load it in rotrak_core
(divider, select gate, PFD, output buffer with its 20 fF), wired as the core wires them, with
injection off. The cells list of the bench in signoff/rotrak.toml gains divider, sel_gate, pfd
and outbuf.
