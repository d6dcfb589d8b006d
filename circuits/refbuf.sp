* refbuf: rotrak's reference input buffer (ports: vdd vss ref refc refs).
*
* The core's `ref` pin is driven from outside (a clock-buffer cell through its output resistance,
* specification section 2). Inside, two branches take it on:
*   refc : the comparison branch, to the PFD's UP cell and the mux's reference gate. Both must see
*          one and the same edge: the static phase is the PFD's zero-charge point plus the two
*          paths' difference (docs/failures/pfd-zero-charge-point.md), and any skew between the
*          PFD's and the mux's reference adds to that difference.
*   refs : the side branch, to the select gate's release (N(ref) in series with N(out), where out
*          is the later input in lock), the replica rc_cal (about 68 fins of gate, idle in the
*          closed loop) and lock_sense (ref unused there). Its load is kept off refc so that
*          rc_cal's gates do not slow the PFD's edge.
*
* Topology: an input inverter rb = NOT ref, then two output inverters rb -> refc and rb -> refs
* (so both branches are non-inverting, two stages from the pin), of one size: the two branches
* match in stage count and drive, and differ only by their loads.
* Kit-style inverters: rvt, l = 20 nm, in fingers of 3 fins each side as the kit's INVx cells.
* Sizes and their reasons:
*   Input inverter 6 + 6 fins (INVx2): 12 fins of gate plus the wire on the pin, a small load for
*     the driving cell, and a fan-out of 4 into the two output inverters.
*   Output inverters 12 + 12 fins each (INVx4): refc drives the PFD's 4 fins and the mux gate's
*     4 + 4 fins of diffusion, and through it (sel high) the mux's node m and its 8 + 8-fin
*     output inverter; at that size its edge stays near the 10 to 20 ps of the driven pin. refs
*     the same size (the branches match): it carries rc_cal's gates, whose edge times only the
*     idle replica and the select gate's release, which waits for the later `out`.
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
