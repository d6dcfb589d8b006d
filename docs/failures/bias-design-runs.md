# bias: the block bench's figures at the corners

Moved from the comments of circuits/bias.sp (the circuit keeps the design and its reasons; the runs
are here). The failure that set the output capacitors: docs/failures/bias-output-cap-slew.md.

```
Measured (benches/blocks/bias.sp, 2026-12-18; corners of signoff/rotrak.limits.toml):
  tt: mirror on vbn 9.98 uA, on vbp 10.05 uA (drains at vdd/2); vbn 0.441 V, vbp 0.223 V;
      supply 52.9 uA; start-up 6.2 ns from the start of a 5 ns supply ramp, 3.2 ns from en.
  ss: 9.26 / 9.12 uA; start-up 6.9 ns (ramp), 3.8 ns (en).
  ff: 11.26 / 11.47 uA; start-up 5.4 ns (ramp), 2.5 ns (en).
  off (en = 0): mirrors under 0.4 nA, supply 18 nA (tt), 135 nA (ss), 11 nA (ff);
      vbn under 0.4 mV, vbp within 0.1 mV of vdd.
  The corner spread (-8 % / +13 %) is smaller than 1/R^2 alone: mobility falls at 105 C (ss) and
  rises at 0 C (ff), which moves 1/(beta R^2) the other way.
```

Moved from the comments of circuits/bias.sp as well (no run recorded beyond the block bench of
2026-12-18): R1 swept from 7k to 8.5k gave 11.3 to 8.8 uA (tt); 200 fF output capacitors gave a
start-up of 15.7 ns from the supply ramp (tt), 50 fF 6.2 ns (docs/failures/bias-output-cap-slew.md).
