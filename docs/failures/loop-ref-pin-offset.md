# Loop bench: the reference pin lags the grid behind the clock buffer's resistance, and the premise check failed

**What failed.** `signoff sim signoff/rotrak.toml loop --corner ss --at ndiv=24 -D wire_ff=0.30
--out build/loop-ss24-w30` (branch i18-hb, commit "sel_gate: the mux's own select line selm ...",
2026-12-21 18:42 to 19:14 UTC, beside one other simulation of this branch and others of other
work) ran its closed loop to the end (130.1 k time points in 1648 s; in lock in the lock part and
after the step) and then failed: "the reference edges before the step lie 0.81 ps off the grid,
not 0". The check (benches/loop.py, check_steered) wanted the edges within 0.5 ps of the grid.

**Cause.** Since the commit "refbuf: the core's own reference input ..." the bench drives the
core's `ref` pin through the measured output resistance of the kit's BUFx4f (about 1.08 kOhm at
ss) into the pin's load (refbuf's 6 + 6-fin input inverter and the pin's wire). The bench reads
the reference's edges at the pin (where e_k is taken), and they now lie a fixed RC delay after the
ideal source's grid: 0.81 ps at ss, 0.30 fF (the first edge of that run's cycles.csv: 10.0008 ns
against 10.0000). The change of this branch does not touch the pin's load, so main's loop would
fail the same check there (main's loop was not run). The delay in this branch's later runs
(ref_offset_before_ps): 0.64 ps at ss, N = 24, 0.15 fF, 0.64 ps at ss_cold, N = 24, 0.30 fF, 0.41
ps at ff, N = 16, 0.15 fF, so the old check would have failed the first two as well.

**Fix** (benches/loop.py, tests/test_loop_checks.py): the edges before the step must lie within
REF_PIN_TOL_PS = 2 ps of the grid (the pin's own delay, about 2.5 times the largest seen), and the
edges after the step 20 ps +- 0.5 ps later than those before it (the step itself, as before). The
tests give a good run with a 0.8 ps pin delay, and fail one with 5 ps or -3 ps before the step, and
with a 0.8 ps delay and a step of 19.2 or 20.8 ps.
