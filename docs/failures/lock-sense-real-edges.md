# lock_sense with real edges: the DN threshold sat 3.8 ps from the loop's lock point

**Find.** The block bench drove the PFD with ideal 10 ps edges into 0.5 fF (benches/blocks/
lock_sense.sp, docs/failures/lock-sense-design-runs.md: +8.59 / -10.39 ps about dt = 0 at tt).
Rebuilt with real edges (benches/blocks/lock_sense.py: the reference through the clock buffer's
resistance and refbuf, fb from the ring's own fb stage, the real pump as the PFD's load; dt the
PFD's own input time difference, fb minus refc at vdd/2), ld_up was set already at dt = 0, and the
bench's zero-charge point of the PFD and pump (where the loop settles) lay at -18.2 ps at tt. About
that point the flags' window ran from -3.8 ps (ld_dn) to +14.9 ps (ld_up) at tt and from -5.4 to
+20.5 ps at ss: a loop in lock with a few ps of jitter or offset on the DN side would read bad
cycles.

**Cause.** fb's rising edge is the starved stage's slow ramp (fb crosses mid-supply 59 ps after
its input's fall at ff, 93 ps at tt, 136 ps at ss_cold, 149 ps at ss), the reference's a buffered
sharp one. The PFD's dn therefore comes later after fb's mid-crossing than up after refc's, which
moves both the pump's zero-charge point and the flags' centre to negative dt, by different
amounts; the ideal-edge sizes (Cmu 1.1 fF on the UP chain, nothing on the DN chain) had centred
the window on dt = 0. The comparison sign's clock gates (4 fins more on cku,
docs/failures/lock-sense-stopped-comparisons.md) also slow the UP clock a little.

**Bench set-up found on the way.** With sel fixed at 35 ps before refc's edge (as the ideal-edge
bench had it), sel's rise gated fb's ramp part-way for dt below about -35 ps (at tt the DN flag
was set at -39 ps by sel's rise; run of 18:50 UTC, stopped). In the core the select gate sets sel
on the mux output's rise, a stage before out falls, so the bench now raises sel at outd's fall (or
35 ps before refc, whichever is first). Near each threshold a flag can take longer than the
interface's 200 ps to reach a rail (the flop sampled at its threshold; its keeper latch resolves
slowly); the bench reads the flags 800 ps after the edge and counts those cases.

