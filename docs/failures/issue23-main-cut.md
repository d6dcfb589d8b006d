# The issue "A pump that matches ...": its circuit and bench changes are not in main's cut

**Seen.** The issue's changes were made on branches and merged: lock_sense sampling before its
precharge by construction with two identical channels (branch i23-ls, 58f2764), the PFD's DN
arming and the select gate's xb keeper (i23-pfdsel, 1b47906), rc_cal's latch reset at power-up
and the three decks that drove ref from an ideal source (i23-bench, 0c44d31), the loop's N = 16
max step of 4.967 ps against the scatter of e_k (i23-scatter, 64013c9), the mismatch bench's
split by block (i23-pump, b9e264b), and the loop's longer trap-retry chain (main, 4fc9e5d). The
two CI runs of the merged design (clean clones of 020960a and 4fc9e5d, 2026-12-22 09:42 and
10:24 UTC) ran both ff loops into the kit's step trap down to the 3.3 ps retry and on at 3.0 ps
at a quarter of the old pace (docs/failures/loop-trap-retry-chain.md). Without the PFD's and the
select gate's changes (the other changes kept; eight loop runs in a clean clone, 2026-12-22 11:32
UTC) the ff loops still fell in at 5 and 4.0 ps and ran at 3.3 ps at about 11 ns of simulated
time a minute, half the 3.33 ps pace of 96f7e64's design (about 24 ns a minute): on course for
some 65 minutes a ff loop bench, past the CI's 55 minutes and past what a 2.5-times limit under
the CI's 120 minutes allows; stopped at 11:48 UTC, not run to the end. The tt runs there did
not fall in. Which change halves the pace was not split; lock_sense's smaller chain capacitor
(0.17 fF against 0.6 and 1.1 fF), whose sharper edges the step control must follow, is the
likeliest by reading, not by a run.

**What main kept at the first stop** (what came back since: "Brought back", below). Main's circuits and analog benches are those of 96f7e64, whose CI ran in 41
to 45 minutes on this machine, with comment changes only (circuits/cpump.sp: each pair's
sigma(dI/I) and the both-on time; pfd.sp and sel_gate.sp: the race, the float and every size's
reason; refbuf.sp: its loads). The logic's change (the lock-sense inputs captured on the
reference clock's falling edge) and the logic bench's new cases are on main.

**The notes of the branches' work** stand in this folder as records of what was found, with a
line at their top saying that their fix is not on main: lock-sense-sample-before-precharge.md,
pfd-dn-arming-race.md, sel-xb-float.md, handback-slack-at-refc.md, rc-cal-latch-power-up.md,
rc-cal-ideal-ref-decks.md, noise-pfd-ideal-ref.md, loop-n16-scatter.md,
loop-trap-retry-chain.md, mismatch-only-ring-copies.md, cpump-matching.md; the additions to
cpump-design-runs.md, cpump-off-edge-charge.md, lock-sense-sel-release-margin.md,
pfd-replica-front-end.md, rc-cal-design-runs.md and sel-gate-design-runs.md speak of the same
branches' runs.

**Next.** Each change comes back with its cost measured at ff alone (one loop run at ff, N = 16
and 24 each, against 96f7e64's pace) before it is merged.

## Brought back (2026-12-22, second stop)

Each change ran the loop bench at ff (`signoff sim signoff/rotrak.toml loop --corner ff --at
ndiv=N`, N = 16 and 24) in a clone of main (54293a6) with only that change's files, all nine
runs at once from 12:31 UTC on this machine's 8 cores (eight to ten runs at a time), main itself
among them. Times are the bench's whole run:

| change (files from the branch) | ff, N = 16 | ff, N = 24 | taken |
|---|---|---|---|
| none (main, 54293a6) | 29.2 min, every row met | 32.0 min, every row met | |
| lock_sense (i23-ls) | stopped at 285 ns at main's pace (to free a core) | 32.3 min, every row met | yes |
| rc_cal's latch reset and its decks (i23-bench) | stopped at 285 ns at main's pace | stopped at 289 ns at main's pace | yes |
| the N = 16 step of 4.967 ps (i23-scatter) | stopped at 285 ns at main's pace | (N = 16 only) | yes |
| the three together (clone x-comb, from 12:45) | 29.8 min, every row met | 31.7 min, every row met | yes |
| the PFD's DN arming alone (i23-pfdsel's pfd.sp) | failed: the step trap at the 3.33 ps retry | failed: the same | no |
| the PFD's arming with the select gate's keeper | failed: the same | failed: the same | no |
| the select gate's xb keeper alone (i23-pfdsel's sel_gate.sp) | see sel-xb-float.md | 32.9 min, every row met | see sel-xb-float.md |

All of them fell into the trap at 5 and 4.0 ps and ran on at 3.33 ps, at about 24 ns of simulated
time a minute before the fine windows and 10 to 13 after, as main did. So the half pace that the
merged design without the PFD's change showed in the stop before (above) was not any one of
these changes, nor the three together; what made it was not found (that run had the longer retry
chain's 3.3 ps in place of 3.33 ps, and ran beside other work). The PFD's arming is what falls in
at the last retry (docs/failures/pfd-dn-arming-race.md, "The arming alone at ff").

The mismatch bench's design options (i23-pump, 2f7911b) and the hand-back bench's slack at refc
with the DN arming's and xb's figures (i23-pfdsel's benches, without its circuits) came back too:
sign-off runs neither option, and the hand-back bench is a design bench.

Main's cut at the second stop's end: 4dc6fed's circuits, benches and logic (later commits change
docs, comments and signoff/pending): `.ci/run` on a clean clone, 2026-12-22 14:02 to 14:40 UTC,
SIGNOFF OPEN in 38 min 0 s and 276.2 core-minutes, and `make wire` in the same clone, 14:41 to
15:33 UTC, SIGNOFF OPEN (README, "Results"). The pump's attempt 3 (a shorter both-on time,
branch i23-pump3) ran the ff loop at main's pace but had no whole CI run: not on main
(cpump-matching.md).
