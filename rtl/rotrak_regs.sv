// rotrak_regs: register block on an APB-style bus (psel penable pwrite paddr[3:0] pwdata[7:0]
// prdata[7:0] pready), zero wait states. The map, each field's reset value and the answer to
// each bad input are in docs/registers.md ("Register map", "Bad input and the logic's answer").
// A write takes effect at the clk rising edge where psel & penable & pwrite; prdata is
// combinational from paddr while psel (0 otherwise); reads have no side effects.
// The stored codes live in rotrak_codes: this block only range-checks code writes and passes
// the accepted ones on as one-cycle strobes.
`timescale 1ns / 1ps
module rotrak_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  // CTRL fields
  output logic       enable,
  output logic       mode,
  output logic       use_stored,
  output logic       override,
  output logic       no_recal,
  output logic       start_pulse,
  // accepted code writes
  output logic       wr_rtrim,
  output logic       wr_band0,
  output logic       wr_icp0,
  output logic       wr_band1,
  output logic       wr_icp1,
  output logic [5:0] wr_data,
  // status and read-back
  input  logic       locked,
  input  logic       lol_event,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       active_mode,
  input  logic       trim_end,
  input  logic       busy,
  input  logic [3:0] state,
  input  logic       valid0,
  input  logic       valid1,
  input  logic [4:0] rtrim,
  input  logic [4:0] band0,
  input  logic [5:0] icp0,
  input  logic [4:0] band1,
  input  logic [5:0] icp1,
  input  logic [7:0] kdlo,
  input  logic [7:0] kdhi
);
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_STATUS = 4'h1;
  localparam logic [3:0] A_SEQ    = 4'h2;
  localparam logic [3:0] A_RTRIM  = 4'h3;
  localparam logic [3:0] A_BAND0  = 4'h4;
  localparam logic [3:0] A_ICP0   = 4'h5;
  localparam logic [3:0] A_BAND1  = 4'h6;
  localparam logic [3:0] A_ICP1   = 4'h7;
  localparam logic [3:0] A_KDLO   = 4'h8;
  localparam logic [3:0] A_KDHI   = 4'h9;

  assign pready = 1'b1;

  logic wr;
  assign wr = psel & penable & pwrite;

  // Acceptance of each write (combinational), see docs/registers.md "Bad input".
  logic band_ok, icp_ok, code_ok, ctrl_ok;
  assign band_ok = (pwdata[7:5] == 3'd0);                          // 0..31
  assign icp_ok  = (pwdata[7:6] == 2'd0) && (pwdata[5:0] != 6'd0); // 1..63
  assign code_ok = override && !busy;
  assign ctrl_ok = !(pwdata[7] && busy);                           // no start while busy

  logic acc_rtrim, acc_band0, acc_icp0, acc_band1, acc_icp1, acc_ctrl, acc_status;
  always_comb begin
    acc_ctrl   = 1'b0;
    acc_status = 1'b0;
    acc_rtrim  = 1'b0;
    acc_band0  = 1'b0;
    acc_icp0   = 1'b0;
    acc_band1  = 1'b0;
    acc_icp1   = 1'b0;
    unique case (paddr)
      A_CTRL:   acc_ctrl   = ctrl_ok;
      A_STATUS: acc_status = 1'b1;
      A_RTRIM:  acc_rtrim  = code_ok && band_ok;
      A_BAND0:  acc_band0  = code_ok && band_ok;
      A_ICP0:   acc_icp0   = code_ok && icp_ok;
      A_BAND1:  acc_band1  = code_ok && band_ok;
      A_ICP1:   acc_icp1   = code_ok && icp_ok;
      default:  ;  // SEQ, KDLO, KDHI (read-only) and 0xA-0xF (unmapped): refused
    endcase
  end

  // A refused write, or a start written together with enable = 0.
  logic werr;
  assign werr = wr && !(acc_ctrl || acc_status || acc_rtrim || acc_band0 || acc_icp0 ||
                        acc_band1 || acc_icp1)
              || (wr && acc_ctrl && pwdata[7] && !pwdata[0]);

  logic lol, bus_err;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      mode        <= 1'b0;
      use_stored  <= 1'b0;
      override    <= 1'b0;
      no_recal    <= 1'b0;
      start_pulse <= 1'b0;
      lol         <= 1'b0;
      bus_err     <= 1'b0;
      wr_rtrim    <= 1'b0;
      wr_band0    <= 1'b0;
      wr_icp0     <= 1'b0;
      wr_band1    <= 1'b0;
      wr_icp1     <= 1'b0;
      wr_data     <= '0;
    end else begin
      start_pulse <= 1'b0;
      wr_rtrim    <= wr && acc_rtrim;
      wr_band0    <= wr && acc_band0;
      wr_icp0     <= wr && acc_icp0;
      wr_band1    <= wr && acc_band1;
      wr_icp1     <= wr && acc_icp1;
      if (wr) wr_data <= pwdata[5:0];
      if (wr && acc_ctrl) begin
        enable      <= pwdata[0];
        mode        <= pwdata[1];
        use_stored  <= pwdata[2];
        override    <= pwdata[3];
        no_recal    <= pwdata[4];
        start_pulse <= pwdata[7] && pwdata[0];
      end
      // sticky bits: an event in the same cycle as the clearing write wins
      if (lol_event)                              lol <= 1'b1;
      else if (wr && acc_status && pwdata[1])     lol <= 1'b0;
      if (werr)                                   bus_err <= 1'b1;
      else if (wr && acc_status && pwdata[4])     bus_err <= 1'b0;
    end
  end

  always_comb begin
    prdata = 8'h00;
    if (psel) begin
      unique case (paddr)
        A_CTRL:   prdata = {3'b000, no_recal, override, use_stored, mode, enable};
        A_STATUS: prdata = {busy, trim_end, active_mode, bus_err, cal_fail, cal_done, lol, locked};
        A_SEQ:    prdata = {2'b00, valid1, valid0, state};
        A_RTRIM:  prdata = {3'b000, rtrim};
        A_BAND0:  prdata = {3'b000, band0};
        A_ICP0:   prdata = {2'b00, icp0};
        A_BAND1:  prdata = {3'b000, band1};
        A_ICP1:   prdata = {2'b00, icp1};
        A_KDLO:   prdata = kdlo;
        A_KDHI:   prdata = kdhi;
        default:  prdata = 8'h00;
      endcase
    end
  end
endmodule
