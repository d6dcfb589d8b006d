* lpf: rotrak loop filter. Integrating capacitor, unity-gain Sallen-Key biquad around a
* differential-pair follower, and forcing of the control voltage to three levels.
*
* Ports: vdd vss vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4
*   iin   : integrating node; the charge pump drives it with a current.
*   vctrl : control voltage (the follower's output) to the ring's starving gates.
*   vbn   : gate voltage of the bias block's reference nmos_rvt nfin=2 l=40n (10 uA).
*   fmid, flo, fhi : digital, active high, at most one at a time; force vctrl to about 4/7, 3/7 and
*           5/7 of vdd (0.40, 0.30, 0.50 V at 0.70 V).
*   r0..r4 : digital, the time-constant trim code rtrim (LSB first); a larger code gives larger R1
*           and R2, i.e. a longer time constant. Set by the chip's own calibration on the replica
*           rc_cal (same bits); see "Time-constant trim" below.
*
* Target (specification, section 1): F(s) = (4.2144 wc^3/alpha) / (s (s^2 + 4.2677 wc s + 6.9529 wc^2)),
* wc = 2 pi 10 MHz, alpha = 2.0e-5 A/V: an integrator pole at 0 and a pair at wc (-2.1339 +- j1.5491).
* Method: an integrator cascaded with a unity-gain Sallen-Key ("Design of High-Order Delay-Locked
* Loops for Frequency Selectivity", section 3.3.1); here the integrator is a bare capacitor that the
* Sallen-Key loads, so the three poles are designed jointly. model/filter_design.py derives every
* value (C0 + C2 = 1.6498 alpha/wc sets the integrator's gain).
*
* Topology
*   C0 iin-vss (integrator); R1 iin-m, R2 m-p, C2 p-vss, C1 m-vctrl (Sallen-Key, unity gain).
*   R1, R2: a base in series with five binary segments, each shorted by a pmos_slvt switch whose
*     gate is its trim bit (see "Time-constant trim").
*   Follower: 5-transistor OTA in unity-gain feedback: nmos_slvt pair NA (gate p) / NB (gate and
*     drain vctrl), pmos_slvt mirror NC (diode, d1) / ND (output), tail NT1..NT8 (eight copies of
*     the bias reference device at vbn: 80 uA).
*   Forcing: a string of 7 units (6 k vss-t3, 2 k t3-t4, 2 k t4-t5, 4 k t5-top) from vdd through
*     the head switch NS (on while any force input is high: their NOR3 drives its gate). The taps
*     t3/t4/t5 (3/7, 4/7, 5/7 of vdd) reach the shared node x through a transmission gate each; x
*     reaches iin (main gate NGX), m and p (NGN, NGP) while any force input is high, so every node
*     of the filter sits at the level and vctrl does not move on release. With no force input high
*     the guard NGG ties x to vctrl: the off main gate sees only the follower's offset, and almost
*     nothing leaks out of iin (docs/failures/lpf-force-settle.md).
*
* Sizes and why (the figures, their runs and these reasons at length:
* docs/failures/lpf-design-runs.md)
*   C2 50 fF, C1 100 fF and the root of the R1 quadratic with the larger R1: the follower's output
*     resistance in series with C1 puts a zero pair in the fit band unless R1 is large against it
*     (docs/failures/lpf-follower-zero.md).
*   C0 449.09 fF, R1 113.16 k, R2 64.86 k (at code 12): the model's solve of the whole network
*     (follower, trim switches, wire loads) so that the bench's fit meets the target, with the
*     bench's measured offset at tt taken out (AIM_SHIFT).
*   Pair NA/NB nmos_slvt nfin=128 l=40n: weak inversion (Vgs about 0.17 V), so the tail stays in
*     saturation down to vctrl near 0.25 V; l=40n for output resistance (follower gain 0.98).
*   Mirror NC/ND pmos_slvt nfin=128 l=40n: low Vsg (about 0.18 V), so the diode side keeps its Vds
*     up to vctrl = 0.55 V; l=40n for output resistance.
*   Tail 8 x 10 uA: gm 1.18 mS (output resistance 0.85 k): the follower about 600 times as fast as
*     the biquad's 26 MHz, and the zero pair pushed out.
*   String 14 k (50 uA, only while forcing): a forced level settles within 1 % in about 10 ns.
*   NS pmos_slvt nfin=48: well under 1 % of the string's 14 k.
*   Gates rvt (low leakage): taps nfin=16, main gate nfin=32 (a few k against C0), m and p gates
*     nfin=4 (small, so that their capacitance is a small part of C2), guard nfin=2 (it only holds x).
*   Logic (inverters for the gates' complements, NOR3) rvt nfin=2: speed does not matter.
*
* Time-constant trim
*   The pair moves with 1/(rscale cscale): 0.79 at ss and ss_cold, 1.31 at ff; untrimmed, the pole
*   error was 20.7 % at ss and 30.3 % at ff (docs/failures/lpf-corners-rc.md).
*   Law: R1 = R1n k, R2 = R2n k, k = 0.76 + 0.02 code (code 0..31: k 0.76..1.38, nominal k = 1 at
*   code 12). One factor on R1 and R2 scales the pair exactly and leaves C0 + C2, the integrator's
*   gain, as it is (a capacitor trim would move it, and needs three arrays, not two). The step, 0.02
*   of nominal, leaves at most half a step after the SAR: 1.25 % of the pair at ss, 0.75 % at ff.
*   Switches pmos_slvt, one a segment, gate = the bit: no inverter, and at the filter's nodes
*   (0.38..0.42 V) more overdrive than nmos switches would get. The segments are sized with the tt
*   on-resistance in them, so the code is exactly linear at tt; at the corners the replica (same
*   law, same kind of switch) follows the switches' drift.
*   R1's switches nfin=16, R2's nfin=24 (0.32 and 0.37 of their arrays' step at tt): a small share
*     of on-resistance for little channel capacitance between m and p; R2's at nfin=8 moved the
*     filter's optimum away from the replica's at ss (docs/failures/lpf-trim-r2-switch-ron.md).
*   R1's array at the iin end (its capacitance lands next to C0), R2's at the m end (next to C1),
*     LSB first from that end: at the p end R2's array sits on C2's node.
*
* The PFD's sampling: the pump delivers one charge packet a reference period, and the reference is
* only 25 times the loop bandwidth, so the exact sampled loop is the zero-order-hold equivalent of
* the continuous one (about half a reference period of extra delay, which the continuous Gaussian
* leaves out: more step overshoot, no peaking). The filter is kept on the continuous Gaussian
* target anyway: the row filter_poles judges it there (model/filter_design.py, sampling_effect;
* the figures: docs/failures/lpf-design-runs.md).
*
* Measured (the calibrated code and pole error at every corner, the codes around, the doubled
* wire loads, the follower's range at the slow supply): docs/failures/lpf-design-runs.md.

.subckt lpf vdd vss vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4

* integrator and Sallen-Key (values from model/filter_design.py, trim with AIM_SHIFT)
C0 iin vss {449.09f*cscale}
C1 m vctrl {100f*cscale}
C2 p vss {50f*cscale}
* R1 (nominal 113.16 k at code 12): trim array at the iin end, LSB first, then the base to m.
* Segment i is shorted by a pmos_slvt switch whose gate is bit i (bit 0: on, shorted; bit 1: in).
R1S0 iin a1 {2.839k*rscale}
R1S1 a1 a2 {5.160k*rscale}
R1S2 a2 a3 {9.726k*rscale}
R1S3 a3 a4 {18.802k*rscale}
R1S4 a4 a5 {36.921k*rscale}
R1B a5 m {82.717k*rscale}
NQA0 iin r0 a1 vdd pmos_slvt nfin=16 l=20n
NQA1 a1 r1 a2 vdd pmos_slvt nfin=16 l=20n
NQA2 a2 r2 a3 vdd pmos_slvt nfin=16 l=20n
NQA3 a3 r3 a4 vdd pmos_slvt nfin=16 l=20n
NQA4 a4 r4 a5 vdd pmos_slvt nfin=16 l=20n
* R2 (nominal 64.859 k at code 12): trim array at the m end, LSB first, then the base to p.
R2S0 m b1 {1.671k*rscale}
R2S1 b1 b2 {3.010k*rscale}
R2S2 b2 b3 {5.632k*rscale}
R2S3 b3 b4 {10.839k*rscale}
R2S4 b4 b5 {21.226k*rscale}
R2B b5 p {47.128k*rscale}
NQB0 m r0 b1 vdd pmos_slvt nfin=24 l=20n
NQB1 b1 r1 b2 vdd pmos_slvt nfin=24 l=20n
NQB2 b2 r2 b3 vdd pmos_slvt nfin=24 l=20n
NQB3 b3 r3 b4 vdd pmos_slvt nfin=24 l=20n
NQB4 b4 r4 b5 vdd pmos_slvt nfin=24 l=20n

* follower: 5-transistor OTA, unity-gain (output vctrl on the inverting input)
NT1 tail vbn vss vss nmos_rvt nfin=2 l=40n
NT2 tail vbn vss vss nmos_rvt nfin=2 l=40n
NT3 tail vbn vss vss nmos_rvt nfin=2 l=40n
NT4 tail vbn vss vss nmos_rvt nfin=2 l=40n
NT5 tail vbn vss vss nmos_rvt nfin=2 l=40n
NT6 tail vbn vss vss nmos_rvt nfin=2 l=40n
NT7 tail vbn vss vss nmos_rvt nfin=2 l=40n
NT8 tail vbn vss vss nmos_rvt nfin=2 l=40n
NA d1 p tail vss nmos_slvt nfin=128 l=40n
NB vctrl vctrl tail vss nmos_slvt nfin=128 l=40n
NC d1 d1 vdd vdd pmos_slvt nfin=128 l=40n
ND vctrl d1 vdd vdd pmos_slvt nfin=128 l=40n

* forcing: control complements
NIL1 flob flo vdd vdd pmos_rvt nfin=2 l=20n
NIL2 flob flo vss vss nmos_rvt nfin=2 l=20n
NIM1 fmidb fmid vdd vdd pmos_rvt nfin=2 l=20n
NIM2 fmidb fmid vss vss nmos_rvt nfin=2 l=20n
NIH1 fhib fhi vdd vdd pmos_rvt nfin=2 l=20n
NIH2 fhib fhi vss vss nmos_rvt nfin=2 l=20n
* NOR3: enb low while any force input is high; en its complement
NO1 no1 fmid vdd vdd pmos_rvt nfin=2 l=20n
NO2 no2 flo no1 vdd pmos_rvt nfin=2 l=20n
NO3 enb fhi no2 vdd pmos_rvt nfin=2 l=20n
NO4 enb fmid vss vss nmos_rvt nfin=2 l=20n
NO5 enb flo vss vss nmos_rvt nfin=2 l=20n
NO6 enb fhi vss vss nmos_rvt nfin=2 l=20n
NIE1 en enb vdd vdd pmos_rvt nfin=2 l=20n
NIE2 en enb vss vss nmos_rvt nfin=2 l=20n
* string: head switch, 7 units
NS top enb vdd vdd pmos_slvt nfin=48 l=20n
RS7 top t5 {4k*rscale}
RS5 t5 t4 {2k*rscale}
RS4 t4 t3 {2k*rscale}
RS3 t3 vss {6k*rscale}
* tap gates to the shared node x
NGL1 x flo t3 vss nmos_rvt nfin=16 l=20n
NGL2 x flob t3 vdd pmos_rvt nfin=16 l=20n
NGM1 x fmid t4 vss nmos_rvt nfin=16 l=20n
NGM2 x fmidb t4 vdd pmos_rvt nfin=16 l=20n
NGH1 x fhi t5 vss nmos_rvt nfin=16 l=20n
NGH2 x fhib t5 vdd pmos_rvt nfin=16 l=20n
* main gate x to iin (on while en); small gates x to m and p, so that the biquad's own settling
* (its poles near 1.66e8 rad/s take about 35 ns to 1 %) does not add to the forced settling
NGX1 iin en x vss nmos_rvt nfin=32 l=20n
NGX2 iin enb x vdd pmos_rvt nfin=32 l=20n
NGN1 m en x vss nmos_rvt nfin=4 l=20n
NGN2 m enb x vdd pmos_rvt nfin=4 l=20n
NGP1 p en x vss nmos_rvt nfin=4 l=20n
NGP2 p enb x vdd pmos_rvt nfin=4 l=20n
* guard: x follows vctrl while no force input is high, so the off main gate sees only the
* follower's offset across it and leaks almost nothing out of iin
NGG1 x enb vctrl vss nmos_rvt nfin=2 l=20n
NGG2 x en vctrl vdd pmos_rvt nfin=2 l=20n

* wire loads on the local nets
Cw_m m vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_p p vss {cwire}
Cw_tail tail vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_flob flob vss {cwire}
Cw_fmidb fmidb vss {cwire}
Cw_fhib fhib vss {cwire}
Cw_no1 no1 vss {cwire}
Cw_no2 no2 vss {cwire}
Cw_enb enb vss {cwire}
Cw_en en vss {cwire}
Cw_x x vss {cwire}
Cw_top top vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t3 t3 vss {cwire}
.ends lpf
