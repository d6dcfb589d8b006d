// lpf.va: behavioural rotrak loop filter for the loop model (OpenVAF, continuous-time).
// Ports as the lpf of the fixed interfaces: vdd vss vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4.
//
// The transistor filter's topology with ideal parts: C0 (and a leak g0) on iin, R1 iin-m,
// R2 m-p, C1 m-vctrl, C2 p-vss, an ideal unity follower vctrl = p. Its transfer is
//   i(iin)/vctrl = g0 + s[C0 + C2 + g0 C2 (R1+R2)] + s^2[C0 C2 (R1+R2) + R2 C1 C2 + g0 R1 R2 C1 C2]
//                  + s^3 C0 R1 R2 C1 C2,
// and benches/lib/model_meas.py solves C0, C1, R1 = R2, g0 (C2 chosen) so that it is the
// three-pole fit of the transistor filter's measured transfer at the corner and trim code.
// Trim: R1 and R2 scale by (1 + rstep (code - code0)), code = r4..r0 (binary, r0 the LSB), so a
// larger code is a longer time constant; at code0 the filter is the measured one.
// Forcing: fmid, flo, fhi pull iin through gfi, and m and p through gfmp each, to the measured
// forced levels vmid, vlo, vhi of the transistor filter; released, the filter rests at that
// voltage. gfi is the transistor's small-signal conductance from iin to its forced level, gfmp
// the conductance that gives the model vctrl's measured settle time when the forcing switches
// from flo to fhi (benches/lib/model_meas.py, forcing_meas and forcing_params). vbn is not used.
`include "constants.vams"
`include "disciplines.vams"

module rotrak_lpf(vdd, vss, vbn, iin, vctrl, fmid, flo, fhi, r0, r1, r2, r3, r4);
    inout vdd, vss, vbn, iin, vctrl, fmid, flo, fhi, r0, r1, r2, r3, r4;
    electrical vdd, vss, vbn, iin, vctrl, fmid, flo, fhi, r0, r1, r2, r3, r4;
    electrical m, p;
    parameter real c0 = 425.15f;
    parameter real c1 = 182.32f;
    parameter real c2 = 100f;
    parameter real rr1 = 49.681k;
    parameter real rr2 = 49.681k;
    parameter real g0 = 0;
    parameter real code0 = 16;
    parameter real rstep = 0;
    parameter real vmid = 0.40;
    parameter real vlo = 0.30;
    parameter real vhi = 0.50;
    parameter real gfi = 1m;       // set from the measurement (model_deck requires it)
    parameter real gfmp = 1m;
    parameter real w = 0.04;
    real vd, code, ks, fm, fl, fh, fe, fv;

    analog function real sg;
        input x, x0, ww;
        real x, x0, ww;
        sg = 0.5 * (1 + tanh((x - x0) / ww));
    endfunction

    analog begin
        vd = max(V(vdd, vss), 0.05);
        code = sg(V(r0, vss), 0.5*vd, w*vd) + 2 * sg(V(r1, vss), 0.5*vd, w*vd)
             + 4 * sg(V(r2, vss), 0.5*vd, w*vd) + 8 * sg(V(r3, vss), 0.5*vd, w*vd)
             + 16 * sg(V(r4, vss), 0.5*vd, w*vd);
        ks = max(1 + rstep * (code - code0), 0.05);
        fm = sg(V(fmid, vss), 0.5*vd, w*vd);
        fl = sg(V(flo, vss), 0.5*vd, w*vd);
        fh = sg(V(fhi, vss), 0.5*vd, w*vd);
        fe = fm + fl + fh;
        fv = fm * vmid + fl * vlo + fh * vhi;
        I(iin, vss) <+ c0 * ddt(V(iin, vss)) + g0 * V(iin, vss);
        I(iin, m) <+ V(iin, m) / (rr1 * ks);
        I(m, p) <+ V(m, p) / (rr2 * ks);
        I(m, vctrl) <+ c1 * ddt(V(m, vctrl));
        I(p, vss) <+ c2 * ddt(V(p, vss));
        V(vctrl, vss) <+ V(p, vss);
        I(iin, vss) <+ gfi * (fe * V(iin, vss) - fv);
        I(m, vss) <+ gfmp * (fe * V(m, vss) - fv);
        I(p, vss) <+ gfmp * (fe * V(p, vss) - fv);
    end
endmodule
