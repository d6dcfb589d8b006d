# Ring output swing at the fast end at ss: the output buffer stops crossing mid-supply

**What failed.** In the CI run of 2026-12-19 on commit "Pending list for the corners stage"
(`.ci/run` on a clean clone), the loop bench at ss, N = 24 stopped before the closed loop with
"no rising crossing of 0.3325": the sequencer's band (band 0, 6.456 GHz at the forced mid, +7.6 %)
was measured, but the free run with the filter forced low (flo, 0.286 V) gave no output edge.

**Figures** (that run's deck free_b0_flo rerun by hand with more nodes saved, ngspice, the
corner's header; after 8 ns): the ring's `out` swings 0.001 to 0.490 V and `fb` 0.074 to 0.558 V,
and the buffer's `clk_out` only -0.009 to 0.307 V, under mid-supply (0.3325 V). With the filter
forced high (fhi) the same band gives `out` 0.001 to 0.533 V and `clk_out` up to 0.533 V (82
edges in 15 ns).

**Cause.** The band plan of the corners stage (circuits/ring.sp, starved_inv.sp) made the ring
four times as wide with a large unstarved floor, so band 0 at ss runs near 6.5 to 7 GHz; there the
rising edge of `out`, the starved one, has no time to reach the supply before the unstarved
falling edge comes, and at the low end of the control range `out` peaks under 0.5 V. The output
buffer's first inverter (outbuf.sp, sized for a full-swing input) then gives a runt. The osc bench
measures frequency on `out` itself, which still crosses mid-supply, so it did not see this.

**Fix.** Not made in this stop (signoff/pending). Candidates: keep band 0 at ss off the fastest
end (the band plan's margin at the top), a buffer whose first stage has its threshold at the
middle of `out`'s swing, or a ring whose output stage is not the starved one.
