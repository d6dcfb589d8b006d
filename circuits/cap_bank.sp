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
* Sizes and their reasons:
*  - Ci = 2^i * 0.155 fF - 0.15 fF: with the 0.15 fF wire load of x_i the switched capacitance of
*    bit i is 2^i * 0.155 fF, binary (bit 0 is almost all wire load).  With transmission gates the whole
*    capacitor is seen over the whole swing: in the core at mid control (tt, 2026-12-18, free runs
*    of benches/loop.py's deck) the 0.54 fF unit of the NMOS-only bank gave 5.5 ps a code, the same
*    unit behind transmission gates 16.3 ps a code, and 0.18 fF 6.5 ps (code 0 110.6 ps, code 31
*    313.2 ps).  0.155 fF puts the step near 5.6 ps, 3.4 % near 6 GHz, and code 31 near 285 ps
*    at mid control, as ring.sp's band plan needs.  In the doubled-wire-load rerun every bit
*    gains 0.15 fF, which is most of bit 0 and bit 1: the bank then steps unevenly and can step
*    back at codes 7 -> 8 and 15 -> 16 (the rerun reports it).
*  - Ni and Pi: rvt, l=20n, nfin = 1, 1, 2, 4, 8 each: about 1 fin per 0.3 fF (RC of each switch
*    and its capacitor near 1 ps, against a 167 ps period), and half the fins of a strictly
*    binary set, since the node side of every switch's junction loads the node whatever the code
*    (the first cut with 1..16 fins against a 0.54 fF unit put code 0 at 124 ps).
*  - Inverters for bb_i: rvt, 1 fin each; they switch only when the code changes.
*  Known limit (tt, 2026-12-19, free runs at mid control): the x_i-side junctions of a 1-fin
*  NMOS + PMOS pair act like about 0.29 fF, so bits 0 and 1 (both 1 fin) weigh about 0.44 and
*  0.60 fF rather than 1 : 2, and the code steps alternate (near 6 GHz about 7.9 ps for an odd
*  code, 4.2 ps for an even one).  The corners stage evens them out.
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
N0 node b0 x0 vss nmos_rvt nfin=1 l=20n
N1 node b1 x1 vss nmos_rvt nfin=1 l=20n
N2 node b2 x2 vss nmos_rvt nfin=2 l=20n
N3 node b3 x3 vss nmos_rvt nfin=4 l=20n
N4 node b4 x4 vss nmos_rvt nfin=8 l=20n
NP0 node bb0 x0 vdd pmos_rvt nfin=1 l=20n
NP1 node bb1 x1 vdd pmos_rvt nfin=1 l=20n
NP2 node bb2 x2 vdd pmos_rvt nfin=2 l=20n
NP3 node bb3 x3 vdd pmos_rvt nfin=4 l=20n
NP4 node bb4 x4 vdd pmos_rvt nfin=8 l=20n
C0 x0 vss {0.005f*cscale}
C1 x1 vss {0.160f*cscale}
C2 x2 vss {0.470f*cscale}
C3 x3 vss {1.090f*cscale}
C4 x4 vss {2.330f*cscale}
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
