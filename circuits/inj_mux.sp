* inj_mux: injection multiplexer of the rotrak ring (ports: vdd vss a ref sel y).
*
* y = NOT(sel ? ref : a).  Topology: two inverters in a row make selb (from sel) and seld (from
* selb); two transmission gates onto the shared node m (a-gate: NMOS at selb, PMOS at seld;
* ref-gate: NMOS at seld, PMOS at selb); an inverter from m to y, so the stage inverts.
*
* Why both gate lines are buffered: with the first cut (ref-gate NMOS and a-gate PMOS driven by sel
* itself, the others by one inverter) the on-gate of one path had a driven gate line and that of the
* other a gate line held by a 1-fin inverter, which the swing of m couples into: the ref path was
* 0.6 ps faster on y rising and 0.7 ps slower on y falling (TT 0.70 V 25 C, /tmp/ring/mux_tb.sp,
* 2026-12-18).  With selb and seld both from inverters, each path's NMOS gate is held high by a
* PMOS and its PMOS gate held low by an NMOS, so the two paths see the same circuit.
*
* Sizes and their reasons:
*  - The two transmission gates are identical (NMOS and PMOS rvt, nfin=4, l=20n) and share m, so
*    the a->y and ref->y delays differ only by what drives a and ref.  4 fins (2 in the first
*    cut) keep the gate's resistance small against the output inverter's larger input.
*  - Output inverter: rvt nfin=8, l=20n (2 in the first cut), drives y: the first starved stage,
*    four times the first cut's width since the band plan of 2026-12-19 (starved_inv.sp), and
*    its wire.
*  - selb inverter slvt 4 (PMOS) + 3 (NMOS) fins, seld inverter slvt 3 + 3 fins, l=20n (rvt 2 + 2
*    each before the hand-back work of 2026-12-19).  They time the hand-back: when sel falls (the
*    select gate's release, once ref and out are high), selb rising and seld falling turn the
*    a-gate on and the ref-gate off, and m, held at the reference's 0.7 V, must then follow fb,
*    which the injected out edge is already pulling down.  With the rvt 2-fin inverters the gate
*    lines crossed mid-supply 6.6 and 12.0 ps after sel, the two gates fought over m, and m fell
*    14 ps after fb (4.6 ps in a free cycle): the ring waited, and the first output period after
*    the injected edge was 11 ps long, the spur -23.2 dBc at tt, N = 24
*    (docs/failures/ring-wide-handback-spur.md, handback-sharp-release.md).  The larger slvt
*    inverters switch the gates within a few picoseconds, and the select gate releases earlier
*    (sel_gate.sp), so the hand-back comes shortly before fb's mid-supply crossing (scratch run of
*    the handback bench's deck at a fixed control, 1 ps max step, tt, N = 24, 2026-12-19: sel
*    falling +70.9 ps after the reference edge, selb +74.5, seld +76.9, fb +87.4, m +92.8, i.e.
*    m 5.4 ps after fb against 4.7 ps in a free cycle; before this change sel +77.5, selb +84.1,
*    seld +89.5, fb +84.0, m +98.0, /tmp/hb, not kept).  It must not come
*    much earlier: the wide ring's fb is still rising when it is pulled down, its level carries
*    the cycle's phase error into the next cycle with the opposite sign, and a hand-back before
*    fb falls lets that memory through (docs/failures/handback-early-release-alternation.md);
*    with this timing it decays by about 0.65 a cycle.  Both inverters still hold their gate
*    lines firmly against coupling from m; selb now loads sel with 7 fins (4 before).
*
* Measured with the first cut's sizes (2 fins throughout; not rerun with the 4 / 8 fin gates and
* output inverter; ideal 10 ps ramps through identical rvt nfin=2 inverters on a and ref, y loaded by one
* starved_inv at vctrl 0.40 V, TT 0.70 V 25 C, ngspice 45 trap, 0.5 ps max step, 2026-12-18):
* a->y 9.35 ps (y rising) and 9.29 ps (y falling), ref->y 9.36 ps and 9.28 ps, difference below
* 0.02 ps; sel rising to y falling (ref high, a low) 18.7 ps, i.e. about 9.4 ps beyond the path
* delay.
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
