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

**Cause** (found later, the note "The divider miscounts with a slow clock at ss: the TSPC F
cell's floating nodes leak (/12 at N = 16, 1.42 GHz)"): not the swing. The divider's clock
inverter gives a full-swing `ck` from that out, and the divider alone with an ideal full-swing
clock at 1.416 GHz divides by 12 too: the TSPC F1/F2 cell's floating nodes leak within the half
q0 period they must hold at 105 C. The first guess (one of the /16 path's dynamic stages left
without a full evaluation by out's swing) was wrong.

**Fix.** Static flops in F1, F2 and T3 (circuits/divider.sp), in that note. The candidate named
here first (a full-swing clock from the output buffer's first stage) would not have helped: the
clock was already full-swing at `ck`.
