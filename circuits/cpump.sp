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
*   2. UP: the DAC current in Npd (pmos_lvt nfin=90 l=120n) is copied 72:90 (x 0.8, so that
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
*      (ua, da discharging through the current device after the switch opens, until it cuts
*      off); the UP half has twice the gate area on ua. Cdk (dn to da, 0.31 fF) makes the DN
*      half's equal: dn's fall kicks da down by a step that no threshold sets, where a cap from
*      da to vss (Cda, 0.7 fF before) added a charge C x (cut-off voltage), which moves with Vt
*      and the static phase with it (docs/failures/cpump-off-edge-charge.md, cpump-matching.md).
*      lvt current devices keep the DAC's node pd high (0.36..0.54 V), so that the DAC sinks stay
*      saturated; rvt switches keep the leakage into out with up = dn = 0 at 0.1 nA or less at tt.
*
* Both on: UP and DN are both on for the PFD's reset pulse, about 20 ps (pfd.sp), on every
*   comparison, so that each switch switches fully and the charge is linear in the time
*   difference near zero (no dead zone). An UP/DN mismatch e moves the time difference of zero
*   charge by about -e x that time: the static phase's spread under mismatch scales with it.
*
* Sizes (matching: sigma(dI/I) = gm/I x sigmaVt a device, sigmaVt = 20 mV / sqrt(nfin), times
*   sqrt(2) a pair; gm/I from an .op at tt, code 24, out 0.35 V)
*   Npc:Nuo pmos_lvt nfin=72 l=120n: gm/I 24.5 /V, 2.36 mV, 5.8 % a device, 8.2 % the pair.
*   Nnd:Ndo nmos_rvt nfin=36 l=120n: gm/I 25.3 /V, 3.33 mV, 8.4 % a device, 11.9 % the pair.
*   Npd (nfin=90 l=120n) is common to UP and DN: it sets the code's current, not the match.
*   Na1:Na2 (1 fin l=300n, 28 mV a pair) and the loads Na3:Na4 (4 fins, 14 mV, times gm3/gm1 =
*   1.9): 39 mV between rx and out, acting through the gds/I of Npc and Nnd (0.47 /V): 1.8 %.
*   Together 14.6 % (the pairs at 24 / 12 fins, l=40n, gm/I 23.5: 23.6 %).
*   Fins and length went up three times together, so each pair keeps its current per fin per
*   unit W/L, its inversion level and its saturation voltage (0.10 -> 0.11 V: the compliance at
*   ss kept). Larger pairs (4x; the nmos pair 6x or 8x) lost more to the off-edge charge of the
*   longer channels than they gained in match, or made the charge slope (the gain) exceed Icp
*   (docs/failures/cpump-matching.md).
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
* --- pmos reference diode (DAC current) with its always-on series switch
Npds pa vss vdd vdd pmos_rvt nfin=12 l=20n
Npd pd pd pa vdd pmos_lvt nfin=90 l=120n
* --- copy into the nmos reference diode
Npcs pc vss vdd vdd pmos_rvt nfin=12 l=20n
Npc rx pd pc vdd pmos_lvt nfin=72 l=120n
Nnd rx nd nc vss nmos_rvt nfin=36 l=120n
Nnds nc vdd vss vss nmos_rvt nfin=6 l=20n
* --- replica amplifier: nd = A (v(rx) - v(out)); tail-less nmos pair, pmos mirror load
Na1 ad rx vss vss nmos_lvt nfin=1 l=300n
Na2 nd out vss vss nmos_lvt nfin=1 l=300n
Na3 ad ad vdd vdd pmos_lvt nfin=4 l=40n
Na4 nd ad vdd vdd pmos_lvt nfin=4 l=40n
* --- UP: switch in the source
Nus ua upb vdd vdd pmos_rvt nfin=12 l=20n
Nuo out pd ua vdd pmos_lvt nfin=72 l=120n
* --- DN: switch in the source
Ndo out nd da vss nmos_rvt nfin=36 l=120n
Nds da dn vss vss nmos_rvt nfin=6 l=20n
* --- mirror-gate hold capacitors
Cpd pd vdd {100f*cscale}
Cnd nd vss {100f*cscale}
* --- off-edge charge balance: dn's fall kicks da, DN's tail made equal to UP's (see Switching)
Cdk dn da {0.31f*cscale}
* --- wire loads on the local nets
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_pd pd vss {cwire}
Cw_pa pa vss {cwire}
Cw_pc pc vss {cwire}
Cw_nd nd vss {cwire}
Cw_rx rx vss {cwire}
Cw_ad ad vss {cwire}
Cw_nc nc vss {cwire}
Cw_ua ua vss {cwire}
Cw_da da vss {cwire}
.ends cpump
