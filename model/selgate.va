// selgate.va: behavioural select gate for the rotrak loop model (OpenVAF, continuous-time).
// Ports as circuits/sel_gate.sp: vdd vss last clk ref inj_en sel out fb selm.
// A D flip-flop clocked by the rising edge of clk (the ring's y, the mux output) with
// D = last AND inj_en, and two outputs set together by it: sel (the PFD's and lock_sense's
// window), reset while ref and out are both high, and selm (the injection mux's own select
// line), reset while ref and fb are both high or with sel; both held reset while inj_en = 0
// (docs/architecture.md, "Ring and injection timing", steps 2 and 4). Master-slave latch nodes
// normalised to 0..1 V, as in pfd.va. The reset acts on the slaves only, as the transistor
// gate's reset path acts on its latch node while its set path stays on for the whole half-period
// in which clk is high: when the reference comes before sel (a slow ring), the set at clk's edge
// meets ref AND out, and sel rises once out has fallen, late, instead of being lost (a first
// version that reset the master too lost it, and the model's loop then stayed free-running after
// an overshoot to the slow side: docs/failures/model-design-runs.md).
//
// Equations (sg(x, x0, w) = (1 + tanh((x - x0) / w)) / 2, inputs against vdd/2, window w vdd):
//   d    = sg(last) sg(inj_en)
//   ck   = sg(clk; 0.65 vdd), ckm = sg(clk; 0.35 vdd)          (never transparent together)
//   rs   = 1 - (1 - sg(ref) sg(out)) sg(inj_en)                 sel's reset
//   rm   = 1 - (1 - sg(ref) sg(fb)) (1 - rs)                    selm's reset (or with sel's)
//   tl dm/dt  = (1 - ckm) (d - m)                               master
//   tl dq/dt  = ck (m - q) - 10 rs q                            sel's slave
//   tl dqm/dt = ck (m - qm) - 10 rm qm                          selm's slave
//   dps/dt = (sg(q; 0.5, wl) - ps) / ts,   ts = trel + (tset - trel) u,   u = sg(sg(q) - ps; 0, 0.05)
//   dpm/dt = (sg(qm; 0.5, wl) - pm) / tm,  tm = trelm + (tsetm - trelm) um (the same for selm;
//   each tau at least 1 fs)
//   sel = vdd ps,  selm = vdd pm  (through rout)
// The last two lines are the timing: a first-order lag on each output whose time constant is
// tset (tsetm) while the output rises and trel (trelm) while it falls, so that a latch's step
// reaches the output's mid-supply tau ln 2 later. tset, tsetm: clk's rise to sel's (selm's)
// rise; trel: the later of ref's and out's rises to sel's fall; trelm: the later of ref's and
// fb's rises to selm's fall (each the measured delay less the latches' own, fitted by
// benches/lib/model_sel.py to the transistor gate at the corner). At the neutral values
// tset = tsetm = trel = trelm = 0 the lags shrink to 1 fs (ps = sg(q)), sel is the earlier
// model's output and selm follows its own reset at the latches' speed.
`include "constants.vams"
`include "disciplines.vams"

module rotrak_selgate(vdd, vss, last, clk, ref, inj_en, sel, out, fb, selm);
    inout vdd, vss, last, clk, ref, inj_en, sel, out, fb, selm;
    electrical vdd, vss, last, clk, ref, inj_en, sel, out, fb, selm;
    electrical m, q, qm, ps, pm;
    parameter real tl = 2p;
    parameter real w = 0.04;
    parameter real wl = 0.05;
    parameter real rout = 100;
    parameter real tset = 0 from [0:inf);    // sel's rise lag (s)
    parameter real tsetm = 0 from [0:inf);   // selm's rise lag (s)
    parameter real trel = 0 from [0:inf);    // sel's fall lag (s)
    parameter real trelm = 0 from [0:inf);   // selm's fall lag (s)
    real vd, d, ck, ckm, en, rfo, rs, rm, qn, qmn, us, um, ts, tm;
    localparam real TFLOOR = 1e-15;          // the lags' least time constant (s)

    analog function real sg;
        input x, x0, ww;
        real x, x0, ww;
        sg = 0.5 * (1 + tanh((x - x0) / ww));
    endfunction

    analog begin
        vd = max(V(vdd, vss), 0.05);
        en = sg(V(inj_en, vss), 0.5*vd, w*vd);
        d = sg(V(last, vss), 0.5*vd, w*vd) * en;
        // master and slave clocked through thresholds 0.35 and 0.65 of vdd: never transparent
        // together, so a falling clk never sets sel (a first version with one threshold did, as
        // the natural edge passed the mux)
        ck = sg(V(clk, vss), 0.65*vd, w*vd);
        ckm = sg(V(clk, vss), 0.35*vd, w*vd);
        rfo = sg(V(ref, vss), 0.5*vd, w*vd);
        rs = 1 - (1 - rfo * sg(V(out, vss), 0.5*vd, w*vd)) * en;
        rm = 1 - (1 - rfo * sg(V(fb, vss), 0.5*vd, w*vd)) * (1 - rs);
        I(m) <+ tl * ddt(V(m)) - ((1 - ckm) * (d - V(m)));
        I(q) <+ tl * ddt(V(q)) - (ck * (V(m) - V(q)) - 10 * rs * V(q));
        I(qm) <+ tl * ddt(V(qm)) - (ck * (V(m) - V(qm)) - 10 * rm * V(qm));
        qn = sg(V(q), 0.5, wl);
        qmn = sg(V(qm), 0.5, wl);
        // output lags: the rise constant while the latch is above its output, else the fall one
        us = sg(qn - V(ps), 0, 0.05);
        um = sg(qmn - V(pm), 0, 0.05);
        ts = trel + (tset - trel) * us;
        tm = trelm + (tsetm - trelm) * um;
        // the lags as dp/dt = (latch - p) / tau, each tau at least TFLOOR (a femtosecond:
        // nothing at the loop's scale); tau ddt(p), with tau a function of p, stalls the solver
        // (docs/failures/model-selgate-lag-stall.md)
        I(ps) <+ 1e-12 * (ddt(V(ps)) - (qn - V(ps)) / max(ts, TFLOOR));
        I(pm) <+ 1e-12 * (ddt(V(pm)) - (qmn - V(pm)) / max(tm, TFLOOR));
        V(sel, vss) <+ vd * V(ps) + rout * I(sel, vss);
        V(selm, vss) <+ vd * V(pm) + rout * I(selm, vss);
    end
endmodule
