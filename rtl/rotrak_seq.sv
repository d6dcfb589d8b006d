// rotrak_seq: the sequencer. IDLE -> BIAS -> TRIM (5-bit SAR on rtrim with cal_q) -> BAND (binary
// band search, div counted over 80 reference cycles a step, then a sixth count at the result over
// 160) -> KDLO, KDHI (counts at flo over 160 cycles and at fhi over 80) -> CALC (pump code in
// integer arithmetic, serial: rotrak_pump)
// -> PRESET (fmid, codes, divider held) -> RUN (release, lock detection); FAIL when the target lies
// outside the chosen band's forced reach. The states, what starts and leaves each one and the
// cycle budget are in docs/registers.md ("Sequencer states", "Calibration steps", "Start-up
// timing").
// All analog controls are registered decodes of the state (one cycle after it), so they never
// glitch. The count enable to the div domain (cnt_en) is a flop that is high for exactly
// COUNT_CYC cycles a count (KD_CYC for the sixth count and KDLO's).
// Stored codes are committed (combinational strobes to rotrak_codes) at the edge that leaves TRIM
// and CALC, so the code outputs go from the trial values straight to the stored ones.
`timescale 1ns / 1ps
module rotrak_seq #(
  parameter int W            = 10,   // div counter width (counts up to 1023 in 80 cycles)
  parameter int BIAS_CYC     = 16,   // bias start-up wait
  parameter int TRIM_WARM    = 4,    // replica warm-up before the first trim decision
  parameter int TRIM_BIT     = 7,    // cycles a trim bit: 2 replica + 2 synchroniser + 1 output + 2
  parameter int SETTLE_FORCE = 8,    // settling after a forcing or divider change, before a count
  parameter int SETTLE_BAND  = 4,    // settling after a band change, before a count
  parameter int COUNT_CYC    = 80,   // count window (interfaces: 80 reference cycles)
  parameter int KD_CYC       = 160,  // window of the two counts the pump code is most sensitive
                                     // to (c_mid, c_lo): a count is within one of its real value,
                                     // so twice the window halves their share of the code's error
                                     // (docs/registers.md, "Calibration steps")
  parameter int DRAIN        = 13,   // after the window: enable falls through, value crosses back
  parameter int PRESET_CYC   = 6,    // forcing to mid before release
  parameter int KEEP_CNT     = 85,   // a band step keeps its bit at a count of at least this at
                                     // fmid: the lock then lies 6.25 % to one band step below
                                     // fmid, low in the band, where the tuning curve still has
                                     // reach above it for the ring's slowing from 0 to 105 C
                                     // (docs/architecture.md, "Band choice over temperature")
  parameter int PUMP_KX      = 87600, // pump code constant (docs/registers.md, "Calibration steps")
  parameter int PUMP_M0      = 60     // pump code's trim fold: divides by (PUMP_M0 + rtrim)
) (
  input  logic         clk,
  input  logic         rst_n,
  // control fields
  input  logic         enable,
  input  logic         req_mode,
  input  logic         use_stored,
  input  logic         override,
  input  logic         no_recal,
  input  logic         start_pulse,
  // analog decisions
  input  logic         cal_q,            // asynchronous: synchronised here
  input  logic [W-1:0] cnt,              // div count, reference domain (rotrak_divcnt)
  output logic         cnt_en,
  input  logic         relock_timeout,
  // stored codes
  input  logic         valid0,
  input  logic         valid1,
  input  logic [4:0]   band0,
  input  logic [5:0]   icp0,
  input  logic [4:0]   band1,
  input  logic [5:0]   icp1,
  input  logic [4:0]   rtrim_st,
  output logic         commit_trim,
  output logic [4:0]   trim_val,
  output logic         commit_codes,
  output logic         commit_mode,
  output logic [4:0]   band_val,
  output logic [5:0]   icp_val,
  // status
  output logic [3:0]   state,
  output logic         busy,
  output logic         cal_done,
  output logic         cal_fail,
  output logic         active_mode,
  output logic         trim_end,
  output logic [7:0]   kdlo,
  output logic [7:0]   kdhi,
  // analog controls (registered)
  output logic [4:0]   band,
  output logic [5:0]   icp,
  output logic [4:0]   rtrim,
  output logic         nsel,
  output logic         inj_en,
  output logic         bias_en,
  output logic         fmid,
  output logic         flo,
  output logic         fhi,
  output logic         cal_en,
  output logic         div_rstb
);
  typedef enum logic [3:0] {
    S_IDLE   = 4'd0,
    S_BIAS   = 4'd1,
    S_TRIM   = 4'd2,
    S_BAND   = 4'd3,
    S_KDLO   = 4'd4,
    S_KDHI   = 4'd5,
    S_CALC   = 4'd6,
    S_PRESET = 4'd7,
    S_RUN    = 4'd8,
    S_FAIL   = 4'd9
  } st_t;

  typedef enum logic [1:0] {M_SETTLE = 2'd0, M_COUNT = 2'd1, M_DRAIN = 2'd2} mph_t;

  localparam logic [W-1:0] TARGET = W'(COUNT_CYC);      // count at exactly N x f_ref
  localparam logic [W-1:0] KD_TARGET = W'(KD_CYC);      // the same over KD_CYC cycles
  localparam logic [W-1:0] KEEP   = W'(KEEP_CNT);       // a band step keeps its bit at >= 85

  st_t         st;
  mph_t        mph;
  logic [7:0]  timer;
  logic [2:0]  idx;          // bit under trial (TRIM, BAND)
  logic [4:0]  trial;        // code under trial (TRIM, BAND)
  logic [4:0]  bres;         // band search result
  logic [W-1:0] snap, clo, chi;
  logic        skip;         // BIAS goes to PRESET (codes not calibrated)
  logic        act_mode;

  // Pump code (docs/registers.md, "Calibration steps"): the count's slope where the loop
  // operates, from the parabola through the three counts (clo at flo and cmid at fmid over 160
  // cycles, chi at fhi over 80 and doubled, the chosen band), taken at the count of lock (160):
  //   Q = (chi - clo)^2 - 8 (chi + clo - 2 cmid) (cmid - 160)  (= (2 c')^2, c' the slope a half span)
  //   clamped to d^2 / 4 .. 4 d^2 (d = chi - clo: the slope within 0.5 to 2 times the secant's),
  // then icp = round(KX / ((M0 + rtrim) sqrt(Q))), clamped to 1..63. The trim code rises with the
  // passives' 1 / (R C) (the RC calibration), and the pump's step (beta-multiplier bias) and the
  // integrator's gain (1 / C) rise with it: dividing by (M0 + rtrim) takes that out (M0 = 60:
  // the code moves 1/72 a trim step at code 12, the sensitivity the model runs measured between
  // ss and ff; docs/failures/model-bandwidth-corners.md, attempt 2).
  // Exact integers, serial (rotrak_pump): the part without chi runs in KDHI while chi is counted
  // (pump_pre in KDHI's first cycle), the rest in CALC (pump_go in CALC's first cycle; CALC ends
  // when the code is done, 33 cycles).
  logic [W-1:0]       cmid;             // count at fmid, the chosen band (the search's extra step)
  logic               midc;             // the band search's extra count at its result is running
  logic               pump_pre, pump_go, pump_done;
  logic [5:0]         pcode;
  // c_lo and c_mid are counted over KD_CYC cycles, c_hi over COUNT_CYC: the pump works on the
  // KD_CYC scale, c_hi doubled (KD_CYC = 2 COUNT_CYC)
  logic [W-1:0] chi2;
  assign chi2 = (chi > W'((1 << (W - 1)) - 1)) ? '1 : (chi << 1);   // saturates
  rotrak_pump #(.W(W), .TARGET(KD_CYC), .KX(PUMP_KX), .M0(PUMP_M0)) u_pump (
    .clk(clk), .rst_n(rst_n), .pre_go(pump_pre), .calc_go(pump_go),
    .clo(clo), .cmid(cmid), .chi(chi2), .rtrim(rtrim_st), .done(pump_done), .code(pcode));

  logic cal_q_s;
  rotrak_sync #(.W(1)) u_calq (.clk(clk), .rst_n(rst_n), .d(cal_q), .q(cal_q_s));

  logic [W-1:0] meas;
  assign meas = cnt - snap;   // modulo 2^W: the counter is never cleared

  logic valid_req;
  assign valid_req = req_mode ? valid1 : valid0;

  logic meas_done;
  assign meas_done = (mph == M_DRAIN) && (timer == 8'd0);

  logic [4:0] bitm;           // one-hot of idx
  assign bitm = 5'd1 << idx;

  // Commits to the stored codes happen at the edge that leaves TRIM (trim) and CALC (band and pump
  // code), so the code outputs go from the trial values straight to the stored ones.
  assign trim_val     = cal_q_s ? trial : (trial & ~bitm);
  assign commit_trim  = enable && (st == S_TRIM) && (timer == 8'd0) && (idx == 3'd0);
  assign commit_codes = enable && (st == S_CALC) && !pump_go && pump_done;
  assign commit_mode  = act_mode;
  assign band_val     = bres;
  assign icp_val      = (pcode == 6'd0) ? 6'd1 : pcode;

  function automatic logic [7:0] sat8(input logic [W-1:0] v);
    return (v > W'(255)) ? 8'hFF : v[7:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st           <= S_IDLE;
      mph          <= M_SETTLE;
      timer        <= '0;
      idx          <= '0;
      trial        <= '0;
      bres         <= '0;
      snap         <= '0;
      clo          <= '0;
      chi          <= '0;
      skip         <= 1'b0;
      act_mode     <= 1'b0;
      cnt_en       <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      trim_end     <= 1'b0;
      cmid         <= '0;
      midc         <= 1'b0;
      pump_pre     <= 1'b0;
      pump_go      <= 1'b0;
    end else begin
      pump_pre <= 1'b0;
      pump_go  <= 1'b0;
      if (!enable) begin
        // Stop at once. Codes were stored only at the end of their steps: nothing half-set.
        st     <= S_IDLE;
        mph    <= M_SETTLE;
        cnt_en <= 1'b0;
        midc   <= 1'b0;
      end else begin
        case (st)
          S_IDLE: begin
            act_mode <= req_mode;
            skip     <= override | (use_stored & valid_req & ~start_pulse);
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            st       <= S_BIAS;
            timer    <= 8'(BIAS_CYC - 1);
          end

          S_BIAS: begin
            if (timer != 8'd0) timer <= timer - 8'd1;
            else if (skip) begin
              st       <= S_PRESET;
              timer    <= 8'(PRESET_CYC - 1);
              cal_done <= 1'b1;
            end else begin
              st    <= S_TRIM;
              trial <= 5'b10000;
              idx   <= 3'd4;
              timer <= 8'(TRIM_WARM + TRIM_BIT - 1);
            end
          end

          S_TRIM: begin
            if (timer != 8'd0) timer <= timer - 8'd1;
            else begin
              // cal_q = 1: the replica is too short, a larger code is needed: keep the bit
              if (idx == 3'd0) begin
                trim_end <= (trim_val == 5'd0) || (trim_val == 5'd31);
                st    <= S_BAND;
                trial <= 5'b10000;
                idx   <= 3'd4;
                midc  <= 1'b0;
                mph   <= M_SETTLE;
                timer <= 8'(SETTLE_FORCE - 1);
              end else begin
                trial <= trim_val | (bitm >> 1);
                idx   <= idx - 3'd1;
                timer <= 8'(TRIM_BIT - 1);
              end
            end
          end

          S_BAND, S_KDLO, S_KDHI: begin
            unique case (mph)
              M_SETTLE: begin
                if (timer != 8'd0) timer <= timer - 8'd1;
                else begin
                  snap   <= cnt;               // counter stopped: stable
                  cnt_en <= 1'b1;
                  mph    <= M_COUNT;
                  timer  <= (midc || (st == S_KDLO)) ? 8'(KD_CYC - 1) : 8'(COUNT_CYC - 1);
                end
              end
              M_COUNT: begin
                if (timer != 8'd0) timer <= timer - 8'd1;
                else begin
                  cnt_en <= 1'b0;
                  mph    <= M_DRAIN;
                  timer  <= 8'(DRAIN - 1);
                end
              end
              default: begin // M_DRAIN
                if (!meas_done) timer <= timer - 8'd1;
                else begin
                  mph <= M_SETTLE;
                  if (st == S_BAND) begin
                    // keep the bit when the trial band is not slower than the target
                    if (midc) begin
                      // the extra count: the chosen band at fmid
                      cmid  <= meas;
                      midc  <= 1'b0;
                      st    <= S_KDLO;
                      timer <= 8'(SETTLE_FORCE - 1);
                    end else if (idx == 3'd0) begin
                      // the search's result, then one more count at it (fmid stays on)
                      bres  <= (meas >= KEEP) ? trial : (trial & ~bitm);
                      trial <= (meas >= KEEP) ? trial : (trial & ~bitm);
                      midc  <= 1'b1;
                      timer <= 8'(SETTLE_BAND - 1);
                    end else begin
                      trial <= ((meas >= KEEP) ? trial : (trial & ~bitm)) | (bitm >> 1);
                      idx   <= idx - 3'd1;
                      timer <= 8'(SETTLE_BAND - 1);
                    end
                  end else if (st == S_KDLO) begin
                    clo      <= meas;
                    st       <= S_KDHI;
                    timer    <= 8'(SETTLE_FORCE - 1);
                    pump_pre <= 1'b1;
                  end else begin
                    chi <= meas;
                    if ((clo <= KD_TARGET) && (meas >= TARGET) &&
                        (({1'b0, meas} << 1) > {1'b0, clo})) begin
                      st      <= S_CALC;
                      pump_go <= 1'b1;
                    end else begin
                      st       <= S_FAIL;
                      cal_fail <= 1'b1;
                      cal_done <= 1'b1;
                    end
                  end
                end
              end
            endcase
          end

          S_CALC: begin
            if (!pump_go && pump_done) begin                // code stored, then preset
              st           <= S_PRESET;
              timer        <= 8'(PRESET_CYC - 1);
              cal_done     <= 1'b1;
            end
          end

          S_PRESET: begin
            if (timer != 8'd0) timer <= timer - 8'd1;
            else               st <= S_RUN;
          end

          S_RUN, S_FAIL: begin
            if (start_pulse) begin
              act_mode <= req_mode;   // a start calibrates the requested mode
              cal_done <= 1'b0;
              cal_fail <= 1'b0;
              if (override) begin
                st       <= S_PRESET;
                timer    <= 8'(PRESET_CYC - 1);
                cal_done <= 1'b1;
              end else begin
                st    <= S_TRIM;
                trial <= 5'b10000;
                idx   <= 3'd4;
                timer <= 8'(TRIM_WARM + TRIM_BIT - 1);
              end
            end else if (req_mode != act_mode) begin
              act_mode <= req_mode;
              cal_fail <= 1'b0;
              if (override || (use_stored && valid_req)) begin
                st       <= S_PRESET;
                timer    <= 8'(PRESET_CYC - 1);
                cal_done <= 1'b1;
              end else begin
                st       <= S_BAND;
                cal_done <= 1'b0;
                trial    <= 5'b10000;
                idx      <= 3'd4;
                midc     <= 1'b0;
                mph      <= M_SETTLE;
                timer    <= 8'(SETTLE_FORCE - 1);
              end
            end else if ((st == S_RUN) && relock_timeout && !no_recal) begin
              cal_done <= 1'b0;
              if (override) begin
                st       <= S_PRESET;
                timer    <= 8'(PRESET_CYC - 1);
                cal_done <= 1'b1;
              end else begin
                st    <= S_TRIM;
                trial <= 5'b10000;
                idx   <= 3'd4;
                timer <= 8'(TRIM_WARM + TRIM_BIT - 1);
              end
            end
          end

          default: st <= S_IDLE;   // no other code is reachable; return to a defined state
        endcase
      end
    end
  end

  // ---- registered analog controls (decode of the state, one cycle later) ----
  logic       n_bias, n_cal, n_fmid, n_flo, n_fhi, n_inj, n_divr;
  logic [4:0] n_band, n_rtrim;
  logic [5:0] n_icp;
  always_comb begin
    n_bias  = (st != S_IDLE);
    n_cal   = (st == S_TRIM);
    n_fmid  = (st == S_BIAS) || (st == S_TRIM) || (st == S_BAND) || (st == S_CALC) ||
              (st == S_PRESET) || (st == S_FAIL);
    n_flo   = (st == S_KDLO);
    n_fhi   = (st == S_KDHI);
    n_inj   = (st == S_RUN);
    n_divr  = (st == S_BAND) || (st == S_KDLO) || (st == S_KDHI) || (st == S_CALC) ||
              (st == S_RUN) || (st == S_FAIL);
    n_icp   = act_mode ? icp1 : icp0;
    if (st == S_BAND)
      n_band = trial;
    else if ((st == S_KDLO) || (st == S_KDHI) || (st == S_CALC) || (st == S_FAIL))
      n_band = bres;
    else
      n_band = act_mode ? band1 : band0;
    n_rtrim = (st == S_TRIM) ? trial : rtrim_st;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      cal_en   <= 1'b0;
      fmid     <= 1'b0;
      flo      <= 1'b0;
      fhi      <= 1'b0;
      inj_en   <= 1'b0;
      div_rstb <= 1'b0;
      nsel     <= 1'b0;
      band     <= 5'd16;   // the stored codes' reset values (rotrak_codes)
      icp      <= 6'd20;
      rtrim    <= 5'd16;
    end else begin
      bias_en  <= n_bias;
      cal_en   <= n_cal;
      fmid     <= n_fmid;
      flo      <= n_flo;
      fhi      <= n_fhi;
      inj_en   <= n_inj;
      div_rstb <= n_divr;
      nsel     <= act_mode;
      band     <= n_band;
      icp      <= n_icp;
      rtrim    <= n_rtrim;
    end
  end

  assign state       = st;
  assign busy        = (st != S_IDLE) && (st != S_RUN) && (st != S_FAIL);
  assign active_mode = act_mode;
  assign kdlo        = sat8(clo);
  assign kdhi        = sat8(chi);
endmodule
