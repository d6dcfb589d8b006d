# Loop model: the lock sense's sample did not complete before sel fell, and ld_cmp stuck at mid-supply

**Seen.** `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=24` on the branch of the
issue "A model that takes every parameter from its corner" (a87baa4, 2026-12-22 17:51 UTC): the
bench failed on "the lock flag falls before the step". The cold-start deck, run again by hand
with ld_cmp, ld_up, ld_dn, up, dn and sel saved: the loop was in lock (e_k -0.4 to -2.2 ps from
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
