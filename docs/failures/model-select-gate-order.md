# Loop model: the select gate model's release misses the transistor's in the other input orders

**What failed.** model/selgate.va with one first-order lag on each output (benches/lib/model_sel.py,
model_params) was fitted to the transistor gate's delays in the order of lock (comparison A:
fb, then refs, then out): set, sel's release from out and selm's release from refs each within
0.3 ps at tt, ss, ff, ss_cold and tt at 0.30 fF. In the two other orders of the same bench the
fitted model misses the transistor by several ps (model minus transistor, ps):

| corner | sel from refs (B) | selm from refs, refs after out (B) | selm from fb (C) |
|---|---|---|---|
| tt | +0.88 | +3.44 | -7.98 |
| ss | -4.71 | +4.32 | -5.55 |
| ff | +0.88 | +3.02 | -8.08 |
| ss_cold | +4.55 | +3.93 | -10.36 |
| tt, 0.30 fF | +2.17 | +4.68 | -10.20 |

(`signoff sim build/h.toml probe --corner C --out build/p-C`, build/probe.py calling
model_sel.measure and model_params; also `-D wire_ff=0.30` at tt; 2026-12-22.)

**Cause.** The transistor's release depends on which input is the later one: sel's stack has out
next to the latch node and refs at the foot, selm's h stage has refs next to h and fb in the
middle, and in B selm also falls through sel's own reset (selm = NOT(hb OR (sb AND xb))). The
model's reset is one smooth AND of the inputs at vdd/2 followed by one lag, so its delay is the
same from either input but for the slew of that input (its tanh window acts early on the
ring's slow starved rises of out and fb, which is why the model's selm from fb comes early).

**Fix.** None made: the fit is to the order of lock, where the loop spends its injections. A
per-input lag before the reset AND (refs and out for sel, refs and fb for selm) would fit the
B and C orders too; not tried.
