# The divider miscounts at N = 16 when the ring's out swings 0.04 to 0.42 V (ss, band 31, flo)

**What failed.** The TSPC divider is clocked by the ring's `out` (rotrak_core.sp), whose swing at
ss falls well short of the rails: 0.02 to 0.47 V of 0.665 V at band 7 and fmid, 0.04 to 0.45 V at
band 16, 0.04 to 0.42 V at band 31 with the filter forced low. Design-check runs of the osc
bench's deck (the ring with the blocks that load it in the core, divider at N = 16 or 24, rstb
high; the CI run's deck `osc_c16.sp` of the osc bench at ss, commit "Loop bench: 110 minutes before
signoff stops it ...", with the band bits and a fixed control set by hand, 40 to 70 ns at a 2 ps
max step, one thread, 2026-12-20; `div` and `last` saved; out's rising crossings counted at the
middle of its swing between div's rising crossings at vdd/2):

| band, control | out swing (V) | f (GHz) | N = 16: out periods per div period | `last` at N = 16 | N = 24 |
|---|---|---|---|---|---|
| 7, 0.381 V (fmid) | 0.021 to 0.465 | 3.999 | 16 | every 16 | not run |
| 16, 0.381 V (fmid) | 0.037 to 0.448 | 2.627 | 16 | every 16 | not run |
| 31, 0.289 V (flo) | 0.040 to 0.418 | 1.417 | **12** | **never** | 24, `last` every 24 |

So at ss the divider divides correctly where the loop operates (band 7 at N = 16 and band 0 at
N = 24 locked in the CI run), but at the slowest band with the filter forced low it divides by 12
at N = 16 and never marks the last cycle. The sequencer counts `div` at every band that its
binary search visits and at flo and fhi for Kd; a search for a slow reference (the row
uncovered_low, mode N = 16) visits band 31, where a count a third too high would make band 31
look faster than it is. The model's divider is ideal and does not show this; the osc bench checks
the divider alone with an ideal full-swing clock (divider_fmax_ghz), which it passes.

**Cause.** Not analysed stage by stage: the swing of out at ss (the starved inverter's output does
not reach the rails at slow bands and low control) leaves one of the /16 path's dynamic stages
without a full evaluation; the /24 path (one more stage in the count) held in this run.

**Fix.** Not made (signoff/pending, divider-swing). Candidate: clock the divider from a restored
full-swing copy of out (the output buffer's first stage, whose threshold sits at the middle of
out's real swing: outbuf.sp), so that no count depends on out's swing; then the osc bench's and
the model's ring decks load the buffer's node instead of out, and the select gate's `last` moves
by that stage's delay.
