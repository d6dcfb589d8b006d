// pfd.va: behavioural gated PFD with the lock-sense flags, for the rotrak loop model (OpenVAF,
// continuous-time only: every flip-flop is a master-slave pair of first-order latch nodes).
//
// Ports: vdd vss ref fb sel up dn ld_up ld_dn ld_cmp
//   up: D flip-flop (D = 1) clocked by ref AND sel; dn: clocked by fb AND sel; both reset once
//   both are high, through a first-order reset delay (trst), and held reset while sel is low
//   (as circuits/pfd.sp and docs/architecture.md, "Ring and injection timing", step 5). The
//   gated clocks lag sel's reset release by tck, so an input already high when sel rises clocks
//   its flip-flop at sel's rising edge.
//   ld_up / ld_dn (the lock_sense block of the fixed interfaces): a flip-flop samples up (dn) a
//   delay dls after the gated reference (ring) edge, and holds it until the next one; 1 means that
//   pulse was still high, i.e. the reference led (lagged) by more than about dls minus the reset
//   path's delay (the lock tolerance).
//   ld_cmp (the comparison sign): a toggle flip-flop on the same delayed gated reference clock as
//   the ld_up flip-flop, so it changes level once in every window in which the flags are sampled
//   and holds while none is (as circuits/lock_sense.sp's, on its UP channel clock).
// Internal state nodes are normalised to 0..1 V; a latch node follows its target at rate 1/tl.
//
// Timing parameters set from the transistors at the corner (benches/lib/model_pfd.py); at their
// neutral values (dck = 0, tdo = 0, dlsu = dlsd = -1) the block is the one described above:
//   gated clocks    tcku ddt(cku) = ref_s sel_s - cku,  tcku = tck + max(-dck, 0)
//                   tckd ddt(ckd) = fb_s sel_s - ckd,   tckd = tck + max(dck, 0)
//                   (dck > 0 lags the dn side's clock: its set, and so the reset of both, comes
//                   later; sets on_up - on_dn; dck < 0 lags the up side's)
//   reset           trst ddt(rd) = qu_s qd_s - rd;  rst = 1 - (1 - [rd > 0.5]) sel_s
//                   (trst sets both on-times)
//   outputs         tuo ddt(uo) = qu_s - uo,  tdno ddt(dno) = qd_s - dno;  up = vdd uo,
//                   dn = vdd dno;  tdno = max(tdo, 0), tuo = max(-tdo, 0) (a lag on the dn
//                   output alone, or on the up output when tdo < 0: the rise skew that the
//                   clock lag leaves, i.e. the fall skew; at 0 the lag node is the latch's level)
//   lock sense      ld_up: the up-side gated clock, latched (lcu: set by it, cleared once it and
//                   sel are low and the sample's slave has opened), through two lags of
//                   dlsu / 1.678 each (the
//                   pair's step response reaches half way after dlsu), the sampling clock of a
//                   flip-flop with D = qu_s; ld_dn the same with dlsd on the dn side; dlsu, dlsd
//                   < 0 take dls (the one delay of both before they were measured apart)
//   (x_s: the node's smooth step at half its level, sg below.)
`include "constants.vams"
`include "disciplines.vams"

