* bias: beta-multiplier (constant-gm) current reference with start-up and enable, rotrak.
*
* Ports: vdd vss en vbn vbp
*   en  = 1 (vdd): on; en = 0: off, all branch currents cut, vbn pulled to vss, vbp to vdd.
*   vbn : gate voltage of a diode-connected nmos_rvt nfin=2 l=40n carrying the reference current
*         (10 uA at tt); a mirror of that size and kind with its drain near mid-supply carries it.
*   vbp : the same for a diode-connected pmos_rvt nfin=2 l=40n.
*
* Topology
*   Core: a beta multiplier. N1 nmos_slvt diode on ng, N2 nmos_slvt (4 x N1's width) with R1 in
*     its source, N3 pmos_slvt diode on pg, N4 pmos_slvt mirror closing the loop into ng. The loop
*     settles where Vgs(N1) = Vgs(N2) + I R1, so I ~ 1/(beta R1^2) in strong inversion (about
*     1/R^1.5..1/R^2 here, as the loop's code calibration expects).
*   Outputs: the core current copied 1:1 into the contract's own devices, so that vbn and vbp are
*     exactly "the gate voltage of a diode-connected rvt nfin=2 l=40n device at I": N5 pmos_slvt
*     (= N3) feeds the nmos_rvt diode N6 (vbn); N7 nmos_slvt (= N1) draws from the pmos_rvt diode
*     N8 (vbp).
*   Start-up: N14/N15, an inverter sensing ng (x = NOT ng). With the core dead (ng near 0) x is high
*     and N16 pulls pg down, which turns the pmos side on and charges ng; once ng is above the
*     inverter's low threshold x falls and N16 is off. N16's source is enb, not vss: with en = 0 it
*     cannot pull pg down (no current in the off state).
*   Enable: N9/N10 make enb. en = 0: N11 clamps ng to vss (core and N7 off, pg floats up to vdd
*     through the N3 diode so N4/N5 are off), N12 pulls vbn to vss, N13 pulls vbp to vdd.
*   C1 on vbn (to vss) and C2 on vbp (to vdd) hold the users' mirror gates against switching
*     kick-back.
*
* Sizes and their reasons (the figures and their runs: docs/failures/bias-design-runs.md)
*   Core slvt: with rvt a pmos diode (0.47 V at 10 uA) plus an nmos and the resistor drop do not
*     fit in 0.665 V with the nmos in saturation; slvt diodes sit at 0.31 V (nmos) and 0.35 V (pmos)
*     at tt, leaving about 0.3 V for N2 and R1.
*   l = 40n on every mirror/core device (twice the minimum) for output resistance and matching;
*   nfin = 2 for the unit devices (the contract's size); N2 nfin = 8 (K = 4) gives a resistor drop
*   of about 60 mV at 10 uA; R1 = 7.7 kOhm sets 10 uA at tt.
*   N14 pmos_rvt nfin=1 l=200n: weak pull-up (a few uA when on, about 0.1..0.5 uA static when the
*   core runs); N15 nmos_slvt nfin=1: trips the inverter well below ng's running value (0.29..0.32 V).
*   N16 nmos_rvt nfin=1: a strong kick (tens of uA) so start-up takes well under a nanosecond.
*   Enable switches minimum (nfin=1, l=20n): they only hold nodes at the rails.
*   C1, C2 50 fF: larger ones slow the start-up, since the outputs slew at 10 uA
*     (docs/failures/bias-output-cap-slew.md).
*   Device count: 16 transistors.
*
* Measured (mirror currents, start-up, the off state at tt, ss and ff; the corner spread):
* docs/failures/bias-design-runs.md.

.subckt bias vdd vss en vbn vbp
* beta-multiplier core
N1 ng ng vss vss nmos_slvt nfin=2 l=40n
N2 pg ng ns vss nmos_slvt nfin=8 l=40n
R1 ns vss {7.7k*rscale}
N3 pg pg vdd vdd pmos_slvt nfin=2 l=40n
N4 ng pg vdd vdd pmos_slvt nfin=2 l=40n
* output copies into the contract's diodes
N5 vbn pg vdd vdd pmos_slvt nfin=2 l=40n
N6 vbn vbn vss vss nmos_rvt nfin=2 l=40n
N7 vbp ng vss vss nmos_slvt nfin=2 l=40n
N8 vbp vbp vdd vdd pmos_rvt nfin=2 l=40n
* enable
N9  enb en vdd vdd pmos_rvt nfin=1 l=20n
N10 enb en vss vss nmos_rvt nfin=1 l=20n
N11 ng enb vss vss nmos_rvt nfin=1 l=20n
N12 vbn enb vss vss nmos_rvt nfin=1 l=20n
N13 vbp en vdd vdd pmos_rvt nfin=1 l=20n
* start-up
N14 x ng vdd vdd pmos_rvt nfin=1 l=200n
N15 x ng vss vss nmos_slvt nfin=1 l=20n
N16 pg x enb vss nmos_rvt nfin=1 l=20n
* decoupling of the outputs
C1 vbn vss {50f*cscale}
C2 vbp vdd {50f*cscale}
* wire loads on the local nets
Cw_ng ng vss {cwire}
Cw_pg pg vss {cwire}
Cw_ns ns vss {cwire}
Cw_enb enb vss {cwire}
Cw_x x vss {cwire}
.ends bias
