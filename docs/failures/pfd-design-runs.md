# pfd: the runs behind its sizes and its reference delay

Moved from the comments of circuits/pfd.sp (the circuit keeps the reasons; the runs are here).
The failures these runs belong to: docs/failures/pfd-runt-up-drive.md (the UP switch driven by a
runt) and docs/failures/pfd-zero-charge-point.md (the zero-charge point that left the injected
edge late; the reference delay is its fix).

**Reset pulse** (bench, tt, 2026-12-18): a 2-fin stack, 2-fin P(ua), 1-fin NOR and NAND+inverter
reset from up/dn gave 40 to 43 ps; the present sizes gave 23.8 ps with the first cut's output
stage and give 19.7 ps with the present one, whose ubi no longer drives a transmission gate
(benches/blocks/pfd.sp, tt, 2026-12-19).

**Output stages** (PFD + pump bench before the reference delay, benches/blocks/pfd_cpump.sp, tt,
2026-12-19): the input time difference for zero net charge (fb after ref, in ps) at pump codes
8 / 17 / 40: +1.90 / -0.67 / -2.13 with the present sizes; +5.16 / +0.83 / -1.34 with 1+1-fin
second stages; +14.36 / +8.98 / +6.60 with the first cut (upb = ubi through a gate, dn = NOT dbi).
In a scratch variant of that bench the dn gate's size (1 to 3 fins) moved the figure by under
0.4 ps. Charge slope at code 17: 8.79 uA, worst deviation from a line over -40..+40 ps 0.44 ps
(before the reference delay).

**Without the reference delay** (the mismatch bench's nominal slice, benches/mismatch.py, seed 0:
band 8, pump code 17, vctrl 0.40 V, ideal 10 ps reference edges; the figures defined in its
docstring): the PFD and pump's zero-charge point lay with fb z = -18.87 ps after ref (i.e. before
it), the mux passed ref to `out` in d_ref = 50.78 ps and fb in d_ring = 64.71 ps, so
e = z + d_ring - d_ref = -4.94 ps at tt (ss -6.95, ss_cold -7.87, ff -4.75 ps): the injected edge
late, the injected output period long by that much; the closed loop's static phase was 3.5 to
6.6 ps over the corners (CI run of 2026-12-19) and the spur failed at every corner.

**Reference delay's sizes** (all on the nominal slice at tt, 2026-12-20): the first inverter's fins
traded against the second's moved e from +1.66 (2+2 / 2+2 fins) through +2.81 (3+3 / 1+1), +3.24
(the present cut, 1+2 / 1+1), +3.59 (2+2 / 1+1) to +4.22 ps (1+1 / 2+2); rvt 1+1 / 2+2 gave
+9.07 ps; rvt moved e by +23.7 ps at ss against +9.6 ps at ff.

**With the reference delay** (nominal slice, `signoff sim signoff/rotrak.toml mismatch --corner C
--out DIR`, the line mismatch.nominal, 2026-12-20): tt e = +3.24 ps (z -11.58, d_ref 49.89,
d_ring 64.71 ps); at the loop's operating point at tt, N = 24 (band 6, 0.3802 V, code 30;
benches/blocks/static_slice.py) e = +2.29 ps against -5.28 ps before; ss, ss_cold, ff and the
doubled wire load in docs/failures/pfd-zero-charge-point.md. Closed loop, tt, N = 24 (`signoff sim
signoff/rotrak.toml loop --corner tt --at ndiv=24`, 2026-12-20): static_phase 1.66 ps (5.31
before), spur -44.74 dBc (-24.20 before), locked, step_match 27.09 % (21.82 before: see
docs/failures/pfd-zero-charge-point.md). PFD + pump bench with the delay
(benches/blocks/pfd_cpump.sp, tt, 2026-12-20, sharp equal inputs): zero charge at fb +8.81 /
+5.82 / +4.53 ps after ref at codes 8 / 17 / 40 (the delay as the cells see it: about 6.6 ps);
charge slope at code 17 8.79 uA, worst deviation from a line 0.56 ps.

**Moved from the circuit's comments** (circuits/pfd.sp now gives each size's reason in a line or
two; these figures are of the runs above and of the failure notes named): the pump's switches are
a 12-fin pmos (UP, gate upb) and a 6-fin nmos (DN, gate dn). ubi, the raw UP cell node, reaches
about 0.18 V at tt before the reset; with upb taken from it through a transmission gate the UP
switch's gate went down only to about 0.16 V, and the pair needed UP ahead of DN by 9.0 ps at pump
code 17 for zero net charge (docs/failures/pfd-runt-up-drive.md). The two-inverter reference
delay, while it was there after the keepers, gave a static phase of +5.1 to +9.5 ps, a spur of
-26 to -31 dBc and ss_cold, N = 24 out of the lock window (the CI run of
docs/failures/pfd-delay-after-keepers.md); the ring's first period after the injected edge had
been +1 to +1.4 ps long before the keepers and +0.3 ps, as every other period, after them. Without
the delay what is left is e about -4 ps at tt and -6 ps at ss on the mismatch bench's slice. The
spread of the zero-charge point over pump codes 8 to 40 is 4.0 ps with 2+2-fin second stages
against 6.5 ps with 1+1 fins (the output stages' figures above).

## Reasons moved from the circuit's header (2026-12-23)

The header of circuits/pfd.sp was cut to its topology and sizes; these reasons and figures, which
were there, stand here:
- The front end's load copy: a 15 + 15-fin copy, tripping at mid swing, answered the slow fb edge
  3.7 ps later than the mux at ss (pfd-replica-front-end.md). The mux's off gate on m is not copied
  (its diffusion would load both copies alike). The cells' 1 ps input edge without Cs_ri, Cs_fi was
  where the loop deck's 5 ps step fell into the kit's step trap.
- A two-inverter delay on ref, there while the ring handed back late, put the injected edge 5 to
  10 ps early once the ring's keepers had removed that lateness, and was taken out
  (pfd-delay-after-keepers.md).
- The raw cell nodes ubi and dbi are runts (the reset comes before the evaluation stack has
  pulled them down); a UP switch driven from ubi set most of the loop's static phase
  (pfd-runt-up-drive.md).
- Reset devices: smaller ones than P(ua) 3, N(rst) 3, NOR PMOS 4 fins gave about twice the 20 ps
  pulse.
- Second output stages: with 2 + 2 fins the zero-charge point spreads least over the pump codes,
  against 1 + 1. The dn gate rvt 4 + 4: its series resistance into dn's wire moved the DN side
  with the wire load by more than upb's inverter moves UP (2 + 2 fins: 0.3 ps more of the wire
  move at ss).
- Blind zone: a cell takes a new edge only once its input has fallen and ua has precharged; each
  input has one rising edge per sel window, so no edge is lost.
- fi's race with sel: docs/failures/pfd-dn-arming-race.md (the DN cell armed only in the window
  is built and recorded there; main keeps the unarmed cell, whose ff loop runs pass the kit's
  step trap at 3.33 ps).