module rotrak_pfd(vdd, vss, ref, fb, sel, up, dn, ld_up, ld_dn, ld_cmp);
    inout vdd, vss, ref, fb, sel, up, dn, ld_up, ld_dn, ld_cmp;
    electrical vdd, vss, ref, fb, sel, up, dn, ld_up, ld_dn, ld_cmp;
    electrical cku, ckd, mu, qu, md, qd, rd, lu1, lu2, ld1, ld2, smu, squ, smd, sqd, smc, sqc;
    electrical uo, dno, lcu, lcd;

    parameter real tl = 2p;         // latch time constant (resolved by the time step: trap rings on a
                                    // node much faster than the step)
    parameter real tck = 3p;        // gated clock lag
    parameter real trst = 8p;       // reset delay (first-order)
    parameter real dck = 0;         // extra lag of the dn side's gated clock (< 0: the up side's)
    parameter real tdo = 0;         // lag of the dn output (< 0: of the up output)
    parameter real dls = 12p;       // lock-sense sampling delay (each of two first-order lags: dls/1.68)
    parameter real dlsu = -1;       // ld_up's sampling delay (< 0: dls)
    parameter real dlsd = -1;       // ld_dn's sampling delay (< 0: dls)
    parameter real w = 0.04;        // input window, fraction of vdd
    parameter real wl = 0.05;       // latch-level window (normalised)
    parameter real rout = 100;      // output resistance

    real vd, sr, sf, ss, clu, cld, clum, cldm, rst, eu, ed, eum, edm, qun, qdn, tlsu, tlsd;
    real tcku, tckd, tuo, tdno;

    analog function real sg;        // smooth step of x about x0 with width ww
        input x, x0, ww;
        real x, x0, ww;
        sg = 0.5 * (1 + tanh((x - x0) / ww));
    endfunction

    analog begin
        vd = max(V(vdd, vss), 0.05);
        sr = sg(V(ref, vss), 0.5*vd, w*vd);
        sf = sg(V(fb, vss), 0.5*vd, w*vd);
        ss = sg(V(sel, vss), 0.5*vd, w*vd);
        // gated clocks with a short lag
        tcku = tck + max(-dck, 0);
        tckd = tck + max(dck, 0);
        I(cku) <+ tcku * ddt(V(cku)) - (sr * ss - V(cku));
        I(ckd) <+ tckd * ddt(V(ckd)) - (sf * ss - V(ckd));
        // master and slave see their clock through thresholds 0.35 and 0.65 apart, so they are
        // never transparent together (no set on a falling clock, as an edge-triggered flop)
        clu = sg(V(cku), 0.65, wl);
        cld = sg(V(ckd), 0.65, wl);
        clum = sg(V(cku), 0.35, wl);
        cldm = sg(V(ckd), 0.35, wl);
        // reset: (up AND dn) through a first-order delay, OR NOT sel
        qun = sg(V(qu), 0.5, wl);
        qdn = sg(V(qd), 0.5, wl);
        I(rd) <+ trst * ddt(V(rd)) - (qun * qdn - V(rd));
        rst = 1 - (1 - sg(V(rd), 0.5, wl)) * ss;
        // UP flip-flop: master follows 1 while its clock is low, slave follows master while high
        I(mu) <+ tl * ddt(V(mu)) - ((1 - clum) * (1 - V(mu)) - 10 * rst * V(mu));
        I(qu) <+ tl * ddt(V(qu)) - (clu * (V(mu) - V(qu)) - 10 * rst * V(qu));
        I(md) <+ tl * ddt(V(md)) - ((1 - cldm) * (1 - V(md)) - 10 * rst * V(md));
        I(qd) <+ tl * ddt(V(qd)) - (cld * (V(md) - V(qd)) - 10 * rst * V(qd));
        // outputs, one of them through a lag (the rise skew the clock lag leaves)
        tuo = max(-tdo, 0);
        tdno = max(tdo, 0);
        I(uo) <+ tuo * ddt(V(uo)) - (qun - V(uo));
        I(dno) <+ tdno * ddt(V(dno)) - (qdn - V(dno));
        V(up, vss) <+ vd * V(uo) + rout * I(up, vss);
        V(dn, vss) <+ vd * V(dno) + rout * I(dn, vss);
        // lock sense: the gated clocks delayed by two lags, then flip-flops with D = up (dn)
        tlsu = (dlsu < 0 ? dls : dlsu) / 1.678;
        tlsd = (dlsd < 0 ? dls : dlsd) / 1.678;
        // each side's clock latched for the window and past it (set by its gated clock, cleared
        // once it and sel are low and the sample's slave has opened, eu), as lock_sense latches
        // its own PFD output's edge: the sample then completes when sel falls first (the model's
        // sel falls 45 to 65 ps after the reference, its sample's slave opens later:
        // docs/failures/model-lock-sense-window.md); with sel high past the sample the latch
        // clears as the gated clock falls, as before
        eu = sg(V(lu2), 0.65, wl);
        ed = sg(V(ld2), 0.65, wl);
        I(lcu) <+ tl * ddt(V(lcu)) - (clu * (1 - V(lcu)) - (1 - clu) * (1 - ss) * eu * V(lcu));
        I(lcd) <+ tl * ddt(V(lcd)) - (cld * (1 - V(lcd)) - (1 - cld) * (1 - ss) * ed * V(lcd));
        I(lu1) <+ tlsu * ddt(V(lu1)) - (V(lcu) - V(lu1));
        I(lu2) <+ tlsu * ddt(V(lu2)) - (V(lu1) - V(lu2));
        I(ld1) <+ tlsd * ddt(V(ld1)) - (V(lcd) - V(ld1));
        I(ld2) <+ tlsd * ddt(V(ld2)) - (V(ld1) - V(ld2));
        eum = sg(V(lu2), 0.35, wl);
        edm = sg(V(ld2), 0.35, wl);
        I(smu) <+ tl * ddt(V(smu)) - ((1 - eum) * (qun - V(smu)));
        I(squ) <+ tl * ddt(V(squ)) - (eu * (V(smu) - V(squ)));
        I(smd) <+ tl * ddt(V(smd)) - ((1 - edm) * (qdn - V(smd)));
        I(sqd) <+ tl * ddt(V(sqd)) - (ed * (V(smd) - V(sqd)));
        V(ld_up, vss) <+ vd * sg(V(squ), 0.5, wl) + rout * I(ld_up, vss);
        V(ld_dn, vss) <+ vd * sg(V(sqd), 0.5, wl) + rout * I(ld_dn, vss);
        // comparison sign: master follows NOT slave while the sampling clock is low
        I(smc) <+ tl * ddt(V(smc)) - ((1 - eum) * ((1 - V(sqc)) - V(smc)));
        I(sqc) <+ tl * ddt(V(sqc)) - (eu * (V(smc) - V(sqc)));
        V(ld_cmp, vss) <+ vd * sg(V(sqc), 0.5, wl) + rout * I(ld_cmp, vss);
    end
endmodule
