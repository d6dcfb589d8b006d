* divider: divide-by-16/24 counter (TSPC at the clock rate, static flops where the clock is
* slow) with a retimed one-period `last`
*
* Ports: vdd vss clk nsel rstb div last
*   clk  : the ring's `out` node; the divider counts its FALLING edges
*   nsel : 0 -> N = 16, 1 -> N = 24 (static while running)
*   rstb : 0 holds the counter (asynchronous reset: q0 = q1 = q2b = t2 = 0, t3 = 1)
*   div  : f/N clock, 50 % duty (inverter on the last toggle T3)
*   last : high for exactly one clk period in every N, changes a retiming flop's clock-to-Q
*          after a clk falling edge
*
* Two kinds of flop.  TSPC: 9-device true-single-phase-clock positive-edge flops of the
*   Yuan-Svensson kind (stage 1 = p-clocked inverter, A = NOT d while CK is low; stage 2 =
*   precharged n-evaluate, B = NOT A at CK rise; stage 3 = n-clocked inverter, Q = NOT B; so
*   Q = NOT d, or NOT g(inputs) with logic in stage 1): T0, T2, RT.  Static: transmission-gate
*   master-slave flops (master transparent while CK is low, slave while CK is high, each latch
*   closed by a clocked inverter; the slave's output gate is a NOR or NAND with the reset), with
*   no node that floats at any clock rate: F1, F2, T3.
*
*   clk -> INV -> ck  (one inverter: the port loads the ring with 2+2 fins only, and its
*                      rising edge is the falling edge of clk)
*   T0  : TSPC toggle on ck       q0 = f/2            (the only stage at the full clock rate)
*   q0b : inverter on q0, the static flops' second clock phase
*   F1  : static, on q0 rising:   q1' = NOR(q1, q2 AND nsel)   (static AOI before it)
*   F2  : static, on q0 rising:   q2b' = NOT q1 (d = F1's slave node, NOT q1; output NOR with
*                                 the reset, so q2b comes straight from the flop); q2 = NOT q2b
*         nsel = 0: q1 toggles (/2); nsel = 1: (q1,q2) = 00 -> 10 -> 01 -> 00 (/3, and the
*         illegal state 11 goes to 01, so the cell starts by itself)
*   T2  : TSPC toggle on q2b rising   t2  (/2)
*   T3  : static toggle on t2 rising  t3  (/2; d = its slave node, NOT t3)
*                                  ->  q0 x (2|3) x 2 x 2 = 16 | 24
*   S   : sb = NAND4(q1, q2b, NOT t2, t3): low in one q0 period of every N/2 (cell state 10,
*         t2 = 0, t3 = 1 is reached once a cycle in both modes)
*   RT  : TSPC retiming flop on ck, stage 1 = NOR(q0, sb), so that last' = (q0 = 0) AND
*         (sb = 0).  The terminal window of its input opens when q0 falls and closes when q0
*         rises.  In N = 16 the state is entered at a q0 rise by q1, q2b and t2 at once (t2
*         toggles on q2b's rise), so sb falls a ripple q0 -> F2 -> T2 -> S after that q0 rise
*         and must be down before the ck rise that ends the window's first clk period: that
*         ripple sets the highest clock (below); RT samples at the next clk falling edge, so
*         `last` is high for one clk period.
*   div : inverter on t3 (the logic's load never touches a flop's node).
*
* Why static flops in F1, F2, T3 (failure note "The divider miscounts with a slow clock at
*   ss"): with TSPC flops in every stage the divider miscounted at ss (105 C) with the slowest
*   band's clock, since the F1/F2 cell's floating nodes leak within the half q0 period that they
*   must hold. T3 (its nodes would float longest: half its period, 8 clk periods at N = 16) and
*   the F cell are static; T0 and T2 stay TSPC: T0 holds its state at the slowest clock, and both
*   sit on the N = 16 ripple above, where a static T2 was too slow at the fast end. RT's nodes
*   float for at most one clk period.
*
* Reset (rstb = 0): T0: a PMOS (gate rstb) holds B high, an NMOS (gate rstb) in series with
* stage 2 stops its evaluation, an NMOS (gate rst = NOT rstb) pulls q0 low; T2: an NMOS (rst)
* pulls t2 low; F1, F2: their output NOR pulls q1, q2b low (the slave's clocked inverter then
* holds the slave node high while q0 is low); T3: its output NAND with rstb holds t3 high.
* F1, F2, T2, T3 see no clock edge during reset (q0, q2b, t2 held low); T0 toggles at once
* when rstb rises while ck is high (out low) once its first stage t0a has precharged (during an
* earlier ck low), so the first `last` comes N-2 falling edges after the release then and N-1
* otherwise. RT is not reset:
* with the counter held, its input is 0 and `last` goes low at the first clk falling edge.
*
* Sizes: T0 and RT run at the full clock: 2 fins on their stage-2/3 devices, 1 fin elsewhere,
* but RT's stage 1 PMOS (Npr51..53: 2 fins).  Every other device 1 fin (least load on q0, which
* drives 8 fins of F1/F2 and the q0b inverter, about as many as the TSPC F cell did). Clock
* inverter Npck/Nnck: drives the clock gates of T0 and RT (15 fins).
* Why RT's stage 1 PMOS are 2 fins: rta can only rise while ck is low, through three PMOS in
*   series (sb, q0, ck), after q0's fall opens the window; at 1 fin it was the first stage to run
*   out of time with the doubled wire loads (failure note "The divider's highest clock with the
*   doubled wire loads", which gives the divider's highest clock at every corner and both loads).
*
* Device count: 4 (clk, rst inv) + 12 (T0) + 2 (q0b) + 6 (AOI) + 18 (F1) + 20 (F2, q2 inv)
*               + 10 (T2) + 22 (T3, t2n inv) + 8 (NAND4) + 11 (RT) + 2 (div inv) = 115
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

* ---- q0b: the complementary clock of the static F1 and F2
Npqb q0b  q0   vdd  vdd pmos_rvt l=20n nfin=1
Nnqb q0b  q0   vss  vss nmos_rvt l=20n nfin=1

* ---- F1 input: d1 = NOR(q1, q2 AND nsel)
Npa1 d1x  q1   vdd  vdd pmos_rvt l=20n nfin=1
Npa2 d1   q2   d1x  vdd pmos_rvt l=20n nfin=1
Npa3 d1   nsel d1x  vdd pmos_rvt l=20n nfin=1
Nna1 d1   q1   vss  vss nmos_rvt l=20n nfin=1
Nna2 d1   q2   d1u  vss nmos_rvt l=20n nfin=1
Nna3 d1u  nsel vss  vss nmos_rvt l=20n nfin=1

* ---- F1: static flop on q0 rising, q1 = d1, reset to 0
* master (transparent while q0 is low): transmission gate d1 -> m1, m1b = NOT m1,
* clocked inverter m1b -> m1 while q0 is high
Nnm1 d1   q0b  m1   vss nmos_rvt l=20n nfin=1
Npm1 d1   q0   m1   vdd pmos_rvt l=20n nfin=1
Npm2 m1b  m1   vdd  vdd pmos_rvt l=20n nfin=1
Nnm2 m1b  m1   vss  vss nmos_rvt l=20n nfin=1
Npm3 m1p  m1b  vdd  vdd pmos_rvt l=20n nfin=1
Npm4 m1   q0b  m1p  vdd pmos_rvt l=20n nfin=1
Nnm3 m1   q0   m1n  vss nmos_rvt l=20n nfin=1
Nnm4 m1n  m1b  vss  vss nmos_rvt l=20n nfin=1
* slave (transparent while q0 is high): m1b -> sl1, q1 = NOR(sl1, rst),
* clocked inverter q1 -> sl1 while q0 is low
Nntg1 m1b  q0   sl1   vss nmos_rvt l=20n nfin=1
Nptg1 m1b  q0b  sl1   vdd pmos_rvt l=20n nfin=1
Npo1 q1x  rst  vdd  vdd pmos_rvt l=20n nfin=1
Npo2 q1   sl1   q1x  vdd pmos_rvt l=20n nfin=1
Nno1 q1   sl1   vss  vss nmos_rvt l=20n nfin=1
Nno2 q1   rst  vss  vss nmos_rvt l=20n nfin=1
Npf1 sl1p  q1   vdd  vdd pmos_rvt l=20n nfin=1
Npf2 sl1   q0   sl1p  vdd pmos_rvt l=20n nfin=1
Nnf1 sl1   q0b  sl1n  vss nmos_rvt l=20n nfin=1
Nnf2 sl1n  q1   vss  vss nmos_rvt l=20n nfin=1

* ---- F2: static flop on q0 rising, d = sl1 (= NOT q1), q2b = NOT q1 sampled, reset to 0;
* q2 = NOT q2b
Nnm5 sl1  q0b  m2   vss nmos_rvt l=20n nfin=1
Npm5 sl1  q0   m2   vdd pmos_rvt l=20n nfin=1
Npm6 m2b  m2   vdd  vdd pmos_rvt l=20n nfin=1
Nnm6 m2b  m2   vss  vss nmos_rvt l=20n nfin=1
Npm7 m2p  m2b  vdd  vdd pmos_rvt l=20n nfin=1
Npm8 m2   q0b  m2p  vdd pmos_rvt l=20n nfin=1
Nnm7 m2   q0   m2n  vss nmos_rvt l=20n nfin=1
Nnm8 m2n  m2b  vss  vss nmos_rvt l=20n nfin=1
Nntg2 m2b q0   sl2  vss nmos_rvt l=20n nfin=1
Nptg2 m2b q0b  sl2  vdd pmos_rvt l=20n nfin=1
Npo3 q2x  rst  vdd  vdd pmos_rvt l=20n nfin=1
Npo4 q2b  sl2  q2x  vdd pmos_rvt l=20n nfin=1
Nno3 q2b  sl2  vss  vss nmos_rvt l=20n nfin=1
Nno4 q2b  rst  vss  vss nmos_rvt l=20n nfin=1
Npf3 sl2p q2b  vdd  vdd pmos_rvt l=20n nfin=1
Npf4 sl2  q0   sl2p vdd pmos_rvt l=20n nfin=1
Nnf3 sl2  q0b  sl2n vss nmos_rvt l=20n nfin=1
Nnf4 sl2n q2b  vss  vss nmos_rvt l=20n nfin=1
Npq2 q2   q2b  vdd  vdd pmos_rvt l=20n nfin=1
Nnq2i q2  q2b  vss  vss nmos_rvt l=20n nfin=1

* ---- T2: toggle on q2b rising, t2, with reset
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

* ---- T3: static toggle on t2 rising, t3, reset (set) to 1 (slave node u2 = NOT t3 is its d)
Npc2 c3b  t2   vdd  vdd pmos_rvt l=20n nfin=1
Nnc2 c3b  t2   vss  vss nmos_rvt l=20n nfin=1
Nnmd u2   c3b  m4   vss nmos_rvt l=20n nfin=1
Npmd u2   t2   m4   vdd pmos_rvt l=20n nfin=1
Npme m4b  m4   vdd  vdd pmos_rvt l=20n nfin=1
Nnme m4b  m4   vss  vss nmos_rvt l=20n nfin=1
Npmf m4p  m4b  vdd  vdd pmos_rvt l=20n nfin=1
Npmg m4   c3b  m4p  vdd pmos_rvt l=20n nfin=1
Nnmf m4   t2   m4n  vss nmos_rvt l=20n nfin=1
Nnmg m4n  m4b  vss  vss nmos_rvt l=20n nfin=1
Nntg4 m4b t2   u2   vss nmos_rvt l=20n nfin=1
Nptg4 m4b c3b  u2   vdd pmos_rvt l=20n nfin=1
Npo7 t3   u2   vdd  vdd pmos_rvt l=20n nfin=1
Npo8 t3   rstb vdd  vdd pmos_rvt l=20n nfin=1
Nno7 t3   u2   t3y  vss nmos_rvt l=20n nfin=1
Nno8 t3y  rstb vss  vss nmos_rvt l=20n nfin=1
Npf7 u2p  t3   vdd  vdd pmos_rvt l=20n nfin=1
Npf8 u2   t2   u2p  vdd pmos_rvt l=20n nfin=1
Nnf7 u2   c3b  u2n  vss nmos_rvt l=20n nfin=1
Nnf8 u2n  t3   vss  vss nmos_rvt l=20n nfin=1
Npt2 t2n  t2   vdd  vdd pmos_rvt l=20n nfin=1
Nnt2 t2n  t2   vss  vss nmos_rvt l=20n nfin=1

* ---- S: sb = NAND4(q1, q2b, t2n, t3), t2n = NOT t2 (from T3's section)
Nps1 sb   q1   vdd  vdd pmos_rvt l=20n nfin=1
Nps2 sb   q2b  vdd  vdd pmos_rvt l=20n nfin=1
Nps3 sb   t2n  vdd  vdd pmos_rvt l=20n nfin=1
Nps4 sb   t3   vdd  vdd pmos_rvt l=20n nfin=1
Nns1 sb   q1   s1   vss nmos_rvt l=20n nfin=1
Nns2 s1   q2b  s2   vss nmos_rvt l=20n nfin=1
Nns3 s2   t2n  s3   vss nmos_rvt l=20n nfin=1
Nns4 s3   t3   vss  vss nmos_rvt l=20n nfin=1

* ---- RT: retiming flop on ck, stage 1 = NOR(q0, sb): last' = NOT q0 AND NOT sb
Npr51 rtx  sb  vdd  vdd pmos_rvt l=20n nfin=2
Npr52 rtv  q0  rtx  vdd pmos_rvt l=20n nfin=2
Npr53 rta  ck  rtv  vdd pmos_rvt l=20n nfin=2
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
Cw_q2b  q2b  vss {cwire}
Cw_q2   q2   vss {cwire}
Cw_q0b   q0b  vss {cwire}
Cw_d1x   d1x  vss {cwire}
Cw_d1    d1   vss {cwire}
Cw_d1u   d1u  vss {cwire}
Cw_m1    m1   vss {cwire}
Cw_m1b   m1b  vss {cwire}
Cw_m1p   m1p  vss {cwire}
Cw_m1n   m1n  vss {cwire}
Cw_sl1   sl1  vss {cwire}
Cw_q1x   q1x  vss {cwire}
Cw_sl1p  sl1p  vss {cwire}
Cw_sl1n  sl1n  vss {cwire}
Cw_m2    m2   vss {cwire}
Cw_m2b   m2b  vss {cwire}
Cw_m2p   m2p  vss {cwire}
Cw_m2n   m2n  vss {cwire}
Cw_sl2   sl2  vss {cwire}
Cw_q2x   q2x  vss {cwire}
Cw_sl2p  sl2p  vss {cwire}
Cw_sl2n  sl2n  vss {cwire}
Cw_t2   t2   vss {cwire}
Cw_t3   t3   vss {cwire}
Cw_t2n  t2n  vss {cwire}
Cw_t2x   t2x  vss {cwire}
Cw_t2a   t2a  vss {cwire}
Cw_t2bb  t2bb vss {cwire}
Cw_t2y   t2y  vss {cwire}
Cw_t2w   t2w  vss {cwire}
Cw_c3b   c3b  vss {cwire}
Cw_u2    u2   vss {cwire}
Cw_m4    m4   vss {cwire}
Cw_m4b   m4b  vss {cwire}
Cw_m4p   m4p  vss {cwire}
Cw_m4n   m4n  vss {cwire}
Cw_t3y   t3y  vss {cwire}
Cw_u2p   u2p  vss {cwire}
Cw_u2n   u2n  vss {cwire}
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
