# hand-back bench at ff, N = 16, 0.15 fF: stopped on its fine-step premise

**Seen.** `signoff sim benches/design.toml handback --corner ff --at ndiv=16 -D wire_ff=0.15`
in a clean clone of e9aadc3 (main's circuits of 4dc6fed), 2026-12-22 15:37 to 16:04 UTC, beside
thirteen other runs: the injected runs inj0 and inj1 and the three kick runs fell into the kit's
step trap at the 3.30 ps max step and ran again at 1.65 ps (spice.run_trap_retry); the kick runs
logged memory +0.196 (small kick) and +0.144 (20 ps); then the bench stopped: "only 195 steps a
cycle in the fine part" (it requires 0.98 x FINE_STEPS = 196 steps an output cycle there). No
pattern, slack, timing or memory figure was printed: the run gives no figure.

**Cause** (not isolated by a run). The fine part's steps come from the step pacer (PACE_RATIO,
an isolated sine that trap follows at about 7.5 steps a cycle); in the run retried at 1.65 ps the
count came out 2.5 % under the bench's target. Why this run and not the others was not found. The same bench at ff, N = 16, 0.30 fF and at the
other corners met the premise.

**Fix.** None made: the premise is the bench's guard on its own accuracy and stays as it is (no
check eased). Recorded in signoff/pending (injection-handback); the next step is a pacer frequency
set from the measured output period so that the count meets FINE_STEPS at every corner, checked
against this run.
