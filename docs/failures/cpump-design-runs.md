# cpump: the block bench's figures at the corners

Moved from the comments of circuits/cpump.sp (the circuit keeps the design and its reasons; the runs
are here). The failures these runs belong to: docs/failures/cpump-dac-source-degeneration.md,
docs/failures/cpump-headroom-at-055.md and docs/failures/cpump-off-edge-charge.md.

```
Measured (benches/blocks/cpump.sp, 2026-12-18, headers of the locked tt/ss/ff corners, the bias
block on vbn, out an ideal source):
  tt: code 40 at out 0.40 V: UP 21.14 uA, DN 21.16 uA; worst UP/DN mismatch over codes 16..63:
      0.19 % at 0.40 V, 0.39 % over 0.25..0.55 V; leakage 44..102 pA; charge against the UP-DN
      time difference at code 40, -50..+50 ps: slope 20.83 uA, offset at 0 ps -0.27 ps, worst
      residual 0.56 ps, no dead zone (steps of 2 ps resolved). Offset with out at 0.25 / 0.55 V
      (same deck, the transient's out changed): +0.03 / -2.7 ps.
  ss: mismatch 0.24 % at 0.40 V, 1.13 % over the range; offset -2.1 ps; leakage 2.9..4.2 nA.
  ff: 0.22 % and 0.30 %; offset +0.60 ps; leakage under 21 pA.
  Wire load doubled (cwire 0.30 fF, tt, before the replica was added): offset 0.29 ps.
```
