// tb_rotrak: the logic bench of rotrak (Icarus 13, -g2012). rotrak_ctrl against the behavioural
// stand-in of the analog core (core_standin.sv). Each scenario resets the logic, drives the bus
// as a driver would, and checks what the logic does against figures that this bench computes
// from the stand-in's own table (band, trim, pump code). A scenario that fails stays here and is
// printed as a MISS. Case 1 (power-up reset) scans every register and output for X and Z with
// x_scan from xregs.svh, which benches/logic/xregs.sh writes from the RTL (run.sh passes its
// folder with -I). Output: one line a scenario ("case NN name: pass|MISS, ...", no equals sign
// with spaces), then "tb counts: failures N, cases M"; run.sh makes the figures from them against
// the named list (benches/logic/cases.txt, benches/logic/check_cases.py). Fixed values only (no
// random numbers); every wait is a bounded count of reference cycles; a watchdog on simulated
// time stops a runaway run (no counts line then, so the runner fails).
`timescale 1ps / 1fs
module tb_rotrak;
  // ---------------------------------------------------------------- DUT and stand-in
  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;   // falls in reset_all: async-reset flops need an edge in simulation
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr  = 4'h0;
  logic [7:0] pwdata = 8'h00;
  wire  [7:0] prdata;
  wire        pready;
  wire        div, ld_up, ld_dn, ld_cmp, cal_q;
  wire  [4:0] band, rtrim;
  wire  [5:0] icp;
  wire        nsel, inj_en, bias_en, fmid, flo, fhi, cal_en, div_rstb, locked, cal_fail;

  rotrak_ctrl dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .div(div),
    .ld_up(ld_up), .ld_dn(ld_dn), .ld_cmp(ld_cmp), .cal_q(cal_q), .band(band), .icp(icp),
    .rtrim(rtrim), .nsel(nsel), .inj_en(inj_en), .bias_en(bias_en), .fmid(fmid), .flo(flo), .fhi(fhi),
    .cal_en(cal_en), .div_rstb(div_rstb), .locked(locked), .cal_fail(cal_fail));

  core_standin core (
    .ref_clk(clk_ref), .band(band), .icp(icp), .rtrim(rtrim), .nsel(nsel), .inj_en(inj_en),
    .bias_en(bias_en), .fmid(fmid), .flo(flo), .fhi(fhi), .cal_en(cal_en), .div_rstb(div_rstb),
    .div(div), .cal_q(cal_q), .ld_up(ld_up), .ld_dn(ld_dn), .ld_cmp(ld_cmp));

  // ---------------------------------------------------------------- register addresses, states
  localparam logic [3:0] A_CTRL = 4'h0, A_STATUS = 4'h1, A_SEQ = 4'h2, A_RTRIM = 4'h3,
                         A_BAND0 = 4'h4, A_ICP0 = 4'h5, A_BAND1 = 4'h6, A_ICP1 = 4'h7,
                         A_KDLO = 4'h8, A_KDHI = 4'h9;
  localparam int S_IDLE = 0, S_BIAS = 1, S_TRIM = 2, S_BAND = 3, S_KDLO = 4, S_KDHI = 5,
                 S_CALC = 6, S_PRESET = 7, S_RUN = 8, S_FAIL = 9;
  localparam logic [7:0] C_EN = 8'h01, C_MODE = 8'h02, C_STORED = 8'h04, C_OVR = 8'h08,
                         C_NORECAL = 8'h10, C_START = 8'h80;

  // ---------------------------------------------------------------- reference clock
  real tref_ps = 4000.0;
  initial forever #(tref_ps / 2.0) clk_ref = ~clk_ref;

  initial begin
    #(2.0e9);   // 2 ms of simulated time: far beyond every scenario's bounded waits
    $display("watchdog: simulated time limit reached");
    $fatal(1);
  end

  // ---------------------------------------------------------------- monitors
  int  cyc = 0;
  int  n_trim = 0, n_band = 0, n_kdlo = 0, n_preset = 0, n_fail = 0;
  int  lock_rises = 0, lock_falls = 0, inj_rises = 0;
  int  fmid_run = 0, fmid_max = 0;     // longest run of fmid cycles
  int  cyc_inj = 0;                    // cycle of the last release (inj_en rise)
  int  early_locks = 0;                // lock flag rises after fewer than 32 good comparisons of
                                       // the stand-in in a row (core.good_run: both flags 0 and
                                       // ld_cmp changed, counted as they reach the pins, so that a
                                       // change time at the clock edge does not confuse it)
  int  code_glitches = 0;              // a code output off the stored code where it should hold it
  bit  chk_codes_d = 1'b0, chk_trim_d = 1'b0;
  logic [4:0] exp_band_d = 5'd16, exp_rtrim_d = 5'd16;
  logic [5:0] exp_icp_d = 6'd20;
  logic [3:0] st_prev = 4'd0;
  logic lk_prev = 1'b0, inj_prev = 1'b0;
  always @(posedge clk_ref) begin
    cyc <= cyc + 1;
    if (dut.state != st_prev) begin
      if (dut.state == S_TRIM)   n_trim   <= n_trim + 1;
      if (dut.state == S_BAND)   n_band   <= n_band + 1;
      if (dut.state == S_KDLO)   n_kdlo   <= n_kdlo + 1;
      if (dut.state == S_PRESET) n_preset <= n_preset + 1;
      if (dut.state == S_FAIL)   n_fail   <= n_fail + 1;
    end
    st_prev <= dut.state;
    // The code outputs are flops loaded from the state and the stored codes of the cycle before:
    // in PRESET and RUN band/icp must be the active mode's stored codes of the cycle before, and
    // outside TRIM rtrim the stored trim of the cycle before, every cycle (no one-cycle detour).
    if (rst_n && chk_codes_d && (band != exp_band_d || icp != exp_icp_d))
      code_glitches <= code_glitches + 1;
    if (rst_n && chk_trim_d && rtrim != exp_rtrim_d) code_glitches <= code_glitches + 1;
    chk_codes_d <= rst_n && (dut.state == S_PRESET || dut.state == S_RUN);
    chk_trim_d  <= rst_n && (dut.state != S_TRIM);
    exp_band_d  <= dut.active_mode ? dut.band1 : dut.band0;
    exp_icp_d   <= dut.active_mode ? dut.icp1 : dut.icp0;
    exp_rtrim_d <= dut.rtrim_st;
    if (locked && !lk_prev) begin
      lock_rises <= lock_rises + 1;
      if (core.good_run < 32) early_locks <= early_locks + 1;
    end
    if (!locked && lk_prev) lock_falls <= lock_falls + 1;
    lk_prev <= locked;
    if (inj_en && !inj_prev) begin inj_rises <= inj_rises + 1; cyc_inj <= cyc; end
    inj_prev <= inj_en;
    if (fmid) begin
      fmid_run <= fmid_run + 1;
      if (fmid_run + 1 > fmid_max) fmid_max <= fmid_run + 1;
    end else fmid_run <= 0;
  end

  // Where the stand-in's ld_cmp changes against the logic's rising clock edge: the offset of each
  // change from the nearest rising edge of clk_ref (negative: before it), its least and largest
  // value and the number of changes, while edge_mon (scenario lock_sense_change_at_clock_edge).
  bit      edge_mon = 1'b0;
  realtime t_rise = 0.0;
  real     off_min = 1.0e9, off_max = -1.0e9;
  int      n_changes = 0;
  always @(posedge clk_ref) t_rise = $realtime;
  always @(ld_cmp) if (edge_mon) begin : change_offset
    real o;
    o = $realtime - t_rise;
    if (o > tref_ps / 2.0) o = o - tref_ps;
    if (o < off_min) off_min = o;
    if (o > off_max) off_max = o;
    n_changes = n_changes + 1;
  end

  // +trace prints each state change (for debugging the bench; off in the signoff run)
  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(posedge clk_ref)
    if (trace && dut.state != st_prev)
      $display("trace t_ns %.1f state %0d -> %0d band %0d trial %0d meas %0d clo %0d chi %0d v %.3f",
               $realtime * 1.0e-3, st_prev, dut.state, band, dut.u_seq.trial, dut.u_seq.meas,
               dut.u_seq.clo, dut.u_seq.chi, core.v);

  task automatic clear_monitors();
    n_trim = 0; n_band = 0; n_kdlo = 0; n_preset = 0; n_fail = 0;
    lock_rises = 0; lock_falls = 0; inj_rises = 0; fmid_max = 0;
  endtask

  // ---------------------------------------------------------------- bookkeeping
  int failures = 0, cases = 0;
  task automatic report(input string name, input bit ok_in, input string detail_in);
    bit ok;
    string detail;
    ok = ok_in;
    detail = detail_in;
    cases = cases + 1;
    // every scenario: the lock flag never rose before 32 good cycles of the stand-in's flags
    if (early_locks != 0) begin
      ok = 1'b0;
      detail = {detail, $sformatf(" lock flag rose %0d times before 32 good cycles;", early_locks)};
    end
    early_locks = 0;
    if (code_glitches != 0) begin
      ok = 1'b0;
      detail = {detail, $sformatf(" code outputs left their stored values %0d times;", code_glitches)};
    end
    code_glitches = 0;
    if (!ok) failures = failures + 1;
    $display("case %0d %s: %s, %s", cases, name, ok ? "pass" : "MISS", detail);
  endtask

  // ---------------------------------------------------------------- unknown values (reset test)
  // x_scan (xregs.svh, written by benches/logic/xregs.sh from the RTL) applies $isunknown to every
  // register of rotrak_ctrl and to every output port; while x_on it runs at each falling edge of
  // clk_ref (mid-cycle). x_first keeps the time and names of the first scan with an unknown.
`define XCHK(sig, nm) if ($isunknown(sig)) begin nbad = nbad + 1; if (names.len() < 400) names = {names, " ", nm}; end
`include "xregs.svh"
  bit      x_on = 1'b0;
  int      x_scans = 0, x_bad_scans = 0;
  string   x_first = "";
  task automatic x_sample();
    int nb;
    string nm;
    x_scan(nb, nm);
    x_scans = x_scans + 1;
    if (nb != 0) begin
      if (x_bad_scans == 0)
        x_first = $sformatf("first at %.3f ns (state %0d): %0d unknown:%s", $realtime * 1.0e-3,
                            dut.u_seq.st, nb, nm);
      x_bad_scans = x_bad_scans + 1;
    end
  endtask
  always @(negedge clk_ref) if (x_on) x_sample();

  // ---------------------------------------------------------------- bus driver
  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
  endtask

  // APB write: setup, access; the write takes effect at the access phase's closing edge
  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk_ref); #1;
    psel = 1'b1; pwrite = 1'b1; penable = 1'b0; paddr = a; pwdata = d;
    @(posedge clk_ref); #1;
    penable = 1'b1;
    @(posedge clk_ref); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] a, output logic [7:0] d);
    @(posedge clk_ref); #1;
    psel = 1'b1; pwrite = 1'b0; penable = 1'b0; paddr = a;
    @(posedge clk_ref); #1;
    penable = 1'b1;
    #10;
    d = prdata;
    @(posedge clk_ref); #1;
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic dump_regs(output logic [127:0] r);
    logic [7:0] d;
    r = '0;
    for (int i = 0; i < 16; i++) begin
      apb_read(4'(i), d);
      r[8*i +: 8] = d;
    end
  endtask

  // ---------------------------------------------------------------- the stand-in's table
  function automatic real f0(input int b);
    return 6.6e9 * (1.0 / 3.0) ** (b / 31.0);
  endfunction
  function automatic int nof(input int mode);
    return mode ? 24 : 16;
  endfunction
  // expected count over 80 cycles at band b, control offset dv from mid
  function automatic real rcount(input int b, input int mode, input real fref, input real dv);
    return 80.0 * f0(b) * (1.0 + core.s_gain * dv) / (nof(mode) * fref);
  endfunction
  // a band the search may end at: it can count KEEP (r > KEEP - 1), or it is band 0, where the
  // search ends when no band counts KEEP; and the next slower band cannot be sure to (r < KEEP +
  // 1); the count of a window is within one of r
  localparam real KEEP_R = 85.0;     // the logic's band rule (rtl/rotrak_seq.sv, KEEP_CNT)
  function automatic bit band_ok(input int b, input int mode, input real fref);
    if (b != 0 && rcount(b, mode, fref, 0.0) <= KEEP_R - 1.0) return 1'b0;
    if (b == 31) return 1'b1;
    return rcount(b + 1, mode, fref, 0.0) < KEEP_R + 1.0;
  endfunction
  function automatic int trim_expected(input real rc);
    int c;
    c = 0;
    for (int k = 0; k < 32; k++)
      if ((1.0 + rc) * (1.0 + 0.03 * (k - 16.0)) < 1.0) c = k;
    return c;
  endfunction
  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction
  // The pump code that the loop design asks for, from the stand-in's known tuning (not from the
  // counts): alpha = (Icp / Tref) |Kd| N at its design value, Icp = k x I_LSB, and |Kd| the slope of
  // the ring's period where the loop locks (f = N fref): with f = f0(b) (1 + S (v - 0.40)),
  // |Kd| = S f0(b) / (N fref)^2, so k_alpha = ALPHA Tref / (I_LSB |Kd| N) = ALPHA N fref / (I_LSB S f0(b)).
  // The logic scales its code by the trim fold, (M0 + 12) / (M0 + rtrim) (the core's pump step and
  // integrator gain rise with the trim code; 12 the nominal trim), and aims at LEVEL x k_alpha at
  // the nominal trim (docs/registers.md, "Calibration steps": KX / (M0 + 12) against ALPHA /
  // I_LSB x 160 x 2 h = 1280 on the pump's scale, h = 0.1 V the forced half span, so LEVEL = KX /
  // 92160); the stand-in's pump step and capacitor are fixed, so both factors show here as they
  // are:
  //   k_want = k_alpha x LEVEL x (M0 + 12) / (M0 + rtrim).
  localparam real ALPHA = 2.0e-5;    // A/V, design value (docs/architecture.md, "Loop design values")
  localparam real I_LSB = 0.5e-6;    // A, pump step (the stand-in's)
  localparam real M0_F  = 60.0;      // trim fold (docs/registers.md)
  localparam real RT_NOM = 12.0;     // nominal trim code
  localparam real KX_R  = 87600.0;   // the logic's PUMP_KX (rtl/rotrak_seq.sv)
  localparam real KD_R  = 160.0;     // the logic's KD_CYC: c_lo and c_mid over 160 cycles
  localparam real LEVEL = KX_R / (ALPHA / I_LSB * KD_R * 2.0 * 0.1 * 72.0); // the logic's aim at
                                     // the nominal trim, against the design (H_FORCE 0.1, M0 + 12)
  localparam real H_FORCE = 0.1;     // V, the forced half span (the stand-in's fhi - fmid, fmid - flo)
  function automatic real icp_want(input int b, input int mode, input real fref, input int rt);
    return ALPHA * nof(mode) * fref / (I_LSB * core.s_gain * f0(b)) * LEVEL *
           (M0_F + RT_NOM) / (M0_F + rt);
  endfunction
  // Tolerance, from the counts' quantisation only: the logic takes the slope from whole counts,
  // each within 1 of the stand-in's real count in its own window (r_lo, r_mid over 160 cycles,
  // r_hi over 80: checked on their own), on the pump's scale with c_hi doubled (within 2 of
  // 2 r_hi). On the stand-in's straight tuning line the slope estimate's square Q = d^2 - 8 K M
  // (d = 2 c_hi - c_lo, K = 2 c_hi + c_lo - 2 c_mid, M = c_mid - 160) has d within 3 of d0 =
  // 2 r_hi - r_lo, |K| <= 5 (0 for real counts) and |M| <= |r_mid - 160| + 1, and the logic clamps
  // it to d^2/4 .. 4 d^2; the code goes as 1 / sqrt(Q), with 0.5 for its rounding and 1..63:
  //   [k_want d0 / sqrt(Q_hi) - 0.5, k_want d0 / sqrt(Q_lo) + 0.5], Q_lo = max((d0-3)^2 - 40 M1,
  //   (d0-3)^2 / 4), Q_hi = min((d0+3)^2 + 40 M1, 4 (d0+3)^2), M1 = |r_mid - 160| + 1.
  task automatic icp_window(input real kw, input real rl, input real rm, input real rh,
                            output real lo, output real hi);
    real d0, m1, qlo, qhi;
    d0 = 2.0 * rh - rl;
    m1 = absr(rm - KD_R) + 1.0;
    qlo = (d0 - 3.0) * (d0 - 3.0) - 40.0 * m1;
    if (qlo < (d0 - 3.0) * (d0 - 3.0) / 4.0) qlo = (d0 - 3.0) * (d0 - 3.0) / 4.0;
    qhi = (d0 + 3.0) * (d0 + 3.0) + 40.0 * m1;
    if (qhi > 4.0 * (d0 + 3.0) * (d0 + 3.0)) qhi = 4.0 * (d0 + 3.0) * (d0 + 3.0);
    lo = kw * d0 / $sqrt(qhi) - 0.5;
    hi = kw * d0 / $sqrt(qlo) + 0.5;
    if (lo < 1.0) lo = 1.0;
    if (hi < 1.0) hi = 1.0;
    if (lo > 63.0) lo = 63.0;
    if (hi > 63.0) hi = 63.0;
  endtask

  // The constant. The window above cannot pin KX: it spans -10 % to +28 % (the counts'
  // quantisation), and a KX 9 % high left every case inside it (2026-12-21). From the whole
  // counts that the logic read (each within 1 of the stand-in's, checked on its own), the rule of
  // docs/registers.md ("Calibration steps") in real numbers, with the design's constant in place
  // of KX (LEVEL x ALPHA / I_LSB x 160 x 2 H_FORCE x (M0 + 12) = KX), on the pump's scale (c_lo,
  // c_mid over 160 cycles, c_hi over 80 doubled):
  //   Q = d^2 - 8 (2 c_hi + c_lo - 2 c_mid)(c_mid - 160), clamped to d^2/4 .. 4 d^2, d = 2 c_hi - c_lo,
  //   x = LEVEL (ALPHA / I_LSB) 160 (2 H_FORCE) (M0 + 12) / ((M0 + rtrim) sqrt(Q)),
  // and the code is x rounded: within 0.5 of x, plus 1e-3 x for the constants' rounding, at most 63.
  function automatic real icp_from_counts(input int cl, input int cm, input int ch, input int rt);
    real dq, q;
    dq = 2 * ch - cl;
    q = dq * dq - 8.0 * (2 * ch + cl - 2 * cm) * (cm - KD_R);
    if (q < dq * dq / 4.0) q = dq * dq / 4.0;
    if (q > 4.0 * dq * dq) q = 4.0 * dq * dq;
    return LEVEL * ALPHA / I_LSB * KD_R * 2.0 * H_FORCE * (M0_F + RT_NOM) / ((M0_F + rt) * $sqrt(q));
  endfunction

  // ---------------------------------------------------------------- scenario helpers
  realtime t_rel;   // reset release
  real     fref_now;

  task automatic reset_all(input real fref, input real rc);
    rst_n = 1'b0;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    core.e_dist_ps = 0.0;
    core.dist_hold = 1'b0;
    core.s_gain = 1.5;
    core.div_stall = 1'b0;
    core.inj_dead = 1'b0;
    core.sense_stuck0 = 1'b0;
    core.sense_dly_ps = 150.0;
    core.sense_jit_ps = 0.0;
    core.rc_err = rc;
    core.f_ref_hz = fref;
    fref_now = fref;
    tref_ps = 1.0e12 / fref;
    cycles(4);
    #(tref_ps / 4.0);
    rst_n = 1'b1;
    t_rel = $realtime;
    clear_monitors();
  endtask

  task automatic wait_locked(input int maxc, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < maxc; i++) begin
      @(posedge clk_ref);
      if (locked) begin ok = 1'b1; break; end
    end
  endtask

  // after a write that leaves RUN: wait for the flag to drop (at most 8 cycles), then for lock
  task automatic wait_relocked(input int maxc, output bit ok);
    for (int i = 0; i < 8 && locked; i++) @(posedge clk_ref);
    wait_locked(maxc, ok);
  endtask

  task automatic wait_state(input int s, input int maxc, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < maxc; i++) begin
      @(posedge clk_ref);
      if (dut.state == s) begin ok = 1'b1; break; end
    end
  endtask

  task automatic wait_not_state(input int s, input int maxc, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < maxc; i++) begin
      @(posedge clk_ref);
      if (dut.state != s) begin ok = 1'b1; break; end
    end
  endtask

  // Checks after a calibration that should have locked in `mode`: registers, outputs, codes.
  task automatic check_cal(input int mode, input real fref, input real rc, output bit ok,
                           output string why);
    logic [7:0] st, sq, rt, bd, ip, kl, kh;
    int b, cl, cm, ch;
    real rl, rm, rh, kw, klo, khi, kc, kclo, kchi;
    ok = 1'b1; why = "";
    apb_read(A_STATUS, st);
    apb_read(A_SEQ, sq);
    apb_read(A_RTRIM, rt);
    apb_read(mode ? A_BAND1 : A_BAND0, bd);
    apb_read(mode ? A_ICP1 : A_ICP0, ip);
    apb_read(A_KDLO, kl);
    apb_read(A_KDHI, kh);
    b = bd; cl = kl; ch = kh;
    cm = dut.u_seq.cmid;             // the count at fmid (not in the register map)
    rl = 2.0 * rcount(b, mode, fref, -H_FORCE);     // over 160 cycles (KD_CYC)
    rm = 2.0 * rcount(b, mode, fref, 0.0);          // over 160 cycles
    rh = rcount(b, mode, fref, H_FORCE);            // over 80
    if (!st[0] || !locked)                  begin ok = 0; why = {why, " not locked;"}; end
    if (st[3] || cal_fail)                  begin ok = 0; why = {why, " cal_fail set;"}; end
    if (!st[2])                             begin ok = 0; why = {why, " cal_done clear;"}; end
    if (st[7])                              begin ok = 0; why = {why, " busy set in RUN;"}; end
    if (st[5] != mode[0] || nsel != mode[0]) begin ok = 0; why = {why, " wrong mode;"}; end
    if (sq[3:0] != S_RUN)                   begin ok = 0; why = {why, " state not RUN;"}; end
    if (!sq[4 + mode])                      begin ok = 0; why = {why, " codes not valid;"}; end
    if (!band_ok(b, mode, fref))            begin ok = 0; why = {why, " band not the slowest at or above target;"}; end
    if (band != bd[4:0])                    begin ok = 0; why = {why, " band output differs from stored;"}; end
    if (rt != 8'(trim_expected(rc)) || rtrim != rt[4:0])
                                            begin ok = 0; why = {why, " trim wrong;"}; end
    if (absr(cl - rl) > 1.0 || absr(cm - rm) > 1.0 || absr(ch - rh) > 1.0)
                                            begin ok = 0; why = {why, " Kd counts off the stand-in;"}; end
    kw = icp_want(b, mode, fref, rt);
    icp_window(kw, rl, rm, rh, klo, khi);
    if (real'(ip) < klo || real'(ip) > khi || icp != ip[5:0])
                                            begin ok = 0; why = {why, " pump code off the loop design;"}; end
    kc = icp_from_counts(cl, cm, ch, rt);
    kclo = kc - 0.5 - 1.0e-3 * kc;
    kchi = kc + 0.5 + 1.0e-3 * kc;
    if (kclo > 63.0) kclo = 63.0;
    if (kchi > 63.0) kchi = 63.0;
    if (real'(ip) < kclo || real'(ip) > kchi)
                                            begin ok = 0; why = {why, " pump code off the design constant;"}; end
    if (absr(core.v_release - 0.40) > 1.0e-6)
                                            begin ok = 0; why = {why, " control not at mid at release;"}; end
    if (!inj_en || fmid || flo || fhi || cal_en || !bias_en || !div_rstb)
                                            begin ok = 0; why = {why, " controls not released;"}; end
    why = {$sformatf("band %0d, trim %0d (expected %0d), c_lo %0d (stand-in %.2f), c_mid %0d (%.2f), c_hi %0d (%.2f), icp %0d (design %.2f, window %.2f to %.2f; from the counts %.2f);",
                     b, rt, trim_expected(rc), cl, rl, cm, rm, ch, rh, ip, kw, klo, khi, kc), why};
  endtask

  // Cold start: reset release, one CTRL write, then wait for the lock flag.
  int c_wr, c_lk;   // cycle of the enabling write's edge, of the lock flag
  task automatic cold_start(input int mode, input real fref, input real rc, input int maxc,
                            output bit lk, output real t_us, output int ncyc);
    reset_all(fref, rc);
    apb_write(A_CTRL, C_EN | (mode ? C_MODE : 8'h00));
    c_wr = cyc - 1;
    wait_locked(maxc, lk);
    c_lk = cyc - 1;
    t_us = ($realtime - t_rel) * 1.0e-6;
    ncyc = c_lk - c_wr;
  endtask

  // ---------------------------------------------------------------- scenarios
  bit ok, ok2, lk;
  string why;
  real t_us, t_ns;
  int nc, c0, c1, b0, b1, i0, i1;
  logic [7:0] d, d2;
  logic [127:0] ra, rb;

  task automatic sc_cold(input string name, input int mode, input real fref, input real rc);
    cold_start(mode, fref, rc, 2000, lk, t_us, nc);
    if (!lk) begin
      report(name, 1'b0, $sformatf("no lock flag within 2000 cycles (state %0d)", dut.state));
      return;
    end
    check_cal(mode, fref, rc, ok, why);
    c0 = lock_falls;
    cycles(200);
    if (lock_falls != c0) begin ok = 0; why = {why, " lock flag fell afterwards;"}; end
    if (t_us >= 5.0) begin ok = 0; why = {why, " cold start not under 5 us;"}; end
    report(name, ok, $sformatf("lock flag %.3f us after reset release, %0d cycles after the write (release at %0d, lock flag %0d after release), %s",
                               t_us, nc, cyc_inj - 1 - c_wr, c_lk - cyc_inj + 1, why));
  endtask

  task automatic sc_mode_change(input string name, input int to_mode);
    int bst, ist, bands_before;
    apb_read(to_mode ? A_BAND1 : A_BAND0, d);  bst = d;
    apb_read(to_mode ? A_ICP1 : A_ICP0, d);    ist = d;
    bands_before = n_band;
    fmid_max = 0;
    apb_write(A_CTRL, C_EN | C_STORED | (to_mode ? C_MODE : 8'h00));
    // the write took effect at the last edge of apb_write (1 ps before now)
    t_ns = $realtime;
    c0 = cyc;
    wait_relocked(1000, lk);
    t_ns = ($realtime - t_ns) * 1.0e-3;
    nc = cyc - c0;
    ok = lk && (n_band == bands_before) && (nsel == to_mode[0]) && (band == 5'(bst)) &&
         (icp == 6'(ist)) && (fmid_max <= 8) && (t_ns < 600.0) &&
         (absr(core.v_release - 0.40) < 1.0e-6);
    report(name, ok, $sformatf("lock flag %.1f ns (%0d cycles) after the write, fmid %0d cycles, band %0d icp %0d as stored, search runs %0d, locked %0d, control at release %.3f V",
                               t_ns, nc, fmid_max, band, icp, n_band - bands_before, lk, core.v_release));
  endtask

  task automatic sc_uncovered(input string name, input int mode, input real fref, input int want_band);
    reset_all(fref, 0.0);
    apb_write(A_CTRL, C_EN | (mode ? C_MODE : 8'h00));
    wait_state(S_FAIL, 2000, ok2);
    cycles(600);
    apb_read(A_STATUS, d);
    apb_read(A_KDLO, d2);
    c0 = d2;
    apb_read(A_KDHI, d2);
    c1 = d2;
    apb_read(A_SEQ, d2);
    ok = ok2 && cal_fail && d[3] && d[2] && !d[0] && (lock_rises == 0) && (inj_rises == 0) &&
         (band == 5'(want_band)) && (d2[3:0] == S_FAIL) && (d2[4 + mode] == 1'b0) &&
         !((c0 <= 80) && (c1 >= 80) && (c1 > c0));
    report(name, ok, $sformatf("reference %.1f MHz, mode %0d: state %0d, cal_fail %0d, band %0d, c_lo %0d, c_hi %0d, lock flag rises %0d, injection starts %0d",
                               fref * 1.0e-6, mode, d2[3:0], cal_fail, band, c0, c1, lock_rises, inj_rises));
  endtask

  // Stopped comparisons (kind 0: divider stalled, 1: injection off, 2: lock sense stopped with its
  // flags at 0; core_standin.sv): (a) from lock, the fault drops the flag within 10 cycles and sets
  // lol, no relock in 400 cycles (under RELOCK_CYC, so no recalibration either); (b) from a cold
  // start with the fault set at the release into RUN, no lock flag in 600 cycles; in both, once the
  // fault goes, lock within 300 cycles (the fault, not the loop, kept it off).
  task automatic set_stop(input int kind, input bit on);
    if (kind == 0) core.div_stall = on;
    else if (kind == 1) core.inj_dead = on;
    else core.sense_stuck0 = on;
  endtask

  task automatic sc_stopped(input string name, input int kind);
    bit oka, okb, oka2, okb2;
    int ca, r0c, rb;
    cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
    cycles(50);
    oka = lk && locked;
    @(posedge clk_ref); #10; set_stop(kind, 1'b1);
    c0 = cyc;
    for (int i = 0; i < 20 && locked; i++) @(posedge clk_ref);
    ca = cyc - c0;
    apb_read(A_STATUS, d);
    oka = oka && !locked && d[1] && (ca <= 10);
    r0c = lock_rises;
    cycles(400);
    r0c = lock_rises - r0c;
    oka = oka && !locked && (r0c == 0) && (dut.state == S_RUN);
    set_stop(kind, 1'b0);
    wait_locked(300, oka2);
    reset_all(250.0e6, 0.0);
    apb_write(A_CTRL, C_EN);
    wait_state(S_RUN, 2000, okb);
    set_stop(kind, 1'b1);
    cycles(600);
    rb = lock_rises;
    okb = okb && !locked && (rb == 0) && (dut.state == S_RUN);
    set_stop(kind, 1'b0);
    wait_locked(300, okb2);
    report(name, oka && oka2 && okb && okb2,
           $sformatf("from lock: flag dropped %0d cycles after the stop, lol %0d, relock while stopped %0d, lock once going again %0d; from release: lock flag rises in 600 stopped cycles %0d, lock once going again %0d",
                     ca, d[1], r0c, oka2, rb, okb2));
  endtask

  // A manual code write in RUN (scenario manual_code_write_clears_valid): CTRL = ctrl | override,
  // then v to the code register a of mode m; ok when SEQ then reads mode m's valid bit 0 and the
  // other mode's 1, the state RUN, and the register v. Appends what it read to w.
  task automatic man_write(input logic [7:0] ctrl, input logic [3:0] a, input logic [7:0] v,
                           input int m, input string nm, output bit ok_w, inout string w);
    logic [7:0] sq, rv;
    apb_write(A_CTRL, ctrl | C_OVR);
    apb_write(a, v);
    apb_read(A_SEQ, sq); apb_read(a, rv);
    ok_w = !sq[4 + m] && sq[5 - m] && (rv == v) && (sq[3:0] == S_RUN);
    w = {w, $sformatf(" %s written: SEQ %02h, %s %0d;", nm, sq, nm, rv)};
  endtask

  initial begin
    // -------------------------------------------------------------- 1: power-up reset, no unknown
    // From t = 0 (every flop of the logic X, as at power-up): rst_n falls at 1 ns, before the first
    // clock edge, and stays low 8 cycles; then 64 idle cycles, a read of all 16 addresses, a cold
    // start to the lock flag and 50 cycles in lock. Every register and output is scanned from 1 ps
    // after rst_n falls and at each falling clock edge: a single X or Z fails the case.
    begin : power_up
      bit okx;
      #1000;
      rst_n = 1'b0;
      #1;
      x_sample();
      x_on = 1'b1;
      cycles(8);
      #(tref_ps / 4.0);
      rst_n = 1'b1;
      t_rel = $realtime;
      clear_monitors();
      cycles(64);
      dump_regs(ra);
      apb_write(A_CTRL, C_EN);
      wait_locked(2000, lk);
      cycles(50);
      x_on = 1'b0;
      okx = (x_bad_scans == 0) && lk && (x_scans > 900) && !$isunknown(ra);
      why = $sformatf("%0d registers and %0d outputs scanned %0d times, %0d scans with an unknown, register reads %s, lock flag %0d",
                      XREG_N, XOUT_N, x_scans, x_bad_scans, $isunknown(ra) ? "UNKNOWN" : "known", lk);
      if (x_bad_scans != 0) why = {why, "; ", x_first};
      report("power_up_reset_no_unknown", okx, why);
    end

    // -------------------------------------------------------------- 2, 3: cold start each mode
    sc_cold("cold_start_mode0_N16", 0, 250.0e6, 0.10);
    sc_cold("cold_start_mode1_N24", 1, 250.0e6, -0.12);

    // -------------------------------------------------------------- 4, 5: mode change each way
    cold_start(1, 250.0e6, 0.0, 2000, lk, t_us, nc);          // calibrates mode 1
    apb_write(A_CTRL, C_EN);                                   // mode 0, no stored codes: search
    wait_relocked(2000, ok2);
    ok2 = ok2 && lk && dut.valid0 && dut.valid1;
    if (!ok2) $display("note: mode change set-up did not reach lock in both modes");
    sc_mode_change("mode_change_N16_to_N24_stored", 1);
    sc_mode_change("mode_change_N24_to_N16_stored", 0);

    // -------------------------------------------------------------- 6, 7, 8: band search ends
    cold_start(1, 6.5e9 / 24.0, 0.0, 2000, lk, t_us, nc);
    if (lk) check_cal(1, 6.5e9 / 24.0, 0.0, ok, why); else begin ok = 0; why = "no lock"; end
    report("band_search_lowest_code0", ok && (band == 5'd0), why);

    // band 31 counts KEEP + 1.5 at mid
    cold_start(0, f0(31) * 80.0 / (KEEP_R + 1.5) / 16.0, 0.0, 2000, lk, t_us, nc);
    if (lk) check_cal(0, f0(31) * 80.0 / (KEEP_R + 1.5) / 16.0, 0.0, ok, why);
    else begin ok = 0; why = "no lock"; end
    report("band_search_highest_code31", ok && (band == 5'd31), why);

    cold_start(1, 200.0e6, 0.05, 2000, lk, t_us, nc);
    if (lk) check_cal(1, 200.0e6, 0.05, ok, why); else begin ok = 0; why = "no lock"; end
    report("band_search_middle", ok && (band > 5'd0) && (band < 5'd31), why);

    // -------------------------------------------------------------- 9, 10: uncovered reference
    // 15 % below the lowest band edge (band 31 at the filter's low end 0.25 V), N = 16;
    // 15 % above the highest (band 0 at 0.55 V), N = 24
    sc_uncovered("uncovered_reference_below_N16", 0, 0.85 * f0(31) * (1.0 - 1.5 * 0.15) / 16.0, 31);
    sc_uncovered("uncovered_reference_above_N24", 1, 1.15 * f0(0) * (1.0 + 1.5 * 0.15) / 24.0, 0);

    // -------------------------------------------------------------- 11: loss of lock and relock
    cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
    cycles(50);
    c0 = lock_falls;
    // one bad cycle (a phase step gives one): no loss
    @(posedge clk_ref); #10; core.e_dist_ps = 40.0;
    @(posedge clk_ref); #10; core.e_dist_ps = 0.0;
    cycles(20);
    ok = lk && locked && (lock_falls == c0);
    // held disturbance: the phase error stays beyond tolerance, the control frozen
    @(posedge clk_ref); #10; core.e_dist_ps = 100.0; core.dist_hold = 1'b1;
    c0 = cyc;
    for (int i = 0; i < 20 && locked; i++) @(posedge clk_ref);
    c1 = cyc - c0;
    apb_read(A_STATUS, d);
    ok = ok && !locked && d[1] && (c1 <= 10);
    cycles(40);
    core.e_dist_ps = 0.0; core.dist_hold = 1'b0;
    core.v = core.v + 0.03;                                    // the loop must pull back
    c0 = cyc;
    wait_locked(300, ok2);
    nc = cyc - c0;
    apb_read(A_STATUS, d);
    ok = ok && ok2 && d[1] && (n_trim == 1) && (dut.state == S_RUN);
    apb_write(A_STATUS, 8'h02);                                // clear lol
    apb_read(A_STATUS, d2);
    ok = ok && !d2[1] && d2[0];
    report("loss_of_lock_and_relock", ok,
           $sformatf("one bad cycle kept the flag; held error dropped it after %0d cycles, lol set; relock %0d cycles after the error went, no recalibration (trim runs %0d), lol cleared by write: status %02h then %02h",
                     c1, nc, n_trim, d, d2));

    // -------------------------------------------------------------- 12: loss, recalibration
    cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
    cycles(20);
    @(posedge clk_ref); #10; core.e_dist_ps = -100.0; core.dist_hold = 1'b1;
    for (int i = 0; i < 20 && locked; i++) @(posedge clk_ref);
    c0 = cyc;
    wait_not_state(S_RUN, 800, ok2);
    c1 = cyc - c0;
    core.e_dist_ps = 0.0; core.dist_hold = 1'b0;
    wait_locked(2000, lk);
    apb_read(A_STATUS, d);
    ok = ok2 && lk && (n_trim == 2) && d[1] && (c1 >= 500) && (c1 <= 530);
    report("loss_of_lock_auto_recalibration", ok,
           $sformatf("no relock: recalibration %0d cycles after the loss (RELOCK_CYC 512), trim runs %0d, locked again %0d, status %02h",
                     c1, n_trim, lk, d));

    // -------------------------------------------------------------- 13: loss, no auto recal
    cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
    apb_write(A_CTRL, C_EN | C_NORECAL);                       // no_recal = 1
    cycles(20);
    @(posedge clk_ref); #10; core.e_dist_ps = 100.0; core.dist_hold = 1'b1;
    cycles(700);
    ok = !locked && (dut.state == S_RUN) && (n_trim == 1);
    core.e_dist_ps = 0.0; core.dist_hold = 1'b0;
    wait_locked(300, ok2);
    report("loss_of_lock_wait_without_recal", ok && ok2,
           $sformatf("no_recal 1: 700 bad cycles left the sequencer in RUN (trim runs %0d), relock %0d", n_trim, ok2));

    // -------------------------------------------------------------- 14: every register field
    reset_all(250.0e6, 0.0);
    dump_regs(ra);
    ok = (ra == {48'h0, 8'h00, 8'h00, 8'h14, 8'h10, 8'h14, 8'h10, 8'h10, 8'h00, 8'h00, 8'h00});
    why = $sformatf("reset values %s;", ok ? "as the map" : "WRONG");
    apb_write(A_CTRL, 8'h1E); apb_read(A_CTRL, d);            // mode use_stored override no_recal
    ok2 = (d == 8'h1E);
    apb_write(A_CTRL, 8'h60); apb_read(A_CTRL, d);            // reserved bits only
    ok2 = ok2 && (d == 8'h00);
    apb_write(A_CTRL, C_OVR);
    apb_write(A_RTRIM, 8'h15); apb_write(A_BAND0, 8'h07); apb_write(A_ICP0, 8'h2A);
    apb_write(A_BAND1, 8'h1B); apb_write(A_ICP1, 8'h3F);
    dump_regs(rb);
    ok2 = ok2 && (rb[8*3 +: 8] == 8'h15) && (rb[8*4 +: 8] == 8'h07) && (rb[8*5 +: 8] == 8'h2A) &&
          (rb[8*6 +: 8] == 8'h1B) && (rb[8*7 +: 8] == 8'h3F) && (rb[8*1 +: 8] == 8'h00);
    why = {why, $sformatf(" CTRL and codes write/read %s;", ok2 ? "ok" : "WRONG")};
    ok = ok && ok2;
    apb_write(4'hB, 8'h55); apb_read(A_STATUS, d);            // sets bus_err
    apb_write(A_STATUS, 8'hED); apb_read(A_STATUS, d2);       // all but bit 4: no change
    ok2 = d[4] && d2[4];
    apb_write(A_STATUS, 8'h10); apb_read(A_STATUS, d2);       // clears bus_err
    ok2 = ok2 && !d2[4] && (d2 == 8'h00);
    why = {why, $sformatf(" bus_err set, kept, cleared by W1C %s;", ok2 ? "ok" : "WRONG")};
    ok = ok && ok2;
    apb_write(A_CTRL, C_EN | C_START); apb_read(A_CTRL, d);   // start reads 0
    apb_read(A_SEQ, d2);
    ok2 = (d == 8'h01) && (d2[3:0] != S_IDLE) && (d2[3:0] != S_RUN);
    why = {why, $sformatf(" start reads 0 and starts (CTRL %02h, state %0d);", d, d2[3:0])};
    ok = ok && ok2 && pready;
    apb_write(A_CTRL, 8'h00);
    report("registers_every_field", ok, why);

    // -------------------------------------------------------------- 15: manual override
    reset_all(250.0e6, 0.0);
    apb_write(A_CTRL, C_OVR);
    apb_write(A_RTRIM, 8'd12); apb_write(A_BAND0, 8'd13); apb_write(A_ICP0, 8'd26);
    apb_write(A_CTRL, C_OVR | C_EN);
    wait_locked(400, lk);
    ok = lk && (band == 5'd13) && (icp == 6'd26) && (rtrim == 5'd12) && (n_trim == 0) && (n_band == 0);
    apb_write(A_BAND0, 8'd12);
    apb_write(A_ICP0, 8'd30);
    cycles(2); #1;                                             // 2 cycles after the write edge
    ok = ok && (band == 5'd12) && (icp == 6'd30);
    apb_read(A_SEQ, d);
    ok = ok && !d[4];                                          // manual codes are not "valid"
    report("manual_code_override", ok,
           $sformatf("override: trim runs %0d, search runs %0d, rtrim %0d, lock %0d, live writes reach band %0d icp %0d, SEQ %02h",
                     n_trim, n_band, rtrim, lk, band, icp, d));

    // -------------------------------------------------------------- 16: unknown and read-only addresses
    reset_all(250.0e6, 0.0);
    dump_regs(ra);
    ok = 1'b1;
    for (int a = 0; a < 16; a++) begin
      if (a == 0 || a == 1 || (a >= 3 && a <= 7)) continue;
      apb_write(4'(a), 8'hFF);
      apb_read(A_STATUS, d);
      ok = ok && d[4];
      apb_write(A_STATUS, 8'h10);
    end
    dump_regs(rb);
    ok = ok && (ra == rb) && (rb[127:80] == 48'h0);
    report("bad_address_write", ok, "writes to SEQ, KDLO, KDHI and 0xA-0xF refused with bus_err, registers unchanged, 0xA-0xF read 0");

    // -------------------------------------------------------------- 17: out-of-range override
    reset_all(250.0e6, 0.0);
    apb_write(A_CTRL, C_OVR);
    ok = 1'b1;
    begin : range_cases
      logic [3:0] aa [0:5];
      logic [7:0] dd [0:5];
      aa[0] = A_BAND0; dd[0] = 8'd32;
      aa[1] = A_ICP0;  dd[1] = 8'd0;
      aa[2] = A_ICP0;  dd[2] = 8'd64;
      aa[3] = A_RTRIM; dd[3] = 8'd32;
      aa[4] = A_BAND1; dd[4] = 8'hFF;
      aa[5] = A_ICP1;  dd[5] = 8'hC1;
      for (int k = 0; k < 6; k++) begin
        apb_write(aa[k], dd[k]);
        apb_read(A_STATUS, d);
        ok = ok && d[4];
        apb_write(A_STATUS, 8'h10);
      end
    end
    dump_regs(rb);
    ok = ok && (rb[8*3 +: 8] == 8'h10) && (rb[8*4 +: 8] == 8'h10) && (rb[8*5 +: 8] == 8'h14) &&
         (rb[8*6 +: 8] == 8'h10) && (rb[8*7 +: 8] == 8'h14);
    apb_write(A_CTRL, 8'h00);                                  // override off
    apb_write(A_BAND0, 8'd5);
    apb_read(A_STATUS, d); apb_read(A_BAND0, d2);
    ok = ok && d[4] && (d2 == 8'h10);
    apb_write(A_STATUS, 8'h10);
    apb_write(A_CTRL, C_OVR | C_EN);                           // busy (BIAS) for 16 cycles
    apb_write(A_BAND0, 8'd5);
    apb_read(A_STATUS, d); apb_read(A_BAND0, d2);
    ok = ok && d[4] && (d2 == 8'h10);
    report("bad_override_out_of_range", ok,
           "band 32, icp 0, icp 64, rtrim 32, band 0xFF, icp 0xC1 refused; code write without override refused; code write while busy refused; each sets bus_err, codes unchanged");

    // -------------------------------------------------------------- 18: start while calibrating
    reset_all(250.0e6, 0.0);
    apb_write(A_CTRL, C_EN);
    wait_state(S_BAND, 200, ok2);
    cycles(30);
    apb_write(A_CTRL, C_EN | C_MODE | C_START);
    apb_read(A_CTRL, d); apb_read(A_STATUS, d2);
    wait_locked(2000, lk);
    ok = ok2 && (d == 8'h01) && d2[4] && d2[7] && lk && (n_trim == 1) && (n_band == 1) && (nsel == 1'b0);
    report("start_while_calibrating", ok,
           $sformatf("write refused whole (CTRL %02h), bus_err %0d, busy %0d, calibration went on to lock %0d in mode %0d, trim runs %0d, search runs %0d",
                     d, d2[4], d2[7], lk, nsel, n_trim, n_band));

    // -------------------------------------------------------------- 19: reset during calibration
    reset_all(250.0e6, 0.0);
    apb_write(A_CTRL, C_EN);
    wait_state(S_KDLO, 800, ok2);
    cycles(17);
    #(tref_ps / 3.0);
    rst_n = 1'b0;                                              // between edges
    #1;
    ok = ok2 && (band == 5'd16) && (icp == 6'd20) && (rtrim == 5'd16) && !nsel && !inj_en &&
         !bias_en && !fmid && !flo && !fhi && !cal_en && !div_rstb && !locked && !cal_fail &&
         pready && (dut.state == S_IDLE);
    cycles(3);
    #(tref_ps / 4.0);
    rst_n = 1'b1;
    t_rel = $realtime;
    clear_monitors();
    dump_regs(ra);
    ok = ok && (ra == {48'h0, 8'h00, 8'h00, 8'h14, 8'h10, 8'h14, 8'h10, 8'h10, 8'h00, 8'h00, 8'h00});
    apb_write(A_CTRL, C_EN);
    wait_locked(2000, lk);
    if (lk) check_cal(0, 250.0e6, 0.0, ok2, why); else begin ok2 = 0; why = "no lock"; end
    report("reset_during_calibration", ok && ok2,
           {"outputs and registers at reset values at once, then a cold start locks: ", why});

    // -------------------------------------------------------------- 20: disable during calibration
    cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
    apb_read(A_BAND0, d); b0 = d;
    apb_read(A_ICP0, d);  i0 = d;
    apb_write(A_CTRL, C_EN | C_START);
    wait_state(S_BAND, 100, ok2);
    cycles(100);
    apb_write(A_CTRL, 8'h00);                                  // enable 0
    cycles(2); #1;                                             // 2 cycles after the write edge
    ok = lk && ok2 && !bias_en && !cal_en && !fmid && !flo && !fhi && !inj_en && !div_rstb &&
         (dut.state == S_IDLE);
    apb_read(A_BAND0, d); b1 = d;
    apb_read(A_ICP0, d);  i1 = d;
    apb_read(A_SEQ, d2);
    ok = ok && (b1 == b0) && (i1 == i0) && d2[4];
    c0 = n_band;
    apb_write(A_CTRL, C_EN | C_STORED);             // stored codes: no search
    wait_locked(300, lk);
    ok = ok && lk && (n_band == c0) && (band == 5'(b0));
    report("disable_during_calibration", ok,
           $sformatf("enable 0 in the search: controls off in 2 cycles, stored codes kept (band %0d icp %0d, before %0d %0d, SEQ %02h), enable with use_stored locks without a search (lock %0d, search runs %0d then %0d)",
                     b1, i1, b0, i0, d2, lk, c0, n_band));

    // -------------------------------------------------------------- 21: mode written while busy
    reset_all(250.0e6, 0.0);
    apb_write(A_CTRL, C_EN);
    wait_state(S_BAND, 200, ok2);
    apb_write(A_CTRL, C_EN | C_MODE);
    apb_read(A_STATUS, d);
    wait_state(S_RUN, 2000, ok);
    wait_locked(2000, lk);
    if (lk) check_cal(1, 250.0e6, 0.0, ok2, why); else begin ok2 = 0; why = "no lock"; end
    ok = ok && ok2 && !d[4] && dut.valid0 && (n_band == 2);
    report("mode_written_while_calibrating", ok,
           {$sformatf("accepted (bus_err %0d), acted on after mode 0's calibration (search runs %0d): ", d[4], n_band), why});

    // -------------------------------------------------------------- 22: start without enable
    reset_all(250.0e6, 0.0);
    apb_write(A_CTRL, C_START);
    cycles(50);
    apb_read(A_STATUS, d);
    ok = d[4] && (dut.state == S_IDLE) && !bias_en && (n_trim == 0);
    report("start_without_enable", ok, $sformatf("start with enable 0: no sequence, bus_err %0d", d[4]));

    // -------------------------------------------------------------- 23: use_stored, codes not valid
    cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
    c0 = n_band;
    apb_write(A_CTRL, C_EN | C_STORED | C_MODE);
    wait_relocked(2000, ok2);
    if (ok2) check_cal(1, 250.0e6, 0.0, ok, why); else begin ok = 0; why = "no lock"; end
    report("use_stored_without_valid_codes", lk && ok && (n_band == c0 + 1),
           {"mode 1 had no valid codes: searched, then locked: ", why});

    // -------------------------------------------------------------- 24: start from RUN
    cold_start(1, 250.0e6, 0.08, 2000, lk, t_us, nc);
    apb_write(A_CTRL, C_EN | C_MODE | C_START);
    cycles(4);
    lk = lk && !locked;
    wait_locked(2000, ok2);
    apb_read(A_STATUS, d);
    if (ok2) check_cal(1, 250.0e6, 0.08, ok, why); else begin ok = 0; why = "no lock"; end
    report("start_calibration_from_run", lk && ok2 && ok && !d[1] && (n_trim == 2),
           {$sformatf("recalibrated (trim runs %0d), flag dropped without lol (%0d): ", n_trim, d[1]), why});

    // -------------------------------------------------------------- 25: trim at its range ends
    begin : trim_ends
      bit okt;
      logic [7:0] s1, s2;
      cold_start(0, 250.0e6, -0.40, 2000, lk, t_us, nc);
      if (lk) check_cal(0, 250.0e6, -0.40, ok, why); else begin ok = 0; why = "no lock"; end
      apb_read(A_STATUS, s1);
      okt = ok && (rtrim == 5'd31) && s1[6];
      cold_start(0, 250.0e6, 0.90, 2000, lk, t_us, nc);
      if (lk) check_cal(0, 250.0e6, 0.90, ok, why); else begin ok = 0; why = "no lock"; end
      apb_read(A_STATUS, s2);
      okt = okt && ok && (rtrim == 5'd0) && s2[6];
      cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
      apb_read(A_STATUS, s1);
      okt = okt && lk && !s1[6];
      report("trim_at_range_ends", okt,
             $sformatf("replica 40 %% short: trim 31, 90 %% long: trim 0, trim_end set in both and clear at mid (status %02h then %02h)", s2, s1));
    end

    // -------------------------------------------------------------- 26: pump code over its range
    begin : pump_range
      bit okp;
      int q1, q2, q3;
      string w1, w2, w3;
      // S 0.3 /V: c_hi - c_lo small, code clamped to 63 (band 0 counts 81.5 at mid, no band
      // counts KEEP: a band that did would hold 80 above its flo count); S 4 and 6 /V: small codes
      reset_all(250.0e6, 0.0);
      rst_n = 1'b0;
      core.s_gain = 0.3;
      core.f_ref_hz = f0(0) * 80.0 / 81.5 / 16.0; fref_now = core.f_ref_hz;
      tref_ps = 1.0e12 / core.f_ref_hz;
      cycles(2); rst_n = 1'b1; clear_monitors();
      apb_write(A_CTRL, C_EN);
      wait_locked(2000, lk);
      if (lk) check_cal(0, core.f_ref_hz, 0.0, ok, w1); else begin ok = 0; w1 = "no lock"; end
      q1 = icp;
      okp = ok && (q1 == 63);
      reset_all(250.0e6, 0.0);
      rst_n = 1'b0; core.s_gain = 4.0; cycles(2); rst_n = 1'b1; clear_monitors();
      apb_write(A_CTRL, C_EN);
      wait_locked(2000, lk);
      if (lk) check_cal(0, 250.0e6, 0.0, ok, w2); else begin ok = 0; w2 = "no lock"; end
      q2 = icp;
      okp = okp && ok;
      reset_all(250.0e6, 0.0);
      rst_n = 1'b0; core.s_gain = 6.0; cycles(2); rst_n = 1'b1; clear_monitors();
      apb_write(A_CTRL, C_EN | C_MODE);
      wait_locked(2000, lk);
      if (lk) check_cal(1, 250.0e6, 0.0, ok, w3); else begin ok = 0; w3 = "no lock"; end
      q3 = icp;
      okp = okp && ok;
      report("pump_code_range", okp,
             $sformatf("S 0.3 /V: %s S 4 /V: %s S 6 /V: %s", w1, w2, w3));
    end

    // -------------------------------------------------------------- 27: loss criterion
    begin : loss_rule
      bit okl;
      int f0c;
      cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
      cycles(50);
      f0c = lock_falls;
      @(posedge clk_ref); #10; core.e_dist_ps = 40.0;          // 3 bad cycles in a row
      cycles(3); #10; core.e_dist_ps = 0.0;
      cycles(40);
      okl = lk && locked && (lock_falls == f0c);
      for (int k = 0; k < 12; k++) begin                       // then one in two bad
        @(posedge clk_ref); #10; core.e_dist_ps = 40.0;
        @(posedge clk_ref); #10; core.e_dist_ps = 0.0;
      end
      cycles(4);
      okl = okl && !locked && (lock_falls == f0c + 1);
      wait_locked(300, ok2);
      report("loss_of_lock_criterion", okl && ok2,
             $sformatf("3 bad cycles in a row keep the flag; one in two bad drops it (falls %0d); relock %0d", lock_falls - f0c, ok2));
    end

    // -------------------------------------------------------------- 28-30: stopped comparisons
    sc_stopped("stopped_comparisons_divider_stalled", 0);
    sc_stopped("stopped_comparisons_injection_off", 1);
    sc_stopped("stopped_comparisons_flags_stuck_0", 2);

    // -------------------------------------------------------------- 31: sense change at the clock edge
    // The lock sense's change moved onto the logic's rising clock edge: sense_dly_ps = Tref with the
    // pattern -20, +20, -20, ... ps (core_standin.sv), so the changes fall 20 ps before and 20 ps
    // after a rising edge in turn (a rising-edge sample would see two changes, then none). From
    // reset, a cold start (N = 16) with the checks of 2, then 600 cycles: the flag held, lol clear.
    // Premises: the changes' offsets from the nearest rising edge (-20 and +20 ps, both seen) and a
    // comparison in each of the 600 cycles.
    begin : sense_edge
      bit oke;
      int f0c, nc0, nc1;
      reset_all(250.0e6, 0.0);
      core.sense_dly_ps = tref_ps;
      core.sense_jit_ps = 20.0;
      off_min = 1.0e9; off_max = -1.0e9; n_changes = 0; edge_mon = 1'b1;
      apb_write(A_CTRL, C_EN);
      wait_locked(2000, lk);
      if (lk) check_cal(0, 250.0e6, 0.0, ok, why); else begin ok = 0; why = "no lock flag in 2000 cycles;"; end
      f0c = lock_falls;
      nc0 = core.n_cmp;
      cycles(600);
      nc1 = core.n_cmp - nc0;
      edge_mon = 1'b0;
      apb_read(A_STATUS, d);
      oke = ok && locked && (lock_falls == f0c) && !d[1] && (nc1 >= 599) && (nc1 <= 600) &&
            (absr(off_min + 20.0) < 0.01) && (absr(off_max - 20.0) < 0.01);
      report("lock_sense_change_at_clock_edge", oke,
             $sformatf("ld_cmp changed %0d times, %.1f to %.1f ps from the nearest rising clock edge; lock %0d, then over 600 cycles (%0d comparisons) flag falls %0d, status %02h; %s",
                       n_changes, off_min, off_max, lk, nc1, lock_falls - f0c, d, why));
    end

    // -------------------------------------------------------------- 32: one bad cycle in six
    // In lock (cold start, N = 16), 100 times: one comparison flagged (a 40 ps disturbance for one
    // cycle), then five good ones: 600 cycles at a bad share of one in six, under the criterion's
    // one in five. The flag must hold, lol clear. Premises: the stand-in flagged 100 comparisons,
    // and the detector saw 100 bad cycles while locked, its leaky count reaching LOSS_BAD.
    begin : bad_in_six
      bit okb;
      int f0c, nf0, nbad, bmax;
      cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
      cycles(50);
      f0c = lock_falls;
      nf0 = core.n_flagged;
      nbad = 0; bmax = 0;
      fork
        begin : watch
          forever begin
            @(posedge clk_ref);
            if (dut.u_lock.locked && dut.u_lock.bad) nbad = nbad + 1;
            if (dut.u_lock.bucket > bmax) bmax = dut.u_lock.bucket;
          end
        end
        begin
          for (int k = 0; k < 100; k++) begin
            @(posedge clk_ref); #10; core.e_dist_ps = 40.0;
            @(posedge clk_ref); #10; core.e_dist_ps = 0.0;
            cycles(4);
          end
          cycles(8);
          disable watch;
        end
      join
      apb_read(A_STATUS, d);
      okb = lk && locked && (lock_falls == f0c) && !d[1] && (core.n_flagged - nf0 == 100) &&
            (nbad == 100) && (bmax == 4);
      report("loss_of_lock_one_bad_cycle_in_six", okb,
             $sformatf("600 cycles, %0d comparisons flagged, %0d bad cycles seen while locked, leaky count up to %0d: flag falls %0d, locked %0d, status %02h",
                       core.n_flagged - nf0, nbad, bmax, lock_falls - f0c, locked, d));
    end

    // -------------------------------------------------------------- 33: manual write clears valid
    // Both modes calibrated (valid0 = valid1 = 1), then with override each of BAND0, ICP0, BAND1,
    // ICP1 written once in RUN (register map, SEQ: a valid bit is cleared by a manual write of
    // its mode's band or pump code): its mode's valid bit reads 0, the other mode's 1, the register
    // the written value; between writes a calibration of that mode (start, or a mode change without
    // use_stored) sets the bit again. Last, with BAND1 written and override off, a mode change to
    // N = 24 with use_stored must search (its codes are not valid), lock with the checks of 2 and
    // set valid1 again.
    begin : valid_after_write
      bit okv, okw;
      int nb0;
      string wv;
      logic [7:0] sq;
      cold_start(0, 250.0e6, 0.0, 2000, lk, t_us, nc);
      apb_write(A_CTRL, C_EN | C_MODE);                        // mode 1 searched: valid1
      wait_relocked(2000, ok2);
      apb_read(A_SEQ, sq);
      okv = lk && ok2 && sq[4] && sq[5];
      wv = $sformatf("both calibrated: SEQ %02h;", sq);
      man_write(C_EN | C_MODE, A_ICP1, 8'd21, 1, "ICP1", okw, wv);     // active mode 1
      apb_write(A_CTRL, C_EN | C_MODE | C_START);              // recalibrate mode 1
      wait_relocked(2000, ok2);
      okv = okv && okw && ok2;
      man_write(C_EN | C_MODE, A_BAND0, 8'd14, 0, "BAND0", okw, wv);   // mode 0, not active
      apb_write(A_CTRL, C_EN);                                 // mode 0 searched again
      wait_relocked(2000, ok2);
      okv = okv && okw && ok2;
      man_write(C_EN, A_ICP0, 8'd25, 0, "ICP0", okw, wv);              // active mode 0
      apb_write(A_CTRL, C_EN | C_START);                       // recalibrate mode 0
      wait_relocked(2000, ok2);
      okv = okv && okw && ok2;
      man_write(C_EN, A_BAND1, 8'd3, 1, "BAND1", okw, wv);             // mode 1, not active
      okv = okv && okw;
      // the manual code is not used as a calibrated one
      apb_write(A_CTRL, C_EN);                                 // override off
      nb0 = n_band;
      apb_write(A_CTRL, C_EN | C_STORED | C_MODE);
      wait_relocked(2000, ok2);
      if (ok2) check_cal(1, 250.0e6, 0.0, ok, why); else begin ok = 0; why = "no lock;"; end
      apb_read(A_SEQ, sq);
      okv = okv && ok2 && ok && (n_band == nb0 + 1) && sq[5];
      report("manual_code_write_clears_valid", okv,
             {wv, $sformatf(" then use_stored to N 24: search runs %0d, lock %0d, SEQ %02h: ", n_band - nb0, ok2, sq), why});
    end

    // The structural check (scenario synchronisers_in_netlist) is not here: benches/logic/syncs.py
    // runs it on the synthesised netlist beside this simulation, and check_cases.py numbers its
    // line after these.
    $display("tb counts: failures %0d, cases %0d", failures, cases);
    $finish;
  end
endmodule
