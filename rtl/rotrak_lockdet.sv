// rotrak_lockdet: lock and loss-of-lock detection from the lock-sense flags.
// ld_up / ld_dn (1 = the reference led / lagged by more than the tolerance in the last injection)
// and ld_cmp (the comparison sign: lock_sense changes its level once in every injection whose
// comparison was made). A cycle is good when both flags are 0 AND ld_cmp changed since the cycle
// before; any other cycle is bad, so a loop whose comparisons stop (no select window: divider
// stalled, injection off; a sense that no longer clocks) cannot be counted into lock by flags
// left at 0.
// Sampling: lock_sense changes its flags 71 to 183 ps and ld_cmp 155 to 336 ps after the
// reference's rising edge at refbuf's refc (its block bench, four corners, both loads), and
// clk_ref's rising edge at these flops is that edge plus the clock tree, so a rising-edge sample
// can land on the change; with jitter one sample then comes before a change and the next after
// the following one, two samples read the same ld_cmp and the cycle counts as bad. So each input
// is captured on clk_ref's FALLING edge, half a period from its change (the window the flow must
// hold: "rotrak logic: register map, sequencer and start-up timing", "Timing the flow must
// hold"), then passes the two-flop synchroniser on the rising edge as before. The capture flop
// resolves for half a period and the synchroniser behind it for a full one, so a capture that
// ever goes metastable is at least as safe as before, and the synchronised value still comes two
// rising edges after a change. ld_up and ld_dn are levels, wrong in an early or late sample only
// in a cycle where they change; but there a lone bad cycle can be lost or counted twice, and they
// would be paired with another comparison than ld_cmp's, so they take the same capture: each
// synchronised sample holds one comparison's three values.
// While run = 1 (the sequencer's RUN state, i.e. inj_en):
//   - the first BLANK_CYC cycles are ignored (stale flags in the synchronisers);
//   - unlocked: LOCK_RUN good cycles in a row set locked;
//   - locked: a leaky count adds LOSS_BAD for a bad cycle and takes 1 for a good one; reaching
//     LOSS_LEVEL drops locked and pulses lol_event; the run of good cycles starts again (relock);
//   - after a loss, RELOCK_CYC cycles without relock pulse relock_timeout once.
// run = 0 clears everything (no lol_event: leaving RUN is not a loss of lock).
`timescale 1ns / 1ps
module rotrak_lockdet #(
  parameter int LOCK_RUN   = 32,
  parameter int BLANK_CYC  = 4,
  parameter int LOSS_BAD   = 4,
  parameter int LOSS_LEVEL = 16,
  parameter int RELOCK_CYC = 512
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic ld_up,
  input  logic ld_dn,
  input  logic ld_cmp,
  output logic locked,
  output logic lol_event,
  output logic relock_timeout
);
  // falling-edge captures (see above), one flop an input, nothing else on their outputs
  logic up_f, dn_f, cmp_f;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_f <= 1'b0;
      dn_f <= 1'b0;
    end else begin
      up_f <= ld_up;
      dn_f <= ld_dn;
    end
  end
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_f <= 1'b0;
    else        cmp_f <= ld_cmp;
  end
  logic up_s, dn_s, cmp_s, cmp_d, bad;
  rotrak_sync #(.W(1)) u_up (.clk(clk), .rst_n(rst_n), .d(up_f), .q(up_s));
  rotrak_sync #(.W(1)) u_dn (.clk(clk), .rst_n(rst_n), .d(dn_f), .q(dn_s));
  rotrak_sync #(.W(1)) u_cmp (.clk(clk), .rst_n(rst_n), .d(cmp_f), .q(cmp_s));
  // cmp_d: the synchronised sign one cycle before; no change in a cycle = no comparison = bad
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_d <= 1'b0;
    else        cmp_d <= cmp_s;
  end
  assign bad = up_s | dn_s | (cmp_s == cmp_d);

  logic [5:0] good;      // run of good cycles, up to LOCK_RUN - 1
  logic [4:0] bucket;    // leaky count of bad cycles while locked, below LOSS_LEVEL
  logic [2:0] blank;
  logic       armed;     // a loss happened and no relock yet
  logic [9:0] relock_cnt;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked         <= 1'b0;
      lol_event      <= 1'b0;
      relock_timeout <= 1'b0;
      good           <= '0;
      bucket         <= '0;
      blank          <= 3'(BLANK_CYC);
      armed          <= 1'b0;
      relock_cnt     <= '0;
    end else if (!run) begin
      locked         <= 1'b0;
      lol_event      <= 1'b0;
      relock_timeout <= 1'b0;
      good           <= '0;
      bucket         <= '0;
      blank          <= 3'(BLANK_CYC);
      armed          <= 1'b0;
      relock_cnt     <= '0;
    end else begin
      lol_event      <= 1'b0;
      relock_timeout <= 1'b0;
      if (blank != 3'd0) begin
        blank <= blank - 3'd1;
      end else if (!locked) begin
        if (bad) begin
          good <= '0;
        end else if (good == 6'(LOCK_RUN - 1)) begin
          locked <= 1'b1;
          good   <= '0;
          bucket <= '0;
          armed  <= 1'b0;
        end else begin
          good <= good + 6'd1;
        end
        if (armed) begin
          if (relock_cnt == 10'(RELOCK_CYC - 1)) begin
            relock_timeout <= 1'b1;
            armed          <= 1'b0;
          end else begin
            relock_cnt <= relock_cnt + 10'd1;
          end
        end
      end else begin
        if (bad) begin
          if (6'(bucket) + 6'(LOSS_BAD) >= 6'(LOSS_LEVEL)) begin
            locked     <= 1'b0;
            lol_event  <= 1'b1;
            bucket     <= '0;
            good       <= '0;
            armed      <= 1'b1;
            relock_cnt <= '0;
          end else begin
            bucket <= bucket + 5'(LOSS_BAD);
          end
        end else if (bucket != 5'd0) begin
          bucket <= bucket - 5'd1;
        end
      end
    end
  end
endmodule
