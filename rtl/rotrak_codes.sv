// rotrak_codes: stored codes. One band and one pump code for each mode (0: N = 16, 1: N = 24),
// each with a valid bit (set when a calibration of that mode stores its codes, cleared by a manual
// write of that mode's band or pump code), and one filter trim shared by both modes (the filter's
// RC does not depend on N).
// Writers: the register block (manual override; only writes it has accepted, already range
// checked) and the sequencer (commit_trim at the end of the trim, commit_codes at the end of a
// successful calibration). The two never write in the same cycle: the register block refuses code
// writes while the sequencer is busy, and the sequencer commits only while busy.
`timescale 1ns / 1ps
module rotrak_codes (
  input  logic       clk,
  input  logic       rst_n,
  // accepted bus writes
  input  logic       wr_rtrim,
  input  logic       wr_band0,
  input  logic       wr_icp0,
  input  logic       wr_band1,
  input  logic       wr_icp1,
  input  logic [5:0] wr_data,
  // sequencer
  input  logic       commit_trim,
  input  logic [4:0] trim_val,
  input  logic       commit_codes,
  input  logic       commit_mode,
  input  logic [4:0] band_val,
  input  logic [5:0] icp_val,
  // stored
  output logic [4:0] rtrim,
  output logic [4:0] band0,
  output logic [5:0] icp0,
  output logic [4:0] band1,
  output logic [5:0] icp1,
  output logic       valid0,
  output logic       valid1
);
  localparam logic [4:0] RTRIM_RST = 5'd16;  // mid trim
  localparam logic [4:0] BAND_RST  = 5'd16;  // mid band
  localparam logic [5:0] ICP_RST   = 6'd20;  // 10 uA, about half the design value near 40

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rtrim  <= RTRIM_RST;
      band0  <= BAND_RST;
      icp0   <= ICP_RST;
      band1  <= BAND_RST;
      icp1   <= ICP_RST;
      valid0 <= 1'b0;
      valid1 <= 1'b0;
    end else begin
      if (commit_trim)   rtrim <= trim_val;
      else if (wr_rtrim) rtrim <= wr_data[4:0];

      if (commit_codes && !commit_mode) begin
        band0  <= band_val;
        icp0   <= icp_val;
        valid0 <= 1'b1;
      end else begin
        if (wr_band0) band0 <= wr_data[4:0];
        if (wr_icp0)  icp0  <= wr_data;
        if (wr_band0 || wr_icp0) valid0 <= 1'b0;
      end

      if (commit_codes && commit_mode) begin
        band1  <= band_val;
        icp1   <= icp_val;
        valid1 <= 1'b1;
      end else begin
        if (wr_band1) band1 <= wr_data[4:0];
        if (wr_icp1)  icp1  <= wr_data;
        if (wr_band1 || wr_icp1) valid1 <= 1'b0;
      end
    end
  end
endmodule
