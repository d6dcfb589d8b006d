# Loop bench: a fine-step part moved the figures instead of refining them

**What failed.** To make the closed-loop run cheaper, the loop bench ran at a coarse max step
(3.3 ps, 50 steps a cycle at 6 GHz) and made the step fine (a step pacer, 200 steps a cycle) only
over the 17 reference cycles where the spur, the static phase and the hand-back pattern were
taken, just before the 20 ps reference step. In that part the figures moved away from those of a
fine reference run instead of towards them, and the step response that followed carried a
transient of its own.

**Figures** (tt, N = 24, the design of 2026-12-19 before the corner repairs, presets band 8, pump
code 18; `signoff sim` with a throw-away configuration that ran `benches/loop.py` with the options
named, one run each, on the loaded shared machine):

| run | spur (dBc) | mean e_k in the last 16 cycles (ps) | mean e_k, 100 to 230 ns (ps) | injected period in the pattern (ps) | time points | wall time |
|---|---|---|---|---|---|---|
| reference: 1.5 ps max step, 400 steps a cycle in the part | -34.35 | 1.10 | 1.43 | -1.07 | 535.8 k | 117 min |
| 3.3 ps, 200 steps a cycle in the part | -31.81 | -0.21 | 1.20 | +0.10 | 251.8 k | 51 min |
| 3.3 ps throughout | -34.15 | 1.19 | 1.20 | -1.14 | 186.4 k | 48 min |

The output's phase per reference cycle after the step (mean over each cycle's 24 edges against an
ideal grid, from the runs' output edges, by a scratch script not kept in the project): the run at
3.3 ps throughout lies within 0.43 ps (2.1 % of the step) of the reference; the run with the
200-step part overshot by 2 ps more, because the part ended at the step.

**Cause.** The simulated loop's operating point depends on the max step by about a picosecond of
static phase; at a change of step the loop moves to the new operating point with its own time
constants (tens of ns), so a part of 17 cycles sees the loop moving, and a step response that
begins at such a change carries that move. Why the 200-step part moved the operating point by
1.4 ps while the 400-step part of the reference moved it by about 0.3 ps was not found.

**Fix.** One max step for the whole run, 50 steps a cycle of the output (3.33 ps at N = 24, 5 ps
at N = 16), checked against the reference run above: spur +0.20 dB, static phase (mean e_k over
100 to 230 ns) -0.23 ps, hand-back pattern peak-to-peak +0.22 ps, power +0.1 %, step response
2.1 % of the step. The fine part stays an option of the bench (`--fine-steps`) for design checks.
