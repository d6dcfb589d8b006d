* rc_cal characterisation deck (rotrak): one calibration decision of the RC replica at a fixed code.
*
* Run from a scratch folder that holds header.sp (the corner's models, .temp and
* .param vdd rscale cscale cwire: a copy of $SIGNOFF_HEADER, for example), with
* SPICE_USERINIT_DIR pointing to a .spiceinit that loads bsimcmg.osdi and sets num_threads=1:
*     cd SCRATCH && cp "$SIGNOFF_HEADER" header.sp && ngspice -b ROOT/benches/blocks/rc_cal.sp
*   (SCRATCH that folder, ROOT the project's checkout)
* The block is included relative to this deck (../../circuits/rc_cal.sp). The code is the .param
* code below (12, the nominal); edit it, or use benches/lib/rccal.py for the whole SAR.
* Exits with code 2 when a measure fails or the transient stops short of its stop time.
*
* What it measures (the reference low at t = 0, rising edges at 2, 6 and 10 ns, en = vdd)
*   qv   : q 1 ns after the third rising edge (11 ns): about vdd when the replica's time constant
*          is shorter than its target at this code (raise the code), about 0 when longer.
*   vc, vt : the replica capacitor and the threshold at the middle of that edge (10 ns).
*   vcs  : the replica just before its charge starts (7.99 ns; about 0).
.include header.sp
.include ../../circuits/rc_cal.sp
.param code=12

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1.99n 20p 20p 1.98n 4n)
Vr0 r0 0 {vdd*floor(code - 2*floor(code/2))}
Vr1 r1 0 {vdd*floor(code/2 - 2*floor(code/4))}
Vr2 r2 0 {vdd*floor(code/4 - 2*floor(code/8))}
Vr3 r3 0 {vdd*floor(code/8 - 2*floor(code/16))}
Vr4 r4 0 {vdd*floor(code/16 - 2*floor(code/32))}
Rvbn vbn 0 1e6
X1 vdd 0 vbn en ref r0 r1 r2 r3 r4 q rc_cal

.control
set num_threads=1
option method=trap
tran 1p 11.5n 0 2p
let tlast = time[length(time) - 1]
if tlast < 11.499e-9
  echo "rc_cal deck: transient stopped at $&tlast"
  quit 2
end
meas tran qv find v(q) at=11n
meas tran vc find v(x1.c) at=10n
meas tran vt find v(x1.vth) at=10n
meas tran vcs find v(x1.c) at=7.99n
if qv < 0 or vc < 0 or vt < 0
  echo "rc_cal deck: a measure failed"
  quit 2
end
print qv vc vt vcs
quit
.endc
.end
