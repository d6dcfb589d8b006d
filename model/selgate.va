// selgate.va: behavioural select gate for the rotrak loop model (OpenVAF, continuous-time).
// Ports as circuits/sel_gate.sp: vdd vss last clk ref inj_en sel out.
// A D flip-flop clocked by the rising edge of clk (the ring's y, the mux output) with
// D = last AND inj_en, its output reset while ref and out are both high, and held reset while
// inj_en = 0 (docs/architecture.md, "Ring and injection timing", steps 2 and 4). Master-slave
// latch nodes normalised to 0..1 V, as in pfd.va. The reset acts on the slave only, as the
// transistor gate's reset path acts on its latch node while its set path stays on for the whole
// half-period in which clk is high: when the reference comes before sel (a slow ring), the set
// at clk's edge meets ref AND out, and sel rises once out has fallen, late, instead of being lost
// (a first version that reset the master too lost it, and the model's loop then stayed
// free-running after an overshoot to the slow side: docs/failures/model-design-runs.md).
`include "constants.vams"
`include "disciplines.vams"

module rotrak_selgate(vdd, vss, last, clk, ref, inj_en, sel, out);
    inout vdd, vss, last, clk, ref, inj_en, sel, out;
    electrical vdd, vss, last, clk, ref, inj_en, sel, out;
    electrical m, q;
    parameter real tl = 2p;
    parameter real w = 0.04;
    parameter real wl = 0.05;
    parameter real rout = 100;
    real vd, d, ck, ckm, rst, qn;

    analog function real sg;
        input x, x0, ww;
        real x, x0, ww;
        sg = 0.5 * (1 + tanh((x - x0) / ww));
    endfunction

    analog begin
        vd = max(V(vdd, vss), 0.05);
        d = sg(V(last, vss), 0.5*vd, w*vd) * sg(V(inj_en, vss), 0.5*vd, w*vd);
        // master and slave clocked through thresholds 0.35 and 0.65 of vdd: never transparent
        // together, so a falling clk never sets sel (a first version with one threshold did, as
        // the natural edge passed the mux)
        ck = sg(V(clk, vss), 0.65*vd, w*vd);
        ckm = sg(V(clk, vss), 0.35*vd, w*vd);
        rst = 1 - (1 - sg(V(ref, vss), 0.5*vd, w*vd) * sg(V(out, vss), 0.5*vd, w*vd))
                  * sg(V(inj_en, vss), 0.5*vd, w*vd);
        I(m) <+ tl * ddt(V(m)) - ((1 - ckm) * (d - V(m)));
        I(q) <+ tl * ddt(V(q)) - (ck * (V(m) - V(q)) - 10 * rst * V(q));
        qn = sg(V(q), 0.5, wl);
        V(sel, vss) <+ vd * qn + rout * I(sel, vss);
    end
endmodule
