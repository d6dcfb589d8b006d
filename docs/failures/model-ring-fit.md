# Loop model: the ring's fitted frequency was 1 to 2 % off between the measured points

**What failed.** model/osc.va's period T(band, vctrl) is fitted to the transistor ring's free
runs (benches/lib/model_meas.py, ring_meas: bands at the filter's three forced levels). With the
bits taken as additive (T = T0 + sum of single-bit increments) band 31 came out 1.9 % slow
against its measured 3.2493 GHz at mid control; with a parabola in T between the levels, the
tuning curve was 0.9 % off halfway between the mid and high levels (band 13 at 0.4475 V: fit
5.4519 against 5.4352 GHz measured; band 0 there: 9.4515 against 9.3656 GHz); with a parabola in
f, 1.6 % off halfway between the low and mid levels (band 21 at 0.3505 V). The band search
resolves 1.25 % a count.
Runs: the bench's block measurements (ring_meas) at tt, 2026-12-19, and one scratch run of
ring_meas with all 32 bands at mid control (1 ns segments).

**Cause.** The bank is sublinear (the bits do not add up: band 31's period is 4.8 ps short of
the sum at mid control), and the tuning curve bends more than a parabola in T or in f
follows across 0.30 to 0.50 V. A first sublinearity term, fitted on band 31 but applied to the
single-bit bands too, put band 16 0.7 % off at a point it was fitted on.

**Fix.** T = T0 + D - g D^2 with D the sum of the bits' increments, solved self-consistently so
that every fitted band (0, 1, 2, 4, 8, 16, 31) is exact at each level; log(1/T) as the parabola
between the levels. All 32 bands at mid control now lie within 0.10 % of their measured
frequencies; the check points between the levels within 0.46 % (band 21 at 0.3505 V) and 0.22 %
(band 13 at 0.4475 V). The band search and the Kd counts run at the forced levels, where the fit
is exact up to the bits' sublinearity; the points between the levels bear on the lock point and
on Kd in lock only.
