* outbuf characterisation bench (plain ngspice deck).
* Run from any folder:  SPICE_USERINIT_DIR=<folder whose .spiceinit holds
*   "set num_threads=1" and "osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi">  ngspice -b outbuf.sp
* Corner: tt, 0.70 V, 25 C (the .include and .temp/.param lines below; for another corner change the
* model file, .temp and .param values). Ideal 6.0 GHz square wave at the input with 15 ps edges (a
* ring node's), 20 fF load. The buffer has its own supply source so that its current is measured
* alone. 30 cycles; the last 18 are measured.
* Prints: outbuf.delay_rise_ps / outbuf.delay_fall_ps (input to output, mid-supply), outbuf.t_rise_ps /
* outbuf.t_fall_ps (output, 20-80 %), outbuf.i_avg_ua (mean supply current at 6 GHz), outbuf.power_uw.
* Exit code 1 on any failed measure or a run that stops short.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/outbuf.sp
.temp 25
.param vdd=0.70 rscale=1.0 cscale=1.0 cwire=0.15f
.param f=6g
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0 15p 15p {0.5/f-15p} {1/f})
X1 vdd 0 in out outbuf
CL out 0 20f
.option method=trap
.tran 0.5p 5n
.control
run
let tend = time[length(time)-1]
if tend < 5e-9*0.999
  echo "FAIL: the run stopped short"
  quit 1
end
let fail = 0
let dr = -999
let df = -999
let tr = -999
let tf = -999
let ia = -999
meas tran dr trig v(in) val=0.35 rise=20 targ v(out) val=0.35 rise=20
meas tran df trig v(in) val=0.35 fall=20 targ v(out) val=0.35 fall=20
meas tran tr trig v(out) val=0.14 rise=20 targ v(out) val=0.56 rise=20
meas tran tf trig v(out) val=0.56 fall=20 targ v(out) val=0.14 fall=20
meas tran ia avg i(vdd) from=2n to=5n
if dr = -999
  let fail = 1
end
if df = -999
  let fail = 1
end
if tr = -999
  let fail = 1
end
if tf = -999
  let fail = 1
end
if ia = -999
  let fail = 1
end
let drp = dr*1e12
let dfp = df*1e12
let trp = tr*1e12
let tfp = tf*1e12
let iua = -ia*1e6
let vsup = v(vdd)[length(time)-1]
let puw = iua*vsup
echo "outbuf.delay_rise_ps = $&drp"
echo "outbuf.delay_fall_ps = $&dfp"
echo "outbuf.t_rise_ps = $&trp"
echo "outbuf.t_fall_ps = $&tfp"
echo "outbuf.i_avg_ua = $&iua"
echo "outbuf.power_uw = $&puw"
if fail = 1
  echo "FAIL: a measure failed"
  quit 1
end
quit 0
.endc
.end
