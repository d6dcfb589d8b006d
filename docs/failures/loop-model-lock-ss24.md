# loop bench at ss, N = 24: the behavioural model is not in lock before the step

**What failed.** `signoff sim signoff/rotrak.toml loop --corner ss --at ndiv=24 --out
build/swing-loop-ss24` (main's ring, mux and select gate, the output buffer of
circuits/outbuf.sp with the skewed first stage, 2026-12-19, 18:47 to 20:24 UTC): the transistor
loop locked (second closed run, in lock from 102.1 ns after release to the step at 337 ns), then
the model's step run, from the same presets (band 0, pump code 42, trim code 2), stopped the
bench with "the model is not in lock before the step (lock window of 84.0 ns is shorter than
158 ns)". The bench exited 1 and printed none of its figures.

**Figures.** The model's block measurements in that run: filter forced lo / mid / hi 0.2892 /
0.3809 / 0.4719 V, poles -1.2854e8 +- j9.2553e7 rad/s; pump code 1 0.494 / 0.495 uA, code 63
29.56 / 29.59 uA; ring checks band 21 at 0.3351 V +0.594 %, band 13 at 0.4264 V +2.681 % (fit
against measured).

**Cause.** Not analysed in this run. The model's timeline is the transistors' (the step at
337 ns, after the later second run, and it asks for lock from 158 ns before it): the model came
into lock 84 ns before the step, about 130 ns later than the transistors. A possible reason, not
checked: band 0 lies +7.39 % above the target at mid, so the control must travel far from mid,
and the model's lock time at ss may differ from the transistors' more than the bench allows for.
The output buffer is not in the model's path (the model's ring is fitted on
`out`).

**Fix.** Not made (benches/loop.py and benches/lib/model_loop.py were outside this work).

**Seen next.** With the loop bench's spur record moved to 120 ns after release (one closed run,
the step at 345 ns) and the three-count pump code, the CI run of 2026-12-19 (commit "Loop bench:
110 minutes before signoff stops it ...") gave the model's step at ss, N = 24 and step_match
4.87 %: the model was in lock before that later step. The bench also no longer loses the
transistor figures when the model's step fails (benches/loop.py: step_match alone is then not
printed). The cause of the model's later lock in the run above was not analysed.
