* inj_mux: injection multiplexer of the rotrak ring (ports: vdd vss a ref sel y).
*
* y = NOT(sel ? ref : a).  Topology: two inverters in a row make selb (from sel) and seld (from
* selb); two transmission gates onto the shared node m (a-gate: NMOS at selb, PMOS at seld;
* ref-gate: NMOS at seld, PMOS at selb); an inverter from m to y, so the stage inverts.
* Both gate lines come from inverters, so each path's NMOS gate is held high by a PMOS and its
* PMOS gate low by an NMOS and the two paths see the same circuit (with one line driven by sel
* itself the paths differed by 0.6 to 0.7 ps: docs/failures/ring-mux-path-skew.md).
*
* Sizes and their reasons (the runs and these reasons at length:
* docs/failures/inj-mux-design-runs.md):
*  - Transmission gates identical (NMOS and PMOS rvt, nfin=4, l=20n) on the shared m, so the a->y
*    and ref->y delays differ only by what drives a and ref; 4 fins keep their resistance small
*    against the output inverter's input.
*  - Output inverter rvt nfin=8, l=20n: drives y, the first starved stage (four times the first
*    cut's width since the band plan, starved_inv.sp), and its wire.
*  - selb inverter slvt 4 (PMOS) + 3 (NMOS) fins, seld inverter slvt 3 + 3, l=20n: they time the
*    hand-back. When sel falls, the a-gate must take m over from the reference within a few ps:
*    with rvt 2 + 2-fin inverters the two gates fought over m and the first output period after
*    the injected edge was 11 ps long (docs/failures/ring-wide-handback-spur.md,
*    handback-sharp-release.md). sel here is the select gate's mux line selm, which falls once
*    ref and fb are both high, i.e. before fb falls: the objection to a hand-back before fb falls
*    (fb's level carried the phase error into the next cycle,
*    docs/failures/handback-early-release-alternation.md) predates the ring's fb keeper, which now
*    holds fb at the rail (ring.sp; docs/failures/handback-level-safe-release.md). selb loads
*    selm with 7 fins.
.subckt inj_mux vdd vss a ref sel y
Nsp selb sel vdd vdd pmos_slvt nfin=4 l=20n
Nsn selb sel vss vss nmos_slvt nfin=3 l=20n
Ndp seld selb vdd vdd pmos_slvt nfin=3 l=20n
Ndn seld selb vss vss nmos_slvt nfin=3 l=20n
Nan a selb m vss nmos_rvt nfin=4 l=20n
Nap a seld m vdd pmos_rvt nfin=4 l=20n
Nrn ref seld m vss nmos_rvt nfin=4 l=20n
Nrp ref selb m vdd pmos_rvt nfin=4 l=20n
Nyp y m vdd vdd pmos_rvt nfin=8 l=20n
Nyn y m vss vss nmos_rvt nfin=8 l=20n
Cw_selb selb vss {cwire}
Cw_seld seld vss {cwire}
Cw_m m vss {cwire}
.ends inj_mux
