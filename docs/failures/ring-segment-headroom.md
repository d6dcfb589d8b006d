# ring: current-scaled band segments did not scale (tried, not adopted)

**Aim.** A binary capacitor bank changes the period linearly with the code, so its relative step is
largest at the fast end. Spanning the corners (ring.sp: the ring runs about 2.1 times as fast at ff
as at ss_cold at one code, and the capacitors spread +-10 % on top) needs about 3.5x of period over
32 codes: about 8 % a step at the fast end. Near-geometric steps (about 4.5 % everywhere) would need
the two top bits to scale the starving current instead (x 0.67 and x 0.44 through a switched
mirror diode unit and a switched output unit) and three bits of unit-cell capacitors.

**Seen** (scratch ring-only decks with stand-in loads, ss_cold, vctrl 0.38 V, trap, 2 ps max step,
2026-12-19, scripts not kept in the project): the bits that should have slowed the ring by 1.5x and
2.25x in current slowed it by only 1.10 to 1.19x and 1.23 to 1.31x in period, while the 7-cell
capacitor part spanned 1.3 to 1.5x, so the code order was not monotonic (code 8 faster than code 7).
A DC point of one stage (input low, output held at 0.2 V) gave pull-up currents of 37.3, 28.5, 24.0
and 17.7 uA for the four segments: ratios 0.76, 0.64 and 0.48 instead of 0.67, 0.44 and 0.30.

**Cause.** At 0.665 V the stacked current source and switch have no headroom: the mirror output
(Vsg 0.46 V) leaves the switch's source at about 0.33 V, so the switch (gate at 0 V) is itself the
limit, and the source's charge on sp is shared into the output at each edge; the scaled current sets
only about a quarter to a third of the period.

**Not fixed.** The band plan keeps the binary bank (ring.sp) with its larger steps at the fast end;
a starved stage whose current source is the only device in the pull-up (a gate-switched source)
would be the next thing to try.
