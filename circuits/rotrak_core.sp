* rotrak_core: the analog top of rotrak (an injection-locked ring clock multiplier, a multiplying DLL).
*
* Ports (SPICE order): vdd vss ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en bias_en
*                      fmid flo fhi rstb r0 r1 r2 r3 r4 cal_en cal_q ld_up ld_dn ld_cmp
*   r0..r4 : the filter's time-constant trim (rtrim, LSB first), to lpf and to the replica rc_cal.
*   cal_en, cal_q : the replica calibration's enable and its comparator's decision (to the logic).
*   ld_up, ld_dn : the lock-sense flags (to the logic's lock detector).
*   ld_cmp : the lock sense's comparison sign, one change of level in every injection whose
*            comparison was made (to the lock detector, which counts a cycle without one as bad).
*
* Topology (docs/architecture.md gives the contract and the injection timing):
*   refbuf    the reference input: the pin `ref` into two branches, refc (the PFD and the mux,
*             one edge for both) and refs (the select gate, rc_cal and lock_sense), so that
*             rc_cal's gates do not load the PFD's edge.
*   bias      beta multiplier; vbn/vbp feed the charge pump's DAC and the filter's follower.
*   ring      inj_mux (y = NOT(sel ? ref : fb)) and two starved inverters (out, fb), 5-bit banks.
*   divider   /16 or /24 (TSPC and static flops) clocked by the ring's out; `last` marks the cycle
*             before injection.
*   sel_gate  raises sel (to the PFD and lock_sense) and selm (the mux's own select line) on y's
*             rising edge in the last cycle; drops sel once ref and out are high, selm once ref
*             and fb are high (else with sel).
*   pfd       compares ref with fb while sel is high; reset delay against a dead zone; full-swing
*             drives for the pump's switches (upb, dn).
*   cpump     6-bit current DAC into the filter's integrating node iin.
*   lpf       integrating capacitor, then a Sallen-Key biquad around a differential-pair follower;
*             fmid/flo/fhi force the control voltage (preset and Kd measurement).
*   outbuf    inverter chain from out to clk_out (20 fF load outside).
*   rc_cal    RC replica of the filter's time constants with the same trim code, compared with
*             half a reference period; the sequencer's SAR turns cal_q into rtrim (off while cal_en
*             is 0, as in the closed loop).
*   lock_sense  each of the PFD's UP and DN, latched on its own edge, samples the other a gate
*             delay later: the lock detector's view of the phase.
* Every local net carries {cwire} to vss (the wire load; doubled in the rerun), the port nets
* among them (specification, section 2).
* This file is included by the decks that use it (it is not a library cell): the leaf cells come
* from the bench's netlist, and ring.sp is included beside it.
.subckt rotrak_core vdd vss ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en bias_en
+ fmid flo fhi rstb r0 r1 r2 r3 r4 cal_en cal_q ld_up ld_dn ld_cmp
Xrb   vdd vss ref refc refs refbuf
Xbias vdd vss bias_en vbn vbp bias
Xring vdd vss vctrl refc selm b0 b1 b2 b3 b4 out fb y ring
Xdiv  vdd vss out nsel rstb div last divider
Xsel  vdd vss last y refs inj_en sel out fb selm sel_gate
Xpfd  vdd vss refc fb sel up upb dn dnb pfd
Xcp   vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump
Xlpf  vdd vss vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4 lpf
Xcal  vdd vss vbn cal_en refs r0 r1 r2 r3 r4 cal_q rc_cal
Xls   vdd vss refs fb sel up dn ld_up ld_dn ld_cmp lock_sense
Xbuf  vdd vss out clk_out outbuf
* wire loads on the local nets
Cw_vbn   vbn   vss {cwire}
Cw_vbp   vbp   vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_sel   sel   vss {cwire}
Cw_selm  selm  vss {cwire}
Cw_out   out   vss {cwire}
Cw_fb    fb    vss {cwire}
Cw_last  last  vss {cwire}
Cw_up    up    vss {cwire}
Cw_upb   upb   vss {cwire}
Cw_dn    dn    vss {cwire}
Cw_dnb   dnb   vss {cwire}
Cw_iin   iin   vss {cwire}
Cw_ldup  ld_up vss {cwire}
Cw_lddn  ld_dn vss {cwire}
Cw_ldcmp ld_cmp vss {cwire}
Cw_calq  cal_q vss {cwire}
* wire loads on the port nets (ld_up, ld_dn, ld_cmp and cal_q are above)
Cw_p_ref ref vss {cwire}
Cw_p_clk_out clk_out vss {cwire}
Cw_p_div div vss {cwire}
Cw_p_b0 b0 vss {cwire}
Cw_p_b1 b1 vss {cwire}
Cw_p_b2 b2 vss {cwire}
Cw_p_b3 b3 vss {cwire}
Cw_p_b4 b4 vss {cwire}
Cw_p_c0 c0 vss {cwire}
Cw_p_c1 c1 vss {cwire}
Cw_p_c2 c2 vss {cwire}
Cw_p_c3 c3 vss {cwire}
Cw_p_c4 c4 vss {cwire}
Cw_p_c5 c5 vss {cwire}
Cw_p_nsel nsel vss {cwire}
Cw_p_inj_en inj_en vss {cwire}
Cw_p_bias_en bias_en vss {cwire}
Cw_p_fmid fmid vss {cwire}
Cw_p_flo flo vss {cwire}
Cw_p_fhi fhi vss {cwire}
Cw_p_rstb rstb vss {cwire}
Cw_p_r0 r0 vss {cwire}
Cw_p_r1 r1 vss {cwire}
Cw_p_r2 r2 vss {cwire}
Cw_p_r3 r3 vss {cwire}
Cw_p_r4 r4 vss {cwire}
Cw_p_cal_en cal_en vss {cwire}
.ends rotrak_core
