* cap_bank: 5-bit binary switched-capacitor bank on one ring stage node (ports: vdd vss node b0..b4).
*
* Topology: for each bit i a transmission gate (NMOS Ni, gate b_i; PMOS Pi, gate bb_i = NOT b_i)
* from `node` to a local net x_i, and an ideal capacitor Ci from x_i to vss.  b_i = 1 (vdd) hangs Ci
* on the node; code 0 (all off) is fastest.  Five 1-fin inverters make bb0..bb4 from the bits.
*
* Why the switch is on top (node side): every local net carries the wire load {cwire}.  With the
* switch at the bottom, the wire load on the net between C and switch would stay in series with Ci
* when the bit is off, so an off bit would still load the node with a good share of Ci (and the
* small bits would lose most of their step).  On top, the wire load of x_i simply adds to Ci when
* the bit is on and disappears (behind the off switch) when it is off.
*
* Why a transmission gate and not an NMOS alone: an NMOS passes the high level weakly, so x_i
* charged fast to about vdd - Vt and then crept on towards vdd below threshold.  How far it crept
* depended on how long the node had been high, so after the ring waited for the reference (the
* select window holds `fb` high) the next falling edge carried more charge and came late: the
* period after an injection depended on the previous cycle's phase error, and the loop settled
* into a two-cycle limit cycle of +21 / -15 ps (docs/failures/cap-bank-nmos-memory.md).  With the
* PMOS in parallel, x_i follows the node over the whole swing in both directions.
*
* Sizes and their reasons (the band plan: ring.sp):
*  - The unit: U = 3.0 fF of switched capacitance (capacitor, the x-side junctions of the switch
*    and the wire load of x), so that the wire load is 5 % of bit 0 and the step stays binary and
*    monotonic when every wire load doubles: with Ci = 2^i U - (x-side junctions) - 0.15 fF, a
*    wire load of 0.30 fF adds 0.15 fF to each bit, so code 15 -> 16 moves by U - 3 x 0.15 fF
*    = 0.85 U instead of U, and every other step by U or more (the first cut's bit 0 was 0.005 fF
*    of capacitor and 0.15 fF of wire: docs/failures/cap-bank-wire-bits.md).  The whole bank, 31 U
*    = 93 fF a node, spans the corners (ring.sp).
*  - Ni and Pi: slvt, l=20n, nfin = 2, 4, 8, 16, 32 (2 fins a unit, binary, so the x-side
*    junctions are binary too and Ci = 2^i (U - 0.58 fF) - 0.15 fF with about 0.29 fF a fin pair).
*    slvt because an rvt gate barely turns on at SS 0.665 V: with rvt switches at this unit the
*    bank lost most of its effect at ss_cold (code 31 4.14 GHz against 1.43 GHz with slvt at mid
*    control; docs/failures/cap-bank-rvt-switch-ss.md), a capacitor that lags the node (the
*    memory of docs/failures/cap-bank-nmos-memory.md).  With slvt the switch's RC is a few ps
*    against a stage delay of tens.  The node side of the off switches (62 fin pairs, about
*    18 fF) is part of each node's fixed load, in place of most of a fixed capacitor.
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
