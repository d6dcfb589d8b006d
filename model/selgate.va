// selgate.va: behavioural select gate for the rotrak loop model (OpenVAF, continuous-time).
// Ports as circuits/sel_gate.sp: vdd vss last clk ref inj_en sel out.
// A D flip-flop clocked by the rising edge of clk (the ring's y, the mux output) with
// D = last AND inj_en, reset while ref and out are both high, and held reset while inj_en = 0
// (docs/architecture.md, "Ring and injection timing", steps 2 and 4). Master-slave latch nodes
// normalised to 0..1 V, as in pfd.va.
`include "constants.vams"
`include "disciplines.vams"

module rotrak_selgate(vdd, vss, last, clk, ref, inj_en, sel, out);
    inout vdd, vss, last, clk, ref, inj_en, sel, out;
    electrical vdd, vss, last, clk, ref, inj_en, sel, out;
    electrical m, q;
    parameter real tl = 0.5p;
    parameter real w = 0.04;
    parameter real wl = 0.05;
    parameter real rout = 100;
    real vd, d, ck, rst, qn;

    analog function real sg;
        input x, x0, ww;
        real x, x0, ww;
        sg = 0.5 * (1 + tanh((x - x0) / ww));
    endfunction

    analog begin
        vd = max(V(vdd, vss), 0.05);
        d = sg(V(last, vss), 0.5*vd, w*vd) * sg(V(inj_en, vss), 0.5*vd, w*vd);
        ck = sg(V(clk, vss), 0.5*vd, w*vd);
        rst = 1 - (1 - sg(V(ref, vss), 0.5*vd, w*vd) * sg(V(out, vss), 0.5*vd, w*vd))
                  * sg(V(inj_en, vss), 0.5*vd, w*vd);
        I(m) <+ tl * ddt(V(m)) - ((1 - ck) * (d - V(m)) - 10 * rst * V(m));
        I(q) <+ tl * ddt(V(q)) - (ck * (V(m) - V(q)) - 10 * rst * V(q));
        qn = sg(V(q), 0.5, wl);
        V(sel, vss) <+ vd * qn + rout * I(sel, vss);
    end
endmodule
