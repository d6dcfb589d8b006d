// rotrak_ctrl: the logic top of rotrak, synthesisable SystemVerilog clocked by the reference.
// Port list as fixed by the session's interfaces ("Logic top"). It joins the register block
// (rotrak_regs), the stored codes (rotrak_codes), the sequencer (rotrak_seq), the lock detector
// (rotrak_lockdet) and the div counter (rotrak_divcnt, the only logic clocked by div).
// Asynchronous inputs: div (a clock of its own) and cal_q (through a two-flop synchroniser);
// ld_up, ld_dn and ld_cmp change at a known time after the reference edge and are captured on
// clk_ref's falling edge, then pass a two-flop synchroniser (rotrak_lockdet). Register map,
// behaviour and the timing the flow must hold: "rotrak logic: register map, sequencer and
// start-up timing".
`timescale 1ns / 1ps
module rotrak_ctrl (
  input  logic       clk_ref, rst_n,
  input  logic       psel, penable, pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  input  logic       div,            // ring / N, asynchronous
  input  logic       ld_up, ld_dn,   // lock-sense flags (see above)
  input  logic       ld_cmp,         // lock-sense comparison sign: one change a comparison made
  input  logic       cal_q,          // RC replica comparator
  output logic [4:0] band,
  output logic [5:0] icp,
  output logic [4:0] rtrim,
  output logic       nsel, inj_en, bias_en, fmid, flo, fhi, cal_en, div_rstb,
  output logic       locked, cal_fail);

  localparam int W = 10;

  logic       enable, mode, use_stored, override, no_recal, start_pulse;
  logic       wr_rtrim, wr_band0, wr_icp0, wr_band1, wr_icp1;
  logic [5:0] wr_data;
  logic       lol_event, relock_timeout, cal_done, active_mode, trim_end, busy;
  logic [3:0] state;
  logic       valid0, valid1;
  logic [4:0] rtrim_st, band0, band1;
  logic [5:0] icp0, icp1;
  logic [7:0] kdlo, kdhi;
  logic       commit_trim, commit_codes, commit_mode;
  logic [4:0] trim_val, band_val;
  logic [5:0] icp_val;
  logic       cnt_en;
  logic [W-1:0] cnt;

  rotrak_regs u_regs (
    .clk(clk_ref), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .enable(enable), .mode(mode), .use_stored(use_stored), .override(override),
    .no_recal(no_recal), .start_pulse(start_pulse),
    .wr_rtrim(wr_rtrim), .wr_band0(wr_band0), .wr_icp0(wr_icp0), .wr_band1(wr_band1),
    .wr_icp1(wr_icp1), .wr_data(wr_data),
    .locked(locked), .lol_event(lol_event), .cal_done(cal_done), .cal_fail(cal_fail),
    .active_mode(active_mode), .trim_end(trim_end), .busy(busy), .state(state),
    .valid0(valid0), .valid1(valid1), .rtrim(rtrim_st), .band0(band0), .icp0(icp0),
    .band1(band1), .icp1(icp1), .kdlo(kdlo), .kdhi(kdhi));

  rotrak_codes u_codes (
    .clk(clk_ref), .rst_n(rst_n),
    .wr_rtrim(wr_rtrim), .wr_band0(wr_band0), .wr_icp0(wr_icp0), .wr_band1(wr_band1),
    .wr_icp1(wr_icp1), .wr_data(wr_data),
    .commit_trim(commit_trim), .trim_val(trim_val),
    .commit_codes(commit_codes), .commit_mode(commit_mode), .band_val(band_val),
    .icp_val(icp_val),
    .rtrim(rtrim_st), .band0(band0), .icp0(icp0), .band1(band1), .icp1(icp1),
    .valid0(valid0), .valid1(valid1));

  rotrak_divcnt #(.W(W)) u_cnt (
    .clk_ref(clk_ref), .rst_n(rst_n), .div(div), .en_ref(cnt_en), .count(cnt));

  rotrak_lockdet u_lock (
    .clk(clk_ref), .rst_n(rst_n), .run(inj_en), .ld_up(ld_up), .ld_dn(ld_dn),
    .ld_cmp(ld_cmp),
    .locked(locked), .lol_event(lol_event), .relock_timeout(relock_timeout));

  rotrak_seq #(.W(W)) u_seq (
    .clk(clk_ref), .rst_n(rst_n),
    .enable(enable), .req_mode(mode), .use_stored(use_stored), .override(override),
    .no_recal(no_recal), .start_pulse(start_pulse),
    .cal_q(cal_q), .cnt(cnt), .cnt_en(cnt_en),
    .relock_timeout(relock_timeout),
    .valid0(valid0), .valid1(valid1), .band0(band0), .icp0(icp0), .band1(band1), .icp1(icp1),
    .rtrim_st(rtrim_st),
    .commit_trim(commit_trim), .trim_val(trim_val), .commit_codes(commit_codes),
    .commit_mode(commit_mode), .band_val(band_val), .icp_val(icp_val),
    .state(state), .busy(busy), .cal_done(cal_done), .cal_fail(cal_fail),
    .active_mode(active_mode), .trim_end(trim_end), .kdlo(kdlo), .kdhi(kdhi),
    .band(band), .icp(icp), .rtrim(rtrim), .nsel(nsel), .inj_en(inj_en), .bias_en(bias_en),
    .fmid(fmid), .flo(flo), .fhi(fhi), .cal_en(cal_en), .div_rstb(div_rstb));
endmodule
