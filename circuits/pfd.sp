* pfd: phase-frequency detector gated by sel, reset from its own outputs
*
* Ports: vdd vss ref fb sel up upb dn dnb
*   up set by the rising edge of (ref AND sel), also by sel's rise while ref is already high; dn by
*   a rising edge of fb inside the window (after sel has risen); once both are high, both reset;
*   while sel = 0 both are low.
*   upb = NOT up drives the pump's UP switch, dn its DN switch, dnb = NOT dn.
*
* Topology: a replica front end on each input, two precharged cells (a dynamic PFD of the kind in
* "Design of High-Order Delay-Locked Loops for Frequency Selectivity", section 3.1) and a reset
* taken from the cells' output stages.
*   Front end: each input passes a full-scale copy of the mux path that its edge stands for
*     (inj_mux.sp: the transmission gate, here always on, the 8-fin output inverter, y's gate
*     load): ref -> rm -> ry -> ri into the UP cell, fb -> fm -> fy -> fi into the DN cell, so the
*     mux's path difference and its move with the wire loads are common to both inputs
*     (docs/failures/pfd-zero-charge-point.md, pfd-replica-front-end.md). No reference delay
*     (docs/failures/pfd-delay-after-keepers.md).
*   UP cell:
*     ua : precharge node; P(ri)-P(rst) pull it high while ri and rst are low, N(rst) pulls it
*          low. After a reset ua stays low until ri falls: one edge sets at most once.
*     ubi: active-low up; N(ri)-N(ua)-N(sel) discharge it (the set: ri's rise in the window, or
*          sel's rise while ri is already high, a reference that came before the window), P(ua)
*          pulls it high (the reset), P(sel) holds it high while sel = 0.
*   DN cell: the UP cell's circuit with fi, da, dbi, armed only inside the window: dsb = NOT sel,
*     da's precharge is P(dsb)-P(fi)-P(rst) and N(dsb) holds da low while sel = 0. So da rises
*     only once fi is low with sel high, and dbi's stack evaluates only on an fi rise that follows
*     a fall of fi inside the window: an fi still high at sel's rise (fi falls late, through the
*     load copy's 2-fin NMOS into Cs_fi) cannot set DN however late it falls
*     (docs/failures/pfd-dn-arming-race.md). The compared fb edge always follows sel (sel is set
*     from y's rise, which follows fb's fall), so the arming costs DN no edge. The UP cell is not
*     armed so: a reference that comes before sel must set UP at sel's rise.
*   Outputs: up = NOT ubi, upb = NOT up; dnx = NOT dbi, dn = dnx through an always-on
*     transmission gate, dnb = NOT dnx: each pump switch gets a full-swing drive the same number
*     of stages from its cell (docs/failures/pfd-runt-up-drive.md).
*   Reset: rstb = NAND(up, dnx), rst = NOT rstb. rst rises only once both output stages have
*     switched, so each output, the later one too, swings fully before its cell is reset (no dead
*     zone; a reset from the raw cell nodes made the late output a runt when it was made short:
*     docs/failures/pfd-reset-pulse.md). The pulse both outputs carry is NAND + inverter +
*     N(rst) + P(ua) + output inverter after the later output's rise.
*   Blind zone: a cell takes a new edge only once its input has fallen and its precharge node
*     has risen; each input has one rising edge per sel window, so no edge is lost.
*
* Sizes and their reasons (runs: docs/failures/pfd-design-runs.md, pfd-replica-front-end.md,
* pfd-dn-arming-race.md, pfd-reset-pulse.md):
*   Front end: the mux's sizes (gates rvt 4 + 4 fins, inverter rvt 8 + 8), so that each copy has
*     the mux's sensitivity to its input's slope. Load copy slvt with the 30 gate fins that y
*     carries, split PMOS 28 + NMOS 2 so that it trips early in y's fall as the starved stage's
*     PMOS does. Cs_ri, Cs_fi 2 fF: the cells' input edges of a few ps, equal on both inputs (the
*     load copy's 1 ps edge is where the loop deck's 5 ps step fell into the kit's step trap).
*     They also slow fi's fall: fi can still be high when sel rises, which the DN arming makes
*     harmless.
*   Evaluation stacks rvt 3 fins each, the clock input (ri / fi) next to ubi / dbi.
*   Reset loop, all slvt for a short pulse (about 15 ps at tt): NAND NMOS 4 + 4 fins (its fall
*     sets when the reset starts), NAND PMOS 1 + 1 (rstb's rise is off the pulse's path), rst
*     inverter 6 + 2 (its rise is on the path), N(rst) 4 fins, P(ua) / P(da) 4 fins.
*   First output inverters (up, dnx) slvt 5 + 5: the NAND's gates load them, and their rise is
*     part of the pulse. Second stages (upb, dnb) slvt 2 + 2: the input time difference for zero
*     net charge spreads least over the pump codes (against 1 + 1). The dn gate rvt 4 + 4: its
*     resistance into dn's wire moves DN with the wire load as upb's inverter moves UP.
*   DN precharge P(dsb)-P(fi)-P(rst) slvt 4, 3 and 1 fins: armed in the window, da must rise
*     between fi's fall and its next rise, about half a ring period after sel's set, so within
*     some 30 ps at ss, 6 GHz (slvt, and wide for a series stack of three); P(rst) 1 fin, as
*     rst's load is in the reset pulse. N(dsb) rvt 1 fin (it has the time between windows); the
*     dsb inverter slvt 1 + 1. UP precharge P(ri) slvt 3 fins, so that ri and fi carry equal
*     loads, and P(rst) rvt 1 fin (ua has until the next window). P(sel) 1 fin: it only holds
*     ubi / dbi high between windows.
* Device count: 2 x 6 (front end) + (3 + 5 + 2) + (7 + 5 + 2) + 6 (output stages) + 6 (reset)
* = 48.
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
Npu1 ux   ri   vdd  vdd pmos_slvt l=20n nfin=3
Npu2 ua   rst  ux   vdd pmos_rvt l=20n nfin=1
Nnu1 ua   rst  vss  vss nmos_slvt l=20n nfin=4
Npu3 ubi  ua   vdd  vdd pmos_slvt l=20n nfin=4
Npu4 ubi  sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnu2 ubi  ri   uy   vss nmos_rvt l=20n nfin=3
Nnu3 uy   ua   uz   vss nmos_rvt l=20n nfin=3
Nnu4 uz   sel  vss  vss nmos_rvt l=20n nfin=3
Npu5 up   ubi  vdd  vdd pmos_slvt l=20n nfin=5
Nnu5 up   ubi  vss  vss nmos_slvt l=20n nfin=5
* ---- DN cell: da armed in the window (dsb = NOT sel), dbi (its output stage is below)
Npd0 dw   dsb  vdd  vdd pmos_slvt l=20n nfin=4
Npd1 dx   fi   dw   vdd pmos_slvt l=20n nfin=3
Npd2 da   rst  dx   vdd pmos_slvt l=20n nfin=1
Nnd1 da   rst  vss  vss nmos_slvt l=20n nfin=4
Nnd0 da   dsb  vss  vss nmos_rvt l=20n nfin=1
Npsb dsb  sel  vdd  vdd pmos_slvt l=20n nfin=1
Nnsb dsb  sel  vss  vss nmos_slvt l=20n nfin=1
Npd3 dbi  da   vdd  vdd pmos_slvt l=20n nfin=4
Npd4 dbi  sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnd2 dbi  fi   dy   vss nmos_rvt l=20n nfin=3
Nnd3 dy   da   dz   vss nmos_rvt l=20n nfin=3
Nnd4 dz   sel  vss  vss nmos_rvt l=20n nfin=3
* ---- output stages: upb = NOT up; dnx = NOT dbi, dn = dnx through an always-on gate,
*      dnb = NOT dnx (full-swing drives for the pump's switches, equal stage counts)
Npub upb  up   vdd  vdd pmos_slvt l=20n nfin=2
Nnub upb  up   vss  vss nmos_slvt l=20n nfin=2
Npdx dnx  dbi  vdd  vdd pmos_slvt l=20n nfin=5
Nndx dnx  dbi  vss  vss nmos_slvt l=20n nfin=5
Ntdn dn   vdd  dnx  vss nmos_rvt l=20n nfin=4
Ntdp dn   vss  dnx  vdd pmos_rvt l=20n nfin=4
Npdb dnb  dnx  vdd  vdd pmos_slvt l=20n nfin=2
Nndb dnb  dnx  vss  vss nmos_slvt l=20n nfin=2
* ---- reset: rstb = NAND(up, dnx), rst = NOT rstb = up AND dn
Npr1 rstb up   vdd  vdd pmos_slvt l=20n nfin=1
Npr2 rstb dnx  vdd  vdd pmos_slvt l=20n nfin=1
Nnr1 rstb up   rx   vss nmos_slvt l=20n nfin=4
Nnr2 rx   dnx  vss  vss nmos_slvt l=20n nfin=4
Npri rst  rstb vdd  vdd pmos_slvt l=20n nfin=6
Nnri rst  rstb vss  vss nmos_slvt l=20n nfin=2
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
Cw_dw   dw   vss {cwire}
Cw_dsb  dsb  vss {cwire}
Cw_da   da   vss {cwire}
Cw_dy   dy   vss {cwire}
Cw_dz   dz   vss {cwire}
Cw_rx   rx   vss {cwire}
Cw_rst  rst  vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_ubi ubi vss {cwire}
Cw_dbi dbi vss {cwire}
Cw_dnx dnx vss {cwire}
.ends pfd
