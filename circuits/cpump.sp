* cpump: charge pump with a 6-bit binary current DAC, always-on UP and DN currents steered between
* out and a dummy node, and DN servoed to UP on that node, rotrak.
*
* Ports: vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out
*   up = 1: sources code x 0.5 uA into out; dn = 1: sinks code x 0.5 uA (code = c5..c0, 1..63;
*   code 0: off). vbn is the bias's nmos reference (gate of an nmos_rvt nfin=2 l=40n at 10 uA).
*   vbp is not used (the pmos side is derived from the DAC current); it stays a port so that the
*   architecture's port list holds. The PFD gives upb = NOT up one gate later, dn = dnx through a
*   transmission gate and dnb = NOT dnx; the pump uses up, upb, dn and dnb.
*
* Topology (the attempts and their figures: docs/failures/cpump-steering-servo.md)
*   1. DAC: six nmos_rvt sinks on vbn, each with its code switch in its drain
*      (docs/failures/cpump-dac-source-degeneration.md), summing into the pmos diode Npd. Unit
*      0.625 uA (10 uA / 16): bit4 the bias's own device (nfin=2 l=40n), bit5 two of them, bit3
*      nfin=1 l=40n; bits 2..0 single fins made long (95n, 210n, 460n, trimmed on codes 1 and 2).
*   2. UP: Nuo copies Npd 24:30 (x 0.8: code x 0.625 uA becomes code x 0.5 uA) and is always on.
*      Its drain us is steered: Nuop (gate upb) to out while up = 1, else Nudp (gate upd) to dum.
*   3. DN: Ndo is always on; its drain ds goes by Ndon (gate dn) to out while dn = 1, else by
*      Nddn (gate dnb) to dum. No switch sits in a current device's source, so no source node
*      discharges after a switch opens (the off-edge charge of a source-switched pump:
*      docs/failures/cpump-off-edge-charge.md, cpump-matching.md).
*   4. Servo: while both are off, UP flows into dum and DN out of it, so KCL on dum forces
*      I(Ndo) = I(Nuo) once the amplifier Na1..Na4 has set Ndo's gate nd so that v(dum) = v(out):
*      the pair that switches to out is matched by the loop, not by its devices. The amplifier
*      is a tail-less nmos pair (Na1 on dum, Na2 on out) with a pmos mirror load (a tail would not
*      fit 0.15..0.55 V of common mode in 0.665 V); Cdum (200 fF, with Na1's gate) holds dum
*      while one side is out; Rz + Cnd (7 kOhm, 300 fF) make its integrator with a zero, since
*      dum is itself an integrator (without Rz the loop rang at 2 GHz); Cnh (50 fF) holds nd
*      against the switching kick of ds.
*   5. Replicas: Nur (= Nuo, gate pur) goes to dum by Nurp while up = 1, Ndr (= Ndo, gate ndr)
*      by Ndrn while dn = 1. So dum stays balanced in every state: during one-sided pulses in
*      the transient, and in DC with up or dn held at 1, where the benches measure UP and DN
*      (model, osc): DN then equals UP through the replica. Their
*      gates sit behind Rpr/Cpr, Rdr/Cdr (100 kOhm, 50 fF): their drains jump by about 0.35 V
*      when their switch closes, and that kick on nd moved DN by 16 mV of gate during the pulse.
*   6. Make/break: UP's pair switches on upb (to out) and upd = up through an always-on
*      transmission gate (rvt 4+4, as the PFD's dn gate), so that both gates move together, as
*      DN's dn and dnb do (the PFD makes those from dnx through a gate and an inverter): with upb
*      against up itself, one gate earlier, the charge per event moved by -80 aC (ideal pulses).
*
* Sizes
*   Nuo, Nur pmos_lvt 24 fins, Ndo, Ndr nmos_rvt 12 fins, l = 40n: saturation voltage about
*     0.10 V at code 24 (an .op at tt), so that the compliance holds at ss. Their matching is
*     not what sets UP = DN (item 4).
*   Switches l = 20n slvt (they carry the current with 0.15 V of gate drive at the ends of the
*     range), one device each, the kind that conducts where its side has the least headroom:
*     pmos on UP, nmos on DN, 4 fins each. The charge per event that does not scale with the
*     current grows with the switches (UP 4 -> 8 fins: 29 -> 56 aC, tt), and through it the
*     bias's offset moves the zero; 4 fins keep the compliance (code 32 within 10 % over
*     0.15..0.50 V at ss, 0.11..0.55 V at tt: DC sweeps of out).
*   Amplifier: Na1, Na2 nmos_lvt 32 fins l=1200n (offset 20 mV / sqrt(32) a device; the long
*     channel keeps its current to tens of uA at out = 0.55 V), Na3, Na4 pmos_lvt 64 fins
*     l=200n (stronger than the inputs at every common mode, or the offset rose to 150 mV at
*     0.55 V). Its offset acts twice: through the switched nodes' capacitance (about 1.8 aC
*     per mV, ideal pulses) and through gds/I of Nuo and Ndo.
*   UP/DN match (servoed): sigma(dI/I) 0.39 % at code 24, out 0.3514 V, tt, from the seeds'
*     offsets v(dum) - v(out) (sigma 6.7 mV) times (gds(Nuo) + gds(Ndo)) / I, by .op on the pump's
*     own draws (20 mV / sqrt(nfin), seeds 1..20; 2026-12-23 07:49 UTC); the idle currents agree
*     to 0.02 %. The code current (Npd:Nuo and the DAC) spreads 17 % (loop gain only).
*   Device count: 12 (DAC) + 1 (Npd) + 2 (Nuo, Nur) + 2 (Ndo, Ndr) + 6 (switches)
*   + 2 (upd gate) + 4 (amplifier) = 29.
*
* Measured (UP/DN match, leakage, charge against time difference at the corners, the mismatch
* bench's split): docs/failures/cpump-steering-servo.md.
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
* --- UP source, always on: to out while up = 1 (upb low), else to dum (upd low)
* upd = up through an always-on transmission gate, so that it switches with upb
Nuo us pd vdd vdd pmos_lvt nfin=24 l=40n
Nutn upd vdd up vss nmos_rvt nfin=4 l=20n
Nutp upd vss up vdd pmos_rvt nfin=4 l=20n
Nuop out upb us vdd pmos_slvt nfin=4 l=20n
Nudp dum upd us vdd pmos_slvt nfin=4 l=20n
* --- UP replica: into dum while up = 1 (stands in for UP there)
Nur ur pur vdd vdd pmos_lvt nfin=24 l=40n
Nurp dum upb ur vdd pmos_slvt nfin=4 l=20n
* --- DN sink, always on: from out while dn = 1, else from dum (dnb high)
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
* --- the integrator (Rz, Cnd), nd held against the kick of ds (Cnh), dum held (Cdum), the
* replicas' gates behind RC (Rpr/Cpr, Rdr/Cdr), the mirror gate held (Cpd)
Rpr pd pur {100k*rscale}
Cpr pur vdd {50f*cscale}
Rdr nd ndr {100k*rscale}
Cdr ndr vss {50f*cscale}
Cnh nd vss {50f*cscale}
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
Cw_ur ur vss {cwire}
Cw_dr dr vss {cwire}
.ends cpump
