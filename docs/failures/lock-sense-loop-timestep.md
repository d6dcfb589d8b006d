# The closed loop at ff, N = 16 stops at lock_sense's flag: "Timestep too small" at ld_up

**What failed.** In the CI run of 2026-12-19 on commit "Loop bench: 110 minutes before signoff
stops it ..." (`.ci/run` on a clean clone, 20:45 UTC), the loop bench at ff, N = 16 stopped in
its closed run at 22.07 ns (2.07 ns after the release, the loop acquiring) with "Timestep too
small ... trouble with node ld_up" (closed0.log of that run), so the rows lock, spur, power,
step_match and static_phase got no figure there. The other closed runs of that CI run passed
this point (tt, ss and ss_cold at N = 16 at the same 5 ps max step).

**Cause** (from the failing node and circuits/lock_sense.sp's topology; the inner nodes were
not saved in that run): the lock_sense block of this stop (each channel latches its own PFD
edge and a gate delay later samples the other's) decides, in each injection, whether the
other PFD edge came within that delay. While the loop acquires the error sweeps through the
threshold, and a cycle whose error sits at the threshold leaves the flop metastable; at ff with
the loop bench's 5 ps max step the integration of that regeneration failed, as rc_cal's idle
comparator's did before (docs/failures/rc-cal-idle-metastable.md). The block bench of lock_sense
samples its edges at 1 ps steps and did not meet it.

**Fix.** Not made in this stop (signoff/pending, rotrak:spec:lock). Candidates: a flop whose
regeneration the simulator can follow at the loop's step (a keeper that resolves a balanced
state within a few ps, or a sampling edge that cannot coincide with the threshold), or a
smaller max step at N = 16 (3.33 ps, as at N = 24: about 1.5 times the time points of the
closed run).

**Later finding** (2026-12-20, docs/failures/lock-sense-trap-node-order.md): the cause above is
wrong. ngspice names the first node in its order that has not converged; with the flags' load
capacitors moved in the deck it names a node of the bias at the same instant, and with lock_sense
replaced by a stand-in with no transistors the 5 ps run still traps (13.87 ns) at a PFD event. No
flop of lock_sense is deciding at 24.19 ns: the trap is the kit's step trap at the long select
windows of ff, N = 16, not a metastable flop.