**The comparison sign at ss with the doubled wire loads.** With every device of ld_cmp's toggle
at 1 fin, its first run at ss, cwire 0.30 fF (19:39 UTC) stopped at the range-ends run: in a cycle
where dn came 40 ps before up, cku rose 62 ps after refc's edge (just before sel fell) and stayed
high some 60 ps; stage 2 discharged, but stage 3's 1-fin pull-up had taken qc only to 0.6 V when
cku fell, and the keeper latch took it back: ld_cmp dipped to 0.36 V and returned, a missed
change. Stage 2's nmos and stage 3's devices at 2 fins (the flags' stage 2 has 2 fins too) fixed
it (same run and corner, 19:45 UTC).

**Tries** (tt, cwire 0.15 fF, `signoff sim benches/design.toml lock_sense --corner tt`, from
copies of the tree with only lock_sense.sp changed, two runs at a time beside other projects'
simulations, 2026-12-21; thresholds as dt, and in brackets about the zero-charge point):

| Cmu (UP) | Cmd (DN, on md) | ld_up above | ld_dn below | zero charge | run (UTC) |
|---|---|---|---|---|---|
| 1.1 fF | none | -3.26 ps (+14.93) | -21.99 ps (-3.81) | -18.19 ps | 19:02-19:09 |
| 0.7 fF | 1.0 fF | -6.99 ps (+11.18) | -27.70 ps (-9.53) | -18.17 ps | 19:10-19:17 |
| 0.4 fF | 1.4 fF | -10.27 ps (+7.90) | -29.81 ps (-11.63) | -18.17 ps | 19:10-19:17 |
| 0.6 fF | 1.1 fF | -8.24 ps (+9.93) | -28.32 ps (-10.15) | -18.17 ps | 19:18-19:24 |

(At ss, Cmu 1.1 fF and no Cmd: -0.46 / -26.39 ps, zero at -21.04: +20.53 / -5.39; 19:02-19:09.)
About 10 ps of UP threshold per fF on mu (1-fin inverter), 5 ps of DN threshold per fF on md
(2-fin inverter).

**Fix.** Cmu 0.6 fF, Cmd 1.1 fF (no device added), and the toggle's stage 2 nmos and stage 3 at
2 fins. The bench as committed, `signoff sim benches/design.toml lock_sense --corner C --out
build/ls_C` (with `-D wire_ff=0.30` for the doubled loads), two runs at a time beside other
projects' simulations, 2026-12-21 (thresholds as dt at the PFD's inputs, in brackets about the
zero-charge point; flags' and ld_cmp's change times after refc's edge, hold run):

| corner, cwire | ld_up above | ld_dn below | zero charge | hysteresis up / dn | flags change | ld_cmp changes | run (UTC) |
|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | -8.07 ps (+10.40) | -28.08 ps (-9.61) | -18.47 ps | 0.92 / 0.21 ps | 81 to 101 ps | 78 ps | 19:52-20:00 |
| ss, 0.15 fF | -8.22 ps (+13.44) | -35.87 ps (-14.21) | -21.66 ps | 1.59 / 0.95 ps | 110 to 136 ps | 106 ps | 20:00-20:08 |
| ss_cold, 0.15 fF | -17.12 ps (+11.87) | -42.04 ps (-13.05) | -28.98 ps | 1.23 / 0.68 ps | 100 to 123 ps | 96 ps | 20:00-20:08 |
| ff, 0.15 fF | -4.98 ps (+9.54) | -20.61 ps (-6.10) | -14.51 ps | 0.30 / 0.22 ps | 65 to 83 ps | 62 ps | 19:52-20:00 (b) |
| ss, 0.30 fF | -13.99 ps (+12.72) | -39.61 ps (-12.90) | -26.71 ps | 3.15 / 2.35 ps | 135 to 171 ps | 127 ps | 19:45-19:52 |
| ss_cold, 0.30 fF | -23.04 ps (+11.36) | -46.24 ps (-11.84) | -34.40 ps | 2.47 / 1.61 ps | 123 to 157 ps | 115 ps | 19:45-19:52 |
| tt, 0.30 fF | -11.35 ps (+10.35) | -30.89 ps (-9.19) | -21.70 ps | 1.23 / 0.68 ps | 98 to 126 ps | 92 ps | 20:08-20:16 |
| ff, 0.30 fF | -7.01 ps (+9.34) | -22.48 ps (-6.14) | -16.35 ps | 0.60 / 0.21 ps | 77 to 101 ps | 73 ps | 20:08-20:16 (b) |

(b) one run made again at a 0.5 ps max step (the kit's step trap). In every run every flag held
through both 4 ns stretches with sel low and changed at the next cycle, and ld_cmp changed in all
86 windows and held between them and through the stretches. The window is a gate delay wide
(15.6 ps at ff, 28 ps at ss, 0.15 fF); its DN side scales with the corner more than its UP side
(-6.1 ps at ff to -14.2 ps at ss against +9.5 to +13.4 ps). Against the aim +-10 +- 3 ps: met at
tt at both loads and at ss and ss_cold with 0.30 fF; not at ff (DN, -6.1 ps at both loads), nor
at ss (both sides) and ss_cold (DN, -13.05 ps) with 0.15 fF. A cheap size change moves the
centre, not that spread; not tried further.

Bench cost (design check, not in CI): 12 runs of about 9.7 k time points each, 6.9 to 7.9 minutes
a corner, two runs at a time.
