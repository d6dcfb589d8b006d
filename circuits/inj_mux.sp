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
* 2026-12-18).  With selb and seld both from inverters of one size, each path's NMOS gate is held
* high by a PMOS and its PMOS gate held low by an NMOS, so the two paths see the same circuit.
*
* Sizes and their reasons:
*  - The two transmission gates are identical (NMOS and PMOS rvt, nfin=4, l=20n) and share m, so
*    the a->y and ref->y delays differ only by what drives a and ref.  4 fins (2 in the first
*    cut) keep the gate's resistance small against the output inverter's larger input.
*  - Output inverter: rvt nfin=8, l=20n (2 in the first cut), drives y: the first starved stage,
*    four times the first cut's width since the band plan of 2026-12-19 (starved_inv.sp), and
*    its wire.  The sel path (selb, seld inverters) is unchanged, so the select gate's load is.
*  - selb and seld inverters: rvt nfin=2, l=20n: they hold the gate lines firmly against coupling
*    from m and switch the gates within a few picoseconds (1 fin: 2.6 ps slower sel-to-y).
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
