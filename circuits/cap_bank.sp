* cap_bank: 5-bit binary switched-capacitor bank on one ring stage node (ports: vdd vss node b0..b4).
*
* Topology: for each bit i a transmission gate (NMOS Ni, gate b_i; PMOS Pi, gate bb_i = NOT b_i)
* from `node` to a local net x_i, and an ideal capacitor Ci from x_i to vss.  b_i = 1 (vdd) hangs Ci
* on the node; code 0 (all off) is fastest.  Five 1-fin inverters make bb0..bb4 from the bits.
* The switch is on top (node side): the wire load of x_i then adds to Ci when the bit is on and
* disappears behind the off switch when it is off (at the bottom it would stay in series with Ci
* and an off bit would still load the node).
* A transmission gate, not an NMOS alone: an NMOS passes the high level weakly, so x_i crept
* towards vdd by an amount that depended on how long the node had been high, a memory of the
* previous cycle's phase error (docs/failures/cap-bank-nmos-memory.md).
*
* Sizes and their reasons (the band plan: ring.sp):
*  - Unit U = 3.0 fF of switched capacitance (capacitor, the x-side junctions of the switch and the
*    wire load of x): the wire load is 5 % of bit 0, so the step stays binary and monotonic when
*    every wire load doubles (code 15 -> 16 then moves by 0.85 U, every other step by U or more;
*    docs/failures/cap-bank-wire-bits.md). The whole bank, 31 U = 93 fF a node, spans the corners.
*  - Ni and Pi slvt, l=20n, nfin = 2, 4, 8, 16, 32 (2 fins a unit, so the junctions are binary too
*    and Ci = 2^i (U - 0.58 fF) - 0.15 fF, about 0.29 fF a fin pair). slvt because an rvt gate
*    barely turns on at 0.665 V and the capacitor then lags the node
*    (docs/failures/cap-bank-rvt-switch-ss.md); with slvt the switch's RC is a few ps against a
*    stage delay of tens. The node side of the off switches (62 fin pairs, about 18 fF) is part of
*    each node's fixed load, in place of most of a fixed capacitor.
*  - Inverters for bb_i: rvt, 1 fin each; they switch only when the code changes.
*  Devices: 20 transistors.
.subckt cap_bank vdd vss node b0 b1 b2 b3 b4
* bb_i = NOT b_i
Nq0 bb0 b0 vdd vdd pmos_rvt nfin=1 l=20n
Nr0 bb0 b0 vss vss nmos_rvt nfin=1 l=20n
Nq1 bb1 b1 vdd vdd pmos_rvt nfin=1 l=20n
Nr1 bb1 b1 vss vss nmos_rvt nfin=1 l=20n
Nq2 bb2 b2 vdd vdd pmos_rvt nfin=1 l=20n
Nr2 bb2 b2 vss vss nmos_rvt nfin=1 l=20n
Nq3 bb3 b3 vdd vdd pmos_rvt nfin=1 l=20n
Nr3 bb3 b3 vss vss nmos_rvt nfin=1 l=20n
Nq4 bb4 b4 vdd vdd pmos_rvt nfin=1 l=20n
Nr4 bb4 b4 vss vss nmos_rvt nfin=1 l=20n
* transmission gates node -> x_i
N0 node b0 x0 vss nmos_slvt nfin=2 l=20n
N1 node b1 x1 vss nmos_slvt nfin=4 l=20n
N2 node b2 x2 vss nmos_slvt nfin=8 l=20n
N3 node b3 x3 vss nmos_slvt nfin=16 l=20n
N4 node b4 x4 vss nmos_slvt nfin=32 l=20n
NP0 node bb0 x0 vdd pmos_slvt nfin=2 l=20n
NP1 node bb1 x1 vdd pmos_slvt nfin=4 l=20n
NP2 node bb2 x2 vdd pmos_slvt nfin=8 l=20n
NP3 node bb3 x3 vdd pmos_slvt nfin=16 l=20n
NP4 node bb4 x4 vdd pmos_slvt nfin=32 l=20n
* Ci = 2^i x (3.0 - 0.58) fF - 0.15 fF
C0 x0 vss {2.27f*cscale}
C1 x1 vss {4.69f*cscale}
C2 x2 vss {9.53f*cscale}
C3 x3 vss {19.21f*cscale}
C4 x4 vss {38.57f*cscale}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_bb4 bb4 vss {cwire}
.ends cap_bank
