// calq.va: the RC replica's comparator in the rotrak loop model with the real logic (OpenVAF,
// continuous-time). Ports: vdd vss cal_en r0 r1 r2 r3 r4 calq.
// cal_q = 1 while cal_en = 1 and the trim code r4..r0 (binary, r0 the LSB) is below `target`,
// so the logic's SAR ends at code `target` (benches/lib/model_deck.py sets it to the code that the
// transistor replica's calibration found at the corner):
//     calq = vdd s(cal_en) 0.5 (1 + tanh((target + 0.5 - code) / 0.05)),  code = sum 2^i s(r_i),
// s(x) = 0.5 (1 + tanh((x - vdd/2) / (0.04 vdd))), vdd the parameter vsup. A compiled module,
// not a B source: it costs less a Newton iteration (docs/failures/model-design-runs.md).
`include "constants.vams"
`include "disciplines.vams"

module rotrak_calq(vdd, vss, cal_en, r0, r1, r2, r3, r4, calq);
    inout vdd, vss, cal_en, r0, r1, r2, r3, r4, calq;
    electrical vdd, vss, cal_en, r0, r1, r2, r3, r4, calq;
    parameter real target = 16;
    parameter real vsup = 0.7;     // the deck's vdd (a constant, as the B source's {vdd} was)
    parameter real w = 0.04;
    real vd, code;

    analog function real sg;
        input x, x0, ww;
        real x, x0, ww;
        sg = 0.5 * (1 + tanh((x - x0) / ww));
    endfunction

    analog begin
        vd = vsup;
        code = sg(V(r0, vss), 0.5*vd, w*vd) + 2 * sg(V(r1, vss), 0.5*vd, w*vd)
             + 4 * sg(V(r2, vss), 0.5*vd, w*vd) + 8 * sg(V(r3, vss), 0.5*vd, w*vd)
             + 16 * sg(V(r4, vss), 0.5*vd, w*vd);
        V(calq, vss) <+ vd * sg(V(cal_en, vss), 0.5*vd, w*vd) * 0.5 * (1 + tanh((target + 0.5 - code) / 0.05));
    end
endmodule
