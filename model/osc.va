// osc.va: behavioural rotrak ring for the loop model (OpenVAF, continuous-time only).
//
// Ports as circuits/ring.sp (vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y), and `fine`: the
// model's pace (1: T/nfine a time step at most, for the injected loop, nfine = 80 or 40; 0:
// T/nfree = T/20, for the free runs of the calibration; the deck ties it to inj_en), and `pace`
// (1: at most tpace a step, for the phase step's figures, where the T/80 pace leaves 0.5 ps of
// numerical scatter on e_k).
// Three inverting stages, each a tanh-switched current into a capacitor (1 fF) with soft rail
// limits:
//     u   = s(sel) ref + (1 - s(sel)) fb         the injection mux as a continuous select
//     y   = NOT u,  out = NOT y,  fb = NOT out   (so out's rising edge is the injected edge and
//                                                 fb's rising edge the ring's natural Nth edge)
// Each stage's current is I0 = KAPPA Cn vdd / T(band, vctrl): the equations are the same in the
// time scaled by T, so the free-running period is T times a constant, taken out by kappa (from free
// runs of this model: benches/lib/model_deck.py). The integration error of a step bound of T/n is
// also the same share of every period: kfree and kfine (the kappas of T/nfree and T/nfine,
// model_deck.py's KAPPA) take it out at either pace, kpace at tpace.
// No cross, timer, transition or absdelay: injection
// happens by itself when the select passes the reference's edge to the first stage.
//
// Injection timing (benches/lib/model_ring.py measures both on the transistor ring and sets them):
//   path difference, gref: while sel is high the first stage runs at gref times its current,
//     i1 = i0 (1 + s(sel) (gref exp(-2 kap gref mem qs) - 1)),
//     so that the injected edge (ref -> y) is faster (gref > 1) or slower than the ring's own
//     (fb -> y): the transistor mux's reference edge is sharp and fb a starved ramp, and its
//     injected edge leads its own by 7 to 13 ps (tt, ss, ff; N = 16, 24), where the block's two
//     differ by under 1 ps: a lag on ref could only delay the injected edge. With sel low the
//     stage is as before, so the free-running period (and KAPPA) is unchanged.
//   memory, mem: the injected edge is later by mem times the ring's wait. The wait is the node qw
//     (in periods), which integrates 1/T while the ring waits in the window,
//         dqw/dt = s(sel) s(fb - 0.2 vdd) (1 - s(out)) (1 - s(ref)) / T - (1 - s(sel)) qw / (T/20),
//     i.e. from fb's rise through 0.2 vdd (about 0.1 T before its mid-supply crossing, so the law
//     has no kink at a ring that waits a little or not at all) to the reference's edge, held
//     through the injected edge and cleared once sel falls (T/20: gone within T/4). qs =
//     QSAT tanh(qw / QSAT) bounds it (QSAT = 0.5 period: a ring that waits long, in acquisition,
//     keeps a bounded delay), and exp(-2 kap gref mem qs) makes the first stage's delay, about
//     T / (2 kap gref), longer by mem T qs to first order: t_inj = t_ref + const + mem x wait,
//     i.e. e_{k+1} = -mem e_k for the injection's own part (the rest of the model adds its own,
//     near 0). With sel low qw is 0 and nothing changes.
//   gref = 1, mem = 0: the block as before.
//   The PFD's front end: rc and fc are the reference and fb as copies of the mux's two paths
//   pass them (yr: stage 1's equation driven by ref at gref's speed, no wait or memory; yf: the
//   same driven by fb at the ring path's; rc = NOT yr, fc = NOT yf), as circuits/pfd.sp's
//   replica front end passes them to its cells: the model PFD on rc and fc balances where the
//   injected edge meets the ring's own, as the transistor loop does.
//   Both are measured at each mode's lock point (the memory halves from N = 16 to N = 24: the
//   band differs), so the block holds one pair a mode: gref, mem while nsel is low (N = 16) and
//   gref24, mem24 while it is high (N = 24), blended by s(nsel) as the bits are.
//
// T(band, vctrl) is fitted to the transistor ring at the corner (benches/lib/model_meas.py): the
// banks are binary capacitors on the starved nodes, so the period is additive in the bits,
//     T = T0(v) + sum_i bit_i dT_i(v),
// corrected for the bank's sublinearity (the bits do not quite add up: the measured period of
// band 31 is shorter than the sum) as T = T0 + D - g D^2, D = sum_i bit_i dT_i, with T0, dT_i and
// g measured at three control voltages v1 < v2 < v3 (the filter's forced levels); between them
// log(1/T) is the parabola through the band's three values (continued beyond v1 and v3 on its
// end slope). bit_i = s(b_i - vdd/2). Up to ten bands (slots e0..e9) carry their own measured
// periods at the three levels as factors on the fit's (the bands around the logic's pick, where
// the bit fit's error would move the band search's choice and the lock). (A parabola in T put the tuning curve 0.9 % off halfway
// between the mid and high levels, one in f 1.6 % off halfway between the low and mid levels;
// in log f the largest of the check points was 0.9 %: docs/failures/model-design-runs.md.)
`include "constants.vams"
`include "disciplines.vams"

