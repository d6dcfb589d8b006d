# osc bench at ss: a free run stopped by the kit's step trap at its stop time

**What failed.** In the CI run of 2026-12-19 (`.ci/run` on a clean clone, commit "Loop bench:
110 minutes before signoff stops it ..."), the osc bench at ss stopped at band code 17: ngspice
reported "Timestep too small" at time 16.1946 ns, the deck's stop time (max step 2 ps, trouble
at vb4#branch), so the rows band_low, band_high and band_overlap had no figure at ss. The same
bench had passed at ss before the select gate's fast set and the output buffer's new first
stage, which changed the ring's loads a little.

**Cause.** The ASAP7 step trap of the tool notes ("Chains of six or more ASAP7 stages abort with
'Timestep too small' ... a 2 ps max step works"): here at 2 ps, on the last breakpoint, with an
edge of the ring in progress. The same deck run by hand at a 1 ps max step (ngspice, that run's
header and cells, 2026-12-19) reached its end.

**Fix.** benches/osc.py (measure_code): a free run that fails with "Timestep too small" is run
once more at half the max step; a second failure stands. Decks that do not fall into the trap
run as before. The osc bench alone at ss on that commit with the fix (`signoff sim
signoff/rotrak.toml osc --corner ss`, 22:00 to 22:25 UTC): band_low 1.014 GHz, band_high
6.932 GHz, band_overlap 52.89 %, met.

**Later (2026-12-20).** The retry at half the step was replaced, with the osc bench's coarser
steps, by a retry at 3/4 of the step and then at half of that, the failed logs kept
(docs/failures/osc-step-cap-6ps.md).

**Later (2026-12-20, the handling of every bench).** One retry only, at half the step
(spice.run_trap_retry); a second fall fails the bench (docs/failures/step-trap-cause.md).
