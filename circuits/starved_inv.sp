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
* Sizes and their reasons:
*  - Nn: rvt, nfin=3, l=20n.  The unstarved falling edge: 3 fins against the bank, so that it is
*    several times faster than the starved ramp.
*  - Np: rvt, nfin=3, l=20n: the switch in series with the starving devices.
*  - Nps: lvt, nfin=3, l=40n, gate vpg; Npd: lvt, nfin=1, l=40n; Nm: lvt, nfin=1, l=40n.  A 1:3
*    mirror: Nps carries about three times Nm's current, so the
*    mirror branch burns a third of the stage's starving current.  lvt so that it still conducts at
*    the low end of the control range (an rvt fin carries 14 nA at 0.2 V and the ring stopped:
*    docs/failures/ring-rvt-starver.md); 40 nm, twice the minimum length, for lower flicker noise
*    (the tool notes: flicker sets a ring's noise).
*  - Npf: rvt, nfin=1, l=60n, gate at vss: a floor current that bounds the starving, so that the
*    ring keeps running below the control range; the long channel keeps it small and its flicker low.
*  - Cpg: 2 fF to vdd (ideal, C*{cscale}): the mirror's 1/gm is some tens of kilohms, so without it
*    each edge on sp would kick vpg through Nps's gate-drain capacitance; to vdd, so that vpg follows
*    supply steps and Nps's gate-source voltage holds.
*  Measured in the core (free runs of benches/loop.py's deck at mid control, tt, 2026-12-19), with
*  both ring stages of this kind: `fb` swings 0.12 to 0.60 V and `out` 0.00 to 0.57 V at band 19
*  (4.23 GHz).  The ring's figures are in ring.sp.
.subckt starved_inv vdd vss vctrl in out
Nm  vpg vctrl vss vss nmos_lvt nfin=1 l=40n
Npd vpg vpg   vdd vdd pmos_lvt nfin=1 l=40n
Cpg vpg vdd {2f*cscale}
Nps sp  vpg   vdd vdd pmos_lvt nfin=3 l=40n
Npf sp  vss   vdd vdd pmos_rvt nfin=1 l=60n
Np  out in    sp  vdd pmos_rvt nfin=3 l=20n
Nn  out in    vss vss nmos_rvt nfin=3 l=20n
Cw_sp  sp  vss {cwire}
Cw_vpg vpg vss {cwire}
.ends starved_inv
