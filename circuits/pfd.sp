* pfd: phase-frequency detector gated by sel, with a delay in its reset
*
* Ports: vdd vss ref fb sel up upb dn dnb
*   up set by the rising edge of (ref AND sel), dn by that of (fb AND sel); once both are high
*   both reset after the reset loop's delay; while sel = 0 both are held low. upb = NOT up and up
*   drive the pump's UP steering, dn and dnb its DN steering (cpump.sp).
*
* Topology: a replica front end on each input, two identical precharged cells (the dynamic PFD of
* "Design of High-Order Delay-Locked Loops for Frequency Selectivity", section 3.1: precharge,
* evaluation, output inverter, reset device) and a NOR reset.
*   Front end: each input passes a full-scale copy of the mux path its edge stands for (inj_mux.sp:
*     the always-on transmission gate, the 8-fin output inverter, y's gate load), ref -> rm -> ry
*     -> ri into the UP cell, fb -> fm -> fy -> fi into the DN cell, so that the mux's path
*     difference and its move with the wire loads are common to both inputs and the cells see
*     sharp edges. No reference delay: the loop settles where the charge is zero, which must put
*     the injected edge where the ring's own would be.
*   UP cell (DN the same with fb): ua, precharged by P(ref)-P(rst) while ref and rst are low,
*     pulled low by N(rst); ubi (active-low up), discharged by N(ref)-N(ua)-N(sel), pulled high by
*     P(ua) (reset) and held high by P(sel) while sel = 0. One ref edge sets up at most once.
*   Outputs: up = NOT ubi, upb = NOT up; dnx = NOT dbi, dn = dnx through an always-on transmission
*     gate, dnb = NOT dnx: both pump sides get full-swing drives with equal stage counts.
*   Reset: rst = NOR(ubi, dbi) = up AND dn; the pulse both outputs carry (NOR + N(rst) + P(ua) +
*     output inverter) is about 20 ps at tt, so both pump sides switch fully on every comparison
*     (no dead zone).
*   Known limit: the DN cell is not armed by sel; fi can still be high when sel rises, and the
*     cell is safe by a droop margin, not by construction (signoff/pending, pfd-dn-arming).
*
* Sizes and their reasons (the runs: docs/failures/pfd-design-runs.md, pfd-replica-front-end.md)
*   Front end: the mux's sizes (gates rvt 4 + 4, inverter rvt 8 + 8), so each copy has the mux's
*     sensitivity to its input's slope. Load copy slvt 28 + 2 fins (y's 30 gate fins, split so it
*     trips early in y's fall as the starved stage's PMOS does). Cs_ri, Cs_fi 2 fF: cell input
*     edges of a few ps, equal on both inputs.
*   Evaluation stacks 3 fins, the clock input next to ubi (the set is one discharge); P(ua) 3,
*     N(rst) 3, NOR PMOS 4: they set the reset pulse.
*   First output inverters slvt 3 + 3, second stages slvt 2 + 2 (the zero-charge point spreads
*     least over the pump codes); dn gate rvt 4 + 4.
*   Precharge devices and P(sel) 1 fin (they have until the next window); NOR NMOS 1 fin (off the
*     pulse's path, least load on ubi and dbi).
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
