// rotrak_cosim.v: the digital part of the rotrak loop model with the real logic, run by
// ngspice's d_cosim as a vlnggen build (one packed input and one packed output vector:
// vlnggen groups ports by width). It holds
//   - rotrak_ctrl (rtl/, the real logic), clocked by the reference;
//   - the behavioural divider (rotrak_div.v) on the ring's out, reset by the logic's div_rstb;
//   - a bus master that writes CTRL (address 0x0) with the value on wdata each time the input
//     `go` changes level (either edge): an APB setup cycle, then the access cycle, on clk_ref.
// din  = {wdata[7:0], go, rst_n, cal_q, ld_cmp, ld_dn, ld_up, out, clk_ref}        (16 bits)
// dout = {div, last, cal_fail, locked, div_rstb, cal_en, fhi, flo, fmid, bias_en,
//         inj_en, nsel, rtrim[4:0], icp[5:0], band[4:0]}                          (28 bits)
`timescale 1ns / 1ps
module rotrak_cosim(input [15:0] din, output [27:0] dout);
    wire clk_ref = din[0];
    wire ring    = din[1];
    wire ld_up   = din[2];
    wire ld_dn   = din[3];
    wire ld_cmp  = din[4];
    wire cal_q   = din[5];
    wire rst_n   = din[6];
    wire go      = din[7];
    wire [7:0] wdata = din[15:8];

    // bus master
    reg go_s1 = 1'b0, go_s2 = 1'b0, go_s3 = 1'b0;
    reg psel = 1'b0, penable = 1'b0;
    reg [7:0] pwdata = 8'd0;
    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            go_s1 <= go; go_s2 <= go; go_s3 <= go;
            psel <= 1'b0; penable <= 1'b0; pwdata <= 8'd0;
        end else begin
            go_s1 <= go; go_s2 <= go_s1; go_s3 <= go_s2;
            if (!psel && (go_s2 != go_s3)) begin
                psel <= 1'b1; penable <= 1'b0; pwdata <= wdata;
            end else if (psel && !penable) begin
                penable <= 1'b1;
            end else begin
                psel <= 1'b0; penable <= 1'b0;
            end
        end
    end

    wire [7:0] prdata;
    wire pready;
    wire [4:0] band, rtrim;
    wire [5:0] icp;
    wire nsel, inj_en, bias_en, fmid, flo, fhi, cal_en, div_rstb, locked, cal_fail;
    wire [1:0] dv;

    rotrak_ctrl u_ctrl (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(1'b1), .paddr(4'd0), .pwdata(pwdata),
        .prdata(prdata), .pready(pready),
        .div(dv[0]), .ld_up(ld_up), .ld_dn(ld_dn), .ld_cmp(ld_cmp), .cal_q(cal_q),
        .band(band), .icp(icp), .rtrim(rtrim),
        .nsel(nsel), .inj_en(inj_en), .bias_en(bias_en), .fmid(fmid), .flo(flo), .fhi(fhi),
        .cal_en(cal_en), .div_rstb(div_rstb), .locked(locked), .cal_fail(cal_fail));

    rotrak_div u_div (.din({div_rstb, nsel, ring}), .dout(dv));

    assign dout = {dv[0], dv[1], cal_fail, locked, div_rstb, cal_en, fhi, flo, fmid, bias_en,
                   inj_en, nsel, rtrim, icp, band};
endmodule
