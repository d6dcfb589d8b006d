# behavioural ring: triangular swings

**Seen** (2026-12-19, behavioural loop, N = 16, after the two fixes above). With the first draft's
starved stage (a constant current i0 exp(ks (vctrl - 0.40)) switched by the input): e_k swung
between +40 and -280 ps from one reference cycle to the next while vctrl was still forced, and after
the release the loop drove vctrl down to 0.01 V, the wrong way for a ring preset 0.5 % slow. Stored
edges at 30 ns: after each injected edge the next two out periods were 141 ps instead of 251 ps.

**Cause.** A constant-current stage crosses mid-supply after d = C vdd / (2 I) and needs 2 d to reach
the rail; in a ring of two such stages and a fast mux the input switches again after about 2 d, so
the nodes ran as triangles that never settled at a rail, and no nonlinearity restored the swing.
An injected edge that came early cut a swing short; the next edges then started nearer
mid-supply and came early, for many cycles, so the natural edge reached the PFD before the
reference and the pump pulled the control down. Two other stages did no better: starving only
the falling edge (as the transistor stage does) left `fb` swinging 0.03 to 0.48 V; a resistive
stage (conductance G(vctrl) to the selected rail) settled exponentially but at these delays swung
only 0.29 to 0.41 V.

**Fix.** A regenerative finish in the behavioural stage: as its node passes mid-supply toward the
rail that the input selects, a conductance takes it the rest of the way. Every edge then starts
from a rail and the delay is set by C vdd / (2 I(vctrl)), with no memory of earlier edges; with a
2 mS snap the loop locked at N = 16 (band 23, preset +0.21 %, in lock from the release, static
phase 0.18 ps). That snap was then softened for the time step (failure note "behavioural ring:
edge timing quantized by the time step"); the current, cfix and the bank unit were set again so
that the bands at 0.40 V run from about 6.5 GHz (code 0) to about 3.8 GHz (code 31) and S is about
-0.95 /V, near the transistor ring.
