# mismatch bench: replaying out's own waveform as the fb stage's input collapsed the swing

**What was tried.** The rebuilt slice of the mismatch bench (benches/mismatch.py) opens ring.sp at
its fb stage's input and drives that input from an ideal source, outd (docstring). In the ring,
`out` is not a full-swing square wave: its rise is the starved stage's slow ramp, and it peaks
below the supply. On the nominal slice at tt (band 6, pump code 30, control 0.3812 V, the bench's
own presets; `.venv/bin/python benches/blocks/static_slice.py --header H --band 6 --vctrl 0.3812
--code 30 --out DIR`, H the tt header of a signoff run, 2026-12-20), with outd a trapezoid of
15 ps edges, `out` rose with a 20-80 % time of 87 ps, fell in 28 ps and peaked at 0.53 to 0.56 V
against 0.70 V. So outd was made to replay `out`'s measured waveform: each calibration run sampled
`out` over the ring period before its falling crossing in the natural cycle (4 ps steps) and the
next run's outd repeated that period twice before each measured edge, until outd and `out` agreed.

**What happened.** The iteration did not settle; it collapsed. Run 1 (trapezoid): `out` peaked at
0.561 V. Run 2 (outd = run 1's `out`): `out` peaked at 0.400 V, 40.6 % of vdd away from outd
somewhere in the period, and outd's fall to fb's rise grew from 35.8 to 54.4 ps. Run 3: fb no
longer crossed mid-supply near the first reference edge, and the run failed.

**Cause (as far as seen).** The slice forces the period (outd's two periods before each edge are
TREF / N apart) and the phase (outd's fall is placed for the target fb time), and each measured
edge follows some 3.5 ns of rest with only two periods of outd before it. A weak, slow outd does
not pull `fb` fully low in two periods from rest, so `fb`, `y` and `out` swing less in the sampled
period, and the next run's outd is weaker again: the open slice has no restoring force on the
swing, where the closed ring's own limit cycle has. Not separated further (more periods before
each edge, damping of the update, or a closed ring with chosen reference edge times were not
tried).

**Fix (kept).** outd stays a full-swing trapezoid with 15 ps edges, and only its timing comes
from the slice's own `out`: the high time (outd's rise to `out`'s fall) and the delay from outd's
fall to `fb`'s rise are calibrated on the nominal slice until neither moves by more than 1 ps
(calibrate() in benches/mismatch.py). The fb stage therefore sees a sharper, fuller input than in
the ring: a stated assumption of the slice, checked only through the nominal e against the
closed loop's static phase at tt (benches/mismatch.py, docstring, "Measured").
