# mismatch bench: the first period's excess F moves with the step sequence by as much as its spread over the seeds

**Seen.** Two full runs of the mismatch bench at tt on the same circuits, one before and one after
the flag cycles came into the slice run ("mismatch bench: no run read the lock-sense flags on a
die with mismatch", its section "Figures against the bench before": build/mm-old and
build/mm-flags, 2026-12-23 05:59 to 06:35 UTC). The flag cycles' sources and the run's halt leave
the circuit and its inputs up to the halt as they were, but change ngspice's step sequence. Per
seed, z moved by -0.046 to +0.024 ps and e by -0.046 to +0.073 ps, but the first period after the
natural edge (p_nat) by -0.259 to +0.347 ps and F by -0.245 to +0.207 ps, against an F sigma over
the seeds of 0.150 and 0.178 ps in the two runs; the spur that F and e give moved by up to 5.5 dB
in the seeds whose e is small (seed 6: -56.55 against -62.05 dBc).

**Cause.** F is the difference of two periods of about 165 ps (the first period after the
injected edge and after the natural one), each between two clk_out crossings in the closed ring,
taken at the slice's 20 ps maximum step with chgtol = 1e-17 ("mismatch bench: 31 minutes a run,
most of it in 0.3 ps steps that a step pacer forced"): that step was judged on z and e (within
0.1 ps of the paced run), not on these periods, whose error is some tenths of a ps.

**Fix.** Not made here (the task was the lock flags); F's and the per-seed spur's figures are to be
read with this error, static_phase_ps not (e and z move by less than 0.1 ps). What would reach it,
not run: a finer step over the closed ring's first period only (a pacer in those windows), judged
on F against a fine reference run, at the cost the step note above measured for pacers.
