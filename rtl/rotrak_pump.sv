// rotrak_pump: the pump-code datapath of the sequencer (rotrak_seq), serial: one add (or compare
// and subtract) a cycle, no multiplier array. Rule (docs/registers.md, "Calibration steps"):
//   d = chi - clo, Q = d^2 - 8 (chi + clo - 2 cmid) (cmid - 80), clamped to d^2/4 .. 4 d^2,
//   code = the largest k in 0..63 with (2k - 1)^2 (M0 + rtrim)^2 Q <= 4 KX^2.
// The same integers as a single-cycle form of the rule, in other steps:
//   - pre (pre_go, in KDHI while c_hi is counted; clo, cmid and rtrim are fixed by then):
//     m^2 = (M0 + rtrim)^2 by shift-add (MW cycles); L = floor(4 KX^2 / m^2) by restoring
//     division (QW cycles; for an integer x, x m^2 <= 4 KX^2 exactly when x <= L);
//     G = 16 (cmid - clo)(cmid - 80) by shift-add on |cmid - 80| (W cycles).
//   - calc (calc_go, in CALC): with chi + clo - 2 cmid = d - 2 (cmid - clo),
//     Q = G + d (d - 8 (cmid - 80)) and d^2 by shift-add on the bits of d (W cycles, both at once);
//     the clamp (1 cycle); then a 6-step SAR on k that updates u^2 Q (u = 2k - 1) by shifts and
//     adds: with b the bit under trial, (u + 2b)^2 Q = u^2 Q + 4b uQ + 4b^2 Q (6 cycles).
// calc_go after a finished pre: done 18 cycles later (calc_go's cycle, W = 10 products, the clamp,
// 6 SAR steps); a calc_go that comes before the pre has finished waits for it.
// Inputs must hold from pre_go (clo, cmid, rtrim) and calc_go (chi) until done; chi > clo.
`timescale 1ns / 1ps
module rotrak_pump #(
  parameter int W      = 10,      // count width
  parameter int TARGET = 80,      // count of lock
  parameter int KX     = 43800,   // pump code constant
  parameter int M0     = 60       // trim fold
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         pre_go,    // one cycle: clo, cmid, rtrim valid
  input  logic         calc_go,   // one cycle: chi valid
  input  logic [W-1:0] clo,
  input  logic [W-1:0] cmid,
  input  logic [W-1:0] chi,
  input  logic [4:0]   rtrim,
  output logic         done,      // code valid, until the next pre_go or calc_go
  output logic [5:0]   code       // 0..63 (0: even 1 is too large)
);
  localparam int MW   = $clog2(M0 + 32);                      // m = M0 + rtrim
  localparam int MMW  = 2 * MW;                               // m^2
  localparam logic [63:0] LIM = 64'(4) * 64'(KX) * 64'(KX);   // 4 KX^2
  localparam int QW   = $clog2(LIM / 64'(M0 * M0) + 64'(1));  // bits of L (largest at rtrim 0)
  localparam int AW   = 2 * W + 7;    // signed: G, Q before the clamp (|Q| < 2^25 at W = 10)
  localparam int DW   = 2 * W;        // d^2; also holds m^2 (MMW <= DW)
  localparam int QCW  = 2 * W + 2;    // clamped Q <= 4 d^2 < 2^(2W+2)
  localparam int SCW  = QCW + 12;     // 4 b^2 Q, b <= 32
  localparam int SW   = QCW + 15;     // signed SAR sums: |4 b u Q| < 2^12 Q, |u^2 Q| < 2^14 Q
  localparam int SAW  = (QCW > QW) ? QCW : QW;   // u^2 Q: Q at the start, then at most L

  typedef enum logic [2:0] {
    P_IDLE = 3'd0, P_MM = 3'd1, P_DIV = 3'd2, P_G = 3'd3, P_READY = 3'd4, P_MUL = 3'd5,
    P_SAR = 3'd6, P_DONE = 3'd7
  } ph_t;

  ph_t                   ph;
  logic [4:0]            n;       // steps left in the phase, minus one
  logic                  pend;    // calc_go came before the pre had finished
  logic                  clamp;   // P_MUL is over: the clamp cycle
  logic [W-1:0]          mr;      // multiplier, shifted right
  logic signed [AW-1:0]  ma;      // multiplicand of acq, shifted left
  logic [DW-1:0]         md;      // multiplicand of acd, shifted left
  logic signed [AW-1:0]  acq;     // G, then Q
  logic [DW-1:0]         acd;     // m^2, then d^2
  logic [MMW-1:0]        rem;     // division remainder
  logic [QW-1:0]         lq;      // L
  logic [SAW-1:0]        sa;      // u^2 Q
  logic signed [SW-1:0]  sb;      // 4 b u Q
  logic [SCW-1:0]        sc;      // 4 b^2 Q
  logic [5:0]            q;

  // operands (combinational)
  logic [MW-1:0]         m;
  logic                  mneg;    // cmid < 80
  logic [W-1:0]          mabs;    // |cmid - 80|
  logic signed [W+1:0]   e_s;     // (cmid - clo), sign of (cmid - 80) folded in
  logic signed [W+4:0]   dm8;     // d - 8 (cmid - 80)
  logic [W-1:0]          dd;      // d = chi - clo
  logic [MMW:0]          r2;      // remainder with the next dividend bit
  logic [DW+1:0]         qlo, qhi;
  logic [QCW-1:0]        qc;      // clamped Q
  logic signed [SW-1:0]  st;      // u^2 Q with the bit under trial
  assign m    = MW'(M0) + MW'(rtrim);
  assign mneg = (cmid < W'(TARGET));
  assign mabs = mneg ? (W'(TARGET) - cmid) : (cmid - W'(TARGET));
  assign e_s  = mneg ? ($signed({2'b00, clo}) - $signed({2'b00, cmid}))
                     : ($signed({2'b00, cmid}) - $signed({2'b00, clo}));
  assign dd   = chi - clo;
  assign dm8  = $signed({5'b00000, dd}) - ($signed({5'b00000, cmid}) <<< 3) +
                $signed((W+5)'(8 * TARGET));
  assign r2   = {rem, LIM[n]};
  assign qlo  = (DW+2)'(acd >> 2);
  assign qhi  = {acd, 2'b00};
  always_comb begin
    if (acq < $signed({{(AW-DW-2){1'b0}}, qlo}))      qc = QCW'(qlo);
    else if (acq > $signed({{(AW-DW-2){1'b0}}, qhi})) qc = QCW'(qhi);
    else                                              qc = QCW'(acq);
  end
  assign st   = $signed(SW'(sa)) + sb + $signed(SW'(sc));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph    <= P_IDLE;
      n     <= '0;
      pend  <= 1'b0;
      clamp <= 1'b0;
      mr    <= '0;
      ma    <= '0;
      md    <= '0;
      acq   <= '0;
      acd   <= '0;
      rem   <= '0;
      lq    <= '0;
      sa    <= '0;
      sb    <= '0;
      sc    <= '0;
      q     <= '0;
    end else if (pre_go || (calc_go && (ph == P_IDLE || ph == P_DONE))) begin
      // pre: m^2 by shift-add
      ph    <= P_MM;
      n     <= 5'(MW - 1);
      pend  <= calc_go;
      mr    <= W'(m);
      md    <= DW'(m);
      acd   <= '0;
    end else begin
      if (calc_go) pend <= 1'b1;
      unique case (ph)
        P_MM: begin
          if (mr[0]) acd <= acd + md;
          md <= md << 1;
          mr <= mr >> 1;
          if (n != 5'd0) n <= n - 5'd1;
          else begin
            ph  <= P_DIV;
            n   <= 5'(QW - 1);
            rem <= MMW'(LIM >> QW);    // below M0^2 <= m^2: the quotient has QW bits
            lq  <= '0;
          end
        end
        P_DIV: begin
          if (DW'(r2) >= acd) begin
            rem <= MMW'(DW'(r2) - acd);
            lq  <= {lq[QW-2:0], 1'b1};
          end else begin
            rem <= MMW'(r2);
            lq  <= {lq[QW-2:0], 1'b0};
          end
          if (n != 5'd0) n <= n - 5'd1;
          else begin                   // G = 16 (cmid - clo)(cmid - 80), on |cmid - 80|
            ph  <= P_G;
            n   <= 5'(W - 1);
            mr  <= mabs;
            ma  <= {{(AW-W-6){e_s[W+1]}}, e_s, 4'b0000};
            acq <= '0;
          end
        end
        P_G: begin
          if (mr[0]) acq <= acq + ma;
          ma <= ma <<< 1;
          mr <= mr >> 1;
          if (n != 5'd0) n <= n - 5'd1;
          else           ph <= P_READY;
        end
        P_READY: begin
          if (calc_go || pend) begin    // Q = G + d (d - 8 (cmid - 80)), d^2
            ph    <= P_MUL;
            n     <= 5'(W - 1);
            pend  <= 1'b0;
            clamp <= 1'b0;
            mr    <= dd;
            ma    <= {{(AW-W-5){dm8[W+4]}}, dm8};
            md    <= DW'(dd);
            acd   <= '0;
          end
        end
        P_MUL: begin
          if (!clamp) begin
            if (mr[0]) begin
              acq <= acq + ma;
              acd <= acd + md;
            end
            ma <= ma <<< 1;
            md <= md << 1;
            mr <= mr >> 1;
            if (n != 5'd0) n <= n - 5'd1;
            else           clamp <= 1'b1;
          end else begin                // clamp; SAR start: k = 0, u = -1
            ph <= P_SAR;
            n  <= 5'd5;
            q  <= '0;
            sa <= SAW'(qc);
            sb <= -($signed(SW'(qc)) <<< 7);
            sc <= SCW'(qc) << 12;
          end
        end
        P_SAR: begin
          if (st <= $signed(SW'(lq))) begin
            sa   <= SAW'(st);
            sb   <= (sb >>> 1) + $signed(SW'(sc));
            q[n] <= 1'b1;
          end else begin
            sb   <= sb >>> 1;
          end
          sc <= sc >> 2;
          if (n != 5'd0) n <= n - 5'd1;
          else           ph <= P_DONE;
        end
        default: ;                      // P_IDLE, P_DONE: hold
      endcase
    end
  end

  assign done = (ph == P_DONE);
  assign code = q;
endmodule
