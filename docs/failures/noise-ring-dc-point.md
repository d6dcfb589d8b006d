# Noise budget: the ring's DC bias points are not found

**Seen** (the ring's `.noise` deck of benches/lib/noise_budget.py, ring_noise_points: the ring
with y, out and fb held by sources at their voltages at 24 phases of a free-running cycle, band 8,
vctrl 0.399 V; header of `signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=24`,
2026-12-19): "gmin stepping failed", "source stepping failed", "Transient op failed, timestep
too small", every node voltage nan, and no noise spectrum for that point. The numbering of
ngspice's noise plots then moved on, so later spectra would have been written under the wrong
point's name. A cap_bank alone (node held at 0.3 V, code 8) fails the same way.

**Cause.** Behind each off switch of a bank the capacitor's node x_i has no DC path but the off
transmission gate's leakage; the DC Newton iteration does not find it (the transient benches
never need a DC point: they start with `uic`).

**Fix.** The deck sets `.option rshunt=1e9` (1 GOhm from every node to ground): the off nodes
then sit near ground, and the DC points converge (the log keeps "singular matrix" warnings that
dynamic gmin stepping recovers from; the budget accepts only those, and fails on any "failed"
line or missing spectrum). 1 GOhm is negligible against the devices at every other node.
The ring's 72 noise analyses (24 points, 3 nodes) then take 20 s.
