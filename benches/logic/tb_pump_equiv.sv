// tb_pump_equiv: the serial pump-code datapath (rtl/rotrak_pump.sv) against the single-cycle one
// it replaced (the CALC step of rtl/rotrak_seq.sv before the change, commit 256ff19: its
// arithmetic copied below as a function, same widths and expressions, with the sequencer's
// parameters of now in place of its 43800 and 80: KXV = PUMP_KX, TGT = KD_CYC, the pump's count
// of lock). Run by benches/logic/run_pump_equiv.sh (Verilator). Inputs as the sequencer can give
// them: clo <= TGT, chi >= TGT, chi > clo (else it fails the calibration before CALC), cmid any
// 10-bit count, rtrim 0..31. Vector sets:
//   A  every rtrim, clo TGT - 60 .. TGT, cmid TGT - 50 .. TGT + 70, chi TGT .. TGT + 110, each in
//      steps of 2 (the counts near the operating point; the sequencer's chi is even, c_hi doubled);
//   B  every rtrim x edge values of clo, cmid and chi (0, 1, the target, the counter's top, ...);
//   C  random over the whole input range, fixed seed (NRAND vectors, +nrand=N).
// Each vector: pre_go with clo, cmid and rtrim, then calc_go with chi PRE_WAIT cycles later (the
// sequencer gives about 100, the KDHI count), then at most 80 cycles for done; set D also gives
// calc_go before the pre has finished (0 to 40 cycles after pre_go's cycle). Prints the first mismatches,
// then "vectors = N" and "mismatches = M"; $fatal on a time-out.
`timescale 1ns / 1ps
module tb_pump_equiv;
  localparam int W = 10;
  localparam int PRE_WAIT = 45;
  localparam int TGT = 160;       // rtl/rotrak_seq.sv, KD_CYC: the pump's count of lock
  localparam int KXV = 87600;     // rtl/rotrak_seq.sv, PUMP_KX

  logic clk = 1'b0, rst_n = 1'b1, pre_go = 1'b0, calc_go = 1'b0;
  logic [W-1:0] clo = '0, cmid = '0, chi = '0;
  logic [4:0] rtrim = '0;
  logic done;
  logic [5:0] code;

  rotrak_pump #(.W(W), .TARGET(TGT), .KX(KXV), .M0(60)) dut (
    .clk(clk), .rst_n(rst_n), .pre_go(pre_go), .calc_go(calc_go), .clo(clo), .cmid(cmid),
    .chi(chi), .rtrim(rtrim), .done(done), .code(code));

  always #1 clk = ~clk;

  // the single-cycle CALC of rtl/rotrak_seq.sv at commit 256ff19 (there KX 43800, M0 60, TARGET
  // 80; here KXV and TGT)
  function automatic logic [5:0] ref_code(input logic [W-1:0] clo_i, input logic [W-1:0] cmid_i,
                                          input logic [W-1:0] chi_i, input logic [4:0] rt);
    localparam logic [63:0] RLIM = 64'(4) * 64'(KXV) * 64'(KXV);
    localparam logic [W-1:0] TARGET = W'(TGT);
    logic signed [31:0] qd2, qcv, qq;
    logic [13:0] mm2;
    logic [47:0] pp;
    logic [5:0]  q, qt;
    logic [6:0]  qo;
    logic [63:0] lhs;
    qd2 = 32'(chi_i - clo_i) * 32'(chi_i - clo_i);
    qcv = ($signed(32'(chi_i)) + $signed(32'(clo_i)) - $signed(32'({cmid_i, 1'b0})))
          * ($signed(32'(cmid_i)) - $signed(32'(TARGET)));
    mm2 = (14'(60) + 14'(rt)) * (14'(60) + 14'(rt));
    qq = qd2 - (qcv <<< 3);
    if (qq < (qd2 >>> 2))      qq = qd2 >>> 2;
    else if (qq > (qd2 <<< 2)) qq = qd2 <<< 2;
    pp = 48'(mm2) * 48'(qq);
    q = 6'd0;
    for (int b = 5; b >= 0; b--) begin
      qt  = q | (6'd1 << b);
      qo  = {qt, 1'b0} - 7'd1;
      lhs = 64'(qo) * 64'(qo) * 64'(pp);
      if (lhs <= RLIM) q = qt;
    end
    return q;
  endfunction

  // xorshift32, fixed seed: the same vectors in every simulator
  logic [31:0] rs = 32'd20261221;
  function automatic logic [31:0] rnd();
    rs = rs ^ (rs << 13);
    rs = rs ^ (rs >> 17);
    rs = rs ^ (rs << 5);
    return rs;
  endfunction

  longint nvec = 0, nmis = 0;
  int hist [0:63];

  task automatic one(input int c_lo, input int c_mid, input int c_hi, input int rt,
                     input int wait_pre);
    logic [5:0] want;
    int k;
    @(negedge clk);
    clo = W'(c_lo); cmid = W'(c_mid); rtrim = 5'(rt); chi = W'(c_hi);
    pre_go = 1'b1;
    @(negedge clk);
    pre_go = 1'b0;
    repeat (wait_pre) @(negedge clk);
    calc_go = 1'b1;
    @(negedge clk);
    calc_go = 1'b0;
    k = 0;
    while (!done) begin
      @(negedge clk);
      k++;
      if (k > 80) begin
        $display("time-out: clo %0d cmid %0d chi %0d rtrim %0d", c_lo, c_mid, c_hi, rt);
        $fatal(1);
      end
    end
    want = ref_code(W'(c_lo), W'(c_mid), W'(c_hi), 5'(rt));
    nvec++;
    hist[code]++;
    if (code !== want) begin
      nmis++;
      if (nmis <= 20)
        $display("mismatch: clo %0d cmid %0d chi %0d rtrim %0d: serial %0d, single-cycle %0d",
                 c_lo, c_mid, c_hi, rt, code, want);
    end
  endtask

  int edge_lo [0:6]  = '{0, 1, 2, 80, TGT - 2, TGT - 1, TGT};
  int edge_hi [0:8]  = '{TGT, TGT + 1, TGT + 2, TGT + 3, 400, 511, 1021, 1022, 1023};
  int edge_md [0:12] = '{0, 1, 2, 80, TGT - 1, TGT, TGT + 1, TGT + 2, 400, 511, 1021, 1022, 1023};

  initial begin
    int nrand, a, b, c, r;
    longint na, nb, nc;
    for (int i = 0; i < 64; i++) hist[i] = 0;
    if (!$value$plusargs("nrand=%d", nrand)) nrand = 1000000;
    #3 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    // A: near the operating point
    for (int rt = 0; rt < 32; rt++)
      for (int cl = TGT - 60; cl <= TGT; cl += 2)
        for (int cm = TGT - 50; cm <= TGT + 70; cm += 2)
          for (int ch = TGT; ch <= TGT + 110; ch += 2)
            if (ch > cl) one(cl, cm, ch, rt, PRE_WAIT);
    na = nvec;
    // B: edge values
    for (int rt = 0; rt < 32; rt++)
      for (int i = 0; i < 7; i++)
        for (int j = 0; j < 13; j++)
          for (int k = 0; k < 9; k++)
            if (edge_hi[k] > edge_lo[i]) one(edge_lo[i], edge_md[j], edge_hi[k], rt, PRE_WAIT);
    nb = nvec - na;
    // C: random over the whole range (fixed seed)
    for (int i = 0; i < nrand; i++) begin
      a = int'(rnd() % (TGT + 1));    // clo 0..TGT
      b = int'(rnd() % 1024);         // cmid 0..1023
      c = TGT + int'(rnd() % (1024 - TGT));  // chi TGT..1023
      r = int'(rnd() % 32);
      if (c <= a) c = a + 1;
      one(a, b, c, r, PRE_WAIT);
    end
    nc = nvec - na - nb;
    // D: calc_go before the pre is done (the pump waits for it)
    for (int w = 0; w <= 40; w++) one(TGT - 20, TGT + 6, TGT + 32, 12, w);
    $display("set A %0d, set B %0d, set C %0d, set D 41 vectors", na, nb, nc);
    $write("codes seen:");
    for (int i = 0; i < 64; i++) if (hist[i] != 0) $write(" %0d:%0d", i, hist[i]);
    $display("");
    $display("vectors = %0d", nvec);
    $display("mismatches = %0d", nmis);
    $finish;
  end
endmodule
