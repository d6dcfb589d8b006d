# The band plan's wider ring made the hand-back disturbance three times larger: the spur fails

**What failed.** With the ring of the corners stage's band plan (four times as wide, slvt, a large
unstarved floor: circuits/ring.sp, starved_inv.sp), the closed transistor loop locks, but the
reference spur is far over its limit: -18.62 dBc at tt, N = 24 and -23.56 dBc at ss, N = 16,
against -30 dBc. On the ring before the band plan it was -34.15 dBc at tt, N = 24.

**Figures** (loop bench run alone on a clean clone, `signoff sim signoff/rotrak.toml loop --corner C
--at ndiv=N`, 2026-12-19; the hand-back pattern is the mean output period by its position in the
reference cycle, position 0 first after the injected edge, benches/lib/handback.py):

| run | first period after the injected edge | injected period | rest | spur |
|---|---|---|---|---|
| tt, N = 24, ring before the band plan | +3.69 ps | -1.14 ps | -0.0 to -0.3 ps | -34.15 dBc |
| tt, N = 24, band plan's ring | +12.08 ps | +4.41 ps | about -0.77 ps | -18.62 dBc |
| ss, N = 16, band plan's ring | +9.46 ps | +4.44 ps | about -1.0 ps | -23.56 dBc |

**Cause.** The hand-back itself (docs/failures/handback-first-period.md: the mux's ring-side gate
reconnects the node that the reference held onto `fb` while `fb` is falling) was not changed; its
share of the period grew with the ring: the wider ring's nodes carry far more capacitance
(9.5 fF fixed and 3 fF a code on each node, against 0.8 fF and 0.155 fF before), the mux was
widened with it (pass gates 4 fins, output inverter 8 fins), and the select gate, which releases
the mux, was not, so the reference holds the node longer against a larger charge. Not separated
further in this stop.

**Fix** (attempt 2 at the corners, docs/failures/handback-sharp-release.md): the mux's gate-line
inverters made slvt and larger, so that the hand-back is sharp, the select gate's release a little
faster and its set a NAND on `y` (circuits/inj_mux.sp, circuits/sel_gate.sp). Hand-back bench
(`signoff sim signoff/design.toml handback --corner C --at ndiv=N`, 2026-12-19): first period
+11.02 -> +2.66 ps and spur -23.17 -> -34.46 dBc at tt, N = 24; ss, N = 16 +2.66 ps, -35.67 dBc;
ss_cold, N = 24 +3.87 ps, -30.03 dBc (just inside); at ff, N = 24 the ring alternates from cycle
to cycle (e_k -9.56 / +6.89 ps at a fixed control), so there the release comes too early. The
closed loop with these blocks: the CI run's figures (README, "Results"; signoff/pending).
