# sel_gate: the fast set's xb floated low after y's fall in the early-reference cycle

**On main** since 2026-12-22 (second stop): the keeper came back alone, without the PFD's DN arming, after the loop at ff, N = 16 and 24 ran at main's pace with it (below, "Back on main").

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

## Back on main (2026-12-22, second stop)

The keeper alone (main 54293a6 with only circuits/sel_gate.sp of i23-pfdsel) ran the loop bench
at ff, N = 24 (12:37 to 13:10 UTC, 32.9 min, every row met) and N = 16 (12:55 to 13:21 UTC,
26.3 min, every row met), and with the three changes of 908c60c as well (a clone of main 908c60c plus this
sel_gate.sp, 13:24 to 13:58 UTC): ff, N = 16 31.8 min (spur -42.45 dBc, static phase 1.88 ps,
step_match 11.19 %), N = 24 33.7 min (-40.30 dBc, 1.71 ps, 6.01 %), both fallen in at 5 and
4.0 ps and run at 3.33 ps as main's design is. So it is the PFD's arming, not this keeper, that
the retry chain cannot carry (pfd-dn-arming-race.md, "The arming alone at ff").

The hand-back bench in the same clone (`signoff sim benches/design.toml handback --corner C
--at ndiv=24 -D wire_ff=W --out build/hb-C-W`, eight at once beside two loop runs and one more,
13:24 to 13:45 UTC, 16 to 22 minutes each), figures in ps from mid-supply crossings but where a
threshold is named:

| corner, load | slack in lock at refc | slow cycle's slack | refc after the pin | fi < Vt after sel > Vt (lock / slow) | v(da) at sel's rise | dbi droop, mV (lock / slow) | xb rises after y falls (lock / slow) | y high in the slow cycle | memory small / 20 ps | trap retries |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 39.2 | -24.5 | 12.8 | +2.58 / +2.66 | 0.723 | 14.2 / 19.4 | +0.9 / +34.3 | 29.7 | 0.073 / 0.058 | 0 |
| tt, 0.30 fF | 37.4 | -27.8 | 13.6 | +0.93 / +0.97 | 0.713 | 10.0 / 14.8 | +12.0 / +42.7 | 33.9 | 0.121 / 0.043 | 0 |
| ss, 0.15 fF | 37.7 | -26.2 | 15.9 | +3.99 / +3.99 | 0.683 | 15.2 / 16.0 | +12.7 / +41.1 | 38.5 | 0.111 / 0.035 | 0 |
| ss, 0.30 fF | 34.9 | -31.9 | 17.0 | +1.56 / +1.54 | 0.675 | 10.5 / 12.7 | +22.6 / +49.7 | 44.7 | 0.091 / 0.025 | 0 |
| ss_cold, 0.15 fF | 40.3 | -21.1 | 15.2 | +2.54 / +2.45 | 0.686 | 15.3 / 24.8 | +8.7 / +41.0 | 35.6 | 0.107 / 0.034 | 0 |
| ss_cold, 0.30 fF | 37.1 | -25.6 | 16.2 | +0.26 / +0.17 | 0.676 | 10.9 / 16.0 | +18.1 / +49.2 | 41.2 | 0.055 / 0.029 | 0 |
| ff, 0.15 fF | 42.7 | -8.8 | 10.9 | +1.78 / +1.85 | 0.760 | 12.0 / 24.7 | -4.7 / +32.3 | 24.8 | 0.157 / 0.098 | 5 |
| ff, 0.30 fF | 40.1 | -21.5 | 11.4 | +0.62 / +0.63 | 0.750 | 8.5 / 19.1 | +3.1 / +35.9 | 28.4 | 0.114 / 0.064 | 0 |

In the slow cycle (a reference edge before sel) xb now rises 32 to 50 ps after y's fall, held low
by the keeper until an falls, at every corner-load; sel stays high on a held node. In lock xb
rises -4.7 to +22.6 ps from y's fall, pulled up by P(an). The slow cycle is still missed at every
corner-load (slack -8.8 to -31.9 ps at refc): signoff/pending, start-margin.

The same bench at N = 16 (`signoff sim benches/design.toml handback --corner C --at ndiv=16 -D
wire_ff=W`, and the fast condition `--corner tt --at ndiv=16 --at vdd=0.735 --at temp=0`, in a
clean clone of e9aadc3, whose circuits are 4dc6fed's; 15:37 to 16:04 UTC, nine at once beside
five mismatch runs, 19 to 23 minutes each):

| corner, load | band | slack in lock | slow cycle's slack (caught) | fi < Vt after sel (lock / slow) | dbi droop, mV (lock / slow) | xb after y, slow | memory small / 20 ps | spur dBc |
|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 12 | 63.3 | +8.3 (1) | +3.79 / +3.72 | 15.3 / 26.6 | +38.5 | 0.210 / 0.101 | -60.27 |
| tt, 0.30 fF | 11 | 62.6 | +7.4 (1) | +2.14 / +2.15 | 10.8 / 19.7 | +47.0 | 0.020 / 0.066 | -64.10 |
| ss, 0.15 fF | 6 | 55.9 | +0.9 (1) | +5.97 / +5.98 | 17.4 / 20.3 | +48.6 | 0.150 / 0.094 | -58.52 |
| ss, 0.30 fF | 5 | 54.8 | -0.9 (0) | +3.46 / +3.49 | 11.3 / 13.1 | +59.7 | 0.119 / 0.063 | -58.69 |
| ss_cold, 0.15 fF | 6 | 64.8 | +8.9 (1) | +3.46 / +3.45 | 15.9 / 24.2 | +40.3 | 0.077 / 0.056 | -49.74 |
| ss_cold, 0.30 fF | 6 | 62.9 | +10.1 (1) | +1.25 / +1.25 | 11.2 / 16.8 | +55.4 | 0.087 / 0.040 | -53.78 |
| ff, 0.15 fF | | | | | | | (0.196 / 0.144, logged) | |
| ff, 0.30 fF | 21 | 67.5 | +15.9 (1) | +1.77 / +1.78 | 9.6 / 19.7 | +36.6 | 0.030 / 0.104 | -59.26 |
| tt, 0.735 V, 0 C, 0.15 fF | 15 | 66.4 | +16.7 (1) | +4.41 / +4.41 | 15.9 / 29.1 | +31.9 | 0.062 / 0.126 | -56.02 |

ff, 0.15 fF stopped on the bench's own premise after its kick runs ("only 195 steps a cycle in the
fine part": its injected runs fell into the step trap at 3.30 ps and ran again at 1.65 ps, and
the fine part of the measured cycles then held fewer steps than the bench requires), so its
pattern, slack and timing figures were not measured; the kick runs had logged memory +0.196
(small) and +0.144 (20 ps). At N = 16 the window has some 55 to 68 ps of slack and the slow
cycle is caught but at ss, 0.30 fF (-0.9 ps); the memory is within 0.2 but at tt, 0.15 fF (0.210,
small kick). The PFD's race at N = 16: fi falls at most 5.98 ps after sel's rise (ss, 0.15 fF),
dbi droops at most 29.1 mV (the fast condition's slow cycle).
