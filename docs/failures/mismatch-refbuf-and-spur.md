# mismatch bench: the slice took an ideal reference on every block, and gave no spur

**What was wrong.** On main 72288d2 the core takes its reference through refbuf (the pin `ref`
driven through the measured output resistance of the kit's BUFx4f, refc to the PFD and the mux,
refs to the select gate, rc_cal and lock_sense) and every port net carries {cwire}. The mismatch
bench's slice still drove an ideal `ref` straight into the mux, the PFD, the select gate and
lock_sense: no buffer, no rc_cal on the reference's side branch, no wire load on the port nets
(ref, clk_out, div, the bits), bias_en tied to vdd. It also gave each seed's static phase e only,
not the spur that e makes with the first output period's excess F after the injected edge.

**Fix** (benches/mismatch.py, docstring; benches/lib/mismatch.py, first_excess;
benches/lib/spurpattern.py; tests/test_mismatch.py, tests/test_spurpattern.py):
1. The reference as the core takes it: a PWL source (10 ps edges) through the clock buffer's
   measured resistance (716 ohm at tt) onto the pin, into refbuf; refc to the opened ring's
   `ref` and the PFD, refs to the select gate, lock_sense and rc_cal, idle (cal_en low, its bits
   at the trim code of the bench's own calibration), its nodes started from the operating point
   with the pin low. The figures' reference instant stays the pin's v(ref). refbuf's six devices
   take their draws as every leaf cell; it comes last of the leaf cells in the netlist, so the
   cells before it keep their draws, but the two opened rings' own devices (the keepers of
   ring.sp, drawn after the leaf cells) take other draws than in earlier runs: per-seed
   comparisons with earlier runs are not like for like there.
2. {cwire} on every net of rotrak_core.sp's Cw_ lines that the slice holds, read from the core
   (core_wire_nets; the core's `last` is the divider's output, lastd in the slice; vctrl and iin
   are ideal sources and fmid, flo, fhi go to the filter only); bias_en, the trim bits and cal_en
   driven through the bits' resistance; 1 fF on cal_q, ld_up and ld_dn as coredeck's decks put.
3. F measured in the slice's own run: outd is a behavioural source, the PWL or out itself while
   a control cl is 1, so the ring is closed from 5 ps after each reference edge (out and the PWL
   both low: checked, out below 0.1 vdd over the ramp) to 2 PERIOD + 5 ps after it (after the
   measured edges: checked). F_nat = the first period after the edge at clk_out in the injected
   cycles (at dt = z) less the same after the natural edge; F = F_nat + (e - F_nat) / N (against
   the mean period, as the pattern takes it); spur = the loop bench's measure (lockmeas.spur_dbc,
   16 cycles) on the ideal clock of the pattern of F and e, the code of benches/blocks/
   spur_pattern.py moved into benches/lib/spurpattern.py (its table printed the same before and
   after the move, compared line by line). Printed: each seed's p_nat_ps, f_nat_ps, f_ps,
   spur_dbc, and the figures f_mean_ps, f_sigma_ps, nominal_f_ps, nominal_spur_dbc,
   spur_seeds_missing_30, spur_worst_dbc, spur_worst_seed.

**What was tried on the way** (scratch runs of the nominal slice at the presets band 5, code 22,
0.3422 V, 2026-12-21, beside the bench's own runs and other worktrees' simulations):
- Opening the ring in out's low phase just after the first period (PERIOD + 40 ps after the
  reference edge): fb's starved rise was still under way and out already rising (0.152 V over
  the ramp). Opened one period later (2 PERIOD + 5 ps), the nominal passed, but seed 7 of the
  first full run (its ring 177 ps a period against 166.7) put out at 0.072 V at the opening and
  failed the check; since the opening comes after every measured edge, only the closing is
  checked now (the first full run, below, stopped there). Opening right after the first period's
  clk_out edge (292 ps) moved F by 0.13 ps and took more points (2090): not kept.
- The closing against the slice without it, same deck otherwise, nominal at the same targets
  (fb-minus-ref -14.9 and +9.1 ps): z -2.514 / -2.533 ps, e -3.478 / -3.486 ps (open / closed);
  seed 1 at the nominal's targets: e -2.412 / -2.535 ps. The closing moves e by 0.01 to 0.12 ps.

