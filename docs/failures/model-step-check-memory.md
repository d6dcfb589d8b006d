# Model bench: with the measured memory, the step check against a memory-free linear loop missed 10 %

**Seen.** `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=16` on the branch of the
issue "A model that takes every parameter from its corner" (a87baa4, 2026-12-22 17:51 UTC): the
model locked and took the 20 ps step, and the bench failed on its own check, "the linear loop's
step response differs from the model's by 10.63 % of the step, more than 10 %" (step_16.csv: the
model's first e_k after the step -21.91 ps against the linear loop's -20.00, its second +2.30
against ~0). The run before the measured memory gave 1.75 % (the .ci/run on 4dc6fed).

**Cause.** The linear loop (model_figs.error_response) takes the injected edge to follow the
reference at once: a one-cycle pulse of the step. The model ring now has the transistor's
memory (osc.va mem, m = 0.10 at tt, N = 16): the kicked cycle is longer by about m of the step
and the next one carries the opposite sign.

**Fixes.** First the memory alone, e_k = e0_k - m e_{k-1} (the same command, 17:58 UTC): 9.54 %,
still at the limit, since the transistor's kicked cycle is 1.053 of the step, not 1 + m. Then the
transistor ring's measured response itself (benches/lib/model_ring.py's kick run, x / KICK:
+1.053, -0.106, +0.017, -0.002 at tt, N = 16), convolved with the memory-free sequence
(model_figs.with_injection): 5.2 % at tt, N = 16; 0.6 to 6.3 % over the twelve runs of the
.ci/run on 6a045e8. What is left is the model's own kicked cycle (about 1 + m: 1.105 at tt,
N = 16) against the transistor's 1.053.
