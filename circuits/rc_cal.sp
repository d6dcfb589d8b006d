* rc_cal: rotrak RC replica of the loop filter's time constants, compared with the reference.
*
* Ports: vdd vss vbn en ref r0 r1 r2 r3 r4 q
*   en  : 1 runs the block; 0 turns it off: no static current (the threshold divider's foot and
*         the replica's discharge are cut, the replica rests charged at vdd, the comparator's
*         tail is off), and the output latch is reset (q = 0).
*   ref : the 250 MHz reference (it clocks the comparator and sets the replica's two phases).
*   r0..r4 : the filter's trim code rtrim (LSB first), the same bits as lpf's r0..r4.
*   q   : 1 = with this code the replica's time constant is SHORTER than its target (a larger code
*         is needed); 0 = longer. One decision a reference cycle, at the rising edge; q settles
*         within about 50 ps of that edge and holds until the next one. 0 while en = 0 and from
*         en's rise until the first decision.
*   vbn : not used (the comparator is dynamic); kept for the fixed port list.
*
* How it decides (the sequencer runs a 5-bit SAR on q, MSB first, two or more reference cycles a
* bit; benches/lib/rccal.py runs the same SAR on this cell): while ref is high the replica
* capacitor CR is discharged and its resistor cut from vdd (NPH off); from ref's falling edge it
* charges toward vdd through the trimmed resistor; at the next rising edge a StrongARM latch
* compares it with vth = vdd/2 (RTA = RTB: the supply cancels). CR crosses vdd/2 within
* Tref/2 = 2 ns exactly when its time constant is below 2 ns / ln 2 = 2.885 ns: then q = 1.
* The replica's resistor follows the filter's trim law (k = 0.76 + 0.02 code, model/filter_design.py
* rc_cal_values) with the same kinds of R, C and switch, so at a code it moves with the corner as
* the filter's pair does, and the SAR ends about where k rscale cscale = 1.
*
* Topology (35 transistors)
*   NPH pmos_lvt (gate ref) from vdd to top; the array RRS0..RRS4 (LSB first from top) shunted by
*   NQR0..NQR4 (gate r0..r4: bit 0 shorts its segment), then the base RRB to c; CR c-vss.
*   Discharge c - NDL (gate rs) - NDS (gate ref) - NDE (gate en) - vss; rs is ref through RDL-CDL.
*   Threshold RTA vdd-vth, RTB vth-nf, NTF nf-vss (gate en); CTH vth-vss.
*   StrongARM: tail NCT (gate ref) over NCE (gate en), input pair NCA (c) / NCB (vth),
*   cross-coupled NCL1/NCL2 and NCP1/NCP2, resets of the outputs (NCR1/NCR2) and of the inner
*   nodes xa, xb (NCR3/NCR4) while ref is low. Output inverters NIA (oa -> pa), NIB (ob -> pb);
*   NOR2 set-reset latch: pa high (c above vth) sets q, pb high resets it, both low hold;
*   NSR (gate en) pulls qb to vdd while en = 0: the idle latch has one state (q = 0).
*
* Sizes and why (the figures, their runs and these reasons at length:
* docs/failures/rc-cal-design-runs.md)
*   Resistor: nominal 46.452 k (k = 1) for 60 fF + 1.5 fF of parasitics at the design boundary
*     code 12.5; base 34.654 k, segments 1.0499 / 1.9859 / 3.8481 / 7.5665 / 15.000 k, sized with
*     the switches' tt on-resistance in them. Array at the vdd end: the switches' channel
*     capacitance then only delays the start by a few ps and leaves c's node alone.
*   NQR pmos_slvt nfin=52: 137 ohm at tt, 0.30 % of the resistor, no larger a share than in the
*     filter's arrays, so their corner drift barely moves the replica.
*   CR 57.55 fF: tuned at tt so that the SAR boundary lies at code 12.28, a little below 12.5,
*     because the other corners sat about 0.3 code above their filters' optimum + 0.5.
*   CTH = CR: the comparator's kick-back at the clock edge lands on equal capacitors on both inputs.
*   RTA, RTB 50 k each (7 uA while en), foot NTF nmos_slvt nfin=16: vth at 0.5074 to 0.5078 of vdd
*     over the corners (0.07 code of spread); within 1.4 mV of its level two cycles after en, where
*     the SAR's first decision is 3.7 codes or more from the boundary.
*   NPH pmos_lvt nfin=32: 222 ohm at tt (0.5 % of the resistor); lvt, not slvt, because the slvt
*     head leaked at 105 C and c started above vss (docs/failures/rc-cal-head-leak.md).
*   NDL, NDS, NDE nmos_lvt nfin=12 in series: NDL's gate rs follows ref through 50 k x 10 fF, so the
*     discharge starts about 200 ps after the rising edge, once the latch has decided; NDS ends it
*     at the falling edge, when the charge starts; c is back within 1.4 mV of vss (under 0.2 code).
*     NDE keeps the replica charged and idle while en = 0.
*   NCE nmos_slvt nfin=32 (gate en) under the tail NCT: with en = 0 the latch does not evaluate two
*     equal inputs every cycle (docs/failures/rc-cal-idle-metastable.md); twice NCT's fins, so the
*     pair adds about half of NCT's on-resistance.
*   StrongARM: tail nfin=16, input pair nfin=64 (slvt): the pair's threshold mismatch dominates the
*     comparator's offset, 3.6 mV rms (0.7 code) with nfin=64 against 7.5 mV with nfin=16; latch
*     nfin=4, resets nfin=2. NCR3/NCR4 reset xa, xb: without them the rising c pumped xa, a 6 to
*     9 mV offset (docs/failures/rc-cal-xnode-memory.md).
*   Output inverters NIA, NIB (identical, in the same state at every edge) before the latch: a
*     latch loading oa, ob straight gave the comparator a hysteresis of about one code
*     (docs/failures/rc-cal-latch-hysteresis.md).
*   Logic rvt nfin=2.
*   NSR pmos_rvt nfin=4: the latch's reset while en = 0 (cal_en is 0 from the sequencer's reset
*     on), so that at power-up and while idle the latch is in one stable state, never at the
*     metastable point of two held-low inputs (docs/failures/rc-cal-latch-power-up.md); twice
*     the fins of the nmos (NSN4, nfin=2) that holds qb low when q = 1, so that it flips the
*     latch; off while en = 1, on qb after the inverters, so it adds no load to oa or ob.
*
* Known limit: the comparator's mismatch, 3.6 mV rms of offset, 0.7 code rms of the calibrated code
* at tt; no row judges it, and an offset cancellation would be the next step.
* Measured (the SAR boundary against the filter's optimum at every corner, the comparator in the
* running replica, the calibration codes, supply current): docs/failures/rc-cal-design-runs.md.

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
CR c vss {57.55f*cscale}
* discharge: while ref is high, from about 200 ps after its rising edge (rs is ref through
* RDL-CDL, 500 ps) until its falling edge (NDS follows ref itself)
RDL ref rs {50k*rscale}
CDL rs vss {10f*cscale}
NDL c rs nd vss nmos_lvt nfin=12 l=20n
NDS nd ref nd2 vss nmos_lvt nfin=12 l=20n
NDE nd2 en vss vss nmos_lvt nfin=12 l=20n

* threshold: half of vdd (the supply cancels), foot switch on en; CTH matches CR against kickback
RTA vdd vth {50k*rscale}
RTB vth nf {50k*rscale}
NTF nf en vss vss nmos_slvt nfin=16 l=20n
CTH vth vss {57.55f*cscale}

* comparator: StrongARM latch clocked by ref (evaluates while ref is high and en is 1)
NCT tail ref te vss nmos_slvt nfin=16 l=20n
NCE te en vss vss nmos_slvt nfin=32 l=20n
NCA xa c tail vss nmos_slvt nfin=64 l=20n
NCB xb vth tail vss nmos_slvt nfin=64 l=20n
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
* reset of the latch while en = 0: qb high, so q = 0
NSR qb en vdd vdd pmos_rvt nfin=4 l=20n

* wire loads on the local nets
Cw_top top vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_c c vss {cwire}
Cw_nd nd vss {cwire}
Cw_nd2 nd2 vss {cwire}
Cw_rs rs vss {cwire}
Cw_vth vth vss {cwire}
Cw_nf nf vss {cwire}
Cw_tail tail vss {cwire}
Cw_te te vss {cwire}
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
