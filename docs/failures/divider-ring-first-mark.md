# The divider ring bench's first-mark check expected one edge too many after the reset

**What failed.** The divider ring bench (benches/blocks/divider_ring.py, `signoff sim
benches/design.toml divider_ring --corner ff`, 2026-12-20, 0.15 fF) counted every interval
right at ff but failed its first-mark check at flo of bands 0 and 16: the first `last` came
N - 2 falling edges of out after rstb's release, where the bench allowed N - 1 or N (the rule of
circuits/divider.sp's reset comment). Whether the bench or the reset was wrong was left open.

**Cause** (waveforms of the run's own decks, run again with the divider's nodes saved, 2026-12-21,
ff 0.15 fF, band 0, N = 16, and tt 0.30 fF, band 31, N = 16). From its reset the divider's first
`last` comes N - 1 falling edges of out after the release: band 31 at ff, out high at the
release, q0's first rise after out's first fall, the mark after 15 edges. T0 toggles once at the
release when its reset ends while ck = NOT out is high and its first stage t0a has precharged:
band 0 at ff, released 41 ps after a fall of out, q0 rose 18 ps after the release with no clock
edge, the mark after 14 edges. At tt 0.30 fF, band 31 (1.76 GHz), out had been low since the
supply came up, t0a sat at 0.07 V, and there was no early toggle (15 edges). So the divider
gives N - 1, or N - 2 with the early toggle; N never. The bench's rule and the divider's comment
were one edge off; the reset is as designed (an early toggle only shifts the first window, whose
phase against the reference is free at start-up anyway).

**Fix.** The bench reads rstb from the run and expects N - 1, or N - 2 when out is low at the
release after a high phase since the supply came up; either when out crosses its threshold within
20 ps of the release (tests in tests/test_divider_ring.py). circuits/divider.sp's reset comment
says the same. Runs with it: `signoff sim benches/design.toml divider_ring --corner ff -D
wire_ff=0.15 --out build/dr-ff-0.15b` (2026-12-21, 04:12 to 04:25 UTC, the first form of the
rule, out low alone) and `--corner tt -D wire_ff=0.30 --out build/dr-tt-0.30b` (04:25 to 04:32,
this rule): divider_ring_ok 1, all 18 points right.
