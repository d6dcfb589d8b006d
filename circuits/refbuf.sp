* refbuf: rotrak's reference input buffer (ports: vdd vss ref refc refs).
*
* The core's `ref` pin is driven from outside (a clock-buffer cell through its output resistance,
* specification section 2). Inside, two branches take it on:
*   refc : the comparison branch, to the PFD's front end (its copy of the mux's reference gate,
*          always on: 4 + 4 fins of diffusion, and through it rm and the 8 + 8-fin inverter) and
*          to the mux's reference gate (4 + 4 fins of diffusion; through it, while selm is high,
*          the mux's node m and its 8 + 8-fin output inverter). Both must see one and the same
*          edge: the static phase is the PFD's zero-charge point plus the two paths' difference
*          (docs/failures/pfd-zero-charge-point.md), and any skew between the PFD's and the mux's
*          reference adds to that difference.
*   refs : the side branch, to the select gate (the release stack's N(ref), 3 fins, and the mux
*          line's stack N(ref), 2 fins) and to the replica rc_cal (68 fins of gate: NPH 32, NCT
*          16, NDS 12, the comparator's four precharge PMOS 2 each, and RDL's 50 kOhm into
*          10 fF; idle in the closed loop); lock_sense's ref port is on refs too and drives no
*          device in it. Its load is kept off refc so that rc_cal's gates do not slow the PFD's
*          and the mux's edge.
* Topology: an input inverter rb = NOT ref, then two output inverters rb -> refc and rb -> refs
* (so both branches are non-inverting, two stages from the pin), of one size: the two branches
* match in stage count and drive, and differ only by their loads.
* Kit-style inverters: rvt, l = 20 nm, in fingers of 3 fins each side as the kit's INVx cells.
* Sizes and their reasons:
*   Input inverter 6 + 6 fins (INVx2): 12 fins of gate plus the wire on the pin, a small load for
*     the driving cell, and a fan-out of 4 into the two output inverters.
*   Output inverters 12 + 12 fins each (INVx4): refc drives the two gates' diffusion and,
*     through them, the PFD copy's and (selm high) the mux's 8 + 8-fin inverters; at that size
*     its edge stays near the 10 to 20 ps of the driven pin. refs the same size (the branches
*     match): it carries rc_cal's gates, and its edge times the idle replica, the select gate's
*     release (which waits for the later `out`) and the mux line's hand-back (which in lock waits
*     for this edge, fb being high already).
* Every local net carries {cwire} (the pin's own wire load is in rotrak_core.sp).
.subckt refbuf vdd vss ref refc refs
Npi  rb   ref  vdd  vdd  pmos_rvt l=20n nfin=6
Nni  rb   ref  vss  vss  nmos_rvt l=20n nfin=6
Npc  refc rb   vdd  vdd  pmos_rvt l=20n nfin=12
Nnc  refc rb   vss  vss  nmos_rvt l=20n nfin=12
Nps  refs rb   vdd  vdd  pmos_rvt l=20n nfin=12
Nns  refs rb   vss  vss  nmos_rvt l=20n nfin=12
Cw_rb   rb   vss {cwire}
Cw_refc refc vss {cwire}
Cw_refs refs vss {cwire}
.ends refbuf
