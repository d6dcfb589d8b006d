# sel switched the mux while the ring's edge was still in it: a static error of 91 ps

**Symptom.** The first closed-loop transistor runs from preset codes (tt, band 26 / pump code 30 at
N = 16, band 12 / code 32 at N = 24, 2 ps max step, 120 ns after release, scratch deck built from
`benches/loop.py`, 2026-12-18) settled, with the control voltage still, at e_k = +90.8 ps (N = 16)
and +12.5 ps (N = 24): the PFD saw its two edges within 1 ps of each other while the ring's free
periods were 254.9 ps against 250 ps, and the injected period 165 ps.

**Cause.** `sel_gate` raised `sel` on the falling edge of `fb`, 9 ps after its mid-supply crossing
(the gate's set delay), and the mux switched about 9 ps later. The starved edges are slow: `y`, the
mux output, crosses mid-supply about 40 ps after `fb` does at 4 GHz. So the mux was switched from
`fb`, still half-way down, to the reference, already at 0 V: the mux node snapped low, `y` rose
17 ps early, and the whole injection cycle's edges that follow came early (`fb` rose 73 ps ahead of
the free-running timing, read edge by edge from the run). The PFD compares the reference with that
`fb` edge, so the loop balanced a perturbed edge against the reference and left the ring slow by the
perturbation spread over the N - 1 free cycles.

**Fix.** `sel_gate` now sets `sel` on the rising edge of `y` (port `clk` is the ring's `y`,
exported as a ring port; an input inverter in the gate makes `ck` = NOT `y` for the old set and
sampling paths). The mux then switches once the falling edge has passed it, while `fb` is settled
low, and before the natural `fb` rising edge. The price: a ring that is slow at the first
injections has a smaller margin before the reference edge comes ahead of `sel` (about a stage delay
less; docs/architecture.md, "Ring and injection timing").
