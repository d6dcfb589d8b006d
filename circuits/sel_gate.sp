* sel_gate: select gate of the injection (after the select logic of "Design of Multiplying Delay
* Locked Loop for Different Multiplying Factors", section II: sel asserted just after the falling
* edge of the last cycle has passed the mux, released when both the reference and the ring clock
* are high).
*
* Ports: vdd vss last clk ref inj_en sel out fb selm
*   clk  : the ring's `y` node, the mux output (its rising edge sets sel while last = 1 and
*          inj_en = 1: the ring's falling edge has then gone through the mux, see
*          docs/failures/sel-mid-edge-switch.md)
*   sel  : the PFD's and lock_sense's window; falls when ref AND out (late: the lock sense samples
*          up to about 70 ps after the reference edge)
*   out  : the ring's `out` node
*   fb   : the ring's `fb` node, the mux's ring input
*   selm : the mux's own select line (set with sel; falls once ref AND fb are high while sel is,
*          so the mux hands back while both of its inputs are high; else with sel)
*
* Topology (42 devices):
*   Input inverter ck = NOT clk; everything below but the fast set is clocked by ck.
*   Stage 1, an n-clocked inverter: a = NOT(last AND inj_en) while ck is high; while ck is low `a`
*     can only rise. So `a` holds last as seen at the ck falling edge: last rises while ck is low
*     and first sets sel one ring cycle later; a fall of last turns the set path off.
*   Set path, P(a)-P(ck) in series onto the latch node s (ck device next to s: the inner node is
*     already high, the set is one PMOS delay); reset path, N(out)-N(ref) from s to vss (out, the
*     later input in lock, next to s): s falls while ref and out are both high.
*   s is held by a weak keeper (sb -> s; its pull-down is off while `a` is low, so the set meets no
*     fight; its pull-up is long, so the reset overpowers it); s -> sb (inverter I1) -> sel.
*   Fast set: an = NOT a; xb = NOT(clk AND an), a dynamic NAND whose only pull-up is P(an) (so `y`
*     sees one NMOS gate and no PMOS); sel = NAND(sb, xb) (I3, into the PFD and lock_sense). While
*     armed (a low), y rising pulls xb low and sel rises two gates after y instead of four; the
*     latch follows and holds sel once an falls. xb is low only under the set path's own
*     condition, so it adds no set of its own.
*   xb's keeper: xk = NOT xb and a weak long-channel N(xk) from xb to vss hold xb low when y
*     falls while `a` is still low, where neither P(an) nor the NMOS stack drives it. That is the
*     early-reference cycle: a reference edge before sel, so the mux takes the already high
*     reference as soon as selm rises and cuts y's high phase short; sel then stays high until
*     `a` rises (last's fall) on a held node, not a floating one (docs/failures/sel-xb-float.md).
*     In lock `a` rises before the reference edge, so P(an) is already pulling xb up when y
*     falls. No pull-up half: it would fight the set (a full keeper cost the set 2.6 ps at ss);
*     xb floats high only while armed before y rises, under half a ring period.
*   Mux line: h precharged by P(sel) while sel is low, discharged by N(ref)-N(fb)-N(sel) once ref
*     and fb are both high in the window; hb = NOT h; a half keeper holds h (weak P(hb) high,
*     N(hb) onto the stack's N(sel) low). selm = NOT(hb OR (sb AND xb)) (an OAI21, I4): it rises
*     with sel's set (xb or sb) and falls at hb, i.e. once the injected reference edge and the
*     ring's own fb are both high. In lock fb is high (the fb keeper holds it at the rail) before
*     the reference comes, so the mux hands back within a few gates of the reference edge, while
*     m is held high from both sides: the ring's next edge (fb's fall after out's rise) then goes
*     through the mux as in a free cycle, whatever the wire and gate loads on sel. A ring so slow
*     that fb has not risen by the reference edge leaves h high: selm then falls with sel
*     (ref AND out, as before). sel falls only once sb and xb are high, so h's precharge and hb's
*     fall come when (sb AND xb) already holds selm low: no second pulse.
*   Dynamic nodes: `a` floats only while ck is low (under half a ring period) and s (keeper half
*     off) only while armed; sel is otherwise held statically.
*   inj_en = 0: `a` stays high, the set path is off and the keeper brings s and sel low and holds
*     them there; h stays precharged and selm low.
*
* Sizes and their reasons (the runs and these reasons at length:
* docs/failures/sel-gate-design-runs.md, handback-level-safe-release.md):
*   Timing path slvt (input inverter, set PMOS, reset NMOS, I1, I3, I4 and the h stage): the
*     fastest set and release of rvt, lvt and slvt on the block bench.
*   Input inverter 1 + 1 fins: the least load on `y`, which drives the first starved stage.
*   Set PMOS 2 fins each (no fight). Reset NMOS 3 fins each against the keeper PMOS of 1 fin at
*     l = 150 nm (about a third of a 20 nm device's current: a weak keeper); keeper NMOS 1 fin.
*     I1 3 (PMOS) + 2 fins. Stage 1 and the an inverter rvt 1 fin each: off the timing path (they
*     arm during ck's high phase, half a ring period before y rises), so the least load on last,
*     inj_en (2 fins each) and `a`.
*   Fast set: N(clk) slvt 2 fins, N(an) 3 fins, P(an) 1 fin: a small load on `y` (this NAND slows
*     the ring by 0.55 %, a static one by 1.1 %) for enough slack (a 1-fin N(clk) lost 6.8 ps).
*   xb's keeper: inverter rvt 1 + 1 fins (it drives only the keeper's gate); N(xk) rvt 1 fin at
*     l = 150 nm, about a third of a 20 nm rvt device's current, so that P(an) (the disarm)
*     overpowers it; none of it loads `y`.
*   I3 (sel, 8 fins of PFD, 10 of lock_sense (its two 4-fin set feet and seld's 1 + 1-fin
*     inverter) and 3 of the h stage): PMOS 3 + 3, series NMOS 5 (sb) + 3 (xb), a little smaller
*     than when it drove the mux too (4 + 4, 6 + 4), since xb now drives I4 as well. Sized when
*     lock_sense took 4 fins; with its 10 the window's slack in lock is 34.9 to 42.7 ps at refc
*     (hand-back bench, N = 24, both loads, the four corners: docs/failures/sel-xb-float.md).
*   I4 (selm, the mux's 7 fins): P(hb) 5 fins at vdd, P(sb) and P(xb) 4 fins each next to selm (the
*     set through P(xb) with P(hb) already on), N(hb) 3 fins (the hand-back: one NMOS), series
*     N(sb) 4 + N(xb) 3.
*   h stage: precharge P(sel) 1 fin (h has until the next window to rise); stack 2 fins each, ref
*     (the later input in lock) next to h; hb inverter 3 + 2 fins (its rise is the hand-back);
*     keeper P(hb) rvt 1 fin at l = 150 nm, N(hb) rvt 1 fin. fb and refs see 2 fins each.
*   Why the set is fast: the reference must come after sel by more than a ring 1.3 % slow lags
*     over N - 1 free periods (49.8 ps at 6 GHz, N = 24); the two-gate set gains two gate delays
*     on the four-gate one (docs/failures/sel-gate-design-runs.md, handback-sharp-release.md; the
*     present slack is the hand-back bench's slack_margin_ps).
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
