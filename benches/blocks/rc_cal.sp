* rc_cal characterisation deck (rotrak): one calibration decision of the RC replica at a fixed code.
*
* Run from a scratch folder that holds header.sp (the corner's models, .temp and
* .param vdd rscale cscale cwire: a copy of $SIGNOFF_HEADER, for example) and refdrv.sp (the
* drivers' output resistances measured at that corner), with SPICE_USERINIT_DIR pointing to a
* .spiceinit that loads bsimcmg.osdi and sets num_threads=1:
*     cd SCRATCH && cp "$SIGNOFF_HEADER" header.sp
*     (cd ROOT && PDK_ROOT=... .venv/bin/python -m benches.lib.rccal refdrv SCRATCH)
*     cd SCRATCH && ngspice -b ROOT/benches/blocks/rc_cal.sp
*   (SCRATCH that folder, ROOT the project's checkout; refdrv.sp gives .param rref, the kit clock
*   buffer BUFx4f's output resistance, and rdrv, the bit driver BUFx2's, each from the kit's cell
*   netlist at the corner of header.sp, as the loop bench measures them: benches/lib/bitdrive.py)
* The block and the reference's input buffer are included relative to this deck
* (../../circuits/rc_cal.sp, refbuf.sp). The code is the .param code below (12, the nominal);
* edit it, or use benches/lib/rccal.py for the whole SAR. Exits with code 2 when a measure fails or
* the transient stops short of its stop time, and ngspice with 1 when an include (header.sp,
* refdrv.sp) is missing.
*
* How ref and en are driven (as in the core and in benches/lib/rccal.py's SAR decks)
*   ref : a source with 20 ps edges through rref onto the pin ref (its wire), then refbuf; its
*         side branch refs drives rc_cal. Low at t = 0, rising edges at 6, 10 and 14 ns.
*   en  : low in the operating point (the output latch in its reset state, q = 0), rising at
*         0.1 ns through rdrv; the threshold has settled (9.6 of its 1.44 ns time constants) by
*         the deciding edge.
*
* What it measures
*   qv   : q 1 ns after the third rising edge (15 ns): about vdd when the replica's time constant
*          is shorter than its target at this code (raise the code), about 0 when longer.
*   vc, vt : the replica capacitor and the threshold at the middle of that edge (14 ns).
*   vcs  : the replica just before its charge starts (11.99 ns; about 0).
.include header.sp
.include refdrv.sp
.include ../../circuits/rc_cal.sp
.include ../../circuits/refbuf.sp
.param code=12

Vdd vdd 0 {vdd}
Ven en_drv 0 PWL(0 0 0.09n 0 0.11n {vdd})
Ren_drv en_drv en {rdrv}
Vref ref_drv 0 PULSE(0 {vdd} 5.99n 20p 20p 1.98n 4n)
Rref_drv ref_drv ref {rref}
Cw_ref ref 0 {cwire}
Xrb vdd 0 ref refc refs refbuf
Cw_refs refs 0 {cwire}
Vr0 r0 0 {vdd*floor(code - 2*floor(code/2))}
Vr1 r1 0 {vdd*floor(code/2 - 2*floor(code/4))}
Vr2 r2 0 {vdd*floor(code/4 - 2*floor(code/8))}
Vr3 r3 0 {vdd*floor(code/8 - 2*floor(code/16))}
Vr4 r4 0 {vdd*floor(code/16 - 2*floor(code/32))}
Rvbn vbn 0 1e6
X1 vdd 0 vbn en refs r0 r1 r2 r3 r4 q rc_cal

.control
set num_threads=1
option method=trap
tran 1p 15.5n 0 2p
let tlast = time[length(time) - 1]
if tlast < 15.499e-9
  echo "rc_cal deck: transient stopped at $&tlast"
  quit 2
end
meas tran qv find v(q) at=15n
meas tran vc find v(x1.c) at=14n
meas tran vt find v(x1.vth) at=14n
meas tran vcs find v(x1.c) at=11.99n
if qv < 0 or vc < 0 or vt < 0
  echo "rc_cal deck: a measure failed"
  quit 2
end
print qv vc vt vcs
quit
.endc
.end
