# The divider ring bench ran past its 14-minute limit at ss_cold, 0.15 fF

**What failed.** `signoff sim benches/design.toml divider_ring --corner ss_cold -D wire_ff=0.15
--out build/drc-ss_cold-0.15` (2026-12-21, from about 05:16 UTC (its log's last line at 05:26, 580 s in), beside four other
simulations) was stopped by the bench's 14-minute limit in its last deck (band 31, N = 24): the
run at 4.5 ps fell into the kit's step trap at 580 s and its retry at 2.25 ps (100.5 ns of ring)
did not end in time. Its other 15 points counted right. The bench is in benches/design.toml, not
in CI.

**Cause.** The slowest band's N = 24 deck is the bench's longest (100 ns); a trap there doubles
its points, and the bench's limit was set on runs in which that deck did not trap.

**Fix.** None yet: the limit was not raised and no deck was shortened (signoff/pending,
divider-swing, says the run gave no verdict there).
