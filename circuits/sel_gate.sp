* sel_gate: select gate of the injection (after the select logic of "Design of Multiplying Delay
* Locked Loop for Different Multiplying Factors", section II: sel asserted just after the falling
* edge of the last cycle has passed the mux, released when both the reference and the ring clock
* are high).
*
* Ports: vdd vss last clk ref inj_en sel out fb selm
*   clk  : the ring's `y` (mux output); its rise sets sel while last = 1 and inj_en = 1
*   sel  : the PFD's and lock_sense's window; falls when ref AND out are high
*   out, fb : the ring's out and fb nodes
*   selm : the mux's select line: set with sel, falls once ref AND fb are high in the window (the
*          mux hands back while both its inputs are high), else with sel
*
* Topology (42 devices)
*   ck = NOT clk. Stage 1, n-clocked by ck: a = NOT(last AND inj_en), which can only rise while ck
*     is low, so `a` holds last as seen at ck's fall.
*   Latch s: set by P(a)-P(ck) (ck next to s), reset by N(out)-N(ref) (out, the later input in
*     lock, next to s); a weak keeper sb -> s whose pull-down is off while `a` is low (the set
*     meets no fight) and whose long pull-up the reset overpowers; s -> sb (I1).
*   Fast set: an = NOT a; xb = NOT(clk AND an), a dynamic NAND with P(an) its only pull-up (y sees
*     one NMOS gate); sel = NAND(sb, xb) (I3): sel rises two gates after y, and the latch holds it
*     once an falls. xb is low only under the set path's own condition.
*   xb's keeper: xk = NOT xb and a weak N(xk) hold xb low when y falls while `a` is still low (a
*     reference edge before sel: the mux cuts y's high phase short); no pull-up half, which
*     would fight the set.
*   Mux line: h precharged by P(sel) while sel is low, discharged by N(ref)-N(fb)-N(sel) in the
*     window; hb = NOT h with a half keeper; selm = NOT(hb OR (sb AND xb)) (OAI21, I4). sel falls
*     only once sb and xb are high, so h's precharge comes when selm is already held low.
*   Dynamic nodes: `a` floats only while ck is low, s (keeper half off) only while armed.
*   inj_en = 0: `a` stays high, the keeper holds s and sel low; h stays precharged, selm low.
*
* Sizes and their reasons (the runs: docs/failures/sel-gate-design-runs.md)
*   Timing path slvt (input inverter, set PMOS, reset NMOS, I1, I3, I4, the h stage): the fastest
*     set and release on the block bench.
*   Input inverter 1 + 1 fins: the least load on y, which drives the first starved stage.
*   Set PMOS 2 fins each (no fight). Reset NMOS 3 fins each against the keeper's 1-fin PMOS at
*     l = 150 nm (a third of a 20 nm device's current); keeper NMOS 1 fin. I1 3 + 2 fins.
*   Stage 1 and the an inverter rvt 1 fin: off the timing path (they arm half a ring period
*     before y rises), so the least load on last, inj_en and `a`.
*   Fast set: N(clk) slvt 2 fins, N(an) 3, P(an) 1: a small load on y for enough slack.
*   xb's keeper: inverter rvt 1 + 1; N(xk) rvt 1 fin at l = 150 nm, so that P(an) overpowers it.
*   I3 drives the PFD (8 fins), lock_sense (10) and the h stage (3): PMOS 3 + 3, series NMOS 5 (sb)
*     + 3 (xb).
*   I4 drives the mux's 7 fins: P(hb) 5 at vdd, P(sb), P(xb) 4 each, N(hb) 3 (the hand-back is one
*     NMOS), series N(sb) 4 + N(xb) 3.
*   h stage: P(sel) 1 fin (h has until the next window); stack 2 fins each, ref next to h; hb
*     inverter 3 + 2 (its rise is the hand-back); keeper P(hb) rvt 1 fin at l = 150 nm, N(hb) 1.
*   Why the set is fast: the reference must come after sel by more than a ring 1.3 % slow lags
*     over N - 1 free periods (49.8 ps at 6 GHz, N = 24); the hand-back bench prints the slack
*     (slack_margin_ps).
.subckt sel_gate vdd vss last clk ref inj_en sel out fb selm
* input inverter: ck = NOT clk (clk is the ring's y, the mux output); ck falls when y rises
Npi  ck   clk    vdd  vdd  pmos_slvt l=20n nfin=1
Nni  ck   clk    vss  vss  nmos_slvt l=20n nfin=1
* stage 1: a = NOT(last AND inj_en), n-clocked by ck
Np1  a    last   vdd  vdd  pmos_rvt l=20n nfin=1
Np2  a    inj_en vdd  vdd  pmos_rvt l=20n nfin=1
Nn1  a    ck     m1   vss  nmos_rvt l=20n nfin=1
Nn2  m1   last   m2   vss  nmos_rvt l=20n nfin=1
Nn3  m2   inj_en vss  vss  nmos_rvt l=20n nfin=1
* set: P(a) - P(ck) onto s
Np3  s1   a      vdd  vdd  pmos_slvt l=20n nfin=2
Np4  s    ck     s1   vdd  pmos_slvt l=20n nfin=2
* reset: N(out) - N(ref) from s
Nn4  s    out    r1   vss  nmos_slvt l=20n nfin=3
Nn5  r1   ref    vss  vss  nmos_slvt l=20n nfin=3
* I1: s -> sb
Np5  sb   s      vdd  vdd  pmos_slvt l=20n nfin=3
Nn6  sb   s      vss  vss  nmos_slvt l=20n nfin=2
* keeper: sb -> s; the pull-down half is turned off while `a` is low (armed), so the set path
* meets no fight; the pull-up half is a long-channel PMOS that the reset path overpowers
Np6  s    sb     vdd  vdd  pmos_rvt l=150n nfin=1
Nn7  s    sb     k1   vss  nmos_rvt l=20n nfin=1
Nn9  k1   a      vss  vss  nmos_rvt l=20n nfin=1
* I3: sb -> sel (output driver)
* fast set: an = NOT a; xb = NAND(clk, an); sel = NAND(sb, xb)
Npan an   a      vdd  vdd  pmos_rvt l=20n nfin=1
Nnan an   a      vss  vss  nmos_rvt l=20n nfin=1
Npx2 xb   an     vdd  vdd  pmos_slvt l=20n nfin=1
Nnx1 xb   clk    xx   vss  nmos_slvt l=20n nfin=2
Nnx2 xx   an     vss  vss  nmos_slvt l=20n nfin=3
* xb's keeper: xk = NOT xb, a weak (l = 150 nm) pull-down back onto xb (holds xb low)
Nxip xk   xb     vdd  vdd  pmos_rvt l=20n nfin=1
Nxin xk   xb     vss  vss  nmos_rvt l=20n nfin=1
Nxkn xb   xk     vss  vss  nmos_rvt l=150n nfin=1
Np7  sel  sb     vdd  vdd  pmos_slvt l=20n nfin=3
Np7b sel  xb     vdd  vdd  pmos_slvt l=20n nfin=3
Nn8  sel  sb     sx3  vss  nmos_slvt l=20n nfin=5
Nn8b sx3  xb     vss  vss  nmos_slvt l=20n nfin=3
* mux line: h precharged while sel is low, discharged once ref and fb are high in the window;
* selm = NOT(hb OR (sb AND xb)) (I4)
Nhpc h    sel    vdd  vdd  pmos_slvt l=20n nfin=1
Nhr  h    ref    h1   vss  nmos_slvt l=20n nfin=2
Nhf  h1   fb     h2   vss  nmos_slvt l=20n nfin=2
Nhs  h2   sel    vss  vss  nmos_slvt l=20n nfin=2
Nhip hb   h      vdd  vdd  pmos_slvt l=20n nfin=3
Nhin hb   h      vss  vss  nmos_slvt l=20n nfin=2
Nhkp h    hb     vdd  vdd  pmos_rvt l=150n nfin=1
Nhkn h    hb     h2   vss  nmos_rvt l=20n nfin=1
Nmp1 pm   hb     vdd  vdd  pmos_slvt l=20n nfin=5
Nmp2 selm sb     pm   vdd  pmos_slvt l=20n nfin=4
Nmp3 selm xb     pm   vdd  pmos_slvt l=20n nfin=4
Nmn1 selm hb     vss  vss  nmos_slvt l=20n nfin=3
Nmn2 selm sb     mx   vss  nmos_slvt l=20n nfin=4
Nmn3 mx   xb     vss  vss  nmos_slvt l=20n nfin=3
Cw_h   h   vss {cwire}
Cw_h1  h1  vss {cwire}
Cw_h2  h2  vss {cwire}
Cw_hb  hb  vss {cwire}
Cw_pm  pm  vss {cwire}
Cw_mx  mx  vss {cwire}
Cw_an  an  vss {cwire}
Cw_xb  xb  vss {cwire}
Cw_xx  xx  vss {cwire}
Cw_xk  xk  vss {cwire}
Cw_sx3 sx3 vss {cwire}
* wire load on every local net
Cw_ck  ck  vss {cwire}
Cw_a   a   vss {cwire}
Cw_m1  m1  vss {cwire}
Cw_m2  m2  vss {cwire}
Cw_s1  s1  vss {cwire}
Cw_s   s   vss {cwire}
Cw_r1  r1  vss {cwire}
Cw_k1  k1  vss {cwire}
Cw_sb  sb  vss {cwire}
.ends sel_gate
