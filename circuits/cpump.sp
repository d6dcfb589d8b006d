* cpump: charge pump with a 6-bit binary current DAC and a replica-matched DN side, rotrak.
*
* Ports: vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out
*   up = 1: sources code x 0.5 uA into out; dn = 1: sinks code x 0.5 uA (code = c5..c0, 1..63;
*   code 0: off). vbn is the bias's nmos reference (gate of an nmos_rvt nfin=2 l=40n at 10 uA).
*   vbp is not used (the pmos side is derived from the DAC current); it stays a port so that the
*   architecture's port list holds. upb drives the UP switch; dnb is not used.
*
* Topology (the figures, their runs and these reasons at length: docs/failures/cpump-design-runs.md)
*   1. DAC: six nmos_rvt sinks on vbn, each with its code switch in its drain (so that the switch's
*      drop does not degenerate the sink's gate drive: docs/failures/cpump-dac-source-degeneration.md),
*      summing into the pmos reference diode Npd. Unit 0.625 uA (= 10 uA / 16): bit4 is the bias's
*      own device (nfin=2 l=40n, 10 uA), bit5 two of them (nfin=4), bit3 nfin=1 l=40n (5 uA); bits
*      2..0 (2.5, 1.25, 0.625 uA) are single fins made long (l = 95n, 210n, 460n, from a length
*      sweep on vbn, then trimmed on the pump's code 1 and 2 currents): one device a bit instead of
*      series stacks, to stay lean.
*   2. UP: the DAC current in Npd (pmos_lvt nfin=30) is copied 24:30 (x 0.8, so that
*      code x 0.625 uA becomes code x 0.5 uA) into the UP source Nuo.
*   3. DN by replica: Npc (= Nuo, with an always-on switch Npcs = Nus) feeds the replica sink Nnd
*      (= Ndo, with an always-on switch Nnds = Nds) at node rx. The amplifier Na1..Na4 drives the
*      common gate nd of Nnd and Ndo so that v(rx) = v(out), so DN = UP wherever out sits, also
*      near the top of the range where the UP source leaves saturation
*      (docs/failures/cpump-headroom-at-055.md). The amplifier is a tail-less nmos pair (Na1 on rx,
*      Na2 on out) with a pmos mirror load: a tail would need 0.3 V of common mode above its own
*      saturation and could not cover 0.25..0.55 V in 0.7 V. Long single-fin lvt inputs (l=300n)
*      keep its current small (nA to a few uA over the range); strong lvt loads (nfin=4 l=40n) keep
*      the mirror in control of nd over the whole range (the loads' current must exceed the inputs'
*      at every common mode, or nd latches low at out = 0.55 V).
*      Cnd (100 fF) on nd is the replica loop's dominant pole and holds nd against the kick of
*      Ndo's source node; Cpd (100 fF) holds the pmos gates.
*   4. Switching: switches in the sources (Nus: pmos, gate upb; Nds: nmos, gate dn), the current
*      devices' drains tied to out, so the switches' gate feed-through and channel charge go into
*      the small source nodes ua/da and not into the filter. What is left is the off-edge charge
*      (ua, da discharging through the current device after the switch opens); the UP half has
*      about twice the fins on ua, and Cda (0.7 fF) on da makes the DN half's equal
*      (docs/failures/cpump-off-edge-charge.md). Its charge, C x (the current device's cut-off
*      voltage), moves with that device's Vt; a cap from dn to da (Cdk) balances by a step that
*      no threshold sets, but, balanced behind the real PFD at tt, it moved the block bench's
*      offset by -1.8 to -4.0 ps over the four corners (docs/failures/cpump-matching.md).
*      lvt current devices keep the DAC's node pd high (0.36..0.54 V), so that the DAC sinks stay
*      saturated; rvt switches keep the leakage into out with up = dn = 0 at 0.1 nA or less at tt.
*
* Both on: UP and DN are both on for the PFD's reset pulse, about 20 ps (pfd.sp), on every
*   comparison, so that each switch switches fully and the charge is linear in the time
*   difference near zero (no dead zone). An UP/DN mismatch e moves the time difference of zero
*   charge by about -e x that time, plus the share of the off-edge charge that moves with Vt: the
*   static phase's spread under mismatch scales with it.
*
* Sizes
*   Matching: sigma(dI/I) = gm/I x sigmaVt a device, sigmaVt = 20 mV / sqrt(nfin) (the mismatch
*   bench's), times sqrt(2) a pair; gm/I from an .op at tt, code 24, out 0.35 V:
*     Npc:Nuo (pmos_lvt 24 fins): gm/I 23.5 /V, 4.08 mV, 9.6 % a device, 13.5 % the pair;
*     Nnd:Ndo (nmos_rvt 12 fins): gm/I 23.6 /V, 5.77 mV, 13.6 % a device, 19.3 % the pair;
*     Na1:Na2 (1 fin, 28 mV a pair) with Na3:Na4 (4 fins, 14 mV, x gm3/gm1 = 1.9): 39 mV from rx
*     to out, acting through the gds/I of Npc and Nnd (0.56 /V): 2.2 %; together 23.7 %.
*     Npd is common to UP and DN: it sets the code's current, not the match.
*   These pairs set most of the spread; three times the fins and length (the same inversion
*   level and saturation voltage) spread it more, not less: the source nodes' off-edge charge
*   grows with the gate area and moves with Vt, and behind the real PFD's pulses it did not
*   settle (docs/failures/cpump-matching.md).
*   Current devices l = 40n (twice the minimum); longer ones did not help at the top of the range,
*   where the loss is headroom, not channel-length modulation. Wide devices (pmos nfin = 24, nmos
*   12: about 1.3 uA/fin at code 63) keep the saturation voltage low.
*   Switches l = 20n: pmos nfin=12, nmos nfin=6: tens of mV of drop at 31.5 uA with a few fF on
*   ua/da.
*   Device count: 12 (DAC) + 2 (Npd, Npds) + 4 (Npc, Npcs, Nnd, Nnds) + 4 (amplifier)
*   + 4 (UP, DN) = 26.
*
* Measured (UP/DN match, leakage, charge against time difference at tt, ss and ff):
* docs/failures/cpump-design-runs.md.

.subckt cpump vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out
* --- DAC: sinks on vbn, code switch in the drain
N0a d0 vbn vss vss nmos_rvt nfin=1 l=460n
N0b pd c0 d0 vss nmos_rvt nfin=1 l=20n
N1a d1 vbn vss vss nmos_rvt nfin=1 l=210n
N1b pd c1 d1 vss nmos_rvt nfin=1 l=20n
N2a d2 vbn vss vss nmos_rvt nfin=1 l=95n
N2b pd c2 d2 vss nmos_rvt nfin=1 l=20n
N3a d3 vbn vss vss nmos_rvt nfin=1 l=40n
N3b pd c3 d3 vss nmos_rvt nfin=1 l=20n
N4a d4 vbn vss vss nmos_rvt nfin=2 l=40n
N4b pd c4 d4 vss nmos_rvt nfin=2 l=20n
N5a d5 vbn vss vss nmos_rvt nfin=4 l=40n
N5b pd c5 d5 vss nmos_rvt nfin=4 l=20n
* --- pmos reference diode (DAC current)
Npd pd pd vdd vdd pmos_lvt nfin=30 l=40n
* --- UP source, always on, steered by two transmission gates: to out (up = 1) or to dum
Nuo us pd vdd vdd pmos_lvt nfin=24 l=40n
Nutn upd vdd up vss nmos_rvt nfin=4 l=20n
Nutp upd vss up vdd pmos_rvt nfin=4 l=20n
Nuop out upb us vdd pmos_slvt nfin=8 l=20n
Nudp dum upd us vdd pmos_slvt nfin=3 l=20n
Nudq dum upbb us vdd pmos_slvt nfin=5 l=20n
Nibn upbb upb vss vss nmos_slvt nfin=1 l=20n
Nibp upbb upb vdd vdd pmos_slvt nfin=1 l=20n
* --- UP replica: into dum while up = 1 (stands in for UP there)
Nur ur pur vdd vdd pmos_lvt nfin=24 l=40n
Nurp dum upb ur vdd pmos_slvt nfin=8 l=20n
* --- DN sink, always on, steered to out (dn = 1) or to dum
Ndo ds nd vss vss nmos_rvt nfin=12 l=40n
Ndon out dn ds vss nmos_slvt nfin=4 l=20n
Nddn dum dnb ds vss nmos_slvt nfin=4 l=20n
* --- DN replica: from dum while dn = 1
Ndr dr ndr vss vss nmos_rvt nfin=12 l=40n
Ndrn dum dn dr vss nmos_slvt nfin=4 l=20n
* --- servo amplifier: nd rises with v(dum) - v(out); tail-less nmos pair, pmos mirror load
Na1 ad dum vss vss nmos_lvt nfin=32 l=1200n
Na2 nd out vss vss nmos_lvt nfin=32 l=1200n
Na3 ad ad vdd vdd pmos_lvt nfin=64 l=200n
Na4 nd ad vdd vdd pmos_lvt nfin=64 l=200n
Rpr pd pur {100k*rscale}
Cpr pur vdd {50f*cscale}
Rdr nd ndr {100k*rscale}
Cdr ndr vss {50f*cscale}
C1 nd vss {50f*cscale}
Rz nd nz {7k*rscale}
Cnd nz vss {300f*cscale}
Cdum dum vss {200f*cscale}
Cpd pd vdd {100f*cscale}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_pd pd vss {cwire}
Cw_us us vss {cwire}
Cw_ds ds vss {cwire}
Cw_dum dum vss {cwire}
Cw_nd nd vss {cwire}
Cw_nz nz vss {cwire}
Cw_ad ad vss {cwire}
Cw_pur pur vss {cwire}
Cw_ndr ndr vss {cwire}
Cw_upd upd vss {cwire}
Cw_upbb upbb vss {cwire}
Cw_ur ur vss {cwire}
Cw_dr dr vss {cwire}
.ends cpump
