// rotrak_div.v: behavioural divider of the rotrak loop model, run by ngspice's d_cosim as a
// vlnggen build (one packed input and one packed output vector: vlnggen groups ports by width).
// As circuits/divider.sp: counts falling edges of clk (the ring's out); nsel = 0: N = 16,
// 1: N = 24; rstb = 0 resets the count. `last` is high from the (N-1)th falling edge after the
// count's start to the Nth (the cycle before injection); `div` is high for the first N/2 counts
// of each N (a clock at f/N for the logic).
// din = {rstb, nsel, clk}; dout = {last, div}.
`timescale 1ns / 1ps
module rotrak_div(input [2:0] din, output [1:0] dout);
    wire clk = din[0];
    wire nsel = din[1];
    wire rstb = din[2];
    reg [4:0] cnt = 5'd0;
    wire [4:0] nmax = nsel ? 5'd23 : 5'd15;
    always @(negedge clk or negedge rstb) begin
        if (!rstb) cnt <= 5'd0;
        else cnt <= (cnt >= nmax) ? 5'd0 : cnt + 5'd1;
    end
    wire last = (cnt == nmax);
    wire div = nsel ? (cnt < 5'd12) : (cnt < 5'd8);
    assign dout = {last, div};
endmodule
