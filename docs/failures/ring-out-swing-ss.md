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

**Not only ss, band 0.** Design runs of the same ring with its core loads and the first cut's
buffer (the circuit of benches/blocks/outbuf_ring.sp, 2026-12-19) found `out` short of the
supply at every band and corner: it peaks at 0.41 to 0.63 V and bottoms at 0.00 to 0.06 V (the
ring deck's sweep of bands 0 to 31 at vctrl 0.28 to 0.53 V, below). The first cut's buffer gave
runts at the fast end at other corners too (clk_out up to 0.49 V at tt band 0 at flo, 0.44 V at
ss_cold band 0 at flo, 0.64 V at ff band 0 at fmid) and, where it crossed, a duty cycle of 8 to
28 %.

**Fix** (circuits/outbuf.sp, header). The buffer's first stage is a skewed inverter, a 1-fin
sram PMOS against a 2-fin slvt NMOS, whose threshold (0.219 to 0.248 V over the four corners,
DC sweeps of the stage) sits at the middle of `out`'s real swing; the rest of the chain is
unchanged. A self-biased, AC-coupled first stage was tried first and not kept
(docs/failures/outbuf-ac-coupled.md). The ring itself is unchanged.

Figures of the fix (2026-12-19):
- benches/blocks/outbuf_ring.sp at tt, ss, ss_cold and ff (bands 0, 8, 16, 24, 31 at vctrl
  0.28, 0.40, 0.53 V, which spans flo to fhi at every corner): all 60 points give one
  full-swing clk_out edge a ring cycle (clk_out reaches both rails in every period);
  duty cycle 37.2 % (ss_cold band 0 at 0.28 V) to 54.4 % (ss band 31 at 0.53 V); delay from
  out's mid-swing crossing 25.5 ps (ff) to 86.9 ps (ss_cold band 31 at 0.28 V). At ss band 0
  at 0.28 V (the failing point): clk_out -0.010 to 0.673 V, duty 39.1 %, delay 52.8 ps.
- The buffer's load on `out` moves the ring's frequency by -0.07 to -0.23 % against the first
  cut (tt band 6 at fmid -0.18 %); power at tt band 6 at fmid 84.4 uW (the first cut 82.5 uW).
- Loop bench: `signoff sim signoff/rotrak.toml loop --corner ss --at ndiv=24 --out
  build/swing-loop-ss24` (main's ring and mux, 2026-12-19, 18:47 to 20:24 UTC) now passes the
  presets: band 0 (6.4432 GHz at mid, +7.39 %), Kd -174.7 ps/V between 0.286 and 0.467 V,
  counts 74.47 at flo and 90.44 at fhi, pump code 42, trim code 2. The first closed run
  (fine part from 80 ns) came into lock too late for its spur record (lock window 160 ns);
  the second (fine part from 132 ns, step at 337 ns, 194.6 k time points, 2527 s) locked from
  102.1 ns after release; spur sidebands -17.53 and -15.55 dBc (the hand-back disturbance,
  docs/failures/ring-wide-handback-spur.md; pattern +17.75 ps at the first position after the
  injected edge, about -1.0 ps at the others, +4.80 ps at the last). The bench then stopped in
  the behavioural model's step run, "the model is not in lock before the step (lock window of
  84.0 ns is shorter than 158 ns)" (docs/failures/loop-model-lock-ss24.md), so it printed none
  of its figures (locked, spur_dbc, static_phase_ps, step_match_pct). The mean e_k over the
  lock window, taken by hand from the run's cycles.csv (cycles with their reference edge from
  122.1 to 333 ns), is -5.5 ps: a reading of the bench's record, not its printed figure.
