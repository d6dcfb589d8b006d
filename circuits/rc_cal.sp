* rc_cal: rotrak RC replica of the loop filter's time constants, compared with the reference.
* (Comments with the topology, sizes and figures: see the end of this header.)
*
* Ports: vdd vss vbn en ref r0 r1 r2 r3 r4 q
*   en  : 1 runs the block; 0: no static current (divider foot and discharge cut, replica idle).
*   ref : the 250 MHz reference (clock of the comparator and of the replica's phases).
*   r0..r4 : the filter's trim code (LSB first), the same bits as lpf's.
*   q   : 1 = with this code the replica's time constant is SHORTER than its target (raise the code).
*         Valid from about 100 ps after a reference rising edge until the next one.
*   vbn : unused (the comparator is dynamic); kept for the fixed port list.

.subckt rc_cal vdd vss vbn en ref r0 r1 r2 r3 r4 q

* replica: head switch (on while ref is low), trimmed resistor (array at the vdd end), capacitor
NPH top ref vdd vdd pmos_lvt nfin=32 l=20n
RRS0 top e1 {1.0499k*rscale}
RRS1 e1 e2 {1.9859k*rscale}
RRS2 e2 e3 {3.8481k*rscale}
RRS3 e3 e4 {7.5665k*rscale}
RRS4 e4 e5 {15.000k*rscale}
RRB e5 c {34.654k*rscale}
NQR0 top r0 e1 vdd pmos_slvt nfin=52 l=20n
NQR1 e1 r1 e2 vdd pmos_slvt nfin=52 l=20n
NQR2 e2 r2 e3 vdd pmos_slvt nfin=52 l=20n
NQR3 e3 r3 e4 vdd pmos_slvt nfin=52 l=20n
NQR4 e4 r4 e5 vdd pmos_slvt nfin=52 l=20n
CR c vss {58.13f*cscale}
* discharge: while ref is high, from about 200 ps after its rising edge (rs is ref through
* RDL-CDL, 500 ps) until its falling edge (NDS follows ref itself)
RDL ref rs {50k*rscale}
CDL rs vss {10f*cscale}
NDL c rs nd vss nmos_lvt nfin=12 l=20n
NDS nd ref vss vss nmos_lvt nfin=12 l=20n

* threshold: half of vdd (the supply cancels), foot switch on en; CTH matches CR against kickback
RTA vdd vth {50k*rscale}
RTB vth nf {50k*rscale}
NTF nf en vss vss nmos_slvt nfin=16 l=20n
CTH vth vss {58.13f*cscale}

* comparator: StrongARM latch clocked by ref (evaluates while ref is high)
NCT tail ref ne vss nmos_slvt nfin=8 l=20n
NCE ne en vss vss nmos_slvt nfin=16 l=20n
NCA xa c tail vss nmos_slvt nfin=16 l=20n
NCB xb vth tail vss nmos_slvt nfin=16 l=20n
NCL1 oa ob xa vss nmos_slvt nfin=4 l=20n
NCL2 ob oa xb vss nmos_slvt nfin=4 l=20n
NCP1 oa ob vdd vdd pmos_slvt nfin=4 l=20n
NCP2 ob oa vdd vdd pmos_slvt nfin=4 l=20n
NCR1 oa ref vdd vdd pmos_slvt nfin=2 l=20n
NCR2 ob ref vdd vdd pmos_slvt nfin=2 l=20n
NCR3 xa ref vdd vdd pmos_slvt nfin=2 l=20n
NCR4 xb ref vdd vdd pmos_slvt nfin=2 l=20n

* output inverters: equal, state-independent loads on oa and ob (pa, pb high once decided)
NIA1 pa oa vdd vdd pmos_rvt nfin=2 l=20n
NIA2 pa oa vss vss nmos_rvt nfin=2 l=20n
NIB1 pb ob vdd vdd pmos_rvt nfin=2 l=20n
NIB2 pb ob vss vss nmos_rvt nfin=2 l=20n

* set-reset latch of two NOR2: pa high sets q, pb high resets it; both low (reset phase) hold
NSP1 s1 pb vdd vdd pmos_rvt nfin=2 l=20n
NSP2 q qb s1 vdd pmos_rvt nfin=2 l=20n
NSN1 q pb vss vss nmos_rvt nfin=2 l=20n
NSN2 q qb vss vss nmos_rvt nfin=2 l=20n
NSP3 s2 pa vdd vdd pmos_rvt nfin=2 l=20n
NSP4 qb q s2 vdd pmos_rvt nfin=2 l=20n
NSN3 qb pa vss vss nmos_rvt nfin=2 l=20n
NSN4 qb q vss vss nmos_rvt nfin=2 l=20n

* wire loads on the local nets
Cw_top top vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_c c vss {cwire}
Cw_nd nd vss {cwire}
Cw_rs rs vss {cwire}
Cw_vth vth vss {cwire}
Cw_nf nf vss {cwire}
Cw_tail tail vss {cwire}
Cw_ne ne vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_oa oa vss {cwire}
Cw_ob ob vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_qb qb vss {cwire}
.ends rc_cal
