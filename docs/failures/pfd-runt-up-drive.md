# The pump's UP switch was driven by a runt: a static phase error of 8 to 10 ps

**Symptom.** The first closed transistor loop locked at tt in both modes with e_k steady at +7.8 ps
(N = 16) and +9.5 ps (N = 24) (`.ci/run` on a clean clone, 2026-12-19): 0.5 ps inside the lock
tolerance at N = 24, the static_phase stretch row missed in both modes, and a spur of -26.9 dBc at
N = 24.

**Cause.** A scratch closed-loop run at N = 24 that saved the ring's and the PFD's nodes (band 8,
pump code 17, 2 ps max step to 90 ns after release, then over 200 steps a cycle for 12 ns;
2026-12-19; a scratch script that called benches/loop.py's deck functions, not kept in the
project) split the error into its parts, at mid-supply crossings and relative to the reference
edge in lock: `fb` crossed 8.5 ps before the reference; the mux passed the reference edge (6 ps
rise) to `y` in 8.9 ps and the starved `fb` edge (about 65 ps rise) in 21.7 ps; the PFD's DN began
31 ps after `fb`, its UP 16 ps after the reference; UP lasted 28.5 ps and DN 22 ps. The slow `fb`
edge delays both the mux and the PFD, by similar amounts (12.8 and 15 ps), so those nearly cancel.
What is left is the PFD and pump pair: with sharp, simultaneous inputs its net charge was DN, so
the loop settled with UP about 9 ps ahead. The PFD drove the pump's UP switch (a pmos, gate
`upb`) with `ubi` through a transmission gate, and `ubi` is a runt: the reset comes before the
three-high evaluation stack has pulled it down, so `upb` reached only about 0.16 V, while the DN
switch had a full-swing inverter output. The PFD bench measured `up` and `dn` widths at their
inverters, where both look alike (offset 0.2 ps), so it did not show this; the pump bench drove
ideal pulses.

**Fix.** Full-swing drives with the same number of stages from each cell: `upb` = NOT `up` (a
second inverter), `dn` = NOT `dbi` through an always-on transmission gate (a non-inverting stage
with about an inverter's delay), sizes chosen on a new PFD + pump bench
(`benches/blocks/pfd_cpump.sp`) that measures the net charge against the input time difference
with the real pair: the difference for zero charge at code 17 went from +8.98 ps to -0.67 ps
(+1.90 ps at code 8, -2.13 ps at code 40).

**Result.** The closed loop with the new PFD (`signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=16` and `--at ndiv=24`, run side by side, 2026-12-19): N = 16 in lock 26.1 ns after
release, static phase 1.79 ps, spur -40.84 dBc; N = 24 in lock 14.1 ns after release, static phase
1.37 ps, spur -35.30 dBc (same presets: band 21 / 8, pump code 17).
