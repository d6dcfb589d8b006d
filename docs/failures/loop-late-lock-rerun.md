# Loop bench: a loop in lock just after the spur record's start was run twice

**What failed.** Loop bench at tt, N = 16 (`signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=16`, commit "rc_cal: the comparator's tail gated by en, ...", 2026-12-19): the first
closed run (spur record from 60 ns after release) read lock 0, "lock window of 200.0 ns is
shorter than 200 ns": the loop came into lock 62.2 ns after release, after the record had begun,
so the window from lock to the step was a hair under 200 ns; the bench then made the whole run
again with everything later (28 + 23 min of closed run, instead of 28).

**Cause.** The spur record's start (ACQ_NS = 60 ns) was shorter than the lock times met at the
corners (62 ns at tt, N = 16; 102 ns at ss, N = 24 in a helper's run of the same week).

**Fix.** benches/loop.py: ACQ_NS = 120 ns, about 10 % more closed run, no second run. In the CI
run of 2026-12-19 every loop that locked (38 to 70 ns after release) did so in one closed run.
