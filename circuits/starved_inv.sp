* starved_inv: current-starved inverter stage of the rotrak ring, starved on its rising edge
* (ports: vdd vss vctrl in out).
*
* Topology: an inverter (Np, Nn) whose pull-up source sp reaches vdd through two PMOS in parallel:
* the starving device Nps, whose gate vpg is mirrored from vctrl (higher vctrl, more current,
* faster), and a floor device Npf, gate vss, that carries a fixed share of the current.  The mirror
* is an NMOS Nm (gate vctrl, the same kind and length as starved_inv's starving device) pulling its
* current from the diode-connected PMOS Npd; Cpg holds vpg against the coupling from sp.  Only the
* rising edge of `out` is starved; the falling edge (Nn, straight to vss) is not.
*
* Why the rising edge (docs/failures/ring-incomplete-swing.md, docs/failures/ring-window-closed.md):
* the first cut starved the falling edge.  Then the mux input `fb` rose only as fast as `out` fell
* (a starved ramp) and fell on its own starved ramp: it swung 0.10 to 0.55 V at 4 GHz (tt), and a
* ring that waited for the reference let it climb further, so the next cycle came late by about as
* much as the wait and the loop kept a two-cycle limit cycle.  Both ring stages are now this
* stage.  The node that is still moving when the reference edge comes is `fb`, on a starved rising
* ramp; the edge that the injection starts pulls it down through an unstarved NMOS, several times
* faster than the ramp, so a wait changes the next cycle by a fraction of the wait.
*
* Sizes and their reasons (the band plan: ring.sp):
*  Every device is four times the first cut's width and the bank and fixed capacitors grew with
*  it (ring.sp), so that the wire loads (0.15 fF, 0.30 fF in the rerun) and the loads of the
*  divider, select gate, PFD and buffer are a small share of each node (a 1-fin bank bit was almost
*  all wire load in the first cut).  Devices: 6 transistors and Cpg.
*  - Nn: slvt, nfin=12, l=20n.  The unstarved falling edge; slvt (a large overdrive at 0.665 V) so
*    that its speed moves less between SS 0.665 V and FF 0.735 V than rvt's (a 1-fin device at
*    Vgs = vdd, 0.3 V drain, between ss_cold and ff: rvt 1.90 x, slvt l=100n 1.76 x; DC points in
*    docs/failures/ring-band-plan-runs.md).  The ring's spread between ss_cold and ff at
*    one code sets how wide the bank must be (ring.sp).
*  - Np: slvt, nfin=12, l=20n: the switch in series with the starving devices; slvt so that its
*    own drop (its gate swings only to vss while its source sp sits below vdd) stays small.
*  - Nps: lvt, nfin=12, l=40n, gate vpg; Npd: lvt, nfin=4, l=40n; Nm: slvt, nfin=4, l=40n.  A 1:3
*    mirror: Nps carries about three times Nm's current, so the mirror branch burns a third of
*    the stage's starving current.  Nm is slvt (it still conducts at the low end of the control
*    range, docs/failures/ring-rvt-starver.md, and its current spreads less over the corners than
*    lvt's: at 4/7 vdd, 2.30 x against 2.83 x between ss_cold and ff, the same DC points);
*    40 nm, twice the minimum length, for lower flicker noise (the tool notes).
*  - Npf: slvt, nfin=6, l=100n, gate at vss: the unstarved floor.  It carries about half of the
*    pull-up current at mid control, so that each band tunes less (S at mid -1.1 to -1.3 /V at
*    tt instead of the first cut's -1.8 to -2.0 /V; -0.9 to -1.1 at ff, -1.6 to -1.8 at ss_cold;
*    ring.sp) and the bank covers the range instead and the ring is less starved (flicker);
*    slvt and long because that current spreads least over the corners (1.76 x, above).
*  - Cpg: 8 fF to vdd (ideal, C*{cscale}): the mirror's 1/gm is some kilohms, so without it
*    each edge on sp would kick vpg through Nps's gate-drain capacitance; to vdd, so that vpg follows
*    supply steps and Nps's gate-source voltage holds.  With 1/gm near 2.5 k it settles in about
*    20 ps.
*  Measured: the ring's figures are in docs/failures/ring-band-plan-runs.md.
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
