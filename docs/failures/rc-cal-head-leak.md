# rc_cal: the slvt head switch leaks at 105 C and the replica starts above vss

**Seen** (2026-12-19, build/scratch scripts on rc_cal alone): the SAR boundary at ss (105 C) lay
0.6 code above that at ss_cold (0 C), same process, supply and passives; c was still 3.8 mV above
vss when its charge began at ss (0.8 mV at tt).

**Cause.** The head switch NPH (then pmos_slvt nfin=32) leaks 0.65 uA at ss while off (0.06 uA at
tt); during the discharge that current flowed through the replica resistor into the discharge
switches (then two nmos_slvt nfin=4 in series): about 3 mV. A start 3.8 mV above vss
shortens the time to vdd/2 by about 0.8 %.

**Fix.** NPH pmos_lvt nfin=32 (0.11 uA off at ss, 222 ohm on at tt against 204 ohm for slvt) and
the discharge path nmos_lvt (first nfin=8, then nfin=12, also gated by ref so that NPH never
charges against it). Right after this change the two boundaries differed by 0.35 code (1.58 and
1.23, before the comparator fixes of rc-cal-latch-hysteresis.md and rc-cal-xnode-memory.md); in
the final cell 0.2 code (ss 2.12, ss_cold 2.32), and c before each charge is 0.5 mV (tt), 1.4 mV
(ss), 0.9 mV (ss_cold), 0.2 mV (ff) above vss.
