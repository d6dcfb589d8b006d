# filter: the three-pole fit's bias

**Seen.** The filter bench (row filter_poles) fitted k / (s^3 + b2 s^2 + b1 s + b0) to
vctrl / i(iin) over 100 kHz to 100 MHz and left an rms relative residual of 1.7 to 4.5 %, largest
at ss. Its figure depended on the fit's weighting: the bench's Sanathanan-Koerner iteration
(weight 1/|D|, near the least absolute error of H) gave 0.14 / 1.24 / 0.96 / 0.82 % at tt / ss /
ss_cold / ff, the same three-pole model at the least relative error 2.08 / 3.99 / 3.37 / 1.47 %,
on the same AC data: up to 2.8 points apart, so the figure said as much about the weighting as
about the filter.

**Cause.** The band holds more than three poles. The follower's output resistance in series with
C1 puts a complex zero pair at 244 to 348 MHz (Q 7 to 18), which already lowers |H| by 8 to 17 %
at 100 MHz, and the follower's far pole (3.5 to 4.8 GHz) adds phase. A three-pole
model cannot follow either, so its pair absorbs them, each weighting in its own way: the absolute
error weights the band's low end, where |H| is up to four decades larger, the relative error
each point alike.

**Fix.** benches/lib/poles.py, dominant_poles: rational models of rising order (three poles; and
the next pole; three poles and a zero pair; and the next pole; and the next two) are fitted in turn
at the least relative error, and the first whose rms relative residual is at most 1e-5 is kept;
its three poles of least magnitude are reported, every other pole and zero must lie at least
1.5 times further out, and the same model fitted at the least absolute error must give the same
figure within 0.01 points, else the bench fails. At every corner the kept model is three poles, a
zero pair and the next pole, with a residual of 1.1e-7 to 5.4e-7 and weighting_spread_pct at
most 0.0011 (three poles and a zero pair leave 1.2e-4 to 2.2e-4, and their pair moves by 0.07
points between the weightings). Tests (the fit's test cases, made from closed forms
by their committed generator): with a fourth pole at 70 MHz, a zero pair at 80 MHz, or the zero
pair and far pole found at ss, the new fit's figure is within 1e-4 points of the answer while
the old fit is 17, 14 and 1.4 points off on the same data.

| corner | code | old (plain, bench) | plain, relative | new | new, absolute weighting | new residual | old residual |
|---|---|---|---|---|---|---|---|
| tt | 12 | 0.1383 % | 2.080 % | 0.2156 % | 0.2154 % | 1.09e-7 | 0.0253 |
| ss | 2 | 1.2431 % | 3.987 % | 2.1832 % | 2.1838 % | 5.39e-7 | 0.0448 |
| ss_cold | 2 | 0.9573 % | 3.374 % | 1.9931 % | 1.9920 % | 4.03e-7 | 0.0402 |
| ff | 27 | 0.8211 % | 1.466 % | 0.9363 % | 0.9365 % | 1.17e-7 | 0.0172 |

Runs: `signoff sim signoff/rotrak.toml filter --corner C --out build/ft-C` for C in tt, ss,
ss_cold, ff, 2026-12-20 (10:29 to 10:35 UTC), in the filter-fit worktree; "old" and "new" come
from each run's own AC data (the bench prints the plain fit beside the new one, as
plain3_pole_error_pct); "plain, relative" from fit_rational (no zeros, three poles, relative
weighting) on the same runs' ac.dat (scratch script). The old figures equal those of the bench
before the change (same command, --out build/ft-old-C, same day), and a tt run of the final
code (--out build/ft-tt-final, 10:38 UTC) repeats the tt row. The kept model's figure moves by
at most 0.007 points when the band is cut to 100 kHz to 50 MHz or 1 to 100 MHz or widened to
200 MHz (scratch script on the same data; 0.007 at ff with 50 MHz).

**Open.** The row's figure at ss rises from 1.24 % to 2.18 % (limit 5 %). The filter's values
(model/filter_design.py's trim and AIM_SHIFT), the trim's centring and the figures quoted in the
lpf and rc_cal cells were aimed at or measured with the plain fit; the model, the model bench's
filter fit and the noise budget still use it.
