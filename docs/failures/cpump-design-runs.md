# cpump: the block bench's figures at the corners

The figures below are of main's pump (switches in the sources). For the steered, servoed pump of issue 29 the block figures are in docs/failures/cpump-steering-servo.md.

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

Same-day runs (2026-12-22, benches/blocks/cpump.sp with headers written as signoff writes
$SIGNOFF_HEADER for each corner, cwire 0.15 fF, the netlist of main 96f7e64):

| corner | worst UP/DN mismatch, codes 16..63: at 0.40 V / over 0.25..0.55 V | code 40 at 0.40 V, UP / DN | charge slope | offset at 0 ps | worst residual | leakage at 0.25 / 0.40 / 0.55 V |
|---|---|---|---|---|---|---|
| tt | 0.25 / 0.54 % | 20.54 / 20.57 uA | 20.24 uA | -0.30 ps | 0.56 ps | 102 / 77 / 44 pA |
| ss | 0.34 / 2.01 % | 18.69 / 18.73 uA | 18.44 uA | -2.19 ps | 0.89 ps | 4.16 / 3.64 / 2.94 nA |
| ss_cold | 0.12 / 2.03 % | 15.44 / 15.44 uA | 15.18 uA | -1.20 ps | 1.12 ps | 16 / 8 / -2 pA |
| ff | 0.30 / 0.53 % | 23.52 / 23.55 uA | 23.17 uA | +0.59 ps | 0.30 ps | 20 / 9 / -9 pA |

## The reasons at length

Moved from the comments of circuits/cpump.sp, which now gives each size's reason in a line or two.
No run is recorded for these figures beyond what the circuit said (the block bench of 2026-12-18
and the failure notes named).

- DAC LSBs: the lengths come from a length sweep of an nfin=1 device on vbn at Vds = 0.3 V, tt:
  2.0 uA at 120n, 1.05 uA at 240n, 0.64 uA at 400n, then trimmed on the pump's code 1 and 2
  currents.
- DN by replica: Npc has the terminal voltages of Nuo and Nnd those of Ndo at any out, so DN = UP
  wherever out sits, including near the top of the range where the UP source leaves saturation
  (0.15 V of headroom at 0.55 V, 0.115 V at ss): without the amplifier (Nnd as a diode) the UP/DN
  ratio at 0.55 V was 0.91 (tt) and 0.82 (ss).
- The amplifier: its current was 6 nA (out 0.25 V) to 2.7 uA (out 0.55 V); weaker rvt loads let
  nd latch low at out = 0.55 V with rx at vdd. The circuit's comment called the inputs rvt and the
  loads nfin=2, while its netlist has nmos_lvt nfin=1 l=300n inputs and pmos_lvt nfin=4 l=40n
  loads, as it has since the block's first commit; the comment now follows the netlist.
- Off-edge charge: with both pulses equally wide (the lock condition) the UP half left a net UP
  charge of 0.12 fC (5.8 ps of Icp at code 40, tt, before the replica was added); Cda swept: 0.4 fF
  gave +2.4 ps, 0.8 fF -0.8 ps (docs/failures/cpump-off-edge-charge.md).
- Leakage into out with up = dn = 0: 0.1 nA or less at tt, 4 nA at ss (105 C).
- Longer current devices were tried at tt (60n and 80n with the fins scaled, and 120n): the UP/DN
  ratio at 0.55 V got no better.
