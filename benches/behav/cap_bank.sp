* cap_bank (behavioural): vss node b0 b1 b2 b3 b4
* Binary switched capacitors from node to vss: bit bi puts 2^i cu in series with an ideal switch
* (1 Ohm on, 1 TOhm off, threshold vdd/2), so C = cu x code while the bits hold. Code 0 is fastest.
* (A charge-based q = C(code) v form works too but cost about twice the simulation time.)
.subckt cap_bank vss node b0 b1 b2 b3 b4 cu=0.24f
C0 node x0 {1*cu*cscale}
C1 node x1 {2*cu*cscale}
C2 node x2 {4*cu*cscale}
C3 node x3 {8*cu*cscale}
C4 node x4 {16*cu*cscale}
S0 x0 vss b0 vss cbsw
S1 x1 vss b1 vss cbsw
S2 x2 vss b2 vss cbsw
S3 x3 vss b3 vss cbsw
S4 x4 vss b4 vss cbsw
.model cbsw sw(vt={0.5*vdd} vh=0.05 ron=1 roff=1e12)
.ends cap_bank
