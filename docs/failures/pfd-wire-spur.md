# The spur at ss and ss_cold, N = 24 fails with the doubled wire loads

**What failed.** `make wire` on 8a9376a (`signoff run signoff/rotrak.toml -D wire_ff=0.30 -j 8`,
2026-12-21 01:15 to 02:35 UTC): spur -26.59 dBc at ss, N = 24 and -29.28 dBc at ss_cold, N = 24
against -30 (-34.11 and -44.26 at 0.15 fF in the CI run on the same commit). Lock, step_match and
the other six spurs (-32.15 to -36.29 dBc) are met there.

**What moved.** The static phase rises at every corner-mode with the load (ss, N = 24 2.13 ->
3.77 ps, ss_cold, N = 24 0.06 -> 3.27 ps, ss, N = 16 2.70 -> 5.24 ps); in the first run's loop logs
(a387edb) the period before the injected edge grew from +2.4 to +3.7 ps at tt and +2.8 to +5.3
ps at ss, N = 16. The spur follows the static phase: the loop settles where the PFD and pump's
charge is zero, and that point moves against the ring's natural edge when every local net of the
PFD, the select gate and the ring carries twice the wire load.

**Cause.** Not found node by node (which nets' loads move the zero-charge point was not split
out).

**Fix.** None yet (signoff/pending, wire-0.30-spur, attempt 0 of 3). A repair must hold at both
loads, not be tuned to one.
