* pfd: phase-frequency detector gated by sel, with a delay in its reset
*
* Ports: vdd vss ref fb sel up upb dn dnb
*   up  set by the rising edge of (ref AND sel), ref taken through a fixed reference delay (below),
*   dn by the rising edge of (fb AND sel); once both are high, both reset after the reset-loop
*   delay; while sel = 0 both are held low.
*   upb = NOT up drives the pump's UP switch, dn its DN switch; dnb = NOT dn (the pump does not
*   use it; it stays a port so that the blocks page's port list holds).
*
* Topology: a reference delay, then two identical precharged cells (a dynamic PFD of the kind
* described in "Design of High-Order Delay-Locked Loops for Frequency Selectivity", section 3.1: a
* precharge stage, an evaluation stage, an output inverter and a reset device) and a NOR reset.
*   Reference delay: refd = ref through two slvt inverters (ref -> rdb -> refd); the UP cell
*     takes refd where it took ref. Why: the loop settles where the PFD and pump give zero net
*     charge, and that point must put the injected edge where the ring's own edge would be.
*     Both the mux's ring path and the DN cell are slowed by the slow, starved `fb` edge, by
*     similar amounts that do not cancel: on the mismatch bench's nominal slice (benches/
*     mismatch.py, seed 0: band 8, pump code 17, vctrl 0.40 V, ideal 10 ps reference edges; the
*     figures defined in its docstring) with ref straight into the UP cell, the PFD and pump's
*     zero-charge point lay with fb z = -18.87 ps after ref (i.e. before it), the mux passed
*     ref to `out` in d_ref = 50.78 ps and fb in d_ring = 64.71 ps, so e = z + d_ring - d_ref =
*     -4.94 ps at tt (ss -6.95, ss_cold -7.87, ff -4.75 ps): the injected edge late, the injected
*     output period long by that much; the closed loop's static phase was 3.5 to 6.6 ps over the
*     corners (CI run of 2026-12-19) and the spur failed at every corner (docs/failures/
*     pfd-zero-charge-point.md). The delay moves z, and e moves by about 1.4 times as much
*     (d_ref falls as fb comes later, about 0.4 ps a ps, at tt); it puts the injected
*     edge a little early, so that the injected period's deviation (negative) cancels most of
*     the first period's hand-back excess (+3 to +5 ps, positive), which is where the spur is
*     smallest (docs/failures/pfd-zero-charge-point.md, the trade-off). Figures of this cut
*     below ("Measured with the reference delay").
*   UP cell (the DN cell is the same with fb for ref, and refd there is ref delayed):
*     ua  : precharge node. P(ref)-P(rst) pull it high while ref is low and rst is low; N(rst)
*           pulls it low (the reset). After a reset ua stays low until ref falls, so one ref
*           edge sets up at most once (edge-triggered: no re-trigger while ref stays high).
*     ubi : active-low up. N(ref)-N(ua)-N(sel) discharge it when ref and sel are high and ua
*           is high (the set, on the rising edge of ref AND sel, also when sel rises while ref
*           is already high); P(ua) pulls it high when ua is low (reset); P(sel) holds it high
*           while sel = 0 (comparison off; ubi is static for the whole time between injections,
*           and an up that is still set when sel falls ends with sel).
*     up  = NOT ubi (slvt inverter), upb = NOT up (a second slvt inverter): the pump's UP switch
*           (upb, a 12-fin pmos) gets a full-swing pulse two inverters after ubi.
*   DN cell outputs: dnx = NOT dbi (slvt inverter), dn = dnx through an always-on transmission
*     gate (2+2 fins, a non-inverting stage with about an inverter's delay), dnb = NOT dnx. The
*     pump's DN switch (dn, a 6-fin nmos) gets a full-swing pulse an inverter and a gate after dbi,
*     so that both switches see the same number of stages from their cell.
*   Why not the raw cell nodes: ubi and dbi are runts. The reset comes before the three-high
*     evaluation stack has pulled them down (ubi reaches about 0.18 V, tt), and the first cut took
*     upb from ubi through a transmission gate: the UP switch's gate then went down only to about
*     0.16 V and for a shorter time, while DN (an inverter output) swung fully, and the pair needed
*     UP ahead of DN for zero net charge: by 9.0 ps at pump code 17 on the PFD + pump bench, which
*     set most of the loop's static phase
*     (docs/failures/pfd-runt-up-drive.md).
*   Reset: rst = NOR(ubi, dbi) = up AND dn. Once both are set, rst rises, pulls ua and da low,
*     ubi and dbi rise, up and dn fall, rst falls. The pulse that both outputs carry is the loop
*     delay NOR + N(rst) + P(ua) + output inverter; sized for about 20 to 25 ps so that the pump's
*     switches switch fully on every comparison (no dead zone, thesis section 3.1).
*   Blind zone: a cell takes a new edge only once its input has fallen and ua has precharged;
*     in this loop each input has one rising edge per sel window, so no edge is lost.
*
* Sizes: the fb port sees P 1 fin + N 3 fins (4 fins), the ref port the reference delay's 1 + 2 fins;
* sel sees 1 + 3 fins per cell.
* Evaluation stack 3 fins each with the clock input (ref / fb) next to ubi, so that the set is one
* discharge of ubi; P(ua) 3 fins and N(rst) 3 fins, NOR PMOS 4 fins: these set the reset pulse
* (bench, tt, 2026-12-18: 2-fin stack, 2-fin P(ua), 1-fin NOR and NAND+inverter reset from up/dn
* gave 40 to 43 ps; these sizes gave 23.8 ps with the first cut's output stage and give 19.7 ps
* with this one, whose ubi no longer drives a transmission gate; benches/blocks/pfd.sp, tt,
* 2026-12-19). First output inverters (up, dnx) slvt 3+3 fins; second stages (upb and dnb
* inverters) slvt 2+2 fins, the dn gate rvt 2+2 fins. Measured on the PFD + pump bench before
* the reference delay (benches/blocks/pfd_cpump.sp, tt, 2026-12-19), the input time difference
* for zero net charge (fb after ref, in ps) at pump codes 8 / 17 / 40: +1.90 / -0.67 / -2.13 with
* these sizes; +5.16 / +0.83 / -1.34 with 1+1-fin second stages; +14.36 / +8.98 / +6.60 with
* the first cut (upb = ubi through a gate, dn = NOT dbi). 2+2 fins spread less over the codes. In a scratch
* variant of that bench the dn gate's size (1 to 3 fins) moved the figure by under 0.4 ps.
* Charge slope at code 17: 8.79 uA, worst deviation from a line over -40..+40 ps 0.44 ps (before
* the reference delay).
* Reference delay: first inverter slvt PMOS 1 + NMOS 2 fins (its falling output, the one that
* carries ref's rising edge, pulled down by 2 fins; 3 fins of load on ref against the 4 fins of
* the UP cell's inputs that ref drove before), second slvt 1 + 1 fins (its rising output charges
* the UP cell's 1 + 3 fins). The sizes set the shift: the first inverter's fins traded against the
* second's moved e at tt from +1.66 (2+2 / 2+2 fins) through +2.81 (3+3 / 1+1), +3.24 (this cut),
* +3.59 (2+2 / 1+1) to +4.22 ps (1+1 / 2+2); rvt 1+1 / 2+2 gave +9.07 ps (all on the nominal
* slice at tt, 2026-12-20, docs/failures/pfd-zero-charge-point.md). slvt, not rvt: of the two
* tried, it spreads less over the corners (rvt moved e by +23.7 ps at ss against +9.6 ps at ff).
* Measured with the reference delay (nominal slice, `signoff sim signoff/rotrak.toml mismatch
* --corner C --out DIR`, the line mismatch.nominal, 2026-12-20): tt e = +3.24 ps (z -11.58,
* d_ref 49.89, d_ring 64.71 ps); at the loop's operating point at tt, N = 24 (band 6, 0.3802 V,
* code 30; benches/blocks/static_slice.py) e = +2.29 ps against -5.28 ps before; ss, ss_cold,
* ff and the doubled wire load in docs/failures/pfd-zero-charge-point.md. Closed loop, tt,
* N = 24 (`signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24`, 2026-12-20):
* static_phase 1.66 ps (5.31 before), spur -44.74 dBc (-24.20 before), locked, step_match
* 27.09 % (21.82 before: see the note). PFD + pump bench with the delay (benches/blocks/
* pfd_cpump.sp, tt, 2026-12-20, sharp equal inputs): zero charge at fb +8.81 / +5.82 / +4.53 ps
* after ref at codes 8 / 17 / 40 (the delay as the cells see it: about 6.6 ps); charge slope at
* code 17 8.79 uA, worst deviation from a line 0.56 ps.
* Device count: 4 (reference delay) + 2 x (3 + 5 + 2) + 6 (output stages) + 4 (reset) = 34.
.subckt pfd vdd vss ref fb sel up upb dn dnb
* ---- reference delay: ref -> rdb -> refd, two slvt inverters in front of the UP cell
Nrap rdb  ref  vdd  vdd pmos_slvt l=20n nfin=1
Nran rdb  ref  vss  vss nmos_slvt l=20n nfin=2
Nrbp refd rdb  vdd  vdd pmos_slvt l=20n nfin=1
Nrbn refd rdb  vss  vss nmos_slvt l=20n nfin=1
* ---- UP cell: ua precharge node, ubi active-low up, up = NOT ubi
Npu1 ux   refd vdd  vdd pmos_rvt l=20n nfin=1
Npu2 ua   rst  ux   vdd pmos_rvt l=20n nfin=1
Nnu1 ua   rst  vss  vss nmos_rvt l=20n nfin=3
Npu3 ubi   ua   vdd  vdd pmos_rvt l=20n nfin=3
Npu4 ubi   sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnu2 ubi   refd uy   vss nmos_rvt l=20n nfin=3
Nnu3 uy   ua   uz   vss nmos_rvt l=20n nfin=3
Nnu4 uz   sel  vss  vss nmos_rvt l=20n nfin=3
Npu5 up   ubi  vdd  vdd pmos_slvt l=20n nfin=3
Nnu5 up   ubi  vss  vss nmos_slvt l=20n nfin=3
* ---- DN cell: da, dbi (its output stage is below)
Npd1 dx   fb   vdd  vdd pmos_rvt l=20n nfin=1
Npd2 da   rst  dx   vdd pmos_rvt l=20n nfin=1
Nnd1 da   rst  vss  vss nmos_rvt l=20n nfin=3
Npd3 dbi   da   vdd  vdd pmos_rvt l=20n nfin=3
Npd4 dbi   sel  vdd  vdd pmos_rvt l=20n nfin=1
Nnd2 dbi   fb   dy   vss nmos_rvt l=20n nfin=3
Nnd3 dy   da   dz   vss nmos_rvt l=20n nfin=3
Nnd4 dz   sel  vss  vss nmos_rvt l=20n nfin=3
* ---- output stages: upb = NOT up; dnx = NOT dbi, dn = dnx through an always-on gate,
*      dnb = NOT dnx (full-swing drives for the pump's switches, equal stage counts)
Npub upb  up   vdd  vdd pmos_slvt l=20n nfin=2
Nnub upb  up   vss  vss nmos_slvt l=20n nfin=2
Npdx dnx  dbi  vdd  vdd pmos_slvt l=20n nfin=3
Nndx dnx  dbi  vss  vss nmos_slvt l=20n nfin=3
Ntdn dn   vdd  dnx  vss nmos_rvt l=20n nfin=2
Ntdp dn   vss  dnx  vdd pmos_rvt l=20n nfin=2
Npdb dnb  dnx  vdd  vdd pmos_slvt l=20n nfin=2
Nndb dnb  dnx  vss  vss nmos_slvt l=20n nfin=2
* ---- reset: rst = NOR(ubi, dbi) = up AND dn
Npr1 rx   ubi  vdd  vdd pmos_rvt l=20n nfin=4
Npr2 rst  dbi  rx   vdd pmos_rvt l=20n nfin=4
Nnr1 rst  ubi  vss  vss nmos_rvt l=20n nfin=1
Nnr2 rst  dbi  vss  vss nmos_rvt l=20n nfin=1
* ---- wire load on every local net
Cw_rdb  rdb  vss {cwire}
Cw_refd refd vss {cwire}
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
