# pfd: the DN cell was armed at sel's rise while the fb front end's fi was still high

**Not on main**: the arming with the reset from the outputs is commit 1bfb05a of branch i29-pfd, merged into main and then set back to main's PFD (commit 7cf5817), since its ff loop runs fell into the kit's step trap at the last retry (section "Armed again, with the reset from the outputs" below; docs/failures/step-trap-cause.md, last section). Main's PFD is the unarmed cell.

**Not in main's cut**: the change this note describes is on its branch, not on main (docs/failures/issue23-main-cut.md).

**Seen (read in the netlist, then measured).** The fb front end's load copy (28 + 2 fins, its
NMOS 2 fins) drives Cs_fi (2 fF), so fi falls late after fb; sel rises two gates after y, and y
rises on fb's fall. The DN cell's precharge node da was precharged across windows (P(fi)-P(rst),
in every free fi-low phase), so at sel's rise the evaluation stack N(fi)-N(da)-N(sel) could be on:
dbi droops, or DN sets at sel's rise if fi stays high long enough.

Measured in the core's timing (the hand-back bench's deck, `signoff sim benches/design.toml
handback --corner ss --at ndiv=24 --out build/probe-ss` with the PFD's and the select gate's inner
nodes saved, 2026-12-22 07:42 to 07:47 UTC; its first injected run, at the control where the free
ring runs at the target, mean e_k -8.06 ps; Vt = nmos_rvt's vth at the corner, 0.348 V): fi fell
through Vt 4.8 to 5.0 ps after sel rose through it, in every one of the 12 injections; v(da) was
0.68 V there; dbi drooped by 16.1 to 16.6 mV before the compared fi edge. At ff (the same bench,
attempt 1's PFD, its run at 1.65 ps after the step trap at 3.3 ps) fi fell 4.1 ps after sel. So
the race is there at both corners; the droop was small, but nothing bounded it.

**Fix.** The DN cell is armed only inside the window (circuits/pfd.sp, "DN cell"): dsb = NOT sel;
da's precharge is P(dsb)-P(fi)-P(rst), and N(dsb) holds da low while sel = 0. da therefore rises
only once fi is low with sel high, and dbi evaluates only on an fi rise that follows a fall of fi
inside the window. The compared fb edge always follows sel (sel is set from y's rise, which follows
fb's fall), so DN loses no edge. The UP cell is not armed this way: a reference that comes before
sel must set UP at sel's rise. The new timing condition is that da rise between fi's fall and
its next rise, about half a ring period after sel's set.

**Attempts.**
1. P(dsb) rvt 2 fins, P(fi) and P(rst) rvt 1 fin as before (same ss deck, 07:48 to 07:53 UTC):
   v(da) 0 V at sel's rise and dbi's droop 1.9 to 3.0 mV, but da reached only 0.39 to 0.41 V by the
   compared fi edge (a timing probe of the cell alone at ss: 50 % 37 ps and 90 % 71 ps after
   sel's rise): the DN set would start from a half-armed stack. Not kept.
2. (kept) P(dsb) slvt 4 fins, P(fi) slvt 3, P(rst) slvt 1 in the DN cell; P(ri) slvt 3 in the UP
   cell so that ri and fi carry equal loads (cell probe at ss: 90 % 35 ps after sel's rise; with
   P(rst) at 2 or 3 fins the reset pulse grew by 1.5 to 2.4 ps). Same ss deck with the select
   gate's keeper (07:55 to 08:07 UTC): v(da) 0 V at sel's rise, da at 90 % 9.5 to 11.2 ps before
   the compared fi edge, dbi's droop 1.4 to 1.6 mV (against 16 mV).

**The PFD's block bench** (benches/blocks/pfd.sp, ideal edges, sel rising 100 ps before the
edges, so no race there; corner variants of the deck made in /tmp by swapping its model, .temp and
.param lines and the measure levels to vdd / 2, 2026-12-22 07:56 to 08:08 UTC), before -> after:

| corner | offset_ps (zero-charge point) | reset_pulse_ps | gain |
|---|---|---|---|
| tt | 1.160 -> 0.950 | 19.70 -> 20.14 | -1.027 -> -1.025 |
| ss | 1.629 -> 1.258 | 26.50 -> 26.94 | -1.040 -> -1.037 |
| ss_cold | 1.549 -> 1.395 | 24.96 -> 25.49 | -1.024 -> -1.021 |
| ff | 0.863 -> 0.681 | 15.49 -> 15.90 | -1.026 -> -1.023 |

The zero-charge point moves by 0.15 to 0.37 ps and the reset pulse by 0.4 to 0.5 ps.

**Cost.** 4 devices (the PFD 42 -> 46), 2 fins more on sel.

The hand-back bench now prints these figures in every run (pfd_fi_after_sel_ps, pfd_da_at_sel_v,
pfd_dbi_droop_mv and their slow-cycle twins); the runs of the final design are in
handback-slack-at-refc.md.

**The loop at ff, N = 16 (attempt 2's design).** `signoff sim signoff/rotrak.toml loop --corner
ff --at ndiv=16 --out build/loop-ff16` (commit a707cc6, 2026-12-22 08:08 to 08:26 UTC, beside
about six other sessions' runs): the presets fell into the kit's step trap at 5 ps and ran at
4.0 ps (preset band 22, pump code 26, trim code 27); the closed run fell in at 5 ps (0.24 ns),
at 4.0 ps (17.86 ns) and at the last retry's 3.33 ps (101.95 ns), node ref each time, so the
bench failed with no figures. Before this change the same run fell in at 5 and 4.0 ps and ran to
its end at 3.33 ps (CI run on 0457ba5; signoff/pending, step-trap). The trap is the simulator's
(step-trap-cause.md); this design moves it to a point that the retry chain of benches/loop.py no
longer passes. Not fixed here (the loop bench is not this change's to edit); not run: the loop at
any other corner or load with this design.

**The block bench's late-fi case** (benches/blocks/pfd.sp, instance Xlf: fb falling 10 ps after
sel's rise, so fi some 40 ps after it; the ss variant of the deck made as above, 2026-12-22 09:33
to 09:35 UTC): before the change dbi fell to -0.03 V and dn rose to 0.665 V at sel's rise (DN set
by the stale fi), and the deck failed its width measure (the compared edges no longer paired);
after it dbi's least value is 0.662 V, dn at most 0.4 mV, and the compared edges' width difference
0.96 ps against 1.19 ps for the plain dt = 0 instance.

**The final design in the core's timing** (2026-12-22 08:45 to 09:45 UTC, commits a707cc6 to
11afc0a, which change only the benches' code; ss, 0.30 fF from the hand-back bench at e_k = 0, the
others from the short bench pfd_sel_timing at the control where the free ring runs at the target,
so at the e_ps shown; `signoff sim benches/design.toml handback|pfd_sel_timing --corner C --at
ndiv=24 [-D wire_ff=0.30] --out build/...`; pfd_da_at_edge_v was added after the hand-back run and
the ff, 0.15 fF run; times in ps, the worst of the measured cycles; "slow" the cycle wholly at the
slow control):

| corner, load | bench | e_ps | refc_delay_ps | slack_ps | slow_slack_ps | pfd_fi_after_sel_ps | pfd_da_at_sel_v | pfd_da_at_edge_v | pfd_dbi_droop_mv | slow_pfd_dbi_droop_mv | xb_low_after_y_ps | slow_y_high_ps | slow_xb_low_after_y_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0.30 fF | handback | +0.0 | +17.0 | +34.9 | -31.8 | +1.2 | -0.000 | - | 1.3 | 1.7 | +22.6 | +44.7 | +49.8 |
| ss, 0.15 fF | pfd_sel_timing | -8.1 | +15.9 | +45.5 | -19.2 | +3.6 | -0.001 | 0.669 | 1.5 | 2.4 | +5.6 | +38.6 | +41.1 |
| ss_cold, 0.15 fF | pfd_sel_timing | -6.0 | +15.2 | +46.1 | -15.9 | +2.2 | 0.001 | 0.685 | 1.7 | 2.5 | +1.5 | +35.7 | +40.8 |
| ss_cold, 0.30 fF | pfd_sel_timing | -6.7 | +16.2 | +43.6 | -19.2 | -0.1 | 0.000 | 0.648 | 1.4 | 1.8 | +13.6 | +41.3 | +49.2 |
| tt, 0.15 fF | pfd_sel_timing | +3.8 | +12.8 | +35.6 | -26.6 | +2.3 | -0.000 | 0.722 | 1.8 | 2.7 | +4.5 | +29.9 | +33.7 |
| tt, 0.30 fF | pfd_sel_timing | +6.0 | +13.5 | +31.8 | -34.2 | +0.7 | -0.000 | 0.698 | 1.4 | 1.8 | +16.3 | +33.9 | +42.8 |
| ff, 0.15 fF | pfd_sel_timing | -4.5 | +10.9 | +46.8 | -4.7 | +1.5 | -0.000 | - | 2.0 | 2.4 | -8.8 | +25.0 | +32.0 |
| ff, 0.30 fF | pfd_sel_timing | +0.5 | +11.4 | +40.1 | -21.5 | +0.4 | -0.000 | 0.751 | 1.5 | 2.0 | +3.1 | +28.4 | +35.9 |

In every run v(da) is 0 V at sel's rise (in lock and in the slow cycle), so the stack cannot
evaluate on the fi that sel found high; da has reached 0.648 V or more (97 % of vdd at ss_cold)
by the compared fi edge; dbi droops 1.3 to 2.7 mV (16 mV before at ss). fi still falls through
Vt up to 3.6 ps after sel's rise, now without effect.

## Not in main's cut (2026-12-22)

The DN arming and the select gate's xb keeper were merged onto main with the issue's other
changes (lock_sense's new channels, rc_cal's latch reset, the loop's N = 16 step), and the CI runs
of that design (clean clones of 020960a and 4fc9e5d, 2026-12-22 09:42 and 10:24 UTC) ran both ff
closed runs into the kit's step trap at every step down to 3.3 ps (node ref) and on at 3.0 ps at
about 7 ns of simulated time a minute, a quarter of a 3.33 ps run's pace before: the ff loop
benches would have run past their 105-minute limit, and the CI past its 55 minutes
(docs/failures/loop-trap-retry-chain.md). The same design without the PFD's and the select gate's
change had fallen in at 5 and 4.0 ps only, as main's design did. So main keeps the PFD and the
select gate of before (circuits/pfd.sp, sel_gate.sp: their netlists as on 96f7e64, their comments
with the race and this note), and the race stands as measured above: in the core's timing fi
falls 4.8 to 5.0 ps after sel rises at ss, 0.15 fF with v(da) 0.68 V, and dbi droops 16 mV, which
does not set DN; the hand-back bench prints these margins (pfd_fi_after_sel_ps, pfd_dbi_droop_mv).
The other corners and loads of the old PFD's margins were not run. The arming's netlist is on the
branch i23-pfdsel (a707cc6).

## The arming alone at ff (2026-12-22, 12:33 to 12:40 UTC)

To split what made the merged design fall into the trap, main (54293a6) with only circuits/pfd.sp
taken from i23-pfdsel (the arming; main's select gate) ran `signoff sim signoff/rotrak.toml loop
--corner ff --at ndiv=16` and `--at ndiv=24` in a clone of its own, beside eight other loop runs.
Both closed runs fell in at 5 ps (0.24 and 2.16 ns), at 4.0 ps (13.68 and 13.67 ns) and again at
the last retry, 3.33 ps (13.68 and 49.87 ns), each time at node ref: the bench fails ("the step
trap again at the retry's 3.33 ps max step"). The same with pfd.sp and sel_gate.sp of the branch
(main's refbuf.sp is the branch's): the same failure at the 3.33 ps retry (N = 16 at 101.9
ns, N = 24 at 17.79 ns, node ref). Main itself (54293a6), in the same batch, fell in at
5 and 4.0 ps and ran both ff loops to the end at 3.33 ps (29.2 and 32.0 min; every row met). So
the arming by itself is what the retry chain of main cannot carry at ff; the step trap, not the
circuit's function, keeps it off main. Attempt 1 of 3.

## Main's PFD in the core's timing, four corners and both loads (2026-12-22, second stop)

With the arming off main, the issue's other way is taken: the race shown with its margins. The
hand-back bench (its deck: refbuf, the ring, divider, select gate and this PFD in the core's
wiring; main's PFD, the select gate with its xb keeper) at N = 24, the four corners and both
loads: table in docs/failures/sel-xb-float.md, "Back on main". In every run fi falls through the
cell's NMOS Vt after sel rises through it (the bench prints the largest lead over its measured
cycles and the slow cycle's: +0.17 to +3.99 ps), with v(da) at 0.675 to 0.760 V there (the cell
armed): the race stands at all eight corner-loads. What it
costs is dbi's droop before the compared edge: 8.5 to 15.3 mV in lock and 12.7 to 24.8 mV in
the slow cycle (ss_cold, 0.15 fF the most), so dbi stays at 0.64 V or more (ss_cold, 0.15 fF, the slow
cycle), against the DN output inverter's switching point near half the supply: a margin
of some 300 mV; in the measured cycles dn rose 1.4 to 4.2 ps after up, as
in a plain comparison (the bench's pfd_dn_after_up_ps). The margin is the droop's,
not a timing margin: fi's fall is not ordered after sel's rise by construction.

The PFD block bench's late-fi case (benches/blocks/pfd.sp, instance Xlf: fb high when sel rises
and falling 10 ps after sel's 50 % point, so that fi falls some 40 ps after sel; brought to main
with the hand-back bench) on main's PFD (`ngspice -b pfd.sp` at tt, 2026-12-22 14:45 UTC): dbi
fell to -0.04 V and dn reached 0.70 V before the compared edge, so DN set at sel's rise and the
case's width measure found no pulse: the deck exits 1 ("FAIL: a measure failed"). The case stays
in the deck as a listed miss (signoff/pending, pfd-dn-arming; the deck is a design bench, not in
CI). With fi 40 ps late the race sets DN; in the core's timing fi is at most 3.99 ps late and
dbi droops 24.8 mV at most (above). How late fi may come before DN sets was not bisected.

## Armed again, with the reset from the outputs (2026-12-23, issue "... armed by construction")

circuits/pfd.sp carries the arming of i23-pfdsel (dsb = NOT sel; P(dsb)-P(fi)-P(rst) slvt 4, 3,
1 fins; N(dsb) rvt 1; P(ri) slvt 3) together with the reset taken from the output stages
(pfd-reset-pulse.md). The block bench's late-fi case is now a check that can fail (the deck
exits 1 when dn rises above half the supply before the compared edge, when the compared edges'
width difference differs from the dt = 0 instance's by more than 1 ps, or when fi does not fall
after sel, the case's premise); it also prints fi's fall after sel's rise (mid-supply).
benches/blocks/pfd.sp with its model, .temp, .param and measure levels swapped for the corner
(`ngspice -b`, 2026-12-23 06:51 to 06:54 UTC); every run exits 0:

| corner, load | latefi_fi_after_sel_ps | latefi_dbi_min_v | latefi_dn_max_v (mV) | latefi_dw_ps | dw_p0_ps | sel0_max_v (mV) | exit |
|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 33.4 | 0.698 | 0.35 | 0.86 | 0.85 | 1.49 | 0 |
| tt, 0.30 fF | 34.9 | 0.698 | 0.25 | 0.98 | 0.94 | 1.17 | 0 |
| ss, 0.15 fF | 41.7 | 0.663 | 0.35 | 1.24 | 1.17 | 1.24 | 0 |
| ss, 0.30 fF | 43.8 | 0.663 | 0.29 | 1.51 | 1.33 | 2.02 | 0 |
| ss_cold, 0.15 fF | 39.3 | 0.663 | 0.25 | 1.35 | 1.36 | 1.19 | 0 |
| ss_cold, 0.30 fF | 41.2 | 0.664 | 0.17 | 1.56 | 1.53 | 0.93 | 0 |
| ff, 0.15 fF | 28.4 | 0.733 | 0.51 | 0.60 | 0.58 | 1.90 | 0 |
| ff, 0.30 fF | 29.4 | 0.733 | 0.37 | 0.68 | 0.65 | 1.52 | 0 |

So fi falling 28 to 44 ps after sel (4.7 to 7.3 times the 5.98 ps measured in the core's
timing) leaves dbi at the supply; the compared edges pair as at dt = 0 within 0.2 ps. The same
case sets DN on main's PFD and on the unarmed PFD with the new reset (tt: dbi to -0.02 V, dn
0.70 V).

**How late fi may come on an unarmed cell** (bisected for the fallback; one PFD, fb falling a
delay D after sel's 50 % point and rising again with ref at 1.2 ns, fi's lateness taken through
nmos_rvt's Vt at the corner as the hand-back bench takes it, DN set = dn above half the supply
before 1.19 ns; seven halvings of D in -20 to 45 ps; build/bis of this branch's worktree,
2026-12-23 06:41 to 06:45 UTC):
1. The unarmed PFD with the new reset (commit 0b2a04e), tt, 0.15 fF: no DN at 16.50 ps (dbi
   down to 0.332 V, dn to 0.224 V), DN set at 17.16 ps: under the 18 ps (three times 5.98 ps).
2. Its evaluation stacks at 2 fins: 21.1 (tt), 28.9 (ss), 25.5 (ss_cold), 17.35 (ff) ps at
   0.15 fF, 26.2, 35.6, 31.4, 21.0 ps at 0.30 fF: ff, 0.15 fF under 18 ps.
3. Stacks 2 + 2 fins and N(sel) 1 fin: 22.4 ps at ff and 27.3 ps at tt (0.15 fF), but the slower
   set left the late output at 0.893 of the supply (the block bench's dead-zone check fails);
   with the NAND's NMOS at 2 + 2 fins the late output reaches 0.958 (tt) and 0.932 (ss), at a
   reset pulse of 16.9 ps (tt) and 22.1 ps (ss).
So an unarmed cell holds 18 ps only with a weaker stack and a longer pulse, and its margin is a
droop's, not the arming's; not taken.
The bisection was made by a script outside the benches (build/bis/bis.py of the worktree, not
committed). A sweep of the same case in the block bench (13 more PFDs, fb falling -20 to 40 ps
after sel by 5 ps, the lateness through the NMOS threshold) was tried on the final design
(2026-12-23 07:14 to 07:38 UTC): at tt, 0.15 fF it gave no DN set up to 63.3 ps (ss, 0.15 fF:
70.7 ps; ff, 0.15 fF: 58.9 ps), but at tt, 0.30 fF the deck itself fell into the kit's step trap
at 1.30556 ns (its 0.5 ps step) in two runs, so the sweep was taken out of the deck again.

**In the core's timing** (`signoff sim benches/design.toml pfd_sel_timing --corner C --at
ndiv=24 --out build/pst-C` on this design, 0.15 fF, 2026-12-23 07:39 to 07:46 UTC, two at once):
ss: e_ps -8.05, fi falls 3.59 ps after sel (slow cycle 3.63), v(da) at sel's rise -0.001 V,
v(da) at the compared edge 0.656 V, dbi's droop 1.07 mV (slow cycle 1.11 mV), slack 45.5 ps,
slow_slack -19.2 ps, trap_retries 0; ff: e_ps -4.54, fi 1.51 ps after sel (1.58), v(da) 0.000 V
at sel's rise and 0.761 V at the compared edge, droop 1.50 mV (1.56 mV), slack 46.8 ps,
slow_slack -4.7 ps, trap_retries 1. Not run with this design: tt, ss_cold and the 0.30 fF loads.

**The loop at ff on this design**: 
`signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=16` and
`--at ndiv=24`, each in a scratch worktree of main 53b0bb0 with only circuits/pfd.sp replaced by
this design's netlist. N = 16 (2026-12-23 06:22 to 06:28 UTC; presets band 22, pump code 26, trim
code 27): the closed run fell into the step trap at 4.97 ps (2.032 ns), 4.0 ps (2.035 ns) and
the last retry, 3.33 ps (29.857 ns): the bench failed, no figures. N = 24 (06:54 to 07:13 UTC;
presets band 11, pump code 23, trim code 27): at 5.00 ps (2.0325 ns), 4.0 ps (2.035 ns) and
3.33 ps (217.974 ns): failed, no figures. Node "ref" each time. So the arming is again kept off
the loop's figures by the trap, as the unarmed PFD with the same reset is (pfd-reset-pulse.md,
"The loop at ff"); where the trap falls and a deck option that carried the armed deck past it:
step-trap-cause.md, last section.
