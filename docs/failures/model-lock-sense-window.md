# Loop model: the lock sense's sample did not complete before sel fell, and ld_cmp stuck at mid-supply

**Seen.** `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=24` on the branch of the
issue "A model that takes every parameter from its corner" (a87baa4, 2026-12-22 17:51 UTC): the
bench failed on "the lock flag falls before the step". The bench's cold-start deck (cold24/cold24.sp), run again
alone in ngspice with ld_cmp, ld_up, ld_dn, up, dn and sel saved: the loop was in lock (e_k -0.4 to -2.2 ps from
3640 ns on), but ld_cmp decayed from full swing to vdd/2 over the first 20 windows after the
release and stayed there, so the lock detector counted every window as one without a comparison
and dropped the flag at 3982 ns.

**Cause.** pfd.va's lock sense samples on its gated clock (ref AND sel, delayed by two lags of
dlsu / 1.678 each). With the measured select gate (selgate.va's release lag trel) sel fell 45 to
63 ps after the reference edge, and the measured dlsu (36.9 ps at tt) put the sampling flops'
slave threshold (0.65 of the delayed clock) later than that: the gated clock fell with sel before
the delayed one reached 0.65, so no slave ever took its master's value, and the toggle ld_cmp,
left between its two latches, went to its mid-point. The transistor lock_sense latches its own
PFD output's edge for the window and samples a gate delay later, before its precharge, by
construction (circuits/lock_sense.sp).

**Fix.** pfd.va latches each side's gated clock (lcu, lcd: set by it, decaying over tlr = 300 ps
once both it and sel are low), and the lags take the latched clock. While sel is high the latched
clock rises with the gated one, so the thresholds that benches/lib/model_pfd.py solves dlsu and
dlsd to (with sel held high over the sample) are the same; after sel falls the sample completes.
The same deck then kept its lock flag to its end, ld_cmp toggling in every window.

**A first fix that failed.** The latched clock first decayed over a fixed 300 ps once it and sel
were low. In the model bench's PFD solve (benches/lib/model_pfd.py, comparisons 0.45 ns apart,
sel low for 130 ps between them) it had not decayed by the next comparison: the solve's premise
cycle at +40 ps read ld_dn = 1 and the bench failed ("model PFD 1: at dt +40.00 ps (up) ld_up,
ld_dn read (1, 1), not (1, 0)", `signoff sim signoff/rotrak.toml model --corner tt`, 2026-12-22
18:05 UTC, all three runs). The latch now clears as soon as sel is low and the sample's slave has
opened, which holds in both decks (the same command, 18:11 UTC: every run met its rows).
