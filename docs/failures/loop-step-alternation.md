# The transistor loop's step response alternates from cycle to cycle: step_match fails at tt, N = 16

**What failed.** Loop bench at tt, N = 16 (`signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=16`, a worktree at commit "rc_cal: the comparator's tail gated by en, ...",
2026-12-19, 18:30 to 19:37 UTC; the first run at tt, N = 16 that got past rc_cal's comparator):
locked (62.2 ns after release), spur -27.43 dBc, static phase 5.12 ps, power 0.356 mW, and
step_match 45.46 %: after the 20 ps reference step the transistors' output phase per reference
cycle read 1.42, 29.13, 13.74, 24.01, 17.81, 21.79, 19.28, 20.83, 19.82, 20.38 ps (cycles 0 to 9
after the step), the model's 1.26, 20.04, 20.48, 21.02, 21.43, 21.64, 21.61, 21.43, 21.14,
20.82 ps. The largest difference, 9.09 ps, is in cycle 1.

**Cause** (read from those figures and from the hand-back bench's runs): the transistors'
deviation from 20 ps alternates in sign and decays by about 0.65 a cycle (+9.1, -6.3, +4.0,
-2.2, +1.8, -0.7 ps), the same ratio that the hand-back bench found in the injected ring at a
fixed control with an early release (docs/failures/handback-early-release-alternation.md,
handback-sharp-release.md): the level of `fb` at the hand-back carries a part of each cycle's
phase error into the next with the opposite sign. The loop's filter and pump cannot make such an
alternation (the loop's bandwidth is 25 times below the reference), and the model, whose ring
takes the injected edge cleanly, has none of it: so it is the injection, not the loop.

**Fix.** Not made: the select gate and mux of the spur work change the hand-back's timing
(docs/failures/ring-wide-handback-spur.md, attempt 2); the CI run after them gives the figure
(signoff/pending, rotrak:spec:step_match).
