* inj_mux: injection multiplexer of the rotrak ring (ports: vdd vss a ref sel y).
*
* y = NOT(sel ? ref : a).  Topology: two inverters in a row make selb (from sel) and seld (from
* selb); two transmission gates onto the shared node m (a-gate: NMOS at selb, PMOS at seld;
* ref-gate: NMOS at seld, PMOS at selb); an inverter from m to y, so the stage inverts.
*
* Why both gate lines are buffered: with the first cut (ref-gate NMOS and a-gate PMOS driven by sel
* itself, the others by one inverter) the on-gate of one path had a driven gate line and that of the
* other a gate line held by a 1-fin inverter, which the swing of m couples into: the ref path was
* about 0.6 ps faster on y rising and 0.7 ps slower on y falling
* (docs/failures/ring-mux-path-skew.md).
* With selb and seld both from inverters, each path's NMOS gate is held high by a PMOS and its
* PMOS gate held low by an NMOS, so the two paths see the same circuit.
*
* Sizes and their reasons:
*  - The two transmission gates are identical (NMOS and PMOS rvt, nfin=4, l=20n) and share m, so
*    the a->y and ref->y delays differ only by what drives a and ref.  4 fins (2 in the first
*    cut) keep the gate's resistance small against the output inverter's larger input.
*  - Output inverter: rvt nfin=8, l=20n (2 in the first cut), drives y: the first starved stage,
*    four times the first cut's width since the band plan (starved_inv.sp), and its wire.
*  - selb inverter slvt 4 (PMOS) + 3 (NMOS) fins, seld inverter slvt 3 + 3 fins, l=20n (rvt 2 + 2
*    each in the cut before).  They time the hand-back: when sel falls (the select gate's
*    release, once ref and out are high), selb rising and seld falling turn the a-gate on and the
*    ref-gate off, and m, held at the reference's 0.7 V, must then follow fb, which the injected
*    out edge is already pulling down.  With the rvt 2-fin inverters the gate lines crossed
*    mid-supply 6.6 and 12.0 ps after sel, the two gates fought over m, and m fell 14 ps after fb
*    (4.6 ps in a free cycle): the ring waited, and the first output period after the injected
*    edge was 11 ps long, the spur -23.2 dBc at tt, N = 24
*    (docs/failures/ring-wide-handback-spur.md, handback-sharp-release.md).  The larger slvt
*    inverters switch the gates within a few picoseconds, and the select gate releases earlier
*    (sel_gate.sp), so the hand-back comes shortly before fb's mid-supply crossing: m about 5 ps
*    after fb, as in a free cycle (the timing: docs/failures/inj-mux-design-runs.md).  It must not
*    come much earlier: the wide ring's fb is still rising when it is pulled down, its level carries
*    the cycle's phase error into the next cycle with the opposite sign, and a hand-back before fb
*    falls lets that memory through (docs/failures/handback-early-release-alternation.md); with this
*    timing it decays by about 0.65 a cycle.  Both inverters still hold their gate lines firmly
*    against coupling from m; selb loads sel with 7 fins (4 in the cut before).
* Measured: docs/failures/inj-mux-design-runs.md (the first cut's path delays; not rerun with
* these sizes).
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
