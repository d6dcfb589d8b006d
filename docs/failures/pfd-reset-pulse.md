# pfd: a shorter reset pulse from the raw cell nodes made the late output a runt

**Not on main**: the reset from the output stages is on branch i29-pfd (commits 0b2a04e, and 1bfb05a with the DN arming), which main merged and then set back to its own PFD (commit 7cf5817): every ff loop run on either fell into the kit's step trap at its last retry (docs/failures/step-trap-cause.md, last section). circuits/pfd.sp on main is the NOR reset from the raw cell nodes, 19.7 ps at tt.

**Seen.** The issue "A pump that matches ..." asked for a shorter both-on time (the PFD's reset
pulse, 19.7 ps at tt) with no dead zone; its attempt 3 (docs/failures/cpump-matching.md) took the
reset NOR's PMOS to slvt: 14.3 ps at tt, but the width gain near dt = 0 rose from -1.08 to -1.24
and the linearity error over +-10 ps from 0.60 to 1.74 ps. Probed again on main's PFD (c11382d)
with one PFD per dt and every inner node saved (tt, the block bench's stimulus, 2026-12-23 05:55
to 06:00 UTC): with the NOR's PMOS and the reset NMOS in slvt (11.7 ps) rst rose 24.2 ps after
the edge, before dn did (27.0 ps), and the late output stayed a runt: dn peaked at 0.44 V at
dt = -20 ps and 0.53 V at dt = 0 (main's cut: 0.65 V and 0.68 V). So the late output's width
shrank as dt grew and the width gain near zero rose above one: the start of a dead zone.

**Cause.** rst = NOR(ubi, dbi) reads the raw cell nodes, which cross the NOR's threshold before
the output stages (up, dnx and then dn through its gate) have switched; a faster reset loop then
resets a cell whose output is still rising. Nothing in the loop waited for the outputs.

**Fix.** The reset is taken from the output stages: rstb = NAND(up, dnx), rst = NOT rstb
(circuits/pfd.sp, "Reset"), so rst can rise only once both outputs have switched, and the later
output completes its swing during the three stages that follow. The loop in slvt for a short pulse
(NAND NMOS 4 + 4, rst inverter 6 + 2, N(rst) 4, P(ua) / P(da) 4 fins) and the first output
inverters 5 + 5 (the NAND's gates load them, their rise is in the pulse). The block bench now
prints the least peak of the outputs over every dt (pfd.peak_min_frac, which must reach 0.9, else
the deck fails) and the least-squares line through the seven points within +-10 ps
(pfd.gain_pm10, pfd.lin_err_pm10_ps).

**Attempts** (tt, 0.15 fF, reset pulse = up's width at dt = 0; probes with the block bench's
stimulus, 2026-12-23 05:50 to 06:21 UTC):
1. NOR PMOS slvt (issue 23's attempt 3): 14.26 ps, linearity error 1.74 ps. NOR PMOS and reset
   NMOS slvt: 11.68 ps, 2.30 ps; P(ua) slvt as well: 9.89 ps, 2.30 ps. The late output a runt.
2. NOR on upb and dnb (the second output stages): every output swings fully and dw is linear
   (gain 1.02 near zero) but the pulse is 26.8 ps (rvt) or 22.4 ps (slvt NOR and N(rst)); NOR on
   two light inverters of up and dnx with the loop in slvt: 16.3 ps, full swing.
3. ua pulled low by series N(up)-N(dnx) (one stage): 14.4 ps with slvt 4 fins, but up peaked at
   0.64 V and dn at 0.56 V (the NMOS trip early in the outputs' rise); rvt 4 fins 17.9 ps, dn at
   0.63 V. Not taken. A PMOS on ubi from rstb (reset without waiting for ua): 14.1 to 15.0 ps,
   no gain (its gate loads the NAND).
4. (kept) NAND(up, dnx) and an inverter: 15.9 ps with NAND NMOS 3 + 3 and inverter 4 + 2,
   14.8 ps with 4 + 4 and 6 + 2.

The aim of about 10 ps at tt is missed: 14.8 ps. Each of the five stages of the loop (NAND,
inverter, N(rst), P(ua), output inverter) takes 2 to 3 ps at tt, and the output's own rise into
its load must fit in the pulse for the late output to swing fully; a shorter loop (attempt 3) cut
the swing.

**Runs of the kept design** (benches/blocks/pfd.sp with its model file, .temp, .param line and
measure levels (vdd / 2) swapped for the corner, `ngspice -b`, 2026-12-23 06:19 to 06:21 UTC; the
deck exits 1 on main's PFD and on this one through the late-fi case, Xlf, alone, which needs the
DN arming: docs/failures/pfd-dn-arming-race.md):

| corner, load | reset_pulse_ps (up / dn) | gain_pm10 | lin_err_pm10_ps | offset_pm10_ps | lin_err_ps (+-50 ps) | peak_min_frac |
|---|---|---|---|---|---|---|
| tt, 0.15 fF | 14.82 / 13.93 | -1.063 | 0.128 | 0.823 | 0.397 | 0.948 |
| ss, 0.15 fF | 19.13 / 17.79 | -1.080 | 0.149 | 1.260 | 0.489 | 0.920 |
| ss_cold, 0.15 fF | 17.34 / 16.02 | -1.066 | 0.125 | 1.243 | 0.411 | 0.947 |
| ff, 0.15 fF | 12.37 / 11.76 | -1.057 | 0.107 | 0.557 | 0.357 | 0.957 |
| tt, 0.30 fF | 17.18 / 16.19 | -1.062 | 0.114 | 0.913 | 0.378 | 0.962 |
| ss, 0.30 fF | 22.54 / 21.05 | -1.077 | 0.141 | 1.406 | 0.494 | 0.940 |
| ss_cold, 0.30 fF | 20.40 / 18.92 | -1.063 | 0.117 | 1.405 | 0.381 | 0.964 |
| ff, 0.30 fF | 14.09 / 13.42 | -1.057 | 0.103 | 0.609 | 0.356 | 0.967 |

Main's PFD (c11382d) with the same deck and swaps (2026-12-23 06:24 to 06:27 UTC, 0.15 fF):

| corner | reset_pulse_ps (up / dn) | gain_pm10 | lin_err_pm10_ps | offset_pm10_ps | lin_err_ps | peak_min_frac |
|---|---|---|---|---|---|---|
| tt | 19.70 / 18.60 | -1.091 | 0.180 | 1.076 | 0.598 | 0.923 |
| ss | 26.50 / 24.94 | -1.120 | 0.156 | 1.529 | 0.823 | 0.900 |
| ss_cold | 24.96 / 23.49 | -1.077 | 0.132 | 1.456 | 0.538 | 0.949 |
| ff | 15.49 / 14.68 | -1.088 | 0.192 | 0.792 | 0.578 | 0.920 |

With the DN cell armed (the final design, pfd-dn-arming-race.md; the same deck and swaps,
2026-12-23 06:51 to 06:54 UTC, every run exits 0):

| corner, load | reset_pulse_ps (up / dn) | gain_pm10 | lin_err_pm10_ps | offset_pm10_ps | lin_err_ps (+-50 ps) | peak_min_frac |
|---|---|---|---|---|---|---|
| tt, 0.15 fF | 15.02 / 14.17 | -1.060 | 0.119 | 0.780 | 0.376 | 0.953 |
| ss, 0.15 fF | 19.29 / 18.11 | -1.076 | 0.140 | 1.095 | 0.466 | 0.927 |
| ss_cold, 0.15 fF | 17.60 / 16.24 | -1.062 | 0.116 | 1.279 | 0.390 | 0.953 |
| ff, 0.15 fF | 12.57 / 11.99 | -1.054 | 0.099 | 0.523 | 0.341 | 0.963 |
| tt, 0.30 fF | 17.38 / 16.44 | -1.059 | 0.107 | 0.876 | 0.363 | 0.966 |
| ss, 0.30 fF | 22.71 / 21.38 | -1.073 | 0.132 | 1.253 | 0.455 | 0.945 |
| ss_cold, 0.30 fF | 20.67 / 19.14 | -1.060 | 0.112 | 1.454 | 0.364 | 0.968 |
| ff, 0.30 fF | 14.29 / 13.64 | -1.054 | 0.096 | 0.585 | 0.336 | 0.971 |

**Cost.** Two devices (42 -> 44; the NOR's four become a NAND and an inverter).

**The loop at ff.** The PFD of this fix, not armed (commit 0b2a04e), in a scratch worktree of
main 53b0bb0 with only circuits/pfd.sp replaced: `signoff sim signoff/rotrak.toml loop --corner
ff --at ndiv=16` (2026-12-23 06:30 to 06:39 UTC) fell into the kit's step trap at 4.97 ps
(6.017 ns), 4.0 ps (2.019 ns) and at the last retry, 3.33 ps (102.037 ns, 37 ps after the
reference edge: the comparison), so the bench failed with no figures; main's PFD passes at
3.33 ps. The same holds for the armed PFD of the final design (pfd-dn-arming-race.md,
step-trap-cause.md): the trap, not the circuit's function, stops both.
