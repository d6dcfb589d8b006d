* starved_inv: current-starved inverter stage of the rotrak ring, starved on its rising edge
* (ports: vdd vss vctrl in out).
*
* Topology: an inverter (Np, Nn) whose pull-up source sp reaches vdd through two PMOS in parallel:
* the starving device Nps, whose gate vpg is mirrored from vctrl (higher vctrl, more current,
* faster), and a floor device Npf, gate vss, that carries a fixed share of the current.  The mirror
* is an NMOS Nm (gate vctrl) pulling its current from the diode-connected PMOS Npd; Cpg holds vpg
* against the coupling from sp.  Only the rising edge of `out` is starved; the falling edge (Nn,
* straight to vss) is not.
* Why the rising edge: the node still moving when the reference edge comes is then `fb`, on a
* starved rising ramp, and the injected edge pulls it down through an unstarved NMOS several times
* faster, so a wait changes the next cycle by a fraction of the wait; starved falling edges let fb
* swing part-way and carry the wait into the next cycle (docs/failures/ring-incomplete-swing.md,
* ring-window-closed.md).
*
* Sizes and their reasons (the band plan: ring.sp; the figures: docs/failures/ring-band-plan-runs.md).
*  Every device is four times the first cut's width (the bank and fixed loads grew with it), so that
*  the wire loads and the loads of divider, select gate, PFD and buffer are a small share of each
*  node.  Devices: 6 transistors and Cpg.
*  - Nn slvt nfin=12 l=20n: the unstarved falling edge; slvt (a large overdrive at 0.665 V) so that
*    its speed moves less between the corners than rvt's, which narrows the bank the ring needs.
*  - Np slvt nfin=12 l=20n: the switch in series with the starving devices; slvt so that its own
*    drop (its gate swings only to vss while its source sp sits below vdd) stays small.
*  - Nps lvt nfin=12 l=40n, Npd lvt nfin=4 l=40n, Nm slvt nfin=4 l=40n: a 1:3 mirror, so the mirror
*    branch burns a third of the stage's starving current. Nm slvt: it still conducts at the low end
*    of the control range (docs/failures/ring-rvt-starver.md) and spreads less over the corners than
*    lvt; 40 nm, twice the minimum length, for lower flicker noise (the tool notes).
*  - Npf slvt nfin=6 l=100n, gate at vss: the unstarved floor, about half of the pull-up current at
*    mid control, so that each band tunes less and the bank covers the range instead (the ring less
*    starved: less flicker); slvt and long because that current spreads least over the corners.
*  - Cpg 8 fF to vdd: the mirror's 1/gm (near 2.5 k) would let each edge on sp kick vpg through
*    Nps's gate-drain capacitance; to vdd, so that vpg follows supply steps and Nps's gate-source
*    voltage holds; it settles in about 20 ps.
.subckt starved_inv vdd vss vctrl in out
Nm  vpg vctrl vss vss nmos_slvt nfin=4 l=40n
Npd vpg vpg   vdd vdd pmos_lvt nfin=4 l=40n
Cpg vpg vdd {8f*cscale}
Nps sp  vpg   vdd vdd pmos_lvt nfin=12 l=40n
Npf sp  vss   vdd vdd pmos_slvt nfin=6 l=100n
Np  out in    sp  vdd pmos_slvt nfin=12 l=20n
Nn  out in    vss vss nmos_slvt nfin=12 l=20n
Cw_sp  sp  vss {cwire}
Cw_vpg vpg vss {cwire}
.ends starved_inv
