* sel_gate: select gate of the injection (after the select logic of "Design of Multiplying Delay
* Locked Loop for Different Multiplying Factors", section II: sel asserted just after the falling
* edge of the last cycle has passed the mux, released when both the reference and the ring clock
* are high).
*
* Ports: vdd vss last clk ref inj_en sel out
*   clk  : the ring's `y` node, the mux output (its rising edge sets sel while last = 1 and
*          inj_en = 1: the ring's falling edge has then gone through the mux, see
*          docs/failures/sel-mid-edge-switch.md)
*   out  : the ring's `out` node (sel falls when ref AND out)
*
* Topology (25 devices):
*   Input inverter ck = NOT clk (slvt, 1 fin each: the least load on `y`, which drives the first
*     starved stage). ck has the polarity that `fb` has, one stage later; everything below is
*     clocked by ck.
*   Stage 1, an n-clocked inverter that samples last on ck:
*       a = NOT(last AND inj_en) while ck is high; while ck is low `a` can only rise.
*     So `a` holds the value of last seen at the ck falling edge: last rises a clock-to-Q after
*     an `out` falling edge, while ck is low (y high), so it can first set sel at the next ck
*     falling edge, one ring cycle later; a fall of last while ck is low (at the end of the last
*     cycle) turns the set path off.
*   Set path, two series PMOS P(a)-P(ck) onto the latch node s: s is pulled high from the ck
*     falling edge for as long as ck is low and `a` is low (ck device next to s, so that the
*     inner node is already high and the set is one PMOS delay).
*   Reset path, two series NMOS N(out)-N(ref) from s to vss: s is pulled low while ref and out
*     are both high (out, the later input in lock, next to s).
*   s is held by a weak keeper (the inverter sb -> s, 1 fin each, long channel so that the set
*     and reset paths overpower it); s -> sb (inverter I1) -> sel.
*   Fast set: an = NOT a; xb = NOT(clk AND an), a dynamic NAND whose only pull-up is P(an) (so
*     that `y` sees one NMOS gate and no PMOS); sel = NAND(sb, xb) (the output stage I3, drives
*     the mux's gate-line inverter and the PFD with fast edges).  While armed (a low), y rising
*     pulls xb low and sel rises two gates after y instead of four (ck, s, sb, sel); the latch
*     (s, sb) follows and holds sel once an falls (a rises when last falls, about 38 ps after y
*     rose at tt, N = 24, before the reference edge).  xb is low only while armed and y high, the
*     same condition as the set path P(a)-P(ck), so it adds no set of its own; it floats low only
*     if y falls while a is still low, and then sel stays high until a rises (no such case in the
*     runs).
*   Apart from xb in that case, nothing in the gate is dynamic while sel must be held: s is
*     static through the keeper, `a` is static while ck is high; `a`
*     floats only while ck is low (under half a ring period). s floats (keeper half off) only
*     while armed: from the ck rising edge that sees last = 1 to the next ck falling edge.
*   inj_en = 0: stage 1 holds `a` high, so the set path is off and the keeper's pull-down (1 fin,
*     20 nm, against the 150 nm pull-up) brings s and sel low and holds them there.
*
* Sizes: clk port sees the input inverter, 1 + 1 fins, and xb's N(clk), 2 fins; ck drives P(ck)
* 2 fins + N(ck) 1 fin; out port 3 fins; ref 3 fins; last and inj_en 2 fins. The timing path
* (input inverter, set PMOS, reset NMOS, I1, I3) is slvt: on the block bench rvt gave a 27.7 ps
* set and a 24.9 ps release, lvt 21.8 / 19.4 ps, slvt 18.0 / 16.1 ps.
* Set PMOS 2 fins each (no fight: the keeper's pull-down is off while armed); reset NMOS 3 fins
* each (2 in the cut before) against the keeper PMOS of 1 fin at l = 150 nm (about a third of a
* 20 nm device's current: a weak keeper); keeper NMOS 1 fin. I1 3 (PMOS) + 2 fins (2 + 2 before).
* Fast set: an inverter rvt 1 + 1 fins; xb: N(clk) slvt 2 fins, N(an) 3 fins, P(an) 1 fin (y's
* load: 1+1 fins of the input inverter and these 2 fins; a static NAND with a PMOS on y too slowed
* the ring by 1.1 %, this one by 0.55 %; a 1-fin N(clk) 0.28 % but 6.8 ps less slack); output NAND
* slvt, PMOS 4 + 4 fins, series NMOS 6 (sb) + 4 (xb) fins (the release: the reset NMOS, I1's PMOS
* and these set how soon sel falls after ref and out are high, and with it the mux's hand-back,
* inj_mux.sp).
* Why the set had to be faster: the reference must come after sel by more than a ring 1.3 % slow
* lags over N - 1 free periods (49.8 ps at 6 GHz, N = 24); with the four-gate set the reference came
* 42.6 ps after sel at tt, N = 24 (slack_margin -7.2 ps, the slow ring missed); with this set
* 51.8 ps (slack_margin +2.0 ps; with a 1-fin N(clk) and 6-fin NMOS on xb 45.0 ps;
* docs/failures/handback-sharp-release.md).
* Measured: docs/failures/sel-gate-design-runs.md (the runs behind these figures, and the block
* bench's figures of the cut before the fast set).
.subckt sel_gate vdd vss last clk ref inj_en sel out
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
Np7  sel  sb     vdd  vdd  pmos_slvt l=20n nfin=4
Np7b sel  xb     vdd  vdd  pmos_slvt l=20n nfin=4
Nn8  sel  sb     sx3  vss  nmos_slvt l=20n nfin=6
Nn8b sx3  xb     vss  vss  nmos_slvt l=20n nfin=4
Cw_an  an  vss {cwire}
Cw_xb  xb  vss {cwire}
Cw_xx  xx  vss {cwire}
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
