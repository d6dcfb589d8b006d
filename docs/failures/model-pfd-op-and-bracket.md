# model: the PFD's measurement stopped twice on the steering pump at ff

**Seen.** With the steering pump (circuits/cpump.sp, docs/failures/cpump-steering-servo.md) the
model's measurement of the PFD and lock sense (benches/lib/model_pfd.py) stopped at ff twice:
1. The loop bench at ff, N = 16 (`signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=16`
   in a scratch worktree of main with the pump of branch i29-pump, 2026-12-23 07:23 to 07:55
   UTC): "the model's step failed: transistor PFD: ld_dn's last bracket 8.703 .. 9.056 ps, wider
   than 0.25 ps", so step_match was not printed.
2. The `.ci/run` on a clean clone of c6ed2f1 (2026-12-23 07:56 to 08:41 UTC, stopped in its
   faults phase once its spec group had failed): the model bench at ff (all three runs) and the
   loop's model step at ff, N = 16 and 24: "ngspice reported 'singular matrix' on .../pfd_op/op.sp".
   The log held two singular-matrix warnings inside one dynamic gmin stepping ("check node
   xrb.rb", "check node n.xrb.npc#t") and then "Dynamic gmin stepping completed": the operating
   point had converged.

**Cause.** 1: the search's target brackets are 0.25 ps wide, but the cycles' own offsets spread a
bracket in measured dt (0.353 ps there) past RES + DT_SLACK (0.30 ps). 2: spice.check_log took a
singular-matrix warning as resolved only when as many steppings completed as warnings were
printed; one stepping may print several.

**Fix.** 1: up to two runs more (EXTRA_HALVINGS, a fixed count) halve a bracket that is still
too wide in measured dt; a bracket still too wide after them fails as before (tests of both in
tests/test_model_pfd.py). 2: spice.singular_resolved: a completed gmin stepping resolves every
warning since the last completed one; a failed stepping, or a warning with no completed stepping
after it, still fails (tests/test_coredeck.py, the log of 2 as a case). The model bench at ff
(`signoff sim signoff/rotrak.toml model --corner ff --at ndiv=16` on d3514d4, 2026-12-23 08:43 to
08:55 UTC, beside fifteen design runs) then ran to its figures (bandwidth 10.62 MHz, cold start
3.728 us, step settle 53.09 ns).
