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

**Fix.** Cmu 0.6 fF, Cmd 1.1 fF (no device added). At the four corners (cwire 0.15 fF,
`signoff sim benches/design.toml lock_sense --corner C --out build/ls_C`, two at a time):

| corner | ld_up above (from zero) | ld_dn below (from zero) | zero charge | flags change | ld_cmp changes | run (UTC) |
|---|---|---|---|---|---|---|
| tt | -8.24 ps (+9.93) | -28.32 ps (-10.15) | -18.17 ps | 80 to 100 ps | 88 ps | 19:18-19:24 (a) |
| ss | -8.39 ps (+12.65) | -35.84 ps (-14.80) | -21.04 ps | 109 to 135 ps | 120 ps | 19:24-19:31 (a) |
| ss_cold | -17.27 ps (+11.71) | -42.04 ps (-13.05) | -28.98 ps | 99 to 123 ps | 109 ps | 19:31-19:39 |
| ff | -5.14 ps (+9.38) | -20.61 ps (-6.10) | -14.51 ps | 65 to 82 ps | 72 ps | 19:31-19:39 |

(a) the bench before its last two changes (the DN range -40 to 0 ps, set-up cycles -50 / +25 ps,
hold run +-40 ps, a flag still off the rails at 800 ps a failure); the circuit as committed.
Hysteresis (the two starting states) 0.22 to 1.31 ps; every flag held through both 4 ns stretches
with sel low and changed at the next cycle; ld_cmp changed in all 86 windows of each run and held
between them. The window is a gate delay wide, so it spans 15.5 ps at ff and 27.5 ps at ss; its DN
side scales more with the corner (-6.1 ps at ff to -14.8 ps at ss) than its UP side (+9.4 to
+12.7 ps). Not met: the aim +-10 +- 3 ps at ss (DN -14.8) and ff (DN -6.1); a cheap size change
moves the centre, not that spread.

Bench cost (design check, not in CI): 12 runs of about 9.7 k time points, 6.1 to 7.7 minutes a
corner with two runs at a time.
