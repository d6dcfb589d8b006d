// core_standin: behavioural stand-in of the rotrak analog core for the logic bench (not design
// material; simulation only). It answers the logic's controls the way the interfaces fixed for
// this session describe the core, crudely:
//  - ring: f = f0(band) * (1 + S (v - VMID)), f0(0) = 6.6 GHz down to f0(31) = 2.2 GHz in equal
//    ratios, S = 1.5 /V (s_gain, the bench may change it); stopped while bias_en = 0.
//  - filter control v: a force (fmid 0.40 V, flo 0.30 V, fhi 0.50 V) takes hold FORCE_NS after it
//    is applied (before that v keeps its old value, so a count started too early reads the old
//    frequency); with no force and inj_en = 1 the loop integrates the pump charge each reference
//    cycle, v += icp x 0.5 uA x e / CINT, clamped to the filter's reach 0.25..0.55 V.
//  - div: ring / N (nsel: 16 or 24) while div_rstb = 1; with injection on (inj_en = 1 and v inside
//    its reach) the ring is held to the reference, so div runs at the reference frequency.
//  - phase error e = N / f - Tref (+ a disturbance the bench may set); ld_up = e > 10 ps, ld_dn =
//    e < -10 ps, updated sense_dly_ps (150 ps unless the bench sets it) after each reference rising
//    edge while injecting, and the comparison sign ld_cmp changes level at the same time (one
//    change a comparison made). sense_jit_ps adds a fixed pattern to that time: -, +, -, + ...
//    (alternating, one step a comparison, no random numbers), so that with sense_dly_ps = Tref
//    the changes fall 20 ps before and after the logic's next rising clock edge in turn. Each
//    comparison's values are worked out at its reference edge and appear on the pins at that time
//    (nonblocking assignments with a delay, so a time beyond the next edge is kept too).
//    good_run counts the comparisons in a row with both flags 0 as they reach the pins (0 after a
//    cycle without a comparison), n_cmp the comparisons made and n_flagged those with a flag set,
//    for the bench's checks.
//  - stopped comparisons (the bench sets them): div_stall (the divider stops: div holds its
//    level, no select window, no comparison: flags and ld_cmp hold, no pump charge), inj_dead
//    (no injection although inj_en = 1: the ring runs free, div at ring / N, no comparison),
//    sense_stuck0 (the lock sense stops clocking with its flags at 0: ld_up = ld_dn = 0 and
//    ld_cmp holds, while the loop itself goes on); each is read at the reference edge.
//  - RC replica: time constant relative to its target tau(code) = (1 + rc_err)(1 + 0.03 (code -
//    16)); cal_q = 1 when tau < 1, 1 ns after a reference rising edge, for the rtrim of the
//    cycle that ended at that edge (so a change of rtrim shows in cal_q from 1 ns after the next
//    edge: read 2 cycles after the change); for the first 2 edges after cal_en rises it gives
//    the wrong answer.
`timescale 1ps / 1fs
module core_standin (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [5:0] icp,
  input  logic [4:0] rtrim,
  input  logic       nsel, inj_en, bias_en, fmid, flo, fhi, cal_en, div_rstb,
  output logic       div,
  output logic       cal_q,
  output logic       ld_up, ld_dn, ld_cmp
);
  // set by the bench
  real f_ref_hz  = 250.0e6;
  real rc_err    = 0.0;
  real e_dist_ps = 0.0;     // disturbance added to the phase error
  bit  dist_hold = 0;       // 1: the control voltage is frozen (the loop cannot correct)
  real s_gain    = 1.5;     // S, relative frequency change per volt of control
  bit  div_stall    = 0;    // stopped comparisons (see above)
  bit  inj_dead     = 0;
  bit  sense_stuck0 = 0;
  real sense_dly_ps = 150.0; // flags and ld_cmp change this long after the reference edge
  real sense_jit_ps = 0.0;   // plus -/+ this, alternating from one comparison to the next
  // kept for the bench
  int  good_run  = 0;        // comparisons in a row with both flags 0, as they reach the pins
  int  n_cmp     = 0;        // comparisons made
  int  n_flagged = 0;        // of which with ld_up or ld_dn set

  localparam real VMID  = 0.40;
  localparam real VLO   = 0.30;
  localparam real VHI   = 0.50;
  localparam real VMIN  = 0.25;
  localparam real VMAX  = 0.55;
  localparam real CINT  = 0.52e-12;
  localparam real TOL   = 10.0e-12;
  localparam real FORCE_NS = 10.0;

  real v = VMID;
  real e_ps = 0.0;
  real v_release = 0.0;     // control voltage at the last release (first injected cycle)
  bit  loop_was_on = 1'b0;

  function automatic real f0(input int b);
    return 6.6e9 * (1.0 / 3.0) ** (b / 31.0);
  endfunction

  function automatic real fring(input int b, input real vc);
    return f0(b) * (1.0 + s_gain * (vc - VMID));
  endfunction

  function automatic int ndiv(input logic ns);
    return ns ? 24 : 16;
  endfunction

  // ---- forcing, with its settling delay: v takes the forced value FORCE_NS after the last
  //      change of the force inputs (checked wherever v is used) ----
  realtime force_t = 0.0;
  always @(fmid or flo or fhi) force_t = $realtime;

  task automatic update_v();
    if ((fmid || flo || fhi) && ($realtime - force_t >= FORCE_NS * 1000.0))
      v = flo ? VLO : (fhi ? VHI : VMID);
  endtask

  // ---- loop, flags, replica: once each reference cycle ----
  int cal_age = 0;    // edges since cal_en rose
  logic cmp_lvl = 1'b0;     // the sense's comparison sign, as worked out at the reference edge
  int   run_next = 0;       // good_run once this cycle's values reach the pins
  always @(posedge ref_clk) begin : cycle_proc
    real tref, f, e, tau, dly;
    logic q, up, dn;
    int n, rt;
    update_v();
    tref = 1.0 / f_ref_hz;
    n = ndiv(nsel);
    // replica: decision on the rtrim of the cycle that ends at this edge, out 1 ns later
    if (!cal_en) cal_age = 0; else cal_age = cal_age + 1;
    rt = rtrim;
    tau = (1.0 + rc_err) * (1.0 + 0.03 * (rt - 16.0));
    q = (tau < 1.0);
    if (cal_age < 2) q = ~q;          // not yet warmed up: a wrong answer
    if (!(cal_en && bias_en)) q = 1'b0;
    cal_q <= #1000 q;
    // loop
    dly = sense_dly_ps + ((n_cmp % 2 == 0) ? -sense_jit_ps : sense_jit_ps);
    if (bias_en && inj_en && div_rstb && !(fmid || flo || fhi) && !div_stall && !inj_dead) begin
      if (!loop_was_on) v_release = v;
      loop_was_on = 1'b1;
      f = fring(band, v);
      e = n / f - tref;
      e_ps = e * 1.0e12 + e_dist_ps;
      if (!dist_hold) begin
        v = v + icp * 0.5e-6 * e / CINT;
        if (v < VMIN) v = VMIN;
        if (v > VMAX) v = VMAX;
      end
      if (sense_stuck0) begin
        ld_up <= #(dly) 1'b0;
        ld_dn <= #(dly) 1'b0;
        run_next = 0;
      end else begin
        up = (e_ps > TOL * 1.0e12);
        dn = (e_ps < -TOL * 1.0e12);
        cmp_lvl = ~cmp_lvl;
        ld_up  <= #(dly) up;
        ld_dn  <= #(dly) dn;
        ld_cmp <= #(dly) cmp_lvl;
        n_cmp = n_cmp + 1;
        if (up || dn) n_flagged = n_flagged + 1;
        run_next = (up || dn) ? 0 : run_next + 1;
      end
    end else begin
      loop_was_on = 1'b0;
      run_next = 0;
    end
    good_run <= #(dly) run_next;
  end

  initial begin
    ld_up = 1'b0;
    ld_dn = 1'b0;
    ld_cmp = 1'b0;
    cal_q = 1'b0;
  end

  // ---- divider output ----
  function automatic bit injecting();
    real f, vl;
    int n;
    n = ndiv(nsel);
    vl = VMID + (n * f_ref_hz / f0(band) - 1.0) / s_gain;   // control at which the ring is on target
    return inj_en && !inj_dead && !(fmid || flo || fhi) && (vl >= VMIN) && (vl <= VMAX);
  endfunction

  initial begin : div_proc
    real half_ps;
    div = 1'b0;
    forever begin
      if (div_rstb && bias_en) begin
        update_v();
        if (injecting()) half_ps = 0.5e12 / f_ref_hz;
        else             half_ps = 0.5e12 * ndiv(nsel) / fring(band, v);
        #(half_ps);
        if (div_stall)                div = div;
        else if (div_rstb && bias_en) div = ~div;
        else                     div = 1'b0;
      end else begin
        div = 1'b0;
        #100;
      end
    end
  end
endmodule
