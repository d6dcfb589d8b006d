* divider: TSPC divide-by-16/24 counter with a retimed one-period `last`
*
* Ports: vdd vss clk nsel rstb div last
*   clk  : the ring's `out` node; the divider counts its FALLING edges
*   nsel : 0 -> N = 16, 1 -> N = 24 (static while running)
*   rstb : 0 holds the counter (asynchronous reset of T0, F1, F2, T2, T3 outputs to 0)
*   div  : f/N clock, 50 % duty (buffered output of the last toggle T3)
*   last : high for exactly one clk period in every N, changes a retiming flop's clock-to-Q
*          after a clk falling edge
*
* Topology (all flops are 9-device true-single-phase-clock (TSPC) positive-edge flops of the
* Yuan-Svensson kind: stage 1 = p-clocked inverter (A = NOT d while CK is low), stage 2 =
* precharged n-evaluate (B = NOT A at CK rise), stage 3 = n-clocked inverter (Q = NOT B), so a
* 9-device flop stores Q = NOT d; with logic in stage 1 it stores Q = NOT g(inputs)):
*
*   clk -> INV -> ck  (one inverter: the port loads the ring with 2+2 fins only, and its
*                      rising edge is the falling edge of clk)
*   T0  : toggle on ck          q0  = f/2            (the only stage at the full clock rate)
*   F1  : on q0, stage 1 = AOI:  q1' = NOR(q1, q2 AND nsel)
*   F2  : on q0, plain:          q2b' = NOT q1       (q2 = NOT q2b by an inverter)
*         nsel = 0: q1 toggles (/2); nsel = 1: (q1,q2) = 00 -> 10 -> 01 -> 00 (/3, and the
*         illegal state 11 goes to 01, so the cell starts by itself)
*   T2  : toggle on q2 rising    t2  (/2)
*   T3  : toggle on t2 rising    t3  (/2)   ->  q0 x (2|3) x 2 x 2 = 16 | 24
*   S   : sb = NAND4(q1, q2b, t2, t3): low in one q0 period of every N/2 (cell state 10 and
*         t2 = t3 = 1 is reached once a cycle in both modes)
*   RT  : retiming flop on ck, stage 1 = NOR(q0, sb), so that last' = (q0 = 0) AND (sb = 0).
*         The terminal window of its input opens when q0 falls and closes when q0 rises;
*         both are single edges of the fast stage T0 (the slow stages settle two clk periods
*         before they are sampled), so the ripple delays of F1..T3 never reach `last`;
*         RT samples at the next clk falling edge, so `last` is high for one clk period,
*         from a clock-to-Q after one clk falling edge to a clock-to-Q after the next.
*   div : inverter on t3 (the logic's load never touches a dynamic node).
*
* Reset (rstb = 0): in each reset flop a PMOS (gate rstb) holds B high, an NMOS (gate rstb) in
* series with stage 2 stops its evaluation, and an NMOS (gate rst = NOT rstb) pulls Q low. So
* q0 = q1 = q2b = t2 = t3 = 0 whatever the clocks do; F1..T3 see no clock edge (their clocks
* are held low by the reset stages) and T0 at most one early toggle when rstb rises (one
* clk edge of uncertainty: first `last` after N-1 or N falling edges). RT is not reset: with
* the counter held, its input is 0 and `last` goes low at the first clk falling edge.
*
* Sizes: T0 and RT run at the full clock (8 GHz target at tt): 2 fins on their stage-2/3
* devices, 1 fin elsewhere. F1, F2, T2, T3 run at f/2 or slower: 1 fin everywhere (least
* load on q0). Clock inverter N2/P2: drives the clock gates of T0 and RT (about 12 fins).
* Known limit: the slow stages (T2, T3) are dynamic; their floating nodes hold for up to
* half their clock period (about 1 ns at 4 GHz, N = 16).
*
* Device count: 2 (clk inv) + 2 (rst inv) + 12 (T0) + 15 (F1) + 12 (F2) + 2 (q2 inv)
*               + 12 (T2) + 12 (T3) + 8 (NAND4) + 11 (RT) + 2 (div inv) = 90
.subckt divider vdd vss clk nsel rstb div last

* ---- clock and reset inverters
Npck  ck  clk vdd vdd pmos_rvt l=20n nfin=2
Nnck  ck  clk vss vss nmos_rvt l=20n nfin=2
Nprst rst rstb vdd vdd pmos_rvt l=20n nfin=1
Nnrst rst rstb vss vss nmos_rvt l=20n nfin=1

* ---- T0: toggle on ck, q0 (d = q0), with reset
Np01 t0x  q0  vdd  vdd pmos_rvt l=20n nfin=1
Np02 t0a  ck  t0x  vdd pmos_rvt l=20n nfin=1
Nn01 t0a  q0  vss  vss nmos_rvt l=20n nfin=1
Np03 t0b  ck  vdd  vdd pmos_rvt l=20n nfin=2
Npr0 t0b  rstb vdd vdd pmos_rvt l=20n nfin=1
Nn02 t0b  t0a t0y  vss nmos_rvt l=20n nfin=2
Nn03 t0y  ck  t0z  vss nmos_rvt l=20n nfin=2
Nnr0 t0z  rstb vss vss nmos_rvt l=20n nfin=2
Np04 q0   t0b vdd  vdd pmos_rvt l=20n nfin=2
Nn04 q0   t0b t0w  vss nmos_rvt l=20n nfin=2
Nn05 t0w  ck  vss  vss nmos_rvt l=20n nfin=2
Nnq0 q0   rst vss  vss nmos_rvt l=20n nfin=1

* ---- F1: on q0, q1' = NOR(q1, q2 AND nsel), with reset
Np11 f1x  q1   vdd  vdd pmos_rvt l=20n nfin=1
Np12 f1v  q2   f1x  vdd pmos_rvt l=20n nfin=1
Np13 f1v  nsel f1x  vdd pmos_rvt l=20n nfin=1
Np14 f1a  q0   f1v  vdd pmos_rvt l=20n nfin=1
Nn11 f1a  q1   vss  vss nmos_rvt l=20n nfin=1
Nn12 f1a  q2   f1u  vss nmos_rvt l=20n nfin=1
Nn13 f1u  nsel vss  vss nmos_rvt l=20n nfin=1
Np15 f1b  q0   vdd  vdd pmos_rvt l=20n nfin=1
Nn14 f1b  f1a  f1y  vss nmos_rvt l=20n nfin=1
Nn15 f1y  q0   vss  vss nmos_rvt l=20n nfin=1
Np16 q1   f1b  vdd  vdd pmos_rvt l=20n nfin=1
Nn16 q1   f1b  f1w  vss nmos_rvt l=20n nfin=1
Nn17 f1w  q0   vss  vss nmos_rvt l=20n nfin=1
Nnq1 q1   rst  vss  vss nmos_rvt l=20n nfin=1

* ---- F2: on q0, q2b' = NOT q1, with reset; q2 = NOT q2b
Np21 f2x  q1   vdd  vdd pmos_rvt l=20n nfin=1
Np22 f2a  q0   f2x  vdd pmos_rvt l=20n nfin=1
Nn21 f2a  q1   vss  vss nmos_rvt l=20n nfin=1
Np23 f2b  q0   vdd  vdd pmos_rvt l=20n nfin=1
Nn22 f2b  f2a  f2y  vss nmos_rvt l=20n nfin=1
Nn23 f2y  q0   vss  vss nmos_rvt l=20n nfin=1
Np24 q2b  f2b  vdd  vdd pmos_rvt l=20n nfin=1
Nn24 q2b  f2b  f2w  vss nmos_rvt l=20n nfin=1
Nn25 f2w  q0   vss  vss nmos_rvt l=20n nfin=1
Nnq2 q2b  rst  vss  vss nmos_rvt l=20n nfin=1
Npq2 q2   q2b  vdd  vdd pmos_rvt l=20n nfin=1
Nnq2i q2  q2b  vss  vss nmos_rvt l=20n nfin=1

* ---- T2: toggle on q2, t2, with reset
Np31 t2x  t2   vdd  vdd pmos_rvt l=20n nfin=1
Np32 t2a  q2b  t2x  vdd pmos_rvt l=20n nfin=1
Nn31 t2a  t2   vss  vss nmos_rvt l=20n nfin=1
Np33 t2bb q2b  vdd  vdd pmos_rvt l=20n nfin=1
Nn32 t2bb t2a  t2y  vss nmos_rvt l=20n nfin=1
Nn33 t2y  q2b  vss  vss nmos_rvt l=20n nfin=1
Np34 t2   t2bb vdd  vdd pmos_rvt l=20n nfin=1
Nn34 t2   t2bb t2w  vss nmos_rvt l=20n nfin=1
Nn35 t2w  q2b  vss  vss nmos_rvt l=20n nfin=1
Nnq3 t2   rst  vss  vss nmos_rvt l=20n nfin=1

* ---- T3: toggle on t2, t3, with reset
Np41 t3x  t3   vdd  vdd pmos_rvt l=20n nfin=1
Np42 t3a  t2   t3x  vdd pmos_rvt l=20n nfin=1
Nn41 t3a  t3   vss  vss nmos_rvt l=20n nfin=1
Np43 t3bb t2   vdd  vdd pmos_rvt l=20n nfin=1
Nn42 t3bb t3a  t3y  vss nmos_rvt l=20n nfin=1
Nn43 t3y  t2   vss  vss nmos_rvt l=20n nfin=1
Np44 t3   t3bb vdd  vdd pmos_rvt l=20n nfin=1
Nn44 t3   t3bb t3w  vss nmos_rvt l=20n nfin=1
Nn45 t3w  t2   vss  vss nmos_rvt l=20n nfin=1
Npq4 t3   rstb vdd  vdd pmos_rvt l=20n nfin=1
Npt2 t2n  t2   vdd  vdd pmos_rvt l=20n nfin=1
Nnt2 t2n  t2   vss  vss nmos_rvt l=20n nfin=1

* ---- S: sb = NAND4(q1, q2b, t2, t3)
Nps1 sb   q1   vdd  vdd pmos_rvt l=20n nfin=1
Nps2 sb   q2b  vdd  vdd pmos_rvt l=20n nfin=1
Nps3 sb   t2n  vdd  vdd pmos_rvt l=20n nfin=1
Nps4 sb   t3   vdd  vdd pmos_rvt l=20n nfin=1
Nns1 sb   q1   s1   vss nmos_rvt l=20n nfin=1
Nns2 s1   q2b  s2   vss nmos_rvt l=20n nfin=1
Nns3 s2   t2n  s3   vss nmos_rvt l=20n nfin=1
Nns4 s3   t3   vss  vss nmos_rvt l=20n nfin=1

* ---- RT: retiming flop on ck, stage 1 = NOR(q0, sb): last' = NOT q0 AND NOT sb
Npr51 rtx  sb  vdd  vdd pmos_rvt l=20n nfin=1
Npr52 rtv  q0  rtx  vdd pmos_rvt l=20n nfin=1
Npr53 rta  ck  rtv  vdd pmos_rvt l=20n nfin=1
Nnr51 rta  q0  vss  vss nmos_rvt l=20n nfin=1
Nnr52 rta  sb  vss  vss nmos_rvt l=20n nfin=1
Npr54 rtb  ck  vdd  vdd pmos_rvt l=20n nfin=2
Nnr53 rtb  rta rty  vss nmos_rvt l=20n nfin=2
Nnr54 rty  ck  vss  vss nmos_rvt l=20n nfin=2
Npr55 last rtb vdd  vdd pmos_rvt l=20n nfin=2
Nnr55 last rtb rtw  vss nmos_rvt l=20n nfin=2
Nnr56 rtw  ck  vss  vss nmos_rvt l=20n nfin=2

* ---- div buffer
Npdv div  t3   vdd  vdd pmos_rvt l=20n nfin=1
Nndv div  t3   vss  vss nmos_rvt l=20n nfin=1

* ---- wire load on every local net
Cw_ck   ck   vss {cwire}
Cw_rst  rst  vss {cwire}
Cw_q0   q0   vss {cwire}
Cw_t0x  t0x  vss {cwire}
Cw_t0a  t0a  vss {cwire}
Cw_t0b  t0b  vss {cwire}
Cw_t0y  t0y  vss {cwire}
Cw_t0z  t0z  vss {cwire}
Cw_t0w  t0w  vss {cwire}
Cw_q1   q1   vss {cwire}
Cw_f1x  f1x  vss {cwire}
Cw_f1v  f1v  vss {cwire}
Cw_f1a  f1a  vss {cwire}
Cw_f1u  f1u  vss {cwire}
Cw_f1b  f1b  vss {cwire}
Cw_f1y  f1y  vss {cwire}
Cw_f1w  f1w  vss {cwire}
Cw_q2b  q2b  vss {cwire}
Cw_q2   q2   vss {cwire}
Cw_f2x  f2x  vss {cwire}
Cw_f2a  f2a  vss {cwire}
Cw_f2b  f2b  vss {cwire}
Cw_f2y  f2y  vss {cwire}
Cw_f2w  f2w  vss {cwire}
Cw_t2   t2   vss {cwire}
Cw_t2x  t2x  vss {cwire}
Cw_t2a  t2a  vss {cwire}
Cw_t2bb t2bb vss {cwire}
Cw_t2y  t2y  vss {cwire}
Cw_t2w  t2w  vss {cwire}
Cw_t3   t3   vss {cwire}
Cw_t2n  t2n  vss {cwire}
Cw_t3x  t3x  vss {cwire}
Cw_t3a  t3a  vss {cwire}
Cw_t3bb t3bb vss {cwire}
Cw_t3y  t3y  vss {cwire}
Cw_t3w  t3w  vss {cwire}
Cw_sb   sb   vss {cwire}
Cw_s1   s1   vss {cwire}
Cw_s2   s2   vss {cwire}
Cw_s3   s3   vss {cwire}
Cw_rtx  rtx  vss {cwire}
Cw_rtv  rtv  vss {cwire}
Cw_rta  rta  vss {cwire}
Cw_rtb  rtb  vss {cwire}
Cw_rty  rty  vss {cwire}
Cw_rtw  rtw  vss {cwire}
.ends divider
