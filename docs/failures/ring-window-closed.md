# ring: with one stage starved on each edge, the select window closed

**Symptom.** With the first stage (y -> out) starved on its rising edge and the second (out -> fb)
on its falling edge, the N = 16 loop at tt (`signoff sim signoff/rotrak.toml loop --corner tt --at
ndiv=16`, band 19, pump code 16, 2026-12-19) never settled: e_k jumped between about +75 and -100 ps
to the end of the run; N = 24 (band 7, code 17) did not lock either.

**Cause.** That pairing put both starved ramps (out rising, fb falling) in one half of the cycle and
three unstarved edges (y rising, out falling, fb rising) in the other. The select gate sets `sel`
on the rising edge of `y` and the mux switches about 31 ps later (input inverter, set path, mux);
from `y` rising to the natural `fb` rising edge there were now only two unstarved stages, about
20 ps. The window opened after the edge that it is meant to catch, every cycle.

**Fix.** Both stages starved on their rising edges (docs/failures/ring-incomplete-swing.md): each
half cycle holds one starved ramp again, and from `y` rising to the natural edge there is a starved
ramp (`fb` rising), so the window opens well before it.
