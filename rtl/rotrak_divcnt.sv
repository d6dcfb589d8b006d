// rotrak_divcnt: counts rising edges of div (the ring divided by N, asynchronous to clk_ref, up to
// about 1 GHz) in div's own clock domain.
//   div domain: en_ref (a flop output of the reference domain) passes a two-flop synchroniser
//     clocked by div; while its output is 1 a W-bit counter counts, kept as binary and as gray
//     code (both registers updated on the same edge, so the gray register changes one bit an edge).
//   reference domain: the gray register passes a two-flop synchroniser and is turned back into
//     binary (registered). clk_ref never samples div itself.
// The enable's two-edge delay through the div-side synchroniser is the same at start and stop, so
// a window of en_ref counts the div rising edges inside it. The sequencer reads the count only
// after the counter has stopped (en_ref low for DRAIN cycles) and takes the difference with a
// snapshot taken while stopped, so the counter is never cleared.
// The div-domain flops reset asynchronously with rst_n at once and are released through a reset
// synchroniser clocked by div (rst_d1, rst_div_n: released on div's second rising edge after
// rst_n rises), so the release of the counter's flops is timed against div like any other path;
// the synchroniser's own flops take rst_n's release asynchronously (the flow's constraints name
// them). While the ring is off, div is still and the counter stays reset, as it should.
`timescale 1ns / 1ps
module rotrak_divcnt #(
  parameter int W = 10
) (
  input  logic         clk_ref,
  input  logic         rst_n,
  input  logic         div,
  input  logic         en_ref,
  output logic [W-1:0] count
);
  logic         en_d1, en_d2;
  logic [W-1:0] bin, gray;
  logic [W-1:0] bin_nx;

  assign bin_nx = bin + 1'b1;

  logic         rst_d1, rst_div_n;
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      rst_d1    <= 1'b0;
      rst_div_n <= 1'b0;
    end else begin
      rst_d1    <= 1'b1;
      rst_div_n <= rst_d1;
    end
  end

  always_ff @(posedge div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      en_d1 <= 1'b0;
      en_d2 <= 1'b0;
      bin   <= '0;
      gray  <= '0;
    end else begin
      en_d1 <= en_ref;
      en_d2 <= en_d1;
      if (en_d2) begin
        bin  <= bin_nx;
        gray <= bin_nx ^ (bin_nx >> 1);
      end
    end
  end

  logic [W-1:0] gray_s;
  rotrak_sync #(.W(W)) u_sync (.clk(clk_ref), .rst_n(rst_n), .d(gray), .q(gray_s));

  logic [W-1:0] bin_s;
  always_comb begin
    bin_s[W-1] = gray_s[W-1];
    for (int i = W - 2; i >= 0; i--) bin_s[i] = bin_s[i+1] ^ gray_s[i];
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else        count <= bin_s;
  end
endmodule
