// rotrak_pump: the pump-code datapath of the sequencer (rotrak_seq), serial: one add (or compare
// and subtract) a cycle, no multiplier array. Rule (docs/registers.md, "Calibration steps"):
//   d = chi - clo, Q = d^2 - 8 (chi + clo - 2 cmid) (cmid - TARGET), clamped to d^2/4 .. 4 d^2,
//   code = the largest k in 0..63 with (2k - 1)^2 (M0 + rtrim)^2 Q <= 4 KX^2.
// The same integers as a single-cycle form of the rule, in other steps (for integers x, y > 0
// and z: x y <= z exactly when x <= floor(z / y)):
//   - pre (pre_go, in KDHI while c_hi is counted; clo, cmid and rtrim are fixed by then):
//     m^2 = (M0 + rtrim)^2 by shift-add (MW cycles); L = floor(4 KX^2 / m^2) by restoring
//     division (QW cycles); G = 16 (cmid - clo)(cmid - TARGET) by shift-add on |cmid - TARGET|
//     (W cycles).
//   - calc (calc_go, in CALC): with chi + clo - 2 cmid = d - 2 (cmid - clo),
//     Q = G + d (d - 8 (cmid - TARGET)) and d^2 by shift-add on the bits of d (W cycles, both at
//     once);
//     the clamp (1 cycle); X = floor(L / Q) by restoring division on the same subtractor (XW
//     cycles; X >= 2^XW, Q = 0 included, gives 63: (2 x 63 - 1)^2 < 2^XW); then a 6-step SAR on k,
//     (2k - 1)^2 <= X, that updates u^2 (u = 2k - 1) by adds: with b the bit under trial,
//     (u + 2b)^2 = u^2 + 4b u + 4b^2 (6 cycles).
// calc_go after a finished pre: done 32 cycles later (calc_go's cycle, W = 10 product steps, the
// clamp, 14 division steps, 6 SAR steps); a calc_go that comes before the pre has finished waits
// for it. Inputs must hold from pre_go (clo, cmid, rtrim) and calc_go (chi) until done; chi > clo.
`timescale 1ns / 1ps
module rotrak_pump #(
  parameter int W      = 10,      // count width
  parameter int TARGET = 160,     // count of lock (rotrak_seq: KD_CYC, the pump's scale)
  parameter int KX     = 87600,   // pump code constant (rotrak_seq: PUMP_KX)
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
  localparam int XW   = 14;           // bits of X that matter: (2 x 63 - 1)^2 = 15625 < 2^14
  localparam int RW   = (QCW > MMW) ? QCW : MMW;   // division remainder (below the divisor)
  localparam int SW   = XW + 2;       // signed SAR sums: u^2 < 2^14, |4 b u| < 2^12

  typedef enum logic [3:0] {
    P_IDLE = 4'd0, P_MM = 4'd1, P_DIV = 4'd2, P_G = 4'd3, P_READY = 4'd4, P_MUL = 4'd5,
    P_XDIV = 4'd6, P_SAR = 4'd7, P_DONE = 4'd8
  } ph_t;

  ph_t                   ph;
  logic [4:0]            n;       // steps left in the phase, minus one
  logic                  pend;    // calc_go came before the pre had finished
  logic                  clamp;   // P_MUL is over: the clamp cycle
  logic                  big;     // X >= 2^XW
  logic [W-1:0]          mr;      // multiplier, shifted right
  logic signed [AW-1:0]  ma;      // multiplicand of acq, shifted left
  logic [DW-1:0]         md;      // multiplicand of acd, shifted left
  logic signed [AW-1:0]  acq;     // G, then Q, then the clamped Q (the divisor of X)
  logic [DW-1:0]         acd;     // m^2 (the divisor of L), then d^2
  logic [RW-1:0]         rem;     // division remainder
  logic [QW-1:0]         lq;      // quotient L; then L's low bits out and X's bits in
  logic [XW-1:0]         sa;      // u^2
  logic signed [SW-1:0]  sb;      // 4 b u
  logic [5:0]            q;

  // operands (combinational)
  logic [MW-1:0]         m;
  logic                  mneg;    // cmid < TARGET
  logic [W-1:0]          mabs;    // |cmid - TARGET|
  logic signed [W+1:0]   e_s;     // (cmid - clo), sign of (cmid - TARGET) folded in
  logic signed [W+4:0]   dm8;     // d - 8 (cmid - TARGET)
  logic [W-1:0]          dd;      // d = chi - clo
  logic [RW:0]           r2;      // remainder with the next dividend bit
  logic [RW:0]           dsor;    // divisor: m^2 (P_DIV) or the clamped Q (P_XDIV)
  logic [RW+1:0]         dif;     // r2 - dsor, with its borrow
  logic                  dge;     // r2 >= dsor: the quotient bit
  logic [DW+1:0]         qlo, qhi;
  logic [QCW-1:0]        qc;      // clamped Q
  logic [SW-1:0]         cb;      // 4 b^2 of the bit under trial
  logic signed [SW-1:0]  st;      // u^2 with the bit under trial
  assign m    = MW'(M0) + MW'(rtrim);
  assign mneg = (cmid < W'(TARGET));
  assign mabs = mneg ? (W'(TARGET) - cmid) : (cmid - W'(TARGET));
  assign e_s  = mneg ? ($signed({2'b00, clo}) - $signed({2'b00, cmid}))
                     : ($signed({2'b00, cmid}) - $signed({2'b00, clo}));
  assign dd   = chi - clo;
  assign dm8  = $signed({5'b00000, dd}) - ($signed({5'b00000, cmid}) <<< 3) +
                $signed((W+5)'(8 * TARGET));
  assign r2   = {rem, (ph == P_DIV) ? LIM[6'(n)] : lq[QW-1]};
  assign dsor = (ph == P_DIV) ? (RW+1)'(acd) : (RW+1)'(acq[QCW-1:0]);
  assign dif  = {1'b0, r2} - {1'b0, dsor};
  assign dge  = !dif[RW+1];
  assign qlo  = (DW+2)'(acd >> 2);
  assign qhi  = {acd, 2'b00};
  always_comb begin
    if (acq < $signed({{(AW-DW-2){1'b0}}, qlo}))      qc = QCW'(qlo);
    else if (acq > $signed({{(AW-DW-2){1'b0}}, qhi})) qc = QCW'(qhi);
    else                                              qc = QCW'(acq);
  end
  assign cb   = SW'(1) << (2 * n + 2);
  assign st   = $signed({2'b00, sa}) + sb + $signed(cb);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph    <= P_IDLE;
      n     <= '0;
      pend  <= 1'b0;
      clamp <= 1'b0;
      big   <= 1'b0;
      mr    <= '0;
      ma    <= '0;
      md    <= '0;
      acq   <= '0;
      acd   <= '0;
      rem   <= '0;
      lq    <= '0;
      sa    <= '0;
      sb    <= '0;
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
          else begin                     // L = floor(4 KX^2 / m^2)
            ph  <= P_DIV;
            n   <= 5'(QW - 1);
            rem <= RW'(LIM >> QW);       // below M0^2 <= m^2: the quotient has QW bits
            lq  <= '0;
          end
        end
        P_DIV, P_XDIV: begin             // restoring division, one quotient bit a cycle
          rem <= dge ? RW'(dif) : RW'(r2);
          lq  <= {lq[QW-2:0], dge};
          if (n != 5'd0) n <= n - 5'd1;
          else if (ph == P_DIV) begin    // G = 16 (cmid - clo)(cmid - TARGET), on |cmid - TARGET|
            ph  <= P_G;
            n   <= 5'(W - 1);
            mr  <= mabs;
            ma  <= {{(AW-W-6){e_s[W+1]}}, e_s, 4'b0000};
            acq <= '0;
          end else begin                 // SAR start: k = 0, u = -1
            ph  <= P_SAR;
            n   <= 5'd5;
            q   <= '0;
            sa  <= XW'(1);
            sb  <= -(SW'(1) << 7);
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
          if (calc_go || pend) begin     // Q = G + d (d - 8 (cmid - TARGET)), d^2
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
          end else begin                 // clamp; X = floor(L / Q): L's top bits first
            ph  <= P_XDIV;
            n   <= 5'(XW - 1);
            acq <= AW'(qc);
            big <= ((RW+1)'(lq >> XW) >= (RW+1)'(qc));
            rem <= RW'(lq >> XW);
            lq  <= {lq[XW-1:0], (QW-XW)'(0)};
          end
        end
        P_SAR: begin                     // keep the bit while (2k - 1)^2 <= X
          if (big || (st <= $signed({2'b00, lq[XW-1:0]}))) begin
            sa   <= XW'(st);
            sb   <= (sb >>> 1) + $signed(cb);
            q[3'(n)] <= 1'b1;              // n = 5..0 in the SAR
          end else begin
            sb   <= sb >>> 1;
          end
          if (n != 5'd0) n <= n - 5'd1;
          else           ph <= P_DONE;
        end
        default: ;                       // P_IDLE, P_DONE: hold
      endcase
    end
  end

  assign done = (ph == P_DONE);
  assign code = q;
endmodule
