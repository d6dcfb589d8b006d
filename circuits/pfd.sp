* pfd: phase-frequency detector gated by sel, with a delay in its reset
*
* Ports: vdd vss ref fb sel up upb dn dnb
*   up  set by the rising edge of (ref AND sel), dn by the rising edge of (fb AND sel); once both
*   are high, both reset after the reset-loop delay; while sel = 0 both are held low.
*   upb = NOT up, dnb = NOT dn (complementary pairs for the pump's switches).
*
* Topology: two identical precharged cells (a dynamic PFD of the kind described in "Design of
* High-Order Delay-Locked Loops for Frequency Selectivity", section 3.1: a precharge stage, an
* evaluation stage, an output inverter and a reset device) and a NOR reset.
*   UP cell (the DN cell is the same with fb for ref):
*     ua  : precharge node. P(ref)-P(rst) pull it high while ref is low and rst is low; N(rst)
*           pulls it low (the reset). After a reset ua stays low until ref falls, so one ref
*           edge sets up at most once (edge-triggered: no re-trigger while ref stays high).
*     ubi : active-low up. N(ref)-N(ua)-N(sel) discharge it when ref and sel are high and ua
*           is high (the set, on the rising edge of ref AND sel, also when sel rises while ref
*           is already high); P(ua) pulls it high when ua is low (reset); P(sel) holds it high
*           while sel = 0 (comparison off; ubi is static for the whole time between injections,
*           and an up that is still set when sel falls ends with sel).
*     up  = NOT ubi (slvt inverter); upb = ubi through an always-on transmission gate (2+2
*           fins) whose RC delay stands in for the inverter's, so that the pair crosses together.
*   Reset: rst = NOR(ubi, dbi) = up AND dn. Once both are set, rst rises, pulls ua and da low,
*     ubi and dbi rise, up and dn fall, rst falls. The pulse that both outputs carry is the loop
*     delay NOR + N(rst) + P(ua) + output inverter; sized for about 20 to 25 ps so that the pump's
*     switches switch fully on every comparison (no dead zone, thesis section 3.1).
*   Blind zone: a cell takes a new edge only once its input has fallen and ua has precharged;
*     in this loop each input has one rising edge per sel window, so no edge is lost.
*
* Sizes: ref and fb ports see P 1 fin + N 3 fins (4 fins); sel sees 1 + 3 fins per cell.
* Evaluation stack 3 fins each with the clock input (ref / fb) next to ubi, so that the set is one
* discharge of ubi; P(ua) 3 fins and N(rst) 3 fins, NOR PMOS 4 fins: these set the reset pulse
* (bench, tt, 2026-12-18: 2-fin stack, 2-fin P(ua), 1-fin NOR and NAND+inverter reset from up/dn
* gave 40 to 43 ps; the sizes here give 23.8 ps). Output inverter slvt 3+3 fins (0.5 fF of switch
* gate on the bench). With upb taken from a second inverter after up the pair was 7.4 ps apart,
* with upb = ubi directly 5.3 ps; the transmission gate brings it to 1.2 ps.
* Device count: 2 x (3 + 5 + 2 + 2) + 4 = 28.
.subckt pfd vdd vss ref fb sel up upb dn dnb
* ---- UP cell: ua precharge node, ubi active-low up, up = NOT ubi
Npu1 ux   ref  vdd  vdd pmos_rvt l=20n nfin=1
Npu2 ua   rst  ux   vdd pmos_rvt l=20n nfin=1
Nnu1 ua   rst  vss  vss nmos_rvt l=20n nfin=3
Npu3 ubi   ua   vdd  vdd pmos_rvt l=20n nfin=3
Npu4 ubi   sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnu2 ubi   ref  uy   vss nmos_rvt l=20n nfin=3
Nnu3 uy   ua   uz   vss nmos_rvt l=20n nfin=3
Nnu4 uz   sel  vss  vss nmos_rvt l=20n nfin=3
Npu5 up   ubi  vdd  vdd pmos_slvt l=20n nfin=3
Nnu5 up   ubi  vss  vss nmos_slvt l=20n nfin=3
* ---- DN cell: da, dbi, dn = NOT dbi
Npd1 dx   fb   vdd  vdd pmos_rvt l=20n nfin=1
Npd2 da   rst  dx   vdd pmos_rvt l=20n nfin=1
Nnd1 da   rst  vss  vss nmos_rvt l=20n nfin=3
Npd3 dbi   da   vdd  vdd pmos_rvt l=20n nfin=3
Npd4 dbi   sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnd2 dbi   fb   dy   vss nmos_rvt l=20n nfin=3
Nnd3 dy   da   dz   vss nmos_rvt l=20n nfin=3
Nnd4 dz   sel  vss  vss nmos_rvt l=20n nfin=3
Npd5 dn   dbi  vdd  vdd pmos_slvt l=20n nfin=3
Nnd5 dn   dbi  vss  vss nmos_slvt l=20n nfin=3
* ---- upb, dnb: ubi and dbi through an always-on transmission gate, whose delay matches
*      the inverter's so that upb falls as up rises
Ntun upb vdd ubi vss nmos_rvt l=20n nfin=2
Ntup upb vss ubi vdd pmos_rvt l=20n nfin=2
Ntdn dnb vdd dbi vss nmos_rvt l=20n nfin=2
Ntdp dnb vss dbi vdd pmos_rvt l=20n nfin=2
* ---- reset: rst = NOR(ubi, dbi) = up AND dn
Npr1 rx   ubi  vdd  vdd pmos_rvt l=20n nfin=4
Npr2 rst  dbi  rx   vdd pmos_rvt l=20n nfin=4
Nnr1 rst  ubi  vss  vss nmos_rvt l=20n nfin=1
Nnr2 rst  dbi  vss  vss nmos_rvt l=20n nfin=1
* ---- wire load on every local net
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
.ends pfd
