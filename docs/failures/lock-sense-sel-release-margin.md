# lock_sense: with the PFD's front end the UP channel's clock comes near sel's fall at ss, 0.30 fF

**Seen.** `signoff sim benches/design.toml lock_sense --corner ss -D wire_ff=0.30` (clean clone of
3d9490e, 2026-12-22 01:49 UTC) stopped on the bench's own set-up premise: "ends high: set-up cycle 3
(dt -70 ps) gave ld_up 1 ld_dn 0, not (0, 1)". The pump's charge in that cycle was right (DN first);
the flags kept the previous cycle's state, read wrong. The other seven corner-loads ran.

**Cause.** The deck of that run, rerun with lock_sense's inner nodes saved: up rises 35 ps after
refc (the front end's copy of the mux path now lies before the UP cell), the UP channel's clock
cku 77 ps after refc, and the bench's ideal sel falls 70 ps after refc (SOFF, a constant: sel's
timing in lock at N = 24 before the front end). cku then samples gd while sel precharges it. In the
core at ss, N = 24, 0.30 fF sel falls 101 ps after the pin (hand-back bench, same day), about 84 ps
after refc: some 7 ps after cku there, an estimate from two benches. A late sample reads a wrong
flag sign, which the lock detector still counts as a bad cycle (it uses the flags only as good or
bad).

**Fix.** Not made. Two ways, not tried: the bench takes sel from the real select gate, as the
mismatch slice does (its sel timing then comes from the design, not a constant), and the design
gains margin by an earlier UP-channel sample or a later release of sel (sel must still fall before
fb's next rise, about 74 ps later at 6 GHz). Recorded in signoff/pending, lock-sense-thresholds.

**Later.** The sample now comes before the precharge by construction, and the bench takes sel
from the real select gate: docs/failures/lock-sense-sample-before-precharge.md.
