* cap_bank: 5-bit binary switched-capacitor bank on one ring stage node (ports: vss node b0..b4).
*
* Topology: for each bit i an NMOS switch Ni (gate b_i) from `node` to a local net x_i, and an ideal
* capacitor Ci from x_i to vss.  b_i = 1 (vdd) hangs Ci on the node; code 0 (all off) is fastest.
*
* Why the switch is on top (node side): every local net carries the wire load {cwire}.  With the
* switch at the bottom, the wire load on the net between C and switch would stay in series with Ci
* when the bit is off, so an off bit would still load the node with a good share of Ci (and the
* small bits would lose most of their step).  On top, the wire load of x_i simply adds to Ci when
* the bit is on and disappears (behind the off switch) when it is off.  The price is that an NMOS
* passes the high level weakly: x_i charges to about vdd - Vt, so part of the top of each swing
* sees less capacitance; the delay is set near mid-supply, where the cap is connected.
*
* Sizes and their reasons:
*  - Ci = 2^i * 0.54 fF - 0.15 fF: with the 0.15 fF wire load of x_i the switched capacitance of bit
*    i is 2^i * 0.54 fF, binary.  The unit (0.54 fF, 16.74 fF for all 31 units, on each of the
*    two banked nodes) sets the span of the bands: see ring.sp for how the span and the step follow.
*    In the doubled-wire-load rerun every bit gains 0.15 fF; the code 15 -> 16 step then shrinks to
*    about +0.09 fF of 0.54 fF but stays monotonic.
*  - Ni: rvt, l=20n, nfin = 1, 2, 4, 8, 16: fins in proportion to the capacitor, so every bit has
*    the same switch-resistance times capacitance and its junction capacitance is binary as well.
.subckt cap_bank vss node b0 b1 b2 b3 b4
N0 node b0 x0 vss nmos_rvt nfin=1 l=20n
N1 node b1 x1 vss nmos_rvt nfin=2 l=20n
N2 node b2 x2 vss nmos_rvt nfin=4 l=20n
N3 node b3 x3 vss nmos_rvt nfin=8 l=20n
N4 node b4 x4 vss nmos_rvt nfin=16 l=20n
C0 x0 vss {0.390f*cscale}
C1 x1 vss {0.930f*cscale}
C2 x2 vss {2.010f*cscale}
C3 x3 vss {4.170f*cscale}
C4 x4 vss {8.490f*cscale}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
.ends cap_bank
