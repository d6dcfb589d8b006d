# Loop model: the ring's T/20 pace while the lock flag is set loses the lock

**What was tried.** To make the model bench's mode-change run cheaper (without ndiv; 2.52 M time
points in the CI run of 2026-12-19, 72 % of them at osc.va's T/80 bound while the injection is
on, and of those about four fifths between a lock flag and the next write, where nothing is
measured), the ring model's pace input was driven from the injection and the lock flag (a
Verilog-A helper, fine = inj_en AND NOT locked), so that it stepped at T/20 (kappa20, the free
runs' pace) once the logic's lock flag was set.

**Figures.** In the bench (`signoff sim signoff/rotrak.toml model --corner tt -j 2 --out
build/mc-tt`, 2026-12-20, 00:50 to 01:09 UTC) the mode-change run took 1.57 M time points and
303 s (2.52 M and 588 s in the CI run) and gave the CI run's mode_change_ns (220.012) and lock
flags (180.0 and 220.0 ns after the writes). But a scratch run of the cold start at tt, N = 16
(the CI run's block parameters, the same pace rule, 4.3 us, 2026-12-20) showed the cost: in
the 162 reference cycles after the lock flag e_k spread from -15.3 to +10.8 ps (rms 4.9 ps, mean
0.38 ps) against about 0.5 ps at T/80 (docs/failures/model-step-scatter.md), and the lock flag
fell again. The mode-change run's figures only came out the same because the flag's falls
brought the T/80 pace back.

**Cause.** At T/20 the injected ring's edge moves with where the time steps fall by several ps
(the pace's kappa takes out the free run's systematic error, not that scatter); the lock sense
flags a lead or lag of 10 ps.

**Fix.** Not made: the mode-change run keeps T/80 while the injection is on. A pace between the
two (T/40 gave the same 0.5 ps scatter as T/80 in the preset model, docs/failures/
model-step-scatter.md) would need its own kappa from free runs of osc.va alone; not tried.
