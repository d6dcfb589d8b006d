# Loop bandwidth off its limits at ff and ss_cold after the logic's trim

**What failed.** The model's closed-loop bandwidth after the real logic has set the pump code
(row bandwidth, 7 to 13 MHz) came out at 14.94 MHz at ff and 5.41 MHz at ss_cold, N = 24; tt gave
12.16 MHz (N = 24) and 10.48 MHz (N = 16), ss 7.95 MHz (model bench, `signoff sim
signoff/rotrak.toml model --corner C --at ndiv=24`, 2026-12-19, on the design before the band plan
of the corners stage; the CI run's figures on the present design are in the README).

**Cause.** The pump code makes alpha = Kp Kd N its design value only through Kd N, which the logic
measures from the two counts; it takes the pump's current per step as 0.5 uA and the filter's
gain as designed. At the corners neither holds: the pump's step follows the beta-multiplier bias
(about 1/R^2, R x1.15 at ss and ss_cold, x0.85 at ff, and the devices' own spread: 0.37 uA a step
at ss_cold), and the integrator's gain follows 1/cscale (the filter trim moves R only: the fitted
gain is -11.5 % at ss and +13.2 % at ff, circuits/lpf.sp). alpha came out 2.41e-5 at ff and
1.42e-5 at ss_cold, against 2.0e-5, and the bandwidth moves with it.

**Fix.** Not made yet (signoff/pending, rotrak:spec:bandwidth, attempt 1 of 3). Candidates: a pump
reference current that tracks the filter's capacitor over its resistor, so that Icp / Ctot tracks
1 / (R C), which the RC calibration already sets; or a calibration step of the logic that measures
the pump's charge on the replica's capacitor against the reference period and folds it into the
code.
