# lock_sense: the DN channel's clock was swallowed when fb came late

**Symptom.** Block bench of the first complete cut (benches/blocks/lock_sense.sp, tt, 2026-12-19;
NAND-gated clock with a delay capacitor, no override): in the hold runs with fb 25 ps after ref,
ld_dn stayed at 1 from the cycle before (fb 50 ps early), and the "from 0" bisection of ld_dn was
in fact run from 1 (the cycle meant to clear it did not).

**Cause.** The DN channel is clocked by (fb AND sel). sel falls about 70 ps after the reference
edge (N = 24), so with fb late by dt the clock pulse is only about 70 ps - dt wide, and the delay
capacitor on the NAND's output (it sets D, about 50 ps from the gated edge to the flop's clock)
does not let a pulse much shorter than D through: with dt = 25 ps (a 45 ps pulse) the flop got no
clock edge at all and kept its old value. The UP channel does not have this: (ref AND sel) lasts
from the reference edge (or sel's rise) until sel falls.

**Tried.** A pulse-width discriminator (clock from the PFD's own dn through an inverter chain,
data dn): with two to three stages and small trim capacitors the chain swallowed the PFD's
narrowest pulses (about 18 ps at the up node, tt) and the UP flop stuck at 1; a chain long enough
to pass them and give D (five or more inverters) costs 10 devices a channel. Not kept.

**Fix.** One pmos (Npov, 1 fin, 20 nm) that pulls the DN flop's storage node high, i.e. clears
ld_dn, while ld_up = 1. A ring late enough for the DN clock to be swallowed has ld_up set (its
threshold is about +10 ps), so ld_dn is then 0 as the interface asks. A 300 nm override lost to the
DN keeper's pull-down (ld_dn stayed 1); 60 nm cleared it in 174 ps, 20 nm in 118 ps after the
reference edge. When the DN channel samples a 1 while ld_up is still 1 (fb early after a cycle with
ref early), its flop fights the override until the UP channel samples 0, while its own clock is
still high: ld_dn rose 100 ps after the reference edge in that case (hold run, dt = -25 ps after
+25 ps).

Runs: `ngspice -b benches/blocks/lock_sense.sp` from a folder holding a tt header.sp (TT models,
25 C, vdd 0.70 V, cwire 0.15 fF), 2026-12-19.

**Later.** The second cut (docs/failures/lock-sense-ss.md, "Fix") no longer clocks the DN channel
from (fb AND sel): each channel is clocked from its own PFD output, latched for the sel window,
and samples the other channel's latched edge. The override Npov stays: a ring so late that fb
does not rise while sel is high gives no DN clock, ld_up is then set (its flop samples "dn not
seen") and clears the stale ld_dn; and at ss with the doubled wire loads a late, slow dn gave a
DN clock only after sel's fall, whose wrong sample the override also clears (block bench,
2026-12-19; circuits/lock_sense.sp, "Override").
