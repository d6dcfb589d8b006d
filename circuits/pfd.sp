* pfd: phase-frequency detector gated by sel, with a delay in its reset
*
* Ports: vdd vss ref fb sel up upb dn dnb
*   up  set by the rising edge of (ref AND sel),
*   dn by the rising edge of (fb AND sel); once both are high, both reset after the reset-loop
*   delay; while sel = 0 both are held low.
*   upb = NOT up drives the pump's UP switch, dn its DN switch; dnb = NOT dn (the pump does not
*   use it; it stays a port so that the blocks page's port list holds).
*
* Topology: a replica front end on each input, two identical precharged cells (a dynamic PFD of
* the kind described in "Design of High-Order Delay-Locked Loops for Frequency Selectivity",
* section 3.1: a precharge stage, an evaluation stage, an output inverter and a reset device) and a
* NOR reset.
*   Front end: each input passes a full-scale copy of the mux path that its edge stands for
*     (inj_mux.sp: the reference's or the a-input's transmission gate, here always on, the 8-fin
*     output inverter, and y's gate load), ref -> rm -> ry -> ri into the UP cell, fb -> fm -> fy ->
*     fi into the DN cell. The load copy is an inverter with y's gate fins, so the cells get a
*     sharp rising edge (ri, fi stand for the cells' ref and fb below). The loop then compares
*     the two edges as the mux passes them: the mux's path difference (d_ring - d_ref, the slow
*     starved fb against the sharp reference) and its move with the wire loads become common to
*     both inputs, and the cells' threshold-to-time gain acts on sharp edges only
*     (docs/failures/pfd-zero-charge-point.md, pfd-wire-spur.md). The mux's off gate on m is not
*     copied (its diffusion would load both copies alike).
*   No reference delay: the loop settles where the PFD and pump give zero net charge, and that
*     point must put the injected edge where the ring's own edge would be. A two-inverter delay on
*     ref, there while the ring handed back late, put the injected edge 5 to 10 ps early once the
*     ring's keepers (ring.sp) had removed that lateness, and was taken out
*     (docs/failures/pfd-delay-after-keepers.md).
*   UP cell (the DN cell is the same with fb for ref):
*     ua  : precharge node. P(ref)-P(rst) pull it high while ref is low and rst is low; N(rst)
*           pulls it low (the reset). After a reset ua stays low until ref falls, so one ref
*           edge sets up at most once (edge-triggered: no re-trigger while ref stays high).
*     ubi : active-low up. N(ref)-N(ua)-N(sel) discharge it when ref and sel are high and ua
*           is high (the set, on the rising edge of ref AND sel, also when sel rises while ref
*           is already high); P(ua) pulls it high when ua is low (reset); P(sel) holds it high
*           while sel = 0 (comparison off; ubi is static for the whole time between injections,
*           and an up that is still set when sel falls ends with sel).
*     up  = NOT ubi (slvt inverter), upb = NOT up (a second slvt inverter).
*   DN cell outputs: dnx = NOT dbi (slvt inverter), dn = dnx through an always-on transmission
*     gate (a non-inverting stage with about an inverter's delay), dnb = NOT dnx. So both pump
*     switches get a full-swing pulse with the same number of stages from their cell; the raw cell
*     nodes ubi and dbi are runts (the reset comes before the evaluation stack has pulled them
*     down), and a UP switch driven from ubi set most of the loop's static phase
*     (docs/failures/pfd-runt-up-drive.md).
*   Reset: rst = NOR(ubi, dbi) = up AND dn. Once both are set, rst rises, pulls ua and da low,
*     ubi and dbi rise, up and dn fall, rst falls. The pulse that both outputs carry is the loop
*     delay NOR + N(rst) + P(ua) + output inverter, sized for about 20 to 25 ps so that the pump's
*     switches switch fully on every comparison (no dead zone, thesis section 3.1).
*   Blind zone: a cell takes a new edge only once its input has fallen and ua has precharged;
*     in this loop each input has one rising edge per sel window, so no edge is lost.
*
* Sizes and their reasons (the runs: docs/failures/pfd-design-runs.md, pfd-replica-front-end.md):
*   Front end: the mux's sizes (gates rvt 4 + 4 fins, inverter rvt 8 + 8), so that each copy has
*     the mux's own sensitivity to its input's slope. Load copy slvt, 30 gate fins as y carries
*     (the first starved stage 12 + 12, the select gate's 1 + 1 + 2, the out keeper's 1 + 1), split
*     PMOS 28 + NMOS 2: it then trips early in y's fall, as the starved stage's PMOS turns on near
*     the top of it (a 15 + 15 copy, tripping at mid swing, answered the slow fb edge 3.7 ps later
*     than the mux at ss). The ref and fb ports see a gate's diffusion (4 + 4 fins) and, through it,
*     the 8 + 8-fin inverter, as at the mux; sel 1 + 3 fins per cell. Cs_ri, Cs_fi 2 fF: the cells'
*     input edges of a few ps in place of the load copy's 1 ps, equal on both inputs (the
*     comparison sees two edges of one slope); the 1 ps edge is where the loop deck's 5 ps step
*     fell into the kit's step trap. They also slow fi's fall: fi can still be high when sel
*     rises (a race, docs/failures/pfd-dn-arming-race.md: a DN cell armed only in the window was
*     built and is not in this cut, as the loop's ff runs then fell into the step trap at every
*     step down to 3.3 ps; in the core's timing dbi droops 16 mV at ss and DN does not set).
*   Evaluation stack 3 fins each with the clock input (ref / fb) next to ubi, so that the set is
*     one discharge of ubi; P(ua) 3 fins, N(rst) 3 fins, NOR PMOS 4 fins: they set the reset pulse,
*     about 20 ps (smaller ones gave twice that).
*   First output inverters (up, dnx) slvt 3+3 fins; second stages (upb, dnb) slvt 2+2 fins: with
*     2+2-fin second stages the input time difference for zero net charge spreads least over the
*     pump codes (against 1+1 fins). The dn gate rvt 4+4: its series resistance into dn's wire
*     moved the DN side with the wire load by more than upb's inverter moves UP (2+2 fins: 0.3 ps
*     more of the wire move at ss).
*   Precharge devices 1 fin: ua / da have until the next window to rise. P(sel) 1 fin: it only
*     holds ubi / dbi high between windows. NOR NMOS 1 fin: rst's fall is not on the reset
*     pulse's path (it only lets the precharge on again), and 1 fin loads ubi and dbi least.
* Measured (the PFD + pump bench, the nominal slice at every corner, the closed loop with and
* without the delay): docs/failures/pfd-design-runs.md, docs/failures/pfd-delay-after-keepers.md;
* the front end's slices and loop runs: docs/failures/pfd-replica-front-end.md.
* Device count: 2 x 6 (front end) + 2 x (3 + 5 + 2) + 6 (output stages) + 4 (reset) = 42.
.subckt pfd vdd vss ref fb sel up upb dn dnb
* ---- front end: copies of the mux's paths (gate always on, output inverter, y's gate load)
Ntrn ref  vdd  rm   vss nmos_rvt l=20n nfin=4
Ntrp ref  vss  rm   vdd pmos_rvt l=20n nfin=4
Nyrp ry   rm   vdd  vdd pmos_rvt l=20n nfin=8
Nyrn ry   rm   vss  vss nmos_rvt l=20n nfin=8
Nlrp ri   ry   vdd  vdd pmos_slvt l=20n nfin=28
Nlrn ri   ry   vss  vss nmos_slvt l=20n nfin=2
Ntfn fb   vdd  fm   vss nmos_rvt l=20n nfin=4
Ntfp fb   vss  fm   vdd pmos_rvt l=20n nfin=4
Nyfp fy   fm   vdd  vdd pmos_rvt l=20n nfin=8
Nyfn fy   fm   vss  vss nmos_rvt l=20n nfin=8
Nlfp fi   fy   vdd  vdd pmos_slvt l=20n nfin=28
Nlfn fi   fy   vss  vss nmos_slvt l=20n nfin=2
* ---- UP cell: ua precharge node, ubi active-low up, up = NOT ubi
Npu1 ux   ri   vdd  vdd pmos_rvt l=20n nfin=1
Npu2 ua   rst  ux   vdd pmos_rvt l=20n nfin=1
Nnu1 ua   rst  vss  vss nmos_rvt l=20n nfin=3
Npu3 ubi   ua   vdd  vdd pmos_rvt l=20n nfin=3
Npu4 ubi   sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnu2 ubi   ri   uy   vss nmos_rvt l=20n nfin=3
Nnu3 uy   ua   uz   vss nmos_rvt l=20n nfin=3
Nnu4 uz   sel  vss  vss nmos_rvt l=20n nfin=3
Npu5 up   ubi  vdd  vdd pmos_slvt l=20n nfin=3
Nnu5 up   ubi  vss  vss nmos_slvt l=20n nfin=3
* ---- DN cell: da, dbi (its output stage is below)
Npd1 dx   fi   vdd  vdd pmos_rvt l=20n nfin=1
Npd2 da   rst  dx   vdd pmos_rvt l=20n nfin=1
Nnd1 da   rst  vss  vss nmos_rvt l=20n nfin=3
Npd3 dbi   da   vdd  vdd pmos_rvt l=20n nfin=3
Npd4 dbi   sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnd2 dbi   fi   dy   vss nmos_rvt l=20n nfin=3
Nnd3 dy   da   dz   vss nmos_rvt l=20n nfin=3
Nnd4 dz   sel  vss  vss nmos_rvt l=20n nfin=3
* ---- output stages: upb = NOT up; dnx = NOT dbi, dn = dnx through an always-on gate,
*      dnb = NOT dnx (full-swing drives for the pump's switches, equal stage counts)
Npub upb  up   vdd  vdd pmos_slvt l=20n nfin=2
Nnub upb  up   vss  vss nmos_slvt l=20n nfin=2
Npdx dnx  dbi  vdd  vdd pmos_slvt l=20n nfin=3
Nndx dnx  dbi  vss  vss nmos_slvt l=20n nfin=3
Ntdn dn   vdd  dnx  vss nmos_rvt l=20n nfin=4
Ntdp dn   vss  dnx  vdd pmos_rvt l=20n nfin=4
Npdb dnb  dnx  vdd  vdd pmos_slvt l=20n nfin=2
Nndb dnb  dnx  vss  vss nmos_slvt l=20n nfin=2
* ---- reset: rst = NOR(ubi, dbi) = up AND dn
Npr1 rx   ubi  vdd  vdd pmos_rvt l=20n nfin=4
Npr2 rst  dbi  rx   vdd pmos_rvt l=20n nfin=4
Nnr1 rst  ubi  vss  vss nmos_rvt l=20n nfin=1
Nnr2 rst  dbi  vss  vss nmos_rvt l=20n nfin=1
* ---- the cells' input edges slowed to a few ps (Sizes)
Cs_ri   ri   vss {2f*cscale}
Cs_fi   fi   vss {2f*cscale}
* ---- wire load on every local net (rm, fm as the mux's m; ry, fy as y)
Cw_rm   rm   vss {cwire}
Cw_ry   ry   vss {cwire}
Cw_ri   ri   vss {cwire}
Cw_fm   fm   vss {cwire}
Cw_fy   fy   vss {cwire}
Cw_fi   fi   vss {cwire}
Cw_ux   ux   vss {cwire}
Cw_ua   ua   vss {cwire}
Cw_uy   uy   vss {cwire}
Cw_uz   uz   vss {cwire}
Cw_dx   dx   vss {cwire}
Cw_da   da   vss {cwire}
Cw_dy   dy   vss {cwire}
Cw_dz   dz   vss {cwire}
Cw_rx   rx   vss {cwire}
Cw_rst  rst  vss {cwire}
Cw_ubi ubi vss {cwire}
Cw_dbi dbi vss {cwire}
Cw_dnx dnx vss {cwire}
.ends pfd
