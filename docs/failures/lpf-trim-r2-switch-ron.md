# lpf trim: small switches in R2 move the filter's optimum code at ss

**Seen** (2026-12-19, first trimmed cut: R1's switches pmos_slvt nfin=16, R2's nfin=8; the filter
bench's functions at fixed codes from a build/scratch script, corner headers as signoff writes
them): at ss the pole error was 0.39 % at code 1 and 2.11 % at code 2, while the replica's SAR
chose code 2 (2.1 %). The filter's optimum sat at code 1.14, 0.4 code below 1/(rscale cscale)
(code 1.53).

**Cause.** At ss and 4/7 of vdd a pmos_slvt switch has 50 % more on-resistance than at tt (17.4 k
against 11.56 k times fins). At the low codes four switches are on; with nfin=8 in R2 (1.45 k
each, 1.2 times R2's step) R2 grew by some 6 % against R1's 1.5 %: the whole resistance rose and
the pair's Q moved. The replica's switches had R1's share of on-resistance, so it did not follow.

**Fix.** R2's switches nfin=24 (482 ohm at tt). The model (model/filter_design.py, scan of R2's
nfin 8 / 12 / 16 / 24 / 32) moved the ss optimum from 1.16 to 1.31 / 1.41 / 1.53 / 1.61; 24 was kept
because its channel capacitance between m and p already makes the steps around code 12 uneven
(2.4 % and 1.8 %). Bench afterwards (same script): ss optimum 1.53 (1.395 % at code 1, 1.243 % at
code 2); the calibrated ss run (signoff, --corner ss) chose code 2: 1.243 %.
