# sel_gate: the fast set's xb floated low after y's fall in the early-reference cycle

**Not in main's cut**: the change this note describes is on its branch, not on main (docs/failures/issue23-main-cut.md).

**Seen.** xb, the fast set's dynamic NAND (only pull-up P(an)), is pulled low by y's rise while
armed. Where y falls while `a` is still low, neither side drives xb and it floats low until an
falls; sel = NAND(sb, xb) is then held high by a floating node. The circuit's comment said "no
such case in the runs", with no waveform behind it.

**Measured** (the hand-back bench's deck with the select gate's inner nodes saved, ss, N = 24,
0.15 fF, its first injected run, 2026-12-22 07:42 to 07:47 UTC; mid-supply crossings): in the cycle
wholly at the slow control (a reference edge before sel) y stayed high only 37.6 ps, an fell
20.0 ps after y's fall and xb rose 36.3 ps after it: xb floated low for about 20 ps. At ff
(the bench's ff deck at 1.65 ps, with the PFD of pfd-dn-arming-race.md's attempt 1, the old
select gate, 07:48 to 07:55 UTC) y stayed high 24.2 ps, an fell 20.5 ps after y's fall and xb
rose 29.1 ps after it. In lock an fell 9.5 to 10.6 ps (ss) and 20.7 to 24.6 ps (ff) before y's
fall, so P(an) was already pulling xb up: no float there.

**Fix.** A weak keeper that holds xb low: xk = NOT xb (rvt 1 + 1 fins) and N(xk) rvt 1 fin at
l = 150 nm from xb to vss. It loads xb, not y. sel still stays high until `a` rises in that
cycle, now on a held node.

**Attempts.**
1. A full keeper (a long-channel pull-up too): in the same ss deck sel rose 2.6 ps later (-17.0
   against -19.6 ps from the pin's edge in lock), as the pull-up fights the set. Not kept.
2. (kept) The pull-down half only: sel rises 1.0 ps later than before (-18.6 ps; part of it the
   PFD's 2 fins more on sel); sel's fall in lock is unchanged (94.6 against 94.2 ps after the pin's
   edge, set by sb), and xb rises 44 ps after the pin's edge against 38 before, well before sb.
   xb floats high only while armed before y rises (under half a ring period).

The hand-back bench prints xb_low_after_y_ps and slow_xb_low_after_y_ps, and the slow cycle's
edges of y, an and xb in handback.txt (handback-slack-at-refc.md has the final runs).

**After** (the runs of the table in pfd-dn-arming-race.md, 2026-12-22 08:45 to 09:45 UTC): in the
slow cycle y stays high 25.0 to 44.7 ps and xb, now held low by the keeper, rises 32.0 to 49.8 ps
after y's fall, once an has fallen (at ss, 0.30 fF: y rises +26.0, falls +70.7, an falls +95.4,
xb rises +120.4, sel falls +141.1 ps from the pin's edge; hand-back bench, build/hb-ss-0.30). In
lock xb rises -8.8 to +22.6 ps from y's fall, pulled up by P(an) against the keeper.

## Not in main's cut (2026-12-22)

The keeper went onto main with the PFD's DN arming and was taken out with it: with both, the
loop's ff closed runs fell into the kit's step trap at every step down to 3.3 ps and ran on at
3.0 ps at a quarter of the pace before (docs/failures/pfd-dn-arming-race.md, "Not in main's cut";
which of the two moved the trap was not split). xb floats low in the slow cycle as described
above; the hand-back bench prints xb_low_after_y_ps and the slow cycle's xb figures. The keeper's
netlist is on the branch i23-pfdsel (a707cc6).
