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
* wc = 2 pi 10 MHz, alpha = 2.0e-5 A/V: an integrator pole at 0 and a pair at wc (-2.1339 +- j1.5491)
* (f0 = 26.37 MHz, Q = 0.618). The method is the cascade of an integrator and a unity-gain
* Sallen-Key of "Design of High-Order Delay-Locked Loops for Frequency Selectivity", section 3.3.1;
* here the integrator is a bare capacitor that the Sallen-Key's input loads, so the three poles are
* designed jointly. With an ideal follower
*   iin/vctrl = s [ (C0+C2) + s ((R1+R2) C0 C2 + R2 C1 C2) + s^2 C0 R1 R2 C1 C2 ]
* so C0 + C2 = 1.6498 alpha/wc = 525.1 fF, (C0+C2)/(C0 R1 R2 C1 C2) = 6.9529 wc^2 and
* (R1+R2)/(R1 R2 C1) + 1/(R1 C0) = 4.2677 wc (model/filter_design.py, which derives every value).
*
* Bench and model figures quoted below: the filter bench (benches/filter.py) and
* model/filter_design.py; the runs that gave them are in docs/failures/lpf-design-runs.md.
*
* Topology
*   C0 iin-vss (integrator); R1 iin-m, R2 m-p, C2 p-vss, C1 m-vctrl (Sallen-Key, unity gain).
*   R1 and R2 are trimmed resistors: a base in series with five binary-weighted segments, each
*   shorted by a pmos_slvt switch whose gate is its trim bit (see "Time-constant trim").
*   Follower: 5-transistor OTA in unity-gain feedback. nmos_slvt input pair NA (gate p) / NB (gate
*   and drain vctrl), pmos_slvt mirror NC (diode, d1) / ND (output), tail NT1..NT8 (eight copies of
*   the bias reference device at vbn: 8 x 10 uA = 80 uA).
*   Forcing: a resistor string of 7 units (6 k from vss to t3, 2 k to t4, 2 k to t5, 4 k to the
*   top) from vdd through the head switch NS (on while any force input is high: NOR3 of the three
*   inputs drives its gate; off, the string draws nothing). Taps t3/t4/t5 (3/7, 4/7, 5/7 of vdd,
*   rscale cancels) reach the shared node x through a transmission gate each (flo, fmid, fhi);
*   x reaches iin through the main gate NGX and m and p through the small gates NGN and NGP, all
*   on while any force input is high. So every node of the filter sits at the level while forced,
*   no current flows in R1 and R2, and vctrl does not move on release. While no force input is
*   high the guard gate NGG ties x to vctrl: the off main gate then sees only the follower's
*   offset (a few mV) across it, so almost nothing leaks out of iin.
*
* Free choices and sizes (why)
*   C2 = 50 fF, C1 = 100 fF, the root of the R1 quadratic with the larger R1 (151.7 k, R2 53.1 k
*     for an ideal follower). The follower's output resistance Ro = 1/(gm + go) in series with C1
*     puts a complex zero pair at about sqrt(A C0 R1 / (Ro (C0 + C2))) times the biquad's 26 MHz; a
*     first cut with C2 = 100 fF, C1 = 200 fF, R1 = 42 k and a 20 uA tail (Ro 3.3 k) had it near
*     90 MHz and its fitted poles 8.5 % off (docs/failures/lpf-follower-zero.md). A large R1 and
*     a small Ro push it up: the model's three-pole fit over 100 kHz-100 MHz then has a 3 % rms
*     residual, and its fitted poles move by 0.1 % for gm -30 %.
*     Noise: vctrl noise from R1 and R2 is 0.36 mV rms over 1-100 MHz (model, 25 C); ngspice
*     .noise of the whole untrimmed filter with its bias at mid control gives 0.38 mV rms; the
*     scan of C1, C2 reached 0.22 mV only with C1 = 400 fF and R1 near 28 k, where the zero pair
*     falls in band. With the trim (model): 0.345 mV rms at code 12 (R1 is smaller, R2 larger;
*     the switches' on-resistance is included); total C 0.60 pF (below 2 pF).
*   C0, R1, R2 trimmed: model/filter_design.py (trim) solves the full small-signal network with the
*     follower (gain 0.98, output resistance, input and output capacitance, mirror pole, wire loads)
*     so that the poles found by the bench's own fit meet the target and the low-frequency gain
*     A/(s Ctot) is that of the target; then the filter bench's measured offset at tt
*     (-1.7e4 + j2.46e6 rad/s; of the model's follower parameters the input capacitance on C2 is
*     the most sensitive: doubling it moves the fitted poles by 3.9 %) was taken out by the same
*     trim (AIM_SHIFT). With the trim arrays in place the same solve (model, at code 12, the
*     switches' on-resistance and channel capacitance and the arrays' wire loads included, same
*     AIM_SHIFT) gives C0 449.09 fF,
*     R1 113.16 k, R2 64.86 k: the arrays' capacitance, mostly that of R2's switches between m and
*     p, takes the place of part of R1 (132.65 k untrimmed). Bench at tt, code 12: 0.138 %.
*   Input pair nmos_slvt nfin=128 l=40n: 40 uA per 128 fins keeps the pair in weak inversion, Vgs
*     about 0.17 V, so the tail stays in saturation down to vctrl near 0.25 V; l=40n doubles the
*     output resistance (follower gain 0.98 instead of 0.96 at l=20n, DC sweep at tt).
*   Mirror pmos_slvt nfin=128 l=40n: low Vsg (about 0.18 V) so the pair's diode-side device keeps
*     its Vds up to vctrl = 0.55 V; l=40n for output resistance. Incremental follower gain over
*     vctrl 0.25 to 0.55 V at tt: 0.954 to 0.982 (filter bench).
*   Tail 80 uA: gm = 1.18 mS (Ro = 0.85 k); closed-loop follower bandwidth 16.7 GHz with 6 fF
*     (AC, tt, ideal 10 uA reference), about 600 times the biquad's 26 MHz; the model's far
*     poles are near 15 GHz. Power 56 uW.
*   String: 14 k in all (50 uA, 35 uW, while forcing only). Thevenin 3.4 k at t4 plus the gates;
*     a forced level settles within 1 % in 10 ns at tt from the far end of the range (filter
*     bench), and vctrl moves by about 3 mV (charge injection of the main gate) on release.
*   Gates rvt (low leakage): tap gates nfin=16, main gate nfin=32 (a few k at mid-supply against
*     C0), m and p gates nfin=4 (their nodes carry 100 fF and 50 fF; small so that their
*     capacitance is a small part of C2), guard nfin=2 (it only holds x). Leak out of iin with no
*     force input high: 37 pA at tt (filter bench, untrimmed); with the trim arrays 136 pA at tt,
*     239 pA at ss (the switches' junctions to their body at vdd), a static phase
*     error of about 136 pA / 20 uA x 4 ns = 0.03 ps at tt.
*   Head switch NS pmos_slvt nfin=48: well under 1 % of the string's 14 k (forced levels at tt
*     0.302, 0.399, 0.496 V).
*   Logic (inverters for the gates' complements, NOR3) rvt nfin=2: speed does not matter.
*
* The PFD's sampling (model/filter_design.py, sampling_effect; the run:
* docs/failures/lpf-design-runs.md):
*   the reference (250 MHz) is only 25 times the loop bandwidth. The pump delivers one charge packet a
*   reference period and the injected ring's error is the period error summed over the reference
*   period, so the exact sampled loop is the zero-order-hold equivalent of the continuous loop
*   (about half a reference period of extra delay, which the continuous Gaussian leaves out).
*   Continuous Gaussian: step overshoot 0.06 %, peaking 0 dB, -3 dB at 10.00 MHz.
*   Exact z-domain: step overshoot 2.44 %, no peaking (|T| stays below 1), -3 dB at 11.25 MHz.
*   Pade delay of Tref/2 (order 5): overshoot 2.42 %, no peaking, -3 dB at 11.31 MHz.
*   The filter is kept on the continuous Gaussian target anyway: the row filter_poles judges it there.
*
* Time-constant trim
*   Why: the pair moves with 1/(rscale cscale): 0.79 at ss and ss_cold (R x1.15, C x1.10), 1.31 at
*   ff (x0.85, x0.90); untrimmed, the pole error was 20.7 % (ss) and 30.3 % (ff) (filter bench;
*   docs/failures/lpf-corners-rc.md).
*   Law: R1 = R1n k, R2 = R2n k, k = 0.76 + 0.02 code (exact at tt, model/filter_design.py,
*     array_values): code 0..31 gives k 0.76..1.38, the nominal k = 1 at code 12. Scaling R1 and
*     R2 by one factor scales the pair exactly (both terms of its polynomial), and leaves C0 + C2,
*     i.e. the integrator's gain A/(s Ctot), as it is: a resistor trim keeps the low-frequency gain
*     (a capacitor trim of C0, C1, C2 would move it with the code). The needed factor is
*     1/(rscale cscale) = 0.7905 .. 1.3072; the filter's own optimum (bench) lies at code 1.53 (ss),
*     1.69 (ss_cold), 11.99 (tt), 27.40 (ff), which leaves 1.5 codes (3.8 %) below and 3.6 codes
*     (5.5 %) above for the replica's and the follower's corner spread. A linear array cannot put
*     the nominal in the middle of that span (the middle of 0.79..1.31 is 1.05): code 12 of 0..31.
*   Step: 0.02 of nominal, i.e. 2.5 % of the pair at ss, 2.0 % at tt and 1.5 % at ff; so the
*     quantisation alone leaves at most 1.25 %, 1.0 % and 0.75 % (half a step) after the SAR.
*   Resistor array, not capacitor array: the gain argument above; and two arrays (R1, R2) instead
*     of three (C0, C1, C2).
*   Switches pmos_slvt, one device a segment, gate = the bit: no inverter, and at the filter's
*     node voltages (4/7 of vdd, 0.38..0.42 V) Vsg = 0.38..0.42 V while nmos switches would see
*     Vgs = vdd - 0.4 = 0.27..0.32 V. Off (gate at vdd) they are reverse-biased by about 0.3 V.
*     A transmission gate would be flatter over vctrl but needs an inverter a bit: 30 devices
*     instead of 10.
*   Switch sizes: on-resistance against the segment, their capacitance, their noise. pmos_slvt
*     on-resistance at 4/7 of vdd is 11.56 k fin (tt), 17.4 k (ss), 15.3 k (ss_cold), 10.8 k (ff);
*     channel capacitance 0.061 fF a fin on, 0.023 off (docs/failures/lpf-design-runs.md). The
*     segments are sized with the tt on-resistance in them (seg^2/(seg + Ron) = 2^i D R), so the
*     code is exactly linear at tt; at the corners the on-resistance moves and the replica (same
*     law, same kind of switch) follows it. The capacitance is what limits the size: the first cut
*     had R2's switches at nfin=8 (Ron 1.2 x R2's step); at ss its 50 % larger on-resistance put the
*     filter's optimum 0.4 code below the replica's, and the chosen code gave 2.1 %
*     (docs/failures/lpf-trim-r2-switch-ron.md). R1's switches nfin=16 (723 ohm at tt, 0.32 of R1's
*     2.26 k step), R2's nfin=24 (482 ohm, 0.37 of R2's 1.30 k step). The model's scan over nfin
*     (16/8, 16/16, 16/24, 16/32) moves the optimum toward 1/(rscale cscale) as R2's switches grow,
*     while their channel capacitance between m and p (1.5 fF each when on) makes the pair's steps
*     uneven (2.4 % and 1.8 % on either side of code 12 at tt); 16/24 is the compromise. Noise: the
*     on-resistances (at most 5 x 723 ohm in R1, 5 x 482 ohm in R2) add 4 kT Ron to 113 k and 65 k:
*     under 4 % of the resistors' noise power (model: 345 uV rms with them at code 12).
*   Placement: R1's array at the iin end (its nodes' capacitance lands next to C0, 449 fF), R2's at
*     the m end (next to C1), LSB first from that end. Model: with R2's array at the p end the trim
*     did not converge at nfin 16/36 (its capacitance then sits on C2's node); LSB first gave more
*     even steps of the pair around code 12 than MSB first (2.1 / 1.9 % against 2.6 / 1.6 % at
*     nfin 16/8).
*   Devices added: 10 pmos (NQA0..4, NQB0..4), and 10 wire loads (a1..a5, b1..b5).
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
