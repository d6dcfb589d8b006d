# Loop bench: the band search's free runs too short for the slow bands at ss_cold

**What failed.** In the CI run of 2026-12-19 on commit "Pending list for the corners stage", the
loop bench at ss_cold (N = 16 and N = 24) stopped in the band search with "free run band 24 fmid:
only 5 output edges": its first two probes are bands 8 and 24, and each free run counts the output
edges over FREE_SPAN = 3 ns after FREE_T0 = 12 ns (benches/lib/coredeck.py).

**Cause.** The band plan of the corners stage spans about 4.5x; at ss_cold band 8 runs at 3.59 GHz
at the forced mid and band 24 near 1.3 GHz, so 3 ns hold only 4 to 5 of its periods, under the six
edges the free run asks for.

**Fix.** A free run that holds fewer than six edges is made again, four times as long
(benches/lib/coredeck.py, free_run). Run after the fix at ss_cold in both modes (the README's
results name the runs).
