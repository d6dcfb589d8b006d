# Loop model: the select gate lost late sets and set on a falling clock

**What failed.** The first runs of the loop model with the real logic (benches/model.py's deck
builders, tt header, N = 24, band 7 and 8, 2026-12-19; scratch runs of
benches/lib/model_deck.py's preset and logic decks, not kept) ended free-running: after an
overshoot of the acquisition to the slow side the ring ran at 5.974 GHz with no injection
(e_k about 0, every tenth reference cycle holding 23 output edges, vctrl frozen at 0.3938 V),
while the logic's lock flag rose (lock_sense's flags stay 0 when nothing is injected, as
docs/registers.md warns). With the first fix, the loop locked in a wrong state instead:
e_k stuck at -48 ps, `sel` rising twice a cycle.

**Cause.** Two faults of model/selgate.va, the model's select gate (a master-slave flip-flop of
smooth latch nodes):
1. Its reset (ref AND out) cleared the master as well as the slave. When the reference comes
   before `sel` (a slow ring), the set at y's rising edge meets ref AND out high and was lost for
   the whole cycle; the transistor gate (circuits/sel_gate.sp) keeps its set path on while clk is
   high, so `sel` rises late, once `out` has fallen, and the PFD's UP still starts from it.
2. Master and slave were transparent on one threshold of the clock (vdd/2), so while `y` fell
   through it both were half open and D (last) reached `sel`: a set on the falling clock, at the
   natural edge, one ring cycle early.

**Fix.** The reset acts on the slave only; master and slave see the clock through thresholds
0.35 vdd and 0.65 vdd, never open together (the same in model/pfd.va's flip-flops, where both
clocks pass one identical lag, so the thresholds add no UP/DN offset). The preset-code model
then locks at N = 24, band 7, pump code 19 in 118 ns after release (e_k within 0.5 ps), and the
logic's cold start locks with injection (benches/model.py, tt, 2026-12-19).
