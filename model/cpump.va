// cpump.va: behavioural charge pump for the rotrak loop model (OpenVAF, continuous-time).
// Ports: vdd vss up dn c0 c1 c2 c3 c4 c5 out.
// A binary DAC: UP sources iu_off + sum_i bit_i iu_i into out while up is high, DN sinks
// id_off + sum_i bit_i id_i while dn is high; the weights are fitted by least squares to the
// transistor pump's measured current at every code at the corner (benches/lib/model_meas.py).
// The currents roll off within wc of each rail (compliance).
`include "constants.vams"
`include "disciplines.vams"

module rotrak_cpump(vdd, vss, up, dn, c0, c1, c2, c3, c4, c5, out);
    inout vdd, vss, up, dn, c0, c1, c2, c3, c4, c5, out;
    electrical vdd, vss, up, dn, c0, c1, c2, c3, c4, c5, out;
    parameter real iu_off = 0;  parameter real id_off = 0;
    parameter real iu0 = 0.5u;  parameter real id0 = 0.5u;
    parameter real iu1 = 1u;    parameter real id1 = 1u;
    parameter real iu2 = 2u;    parameter real id2 = 2u;
    parameter real iu3 = 4u;    parameter real id3 = 4u;
    parameter real iu4 = 8u;    parameter real id4 = 8u;
    parameter real iu5 = 16u;   parameter real id5 = 16u;
    parameter real w = 0.04;
    parameter real wc = 0.03;
    real vd, k0, k1, k2, k3, k4, k5, iup, idn, su, sd;

    analog function real sg;
        input x, x0, ww;
        real x, x0, ww;
        sg = 0.5 * (1 + tanh((x - x0) / ww));
    endfunction

    analog begin
        vd = max(V(vdd, vss), 0.05);
        k0 = sg(V(c0, vss), 0.5*vd, w*vd);  k1 = sg(V(c1, vss), 0.5*vd, w*vd);
        k2 = sg(V(c2, vss), 0.5*vd, w*vd);  k3 = sg(V(c3, vss), 0.5*vd, w*vd);
        k4 = sg(V(c4, vss), 0.5*vd, w*vd);  k5 = sg(V(c5, vss), 0.5*vd, w*vd);
        iup = iu_off + k0*iu0 + k1*iu1 + k2*iu2 + k3*iu3 + k4*iu4 + k5*iu5;
        idn = id_off + k0*id0 + k1*id1 + k2*id2 + k3*id3 + k4*id4 + k5*id5;
        su = sg(V(up, vss), 0.5*vd, w*vd);
        sd = sg(V(dn, vss), 0.5*vd, w*vd);
        I(vdd, out) <+ iup * su * tanh(max(V(vdd, out), 0) / wc);
        I(out, vss) <+ idn * sd * tanh(max(V(out, vss), 0) / wc);
    end
endmodule
