# lock_sense: the first keeper held the flop's output against its own stage 3

**Symptom.** First trial channel (negative-edge TSPC clocked straight from the delayed NAND
output, keeper 1 fin at l = 100 nm; a scratch deck of 15 PFD + lock-sense pairs, tt, 2026-12-19):
every flag stayed at 1 from the start, whatever the PFD's pulses; the stage-3 node rose only to
0.20 V when the flop sampled a 0.

**Cause.** Stage 3's pull-up is two series 1-fin rvt pmos (P(b), P(clock)); the keeper's nmos
(gate on the output, on while the flag is 1) at l = 100 nm was stronger. The slow clock edge (the
NAND driving the delay capacitor and four clock gates directly) also left stage 1 transparent while
stage 2 evaluated.

**Fix.** A clock inverter after the delay capacitor (sharp clock edges into the flop), a
positive-edge TSPC with the divider's stage order (stage 3 pulls down through two nmos, which beat
a long pmos keeper easily), and keepers at l = 300 nm. With l = 200 nm the flags worked, with a
sticky zone (the flag kept its old value) of up to 1.7 ps at the threshold; at 300 nm the zone is
2.0 ps (UP) and 1.9 ps (DN), the bench's `hysteresis` figures (tt, 2026-12-19).

**Later.** The second cut (docs/failures/lock-sense-ss.md, "Fix") keeps this flop, its clock
inverter and the 300 nm keepers; its clock now comes from three slvt inverters after the latched
PFD edge, with sharp edges at every corner.
