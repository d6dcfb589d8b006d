// rotrak_sync: two-flop synchroniser for signals that reach the reference domain asynchronously
// (cal_q, the div counter's gray value; ld_up, ld_dn, ld_cmp after their falling-edge capture in
// rotrak_lockdet). W bits, each bit on its own; a bus passed through it must change one bit at a
// time (gray code).
`timescale 1ns / 1ps
module rotrak_sync #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] s1;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
  end
endmodule