**Runs** (`signoff sim signoff/rotrak.toml mismatch --corner tt --out build/DIR` in worktree
wt-mm, 2026-12-21, one simulation of this worktree at a time but for the scratch runs named,
beside five other workers' simulations, load average 6 to 8.6 on the 8 cores):

| run | commit | UTC | minutes | result |
|---|---|---|---|---|
| nominal only (a scratch configuration with `--seeds none`) | a82fced (before one check's parentheses were fixed in it) | 18:49 to 18:55 | 6.0 | nominal_ps -3.466, nominal_f_ps 0.335, nominal_spur_dbc -32.33 |
| mm-run1 | a82fced | 18:56:49 to 19:04:30 | 7.7 | failed at seed 7 (the opening's check) |
| mm-run2 | f14102f | 19:10:33 to 19:24:25 | 13.87 (829 s user) | figures below |

**Result** (mm-run2) against the CI run before refbuf (README "Results", run (a), cd98aa7; the
stretch row's pending entry):

| figure | before refbuf | now |
|---|---|---|
| static_phase_ps (abs(mean) + 3 sigma) | 13.72 | 14.12 |
| sigma_ps (of e over the 20 seeds) | 3.60 | 3.628 |
| mean_ps | -2.95 | -3.237 |
| nominal_ps | -3.25 | -3.466 |
| at out: abs(mean) + 3 sigma | 13.89 (fine run of the cost note) | 14.251 |
| band, pump code, control | 5, 22, 0.342 V | 5, 22, 0.3423 V |
| F over the seeds (mean, sigma) | - | 0.259, 0.138 ps (0.022 to 0.524) |
| spur_seeds_missing_30 | - | 6 |
| spur_worst_dbc (seed) | - | -22.53 (seed 18) |

The spread is still the zero-charge point's: z's seed-to-seed sigma 3.36 ps (correlation 0.92
with e), d_ring - d_ref 1.40 ps (0.40). refbuf delays the PFD's and the mux's reference alike
(d_ref 74.9 ps in place of about 50, z -2.5 in place of about -14 ps at the nominal), so e moves
little.

Each seed's e at clk_out (ps), F (ps) and spur (dBc):

| seed | e | F | spur | seed | e | F | spur |
|---|---|---|---|---|---|---|---|
| 1 | -2.426 | 0.439 | -34.85 | 11 | -3.329 | 0.211 | -32.96 |
| 2 | 1.862 | 0.113 | -39.14 | 12 | -5.346 | 0.500 | -28.49 |
| 3 | -9.947 | 0.233 | -23.43 | 13 | -6.629 | 0.244 | -27.02 |
| 4 | -0.199 | 0.217 | -51.72 | 14 | -0.257 | 0.024 | -55.82 |
| 5 | -6.325 | 0.140 | -27.56 | 15 | -1.009 | 0.152 | -42.76 |
| 6 | 0.174 | 0.267 | -63.12 | 16 | -3.116 | 0.311 | -33.25 |
| 7 | -4.653 | 0.272 | -30.02 | 17 | -0.944 | 0.406 | -41.47 |
| 8 | -7.748 | 0.258 | -25.63 | 18 | -11.180 | 0.022 | -22.53 |
| 9 | -1.576 | 0.327 | -38.45 | 19 | -2.603 | 0.320 | -34.66 |
| 10 | 0.318 | 0.189 | -60.70 | 20 | 0.186 | 0.524 | -53.04 |

The six that miss -30 dBc are the six with e below -5.3 ps; F is small (under 0.53 ps) at every
seed, so the spur follows e. What the slice leaves out: the ripple that the pump puts on the
control in the loop (the slice's control is an ideal source) and anything of the hand-back that
lasts beyond the first period; and the slice's nominal e (-3.47 ps) is not the loop's (static
phase 1.80 ps and spur -40.48 dBc at tt, N = 24 in run (a)), so these spurs are the slice's e's,
not the loop's.

**Cost.** The bench is dearer: each slice run holds 459 devices in place of 419 (refbuf 6, rc_cal
34) and about 1900 time points in place of about 1400 (seed 1 at the same targets: 1402 with the
code of 72288d2, 1437 with refbuf and rc_cal but the ring not closed, 1910 closed), so a slice run
costs about 1.5 times as much (points times devices). Seed 1's slice side by side (19:25 to 19:28 UTC, after mm-run2), user seconds:
the code of 72288d2 16.1 and this code 30.7 (run together), this code open 15.8 and closed 21.7
(run together): the load moves them by a third. mm-run2 took 13.87 minutes (presets 3.4, trim
and drivers 0.3, calibration and nominal 4 runs 1.9, 20 seeds 8.3 at 25 s a slice run), against
8.6 minutes in run (a) and 10.1 in the landing commit's run; from the runs' point and device
counts, about 2.5 minutes more than before in run (a)'s conditions (its 24 slice runs about 5.1
minutes, times 1.5), i.e. about +2.5 core-minutes in CI (one run, tt; once more in `make
wire`). Its limit goes from 30 to 35 minutes (signoff/rotrak.toml), 2.5 times mm-run2's 13.87
until a CI run times it. The slice runs one ngspice at a time, in CI too.

**Seen next: the operating point's singular matrix** (`signoff sim signoff/rotrak.toml mismatch
--corner tt --out build/m-mismatch` on main after the select gate's selm and lock_sense's
comparison sign were merged, 2026-12-21 21:01 to 21:09 UTC): the bench stopped at seed 0's
operating-point deck (op.sp: bias, pump, refbuf and the idle rc_cal) on "Warning: singular matrix:
check nodes n.xcp.npc#di and vdd#branch", which dynamic gmin stepping then resolved; the control
voltage from the presets had moved to 0.3431 V. **Cause**: the check took every singular-matrix
line as a failure, where the model's operating points already accept one that gmin stepping
resolves. **Fix**: spice.run(..., op_singular_ok=True) for that deck only (spice.check_log: as
many completed gmin steppings as singular-matrix lines, and no failed stepping); tests in
tests/test_coredeck.py. The CI runs on 6ac682c and 4792cb3 then ran the bench to its end.
