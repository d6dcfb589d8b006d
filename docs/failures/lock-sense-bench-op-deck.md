# lock_sense block bench: the slice's operating point asked for a trim code it does not have

**Seen.** `signoff sim benches/design.toml lock_sense --corner C [-D wire_ff=0.30]` at the four
corners and both loads (clean clone of 0457ba5, 2026-12-22 01:41 UTC) each stopped within a second:
"TypeError: unsupported operand type(s) for >>: 'NoneType' and 'int'" in bitdrive.bus, called from
the mismatch bench's op_deck.

**Cause.** lock_sense's block bench takes its operating point (bias, idle pump, refbuf) from the
mismatch bench's op_deck. When the mismatch slice gained the replica rc_cal
(mismatch-refbuf-and-spur.md), op_deck put rc_cal and its trim bits in too, with the trim code
RTRIM that the mismatch bench's own presets set. The lock_sense bench sets only the pump code and
the pump's output, and its netlist holds no rc_cal, so RTRIM was None. The block bench is in
benches/design.toml, which CI does not run, and no test built its operating-point deck, so
nothing caught it until it was run again.

**Fix.** op_deck(..., rc_cal=False) leaves rc_cal and its bits out, and the lock_sense bench
passes it; with rc_cal, a missing trim code now fails with its own message. A test builds both
decks (tests/test_coredeck.py, test_mismatch_op_deck_without_rc_cal).
