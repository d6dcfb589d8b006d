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

**Seen next** (the band plan's ring of 2026-12-19: stage devices four times as wide, slvt
switches and stage devices, a large unstarved floor; the model bench in the CI run of 2026-12-19
on commit "Pending list for the corners stage", tt N = 24): the ring's DC points end with
"dynamic gmin stepping failed", and jitter_ps is not printed. Reproduced with the driver
(`NOISE_BAND=6 NOISE_ICP=34 NOISE_KD_PS_PER_V=-197 signoff sim signoff/rotrak.toml noise --corner
tt --at ndiv=24 --out build/noise-dev1`, 2026-12-19): in the one deck of 72 analyses, bias point
2 of 24 (y 2 mV, out 0.345 V, fb 0.525 V held) failed plain Newton, dynamic and true gmin
stepping in its y and fb analyses; source stepping then completed, and all 72 spectra were
written. The singular-matrix warnings during the stepping name the banks' gate lines (bb3, bb4),
the bank switches' internal drain nodes and the mux's output PMOS.

**Cause.** The deck solved each point from the previous point's solution, with no start for
the ring's 27 inner nodes (the stages' sp and vpg, the mux's m, selb and seld, the banks' x_i and
bb_i). The budget rightly stops on a stepping that failed, since it may leave no solution. Why the
band plan's ring is harder to start than the ring before was not isolated.
The solution that source stepping found was the circuit's: the same held voltages in a deck with
nodesets (below) give the same noise within 1e-6 at point 2, and all 72 spectra of that run agree
with those of the fixed route within 0.04 % (build/noise-dev1 against build/noise-dev2, the same
control run).

**Fix.** Each bias point is its own deck (24 decks, each with the three .noise analyses). Its
`.nodeset` starts the 27 inner nodes at the control run's voltages at that instant (the control run
saves them; the pre-run, which saves every node, lists them). ngspice holds a nodeset only in its
first iterations and then lets the node go, so the DC point is the circuit's own, with only y, out
and fb held: no node is held or shorted for the noise analysis. The shunt stays: with the nodesets
but without it (four points of a scratch free run at the same corner and band), three of four points
still needed gmin stepping, and at two of them source stepping failed too and only ngspice's
transient operating point found them; the shunt's effect on those points' noise was below 0.13 %.
Same driver run with the fix (`--out build/noise-dev2`, 2026-12-19): no point needed gmin or source
stepping, 24 decks in 7 s. The budget still fails on any "failed" line, and it logs how many points
needed stepping.

**Seen next, in the pump's deck** (pump_noise of benches/lib/noise_budget.py; `signoff sim
signoff/rotrak.toml model --corner tt --at ndiv=24 --out build/m-model-tt24` on main after the
select gate's selm and lock_sense's comparison sign, 2026-12-21 20:41 to 20:51 UTC): the model's
pump code came out 58 (52 in the CI run on a78f7f0), and the deck's second operating point (UP
alone, after `alter Vdn dc = 0`) logged "Warning: singular matrix: check nodes xcp.pd and
vdd#branch" before dynamic gmin stepping completed; the budget took the warning as a failure,
so jitter_ps was not printed. The point's UP current, 29.8 uA, is the code's 58 x 0.5 uA within
3 %, the range the budget checks. **Fix.** The pump's deck allows that warning as the ring's
decks do; a "failed" stepping or any other sign of failure still fails it.

**Seen again** (the model bench at tt, N = 24 with the band search's count of 85: band 5, the
lock at 0.346 V; `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=24`, 2026-12-24
00:48 to 01:20 UTC; the same failure in the `.ci/run` on a clean clone of 7ec72eb, 2026-12-23,
with the band search at flo and the lock at 0.346 V): bias point 2 (phase 0.083) from its nodeset
ended outside the rails (xring.xb2.bb1 at -7.9e15 V), and without the nodeset ngspice's dynamic
and true gmin stepping failed and its source stepping completed, with every printed node within
the rails (bb1 at 0.69998 V, the off bits' x_i between 0.15 and 0.63 V); the budget stopped on
the "failed" line.

**Fix.** A gmin stepping that fails is no failure when a later stepping of the same cascade
completes (noise_budget.stepping_recovered) and the point lies within the rails (dc_outside);
a cascade that ends on a failure, a point outside the rails, or a missing spectrum still fails.
The source-stepped solution is the circuit's (above: the same noise within 1e-6 as the
nodeset's solution at point 2 of 2026-12-19).
