# sel_gate: the set too slow for a slow ring, and the runs behind the fast set

Moved from the comments of circuits/sel_gate.sp (the circuit keeps the reasons; the runs are here).

**Seen.** With the four-gate set (ck, s, sb, sel) the reference came 42.6 ps after sel at tt,
N = 24 (handback bench, build/hb-base-tt24, 2026-12-19: slack_margin -7.2 ps): a ring 1.3 % slow
lags 49.8 ps over N - 1 free periods at 6 GHz, N = 24, so it was missed
(docs/failures/handback-sharp-release.md).

**Fix (2026-12-19).** The fast set sel = NAND(sb, xb), xb a dynamic NAND of `y` and NOT a: sel rises
two gates after `y` instead of four. The gate went from 18 to 25 devices; reset NMOS 3 fins each
(2 before), I1 3 + 2 fins (2 + 2 before). With this set the reference came 51.8 ps after sel
(slack_margin +2.0 ps); with a 1-fin N(clk) and a 6-fin NMOS on xb, 45.0 ps (same bench,
2026-12-19).

**Runs.**
- The fast set's load on `y` (handback bench, tt, N = 24, 2026-12-19): band 6 at 0.400 V ran at
  6.1524 GHz against 6.1864 GHz without it (0.55 % slower); a static NAND with a PMOS on `y` too
  slowed the ring by 1.1 %; a 1-fin N(clk) by 0.28 %, with 6.8 ps less slack.
- `a` rises when last falls, about 38 ps after `y` rose, before the reference edge (scratch run at
  tt, N = 24, 2026-12-19).
- Device kinds of the timing path (block bench, tt, 2026-12-18, before the input inverter): set /
  release rvt 27.7 / 24.9 ps, lvt 21.8 / 19.4 ps, slvt 18.0 / 16.1 ps.
- Measured before the fast set and the release sizes of 2026-12-19 (not rerun on this bench),
  with the input inverter (benches/blocks/sel_gate.sp, ideal 6 GHz ring edges, N = 24, tt,
  2026-12-18): set 21.9 ps from y rising, release 16.3 ps after the later of ref and out, width
  105.6 ps, 20-80 % rise 5.7 ps and fall 4.7 ps, held at 0.700 V through a 4 ns stall, 0.2 mV
  with inj_en = 0, no extra pulse.

## The reasons at length

Moved from the comments of circuits/sel_gate.sp, which now gives the topology and each size's
reason in a few lines; the figures are those of the runs above.

- Port loads: clk (the ring's `y`) sees the input inverter, 1 + 1 fins, and xb's N(clk), 2 fins;
  ck drives P(ck) 2 fins + N(ck) 1 fin; the out port 3 fins; ref 3 fins; last and inj_en 2 fins.
- ck has the polarity that `fb` has, one stage later.
- Stage 1: last rises a clock-to-Q after an `out` falling edge, while ck is low (y high), so it
  can first set sel at the next ck falling edge, one ring cycle later; a fall of last while ck is
  low (at the end of the last cycle) turns the set path off.
- Set path: s is pulled high from the ck falling edge for as long as ck is low and `a` is low.
- The fast set: sel rises two gates after y instead of four (ck, s, sb, sel); the latch (s, sb)
  follows and holds sel once an falls (a rises when last falls, about 38 ps after y rose at tt,
  N = 24, before the reference edge). xb is low only while armed and y high, the same condition as
  the set path P(a)-P(ck).
- Dynamic nodes: s is static through the keeper, `a` is static while ck is high; s floats (keeper
  half off) only while armed: from the ck rising edge that sees last = 1 to the next ck falling
  edge.
- inj_en = 0: the keeper's pull-down (1 fin, 20 nm, against the 150 nm pull-up) brings s and sel
  low.
- Sizes before the fast set: reset NMOS 2 fins each, I1 2 + 2 fins.

**Removed from the comment (2026-12-22).** "The four-gate set missed it by 7.2 ps at tt, N = 24,
the fast set leaves 2.0 ps": both were the bench's pin-based slack margin of 2026-12-19, before
refbuf, selm and the PFD's front end; the fast set no longer leaves 2.0 ps (the hand-back bench's
slow cycle was missed at all four corners on 2026-12-22). The bench now reads the slack at refc;
its present figures are in handback-slack-at-refc.md.

## Reasons moved from the circuit's header (2026-12-23)

The header of circuits/sel_gate.sp was cut to its topology and sizes; these reasons and figures,
which were there, stand here:
- The set on y's rise: the ring's falling edge has then gone through the mux
  (docs/failures/sel-mid-edge-switch.md). sel falls late, on ref AND out: the lock sense samples
  up to about 70 ps after the reference edge.
- The mux hand-back on ref AND fb: in lock fb is high (the fb keeper holds it at the rail) before
  the reference comes, so the mux hands back within a few gates of the reference edge, while m is
  held high from both sides; the ring's next edge then goes through the mux as in a free cycle,
  whatever the wire and gate loads on sel. A ring so slow that fb has not risen by the reference
  edge leaves h high, and selm then falls with sel.
- xb's keeper: in lock `a` rises before the reference edge, so P(an) is already pulling xb up
  when y falls; xb floats high only while armed before y rises, under half a ring period. A full
  keeper (with a pull-up half) cost the set 2.6 ps at ss (docs/failures/sel-xb-float.md).
- The fast set's NAND slows the ring by 0.55 % (a static one by 1.1 %); a 1-fin N(clk) lost
  6.8 ps of slack (the runs above).
- I3 is a little smaller than when it drove the mux too (4 + 4, 6 + 4), since xb now drives I4
  as well. It was sized when lock_sense took 4 fins; with its 10 the window's slack in lock is
  34.9 to 42.7 ps at refc (hand-back bench, N = 24, both loads, the four corners;
  docs/failures/sel-xb-float.md).
- The two-gate set gains two gate delays on the four-gate one (handback-sharp-release.md).