module rotrak_osc(vdd, vss, vctrl, ref, sel, b0, b1, b2, b3, b4, out, fb, y, fine, pace, nsel,
                  rc, fc);
    inout vdd, vss, vctrl, ref, sel, b0, b1, b2, b3, b4, out, fb, y, fine, pace, nsel, rc, fc;
    electrical vdd, vss, vctrl, ref, sel, b0, b1, b2, b3, b4, out, fb, y, fine, pace, nsel, rc, fc;
    electrical qw;                   // the ring's wait in the window, in periods (internal)
    electrical yr, yf;               // the PFD's copies of the mux's two paths (internal)

    parameter real v1 = 0.3;
    parameter real v2 = 0.4;
    parameter real v3 = 0.5;
    // periods (s) at v1, v2, v3: base (band 0) and the five bits' increments
    parameter real t0a = 100p;  parameter real t0b = 90p;  parameter real t0c = 80p;
    parameter real d0a = 3p;    parameter real d0b = 3p;   parameter real d0c = 3p;
    parameter real d1a = 6p;    parameter real d1b = 6p;   parameter real d1c = 6p;
    parameter real d2a = 12p;   parameter real d2b = 12p;  parameter real d2c = 12p;
    parameter real d3a = 24p;   parameter real d3b = 24p;  parameter real d3c = 24p;
    parameter real d4a = 48p;   parameter real d4b = 48p;  parameter real d4c = 48p;
    parameter real ga = 0;      parameter real gb = 0;     parameter real gc = 0;     // 1/s
    // up to ten bands measured on their own (the bands around the logic's pick at the corner):
    // slot j on (ej = 1) at the band whose bits are qj0..qj4 multiplies its period at v1, v2, v3
    // by kja, kjb, kjc (the measured period over the bit fit's), so that it is the ring's there
    parameter real e0 = 0; parameter real q00 = 0; parameter real q01 = 0; parameter real q02 = 0;
    parameter real q03 = 0; parameter real q04 = 0;
    parameter real k0a = 1; parameter real k0b = 1; parameter real k0c = 1;
    parameter real e1 = 0; parameter real q10 = 0; parameter real q11 = 0; parameter real q12 = 0;
    parameter real q13 = 0; parameter real q14 = 0;
    parameter real k1a = 1; parameter real k1b = 1; parameter real k1c = 1;
    parameter real e2 = 0; parameter real q20 = 0; parameter real q21 = 0; parameter real q22 = 0;
    parameter real q23 = 0; parameter real q24 = 0;
    parameter real k2a = 1; parameter real k2b = 1; parameter real k2c = 1;
    parameter real e3 = 0; parameter real q30 = 0; parameter real q31 = 0; parameter real q32 = 0;
    parameter real q33 = 0; parameter real q34 = 0;
    parameter real k3a = 1; parameter real k3b = 1; parameter real k3c = 1;
    parameter real e4 = 0; parameter real q40 = 0; parameter real q41 = 0; parameter real q42 = 0;
    parameter real q43 = 0; parameter real q44 = 0;
    parameter real k4a = 1; parameter real k4b = 1; parameter real k4c = 1;
    parameter real e5 = 0; parameter real q50 = 0; parameter real q51 = 0; parameter real q52 = 0;
    parameter real q53 = 0; parameter real q54 = 0;
    parameter real k5a = 1; parameter real k5b = 1; parameter real k5c = 1;
    parameter real e6 = 0; parameter real q60 = 0; parameter real q61 = 0; parameter real q62 = 0;
    parameter real q63 = 0; parameter real q64 = 0;
    parameter real k6a = 1; parameter real k6b = 1; parameter real k6c = 1;
    parameter real e7 = 0; parameter real q70 = 0; parameter real q71 = 0; parameter real q72 = 0;
    parameter real q73 = 0; parameter real q74 = 0;
    parameter real k7a = 1; parameter real k7b = 1; parameter real k7c = 1;
    parameter real e8 = 0; parameter real q80 = 0; parameter real q81 = 0; parameter real q82 = 0;
    parameter real q83 = 0; parameter real q84 = 0;
    parameter real k8a = 1; parameter real k8b = 1; parameter real k8c = 1;
    parameter real e9 = 0; parameter real q90 = 0; parameter real q91 = 0; parameter real q92 = 0;
    parameter real q93 = 0; parameter real q94 = 0;
    parameter real k9a = 1; parameter real k9b = 1; parameter real k9c = 1;
    parameter real nfine = 80;       // steps a period at most with fine = 1 (the injected loop)
    parameter real nfree = 20;       // the same with fine = 0 (the free runs)
    parameter real kfine = 3.05591;  // I0 = kappa Cn vdd / T at a step bound of T/nfine (KAPPA)
    parameter real kfree = 3.11891;  // the same at T/nfree
    parameter real kpace = 3.05368;  // the same at tpace (within 0.07 % for T = 100 to 250 ps)
    parameter real tpace = 1p;
    parameter real cn = 1f;          // stage node capacitance
    parameter real win = 0.04;       // input switching window, fraction of vdd
    parameter real wrail = 0.05;     // rail roll-off, fraction of vdd
    parameter real tmin = 20p;       // floor of the period
    parameter real tmax = 2n;        // ceiling of the period
    parameter real gref = 1;         // first stage's current factor while sel is high (path difference)
    parameter real mem = 0;          // injected edge later by mem x the ring's wait (memory)
    parameter real gref24 = 1;       // the same two while nsel is high (N = 24)
    parameter real mem24 = 0;

    real vd, vin, sselv, u, tp, ta, tb, tc, i0, sf, sp, kap, bs, bit0, bit1, bit2, bit3, bit4;
    real sa, sb, sc, aw, qs, i1, sn, gr, mr, sra, sfa, m0, m1, m2, m3, m4, m5, m6, m7, m8, m9;
    analog function real match;      // 1 at the band with bits q0..q4, 0 at every other
        input x0, x1, x2, x3, x4, q0, q1, q2, q3, q4;
        real x0, x1, x2, x3, x4, q0, q1, q2, q3, q4;
        begin
            match = (1 - q0 - x0 + 2*q0*x0) * (1 - q1 - x1 + 2*q1*x1) * (1 - q2 - x2 + 2*q2*x2)
                  * (1 - q3 - x3 + 2*q3*x3) * (1 - q4 - x4 + 2*q4*x4);
        end
    endfunction

    analog function real quad;       // parabola through (x1,a) (x2,b) (x3,c), linear beyond ends
        input x, x1, x2, x3, a, b, c;
        real x, x1, x2, x3, a, b, c, s1, s3;
        begin
            if (x < x1) begin
                s1 = a * (2*x1 - x2 - x3) / ((x1 - x2) * (x1 - x3))
                   + b * (x1 - x3) / ((x2 - x1) * (x2 - x3))
                   + c * (x1 - x2) / ((x3 - x1) * (x3 - x2));
                quad = a + s1 * (x - x1);
            end else if (x > x3) begin
                s3 = a * (x3 - x2) / ((x1 - x2) * (x1 - x3))
                   + b * (x3 - x1) / ((x2 - x1) * (x2 - x3))
                   + c * (2*x3 - x1 - x2) / ((x3 - x1) * (x3 - x2));
                quad = c + s3 * (x - x3);
            end else begin
                quad = a * (x - x2) * (x - x3) / ((x1 - x2) * (x1 - x3))
                     + b * (x - x1) * (x - x3) / ((x2 - x1) * (x2 - x3))
                     + c * (x - x1) * (x - x2) / ((x3 - x1) * (x3 - x2));
            end
        end
    endfunction

    analog function real lvl;        // period at one level: T0 + D - g D^2, D = sum of the bits' dT
        input k0, k1, k2, k3, k4, t0, e0, e1, e2, e3, e4, g;
        real k0, k1, k2, k3, k4, t0, e0, e1, e2, e3, e4, g, d;
        begin
            d = k0 * e0 + k1 * e1 + k2 * e2 + k3 * e3 + k4 * e4;
            lvl = t0 + d - g * d * d;
        end
    endfunction

    analog begin
        vd = max(V(vdd, vss), 0.05);
        vin = V(vctrl, vss);
        bit0 = 0.5 * (1 + tanh((V(b0, vss) - 0.5*vd) / (win*vd)));
        bit1 = 0.5 * (1 + tanh((V(b1, vss) - 0.5*vd) / (win*vd)));
        bit2 = 0.5 * (1 + tanh((V(b2, vss) - 0.5*vd) / (win*vd)));
        bit3 = 0.5 * (1 + tanh((V(b3, vss) - 0.5*vd) / (win*vd)));
        bit4 = 0.5 * (1 + tanh((V(b4, vss) - 0.5*vd) / (win*vd)));
        // the band's period at each of the three levels, then log f interpolated in vctrl
        ta = lvl(bit0, bit1, bit2, bit3, bit4, t0a, d0a, d1a, d2a, d3a, d4a, ga);
        tb = lvl(bit0, bit1, bit2, bit3, bit4, t0b, d0b, d1b, d2b, d3b, d4b, gb);
        tc = lvl(bit0, bit1, bit2, bit3, bit4, t0c, d0c, d1c, d2c, d3c, d4c, gc);
        m0 = e0 * match(bit0, bit1, bit2, bit3, bit4, q00, q01, q02, q03, q04);
        m1 = e1 * match(bit0, bit1, bit2, bit3, bit4, q10, q11, q12, q13, q14);
        m2 = e2 * match(bit0, bit1, bit2, bit3, bit4, q20, q21, q22, q23, q24);
        m3 = e3 * match(bit0, bit1, bit2, bit3, bit4, q30, q31, q32, q33, q34);
        m4 = e4 * match(bit0, bit1, bit2, bit3, bit4, q40, q41, q42, q43, q44);
        m5 = e5 * match(bit0, bit1, bit2, bit3, bit4, q50, q51, q52, q53, q54);
        m6 = e6 * match(bit0, bit1, bit2, bit3, bit4, q60, q61, q62, q63, q64);
        m7 = e7 * match(bit0, bit1, bit2, bit3, bit4, q70, q71, q72, q73, q74);
        m8 = e8 * match(bit0, bit1, bit2, bit3, bit4, q80, q81, q82, q83, q84);
        m9 = e9 * match(bit0, bit1, bit2, bit3, bit4, q90, q91, q92, q93, q94);
        ta = ta * (1 + m0 * (k0a - 1) + m1 * (k1a - 1) + m2 * (k2a - 1) + m3 * (k3a - 1)
                     + m4 * (k4a - 1) + m5 * (k5a - 1) + m6 * (k6a - 1) + m7 * (k7a - 1)
                     + m8 * (k8a - 1) + m9 * (k9a - 1));
        tb = tb * (1 + m0 * (k0b - 1) + m1 * (k1b - 1) + m2 * (k2b - 1) + m3 * (k3b - 1)
                     + m4 * (k4b - 1) + m5 * (k5b - 1) + m6 * (k6b - 1) + m7 * (k7b - 1)
                     + m8 * (k8b - 1) + m9 * (k9b - 1));
        tc = tc * (1 + m0 * (k0c - 1) + m1 * (k1c - 1) + m2 * (k2c - 1) + m3 * (k3c - 1)
                     + m4 * (k4c - 1) + m5 * (k5c - 1) + m6 * (k6c - 1) + m7 * (k7c - 1)
                     + m8 * (k8c - 1) + m9 * (k9c - 1));
        tp = exp(-quad(vin, v1, v2, v3, -ln(ta), -ln(tb), -ln(tc)));
        tp = min(max(tp, tmin), tmax);
        sf = 0.5 * (1 + tanh((V(fine, vss) - 0.5*vd) / (win*vd)));
        sp = 0.5 * (1 + tanh((V(pace, vss) - 0.5*vd) / (win*vd)));
        kap = kfree + sf * (kfine - kfree) + sp * (kpace - kfine);
        i0 = kap * cn * vd / tp;
        sselv = 0.5 * (1 + tanh((V(sel, vss) - 0.5*vd) / (win*vd)));
        u = sselv * V(ref, vss) + (1 - sselv) * V(fb, vss);
        sb = 0.5 * (1 + tanh((V(y, vss) - 0.5*vd) / (win*vd)));
        sc = 0.5 * (1 + tanh((V(out, vss) - 0.5*vd) / (win*vd)));
        // the wait (header): fb risen through 0.2 vdd, out low, the reference not yet come
        aw = sselv * 0.5 * (1 + tanh((V(fb, vss) - 0.2*vd) / (win*vd))) * (1 - sc)
             * 0.5 * (1 - tanh((V(ref, vss) - 0.5*vd) / (win*vd)));
        I(qw) <+ 1e-15 * (ddt(V(qw)) - aw / tp + (1 - sselv) * V(qw) * 20 / tp);
        qs = 0.5 * tanh(V(qw) / 0.5);
        sn = 0.5 * (1 + tanh((V(nsel, vss) - 0.5*vd) / (win*vd)));
        gr = gref + sn * (gref24 - gref);
        mr = mem + sn * (mem24 - mem);
        i1 = i0 * (1 + sselv * (gr * exp(-2 * kap * gr * mr * qs) - 1));
        // stage 1: y = NOT u
        sa = 0.5 * (1 + tanh((u - 0.5*vd) / (win*vd)));
        I(vss, y) <+ i1 * ((1 - sa) * tanh(max(V(vdd, y), 0) / (wrail*vd))
                           - sa * tanh(max(V(y, vss), 0) / (wrail*vd)));
        I(y, vss) <+ cn * ddt(V(y, vss));
        // the PFD's front end (circuits/pfd.sp: each input through a copy of its mux path): yr a
        // copy of stage 1 driven by ref at the injected path's speed (gr; the ring's wait and
        // memory are the ring's own, not the copy's), yf one driven by fb at the ring path's;
        // rc = NOT yr and fc = NOT yf go to the model PFD, which so compares the two edges as
        // the mux passes them (docs/architecture.md, "Static phase")
        sra = 0.5 * (1 + tanh((V(ref, vss) - 0.5*vd) / (win*vd)));
        sfa = 0.5 * (1 + tanh((V(fb, vss) - 0.5*vd) / (win*vd)));
        I(vss, yr) <+ i0 * gr * ((1 - sra) * tanh(max(V(vdd, yr), 0) / (wrail*vd))
                                 - sra * tanh(max(V(yr, vss), 0) / (wrail*vd)));
        I(yr, vss) <+ cn * ddt(V(yr, vss));
        I(vss, yf) <+ i0 * ((1 - sfa) * tanh(max(V(vdd, yf), 0) / (wrail*vd))
                            - sfa * tanh(max(V(yf, vss), 0) / (wrail*vd)));
        I(yf, vss) <+ cn * ddt(V(yf, vss));
        V(rc, vss) <+ vd - V(yr, vss) + 100 * I(rc, vss);
        V(fc, vss) <+ vd - V(yf, vss) + 100 * I(fc, vss);
        // stage 2: out = NOT y
        I(vss, out) <+ i0 * ((1 - sb) * tanh(max(V(vdd, out), 0) / (wrail*vd))
                             - sb * tanh(max(V(out, vss), 0) / (wrail*vd)));
        I(out, vss) <+ cn * ddt(V(out, vss));
        // stage 3: fb = NOT out
        I(vss, fb) <+ i0 * ((1 - sc) * tanh(max(V(vdd, fb), 0) / (wrail*vd))
                            - sc * tanh(max(V(fb, vss), 0) / (wrail*vd)));
        I(fb, vss) <+ cn * ddt(V(fb, vss));
        bs = tp / (nfree + (nfine - nfree) * sf);
        $bound_step(bs * (1 - sp) + min(bs, tpace) * sp);
    end
endmodule
