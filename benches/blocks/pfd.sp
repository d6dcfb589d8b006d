* pfd characterisation bench (plain ngspice deck).
* Run from any folder:  SPICE_USERINIT_DIR=<folder whose .spiceinit holds
*   "set num_threads=1" and "osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi">  ngspice -b pfd.sp
* Corner: tt, 0.70 V, 25 C (the .include and .temp/.param lines below; for another corner change the
* model file, .temp and .param values). Ideal sources, 10 ps edges. Each instance Xk sees one sel
* window per 1 ns (sel high from 0.10 to 0.36 ns, as the select gate gives it: it rises before the
* edges and falls about 2 stage delays after the reference edge) with ref rising at 0.2 ns + dt/2
* and fb at 0.2 ns - dt/2 (dt > 0: fb first, the ring is fast, DN wider). Two cycles; the second
* is measured. Loads: 0.5 fF on each output (the pump's switch gates).
* Prints: pfd.dw_<dt>_ps = (up width - dn width) at each dt (m = minus), pfd.gain = least-squares
* slope of dw against dt over -50..+50 ps, pfd.gain_small = the slope between -10 and +10 ps,
* pfd.offset_ps = that line's dw at dt = 0, pfd.lin_err_ps = largest deviation from that line,
* pfd.lin_err_small_ps = the same over -10..+10 ps; pfd.gain_pm10, pfd.offset_pm10_ps and
* pfd.lin_err_pm10_ps = the least-squares line through the seven points within -10..+10 ps alone and
* the largest deviation from it (the width gain near zero and its linearity: a dead zone bends it);
* pfd.peak_min_frac = the least peak of up and dn over all dt (the late output's pulse too) over the
* supply, which must reach 0.9 (else the deck fails: a pulse that does not swing fully is the
* start of a dead zone); pfd.reset_pulse_ps = up width at dt = 0, pfd.reset_pulse_dn_ps = dn's,
* pfd.skew_up_ps / pfd.skew_dn_ps = upb fall - up rise / dnb fall - dn rise (mid-supply),
* pfd.sel0_max_v = the largest up or dn while sel = 0 with ref and fb toggling.
* The late-fi case (instance Xlf, second cycle): fb high when sel rises at 1.1 ns and falling
* 10 ps after sel's 50 % point (so fi falls some 40 ps after sel: a harder case than the core's,
* where fi fell up to 5 ps after sel; docs/failures/pfd-dn-arming-race.md), rising
* again at 1.2 ns with ref (dt = 0): pfd.latefi_dbi_min_v = the least v(dbi) from 1.1 to 1.19 ns
* (an evaluation armed at sel's rise discharges dbi there), pfd.latefi_dn_max_v = the largest dn
* then, pfd.latefi_dw_ps = up width - dn width of the compared edges, pfd.latefi_fi_after_sel_ps =
* fi's fall after sel's rise (mid-supply). The deck fails when fi does not fall after sel (the
* case's premise), when dn rises above half the supply there (DN set by the stale fi) or when
* latefi_dw_ps differs from pfd.dw_p0_ps by more than 1 ps.
* Exit code 1 on any failed measure or a run that stops short.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/pfd.sp
.temp 25
.param vdd=0.70 rscale=1.0 cscale=1.0 cwire=0.15f
.param tr=10p
Vdd vdd 0 {vdd}
Vsel sel 0 pulse(0 {vdd} 100p {tr} {tr} {260p-tr} 1n)
Vs0 sel0 0 0
* sel = 0 instance: ref and fb toggle at 4 GHz, offset by 30 ps
Vr0 r0 0 pulse(0 {vdd} 50p {tr} {tr} {125p-tr} 250p)
Vf0 f0 0 pulse(0 {vdd} 80p {tr} {tr} {125p-tr} 250p)
X0 vdd 0 r0 f0 sel0 u0 ub0 d0 db0 pfd
Cu0 u0 0 0.5f
Cd0 d0 0 0.5f
* dt = -50 ps
Vrm50 rm50 0 pulse(0 {vdd} {200p+-50p/2-tr/2} {tr} {tr} 400p 1n)
Vfm50 fm50 0 pulse(0 {vdd} {200p--50p/2-tr/2} {tr} {tr} 400p 1n)
Xm50 vdd 0 rm50 fm50 sel um50 ubm50 dm50 dbm50 pfd
Cum50 um50 0 0.5f
Cubm50 ubm50 0 0.5f
Cdm50 dm50 0 0.5f
Cdbm50 dbm50 0 0.5f
* dt = -30 ps
Vrm30 rm30 0 pulse(0 {vdd} {200p+-30p/2-tr/2} {tr} {tr} 400p 1n)
Vfm30 fm30 0 pulse(0 {vdd} {200p--30p/2-tr/2} {tr} {tr} 400p 1n)
Xm30 vdd 0 rm30 fm30 sel um30 ubm30 dm30 dbm30 pfd
Cum30 um30 0 0.5f
Cubm30 ubm30 0 0.5f
Cdm30 dm30 0 0.5f
Cdbm30 dbm30 0 0.5f
* dt = -20 ps
Vrm20 rm20 0 pulse(0 {vdd} {200p+-20p/2-tr/2} {tr} {tr} 400p 1n)
Vfm20 fm20 0 pulse(0 {vdd} {200p--20p/2-tr/2} {tr} {tr} 400p 1n)
Xm20 vdd 0 rm20 fm20 sel um20 ubm20 dm20 dbm20 pfd
Cum20 um20 0 0.5f
Cubm20 ubm20 0 0.5f
Cdm20 dm20 0 0.5f
Cdbm20 dbm20 0 0.5f
* dt = -10 ps
Vrm10 rm10 0 pulse(0 {vdd} {200p+-10p/2-tr/2} {tr} {tr} 400p 1n)
Vfm10 fm10 0 pulse(0 {vdd} {200p--10p/2-tr/2} {tr} {tr} 400p 1n)
Xm10 vdd 0 rm10 fm10 sel um10 ubm10 dm10 dbm10 pfd
Cum10 um10 0 0.5f
Cubm10 ubm10 0 0.5f
Cdm10 dm10 0 0.5f
Cdbm10 dbm10 0 0.5f
* dt = -5 ps
Vrm5 rm5 0 pulse(0 {vdd} {200p+-5p/2-tr/2} {tr} {tr} 400p 1n)
Vfm5 fm5 0 pulse(0 {vdd} {200p--5p/2-tr/2} {tr} {tr} 400p 1n)
Xm5 vdd 0 rm5 fm5 sel um5 ubm5 dm5 dbm5 pfd
Cum5 um5 0 0.5f
Cubm5 ubm5 0 0.5f
Cdm5 dm5 0 0.5f
Cdbm5 dbm5 0 0.5f
* dt = -2 ps
Vrm2 rm2 0 pulse(0 {vdd} {200p+-2p/2-tr/2} {tr} {tr} 400p 1n)
Vfm2 fm2 0 pulse(0 {vdd} {200p--2p/2-tr/2} {tr} {tr} 400p 1n)
Xm2 vdd 0 rm2 fm2 sel um2 ubm2 dm2 dbm2 pfd
Cum2 um2 0 0.5f
Cubm2 ubm2 0 0.5f
Cdm2 dm2 0 0.5f
Cdbm2 dbm2 0 0.5f
* dt = 0 ps
Vrp0 rp0 0 pulse(0 {vdd} {200p+0p/2-tr/2} {tr} {tr} 400p 1n)
Vfp0 fp0 0 pulse(0 {vdd} {200p-0p/2-tr/2} {tr} {tr} 400p 1n)
Xp0 vdd 0 rp0 fp0 sel up0 ubp0 dp0 dbp0 pfd
* late fi: fb high from 0.9 ns (before sel's rise at 1.1 ns), falling at 1.105 + 0.010 ns
Vflf flf 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd} {1.1n+tr/2+10p-tr/2} {vdd} {1.1n+tr/2+10p+tr/2} 0
+ {1.2n-tr/2} 0 {1.2n+tr/2} {vdd} {1.6n} {vdd} {1.6n+tr} 0)
Xlf vdd 0 rp0 flf sel ulf ublf dlf dblf pfd
Culf ulf 0 0.5f
Cublf ublf 0 0.5f
Cdlf dlf 0 0.5f
Cdblf dblf 0 0.5f
Cup0 up0 0 0.5f
Cubp0 ubp0 0 0.5f
Cdp0 dp0 0 0.5f
Cdbp0 dbp0 0 0.5f
* dt = 2 ps
Vrp2 rp2 0 pulse(0 {vdd} {200p+2p/2-tr/2} {tr} {tr} 400p 1n)
Vfp2 fp2 0 pulse(0 {vdd} {200p-2p/2-tr/2} {tr} {tr} 400p 1n)
Xp2 vdd 0 rp2 fp2 sel up2 ubp2 dp2 dbp2 pfd
Cup2 up2 0 0.5f
Cubp2 ubp2 0 0.5f
Cdp2 dp2 0 0.5f
Cdbp2 dbp2 0 0.5f
* dt = 5 ps
Vrp5 rp5 0 pulse(0 {vdd} {200p+5p/2-tr/2} {tr} {tr} 400p 1n)
Vfp5 fp5 0 pulse(0 {vdd} {200p-5p/2-tr/2} {tr} {tr} 400p 1n)
Xp5 vdd 0 rp5 fp5 sel up5 ubp5 dp5 dbp5 pfd
Cup5 up5 0 0.5f
Cubp5 ubp5 0 0.5f
Cdp5 dp5 0 0.5f
Cdbp5 dbp5 0 0.5f
* dt = 10 ps
Vrp10 rp10 0 pulse(0 {vdd} {200p+10p/2-tr/2} {tr} {tr} 400p 1n)
Vfp10 fp10 0 pulse(0 {vdd} {200p-10p/2-tr/2} {tr} {tr} 400p 1n)
Xp10 vdd 0 rp10 fp10 sel up10 ubp10 dp10 dbp10 pfd
Cup10 up10 0 0.5f
Cubp10 ubp10 0 0.5f
Cdp10 dp10 0 0.5f
Cdbp10 dbp10 0 0.5f
* dt = 20 ps
Vrp20 rp20 0 pulse(0 {vdd} {200p+20p/2-tr/2} {tr} {tr} 400p 1n)
Vfp20 fp20 0 pulse(0 {vdd} {200p-20p/2-tr/2} {tr} {tr} 400p 1n)
Xp20 vdd 0 rp20 fp20 sel up20 ubp20 dp20 dbp20 pfd
Cup20 up20 0 0.5f
Cubp20 ubp20 0 0.5f
Cdp20 dp20 0 0.5f
Cdbp20 dbp20 0 0.5f
* dt = 30 ps
Vrp30 rp30 0 pulse(0 {vdd} {200p+30p/2-tr/2} {tr} {tr} 400p 1n)
Vfp30 fp30 0 pulse(0 {vdd} {200p-30p/2-tr/2} {tr} {tr} 400p 1n)
Xp30 vdd 0 rp30 fp30 sel up30 ubp30 dp30 dbp30 pfd
Cup30 up30 0 0.5f
Cubp30 ubp30 0 0.5f
Cdp30 dp30 0 0.5f
Cdbp30 dbp30 0 0.5f
* dt = 50 ps
Vrp50 rp50 0 pulse(0 {vdd} {200p+50p/2-tr/2} {tr} {tr} 400p 1n)
Vfp50 fp50 0 pulse(0 {vdd} {200p-50p/2-tr/2} {tr} {tr} 400p 1n)
Xp50 vdd 0 rp50 fp50 sel up50 ubp50 dp50 dbp50 pfd
Cup50 up50 0 0.5f
Cubp50 ubp50 0 0.5f
Cdp50 dp50 0 0.5f
Cdbp50 dbp50 0 0.5f
.option method=trap
.tran 0.5p 2n uic
.control
run
let tend = time[length(time)-1]
if tend < 2e-9*0.999
  echo "FAIL: the run stopped short"
  quit 1
end
let fail = 0
let dtv = vector(13)
let dwv = vector(13)
let wum50 = -999
let wdm50 = -999
meas tran wum50 trig v(um50) val=0.35 rise=1 td=1n targ v(um50) val=0.35 fall=1 td=1n
meas tran wdm50 trig v(dm50) val=0.35 rise=1 td=1n targ v(dm50) val=0.35 fall=1 td=1n
if wum50 = -999
  let fail = 1
end
if wdm50 = -999
  let fail = 1
end
let dwm50 = (wum50 - wdm50)*1e12
let dtv[0] = -50
let dwv[0] = dwm50
echo "pfd.dw_m50_ps = $&dwm50"
let wum30 = -999
let wdm30 = -999
meas tran wum30 trig v(um30) val=0.35 rise=1 td=1n targ v(um30) val=0.35 fall=1 td=1n
meas tran wdm30 trig v(dm30) val=0.35 rise=1 td=1n targ v(dm30) val=0.35 fall=1 td=1n
if wum30 = -999
  let fail = 1
end
if wdm30 = -999
  let fail = 1
end
let dwm30 = (wum30 - wdm30)*1e12
let dtv[1] = -30
let dwv[1] = dwm30
echo "pfd.dw_m30_ps = $&dwm30"
let wum20 = -999
let wdm20 = -999
meas tran wum20 trig v(um20) val=0.35 rise=1 td=1n targ v(um20) val=0.35 fall=1 td=1n
meas tran wdm20 trig v(dm20) val=0.35 rise=1 td=1n targ v(dm20) val=0.35 fall=1 td=1n
if wum20 = -999
  let fail = 1
end
if wdm20 = -999
  let fail = 1
end
let dwm20 = (wum20 - wdm20)*1e12
let dtv[2] = -20
let dwv[2] = dwm20
echo "pfd.dw_m20_ps = $&dwm20"
let wum10 = -999
let wdm10 = -999
meas tran wum10 trig v(um10) val=0.35 rise=1 td=1n targ v(um10) val=0.35 fall=1 td=1n
meas tran wdm10 trig v(dm10) val=0.35 rise=1 td=1n targ v(dm10) val=0.35 fall=1 td=1n
if wum10 = -999
  let fail = 1
end
if wdm10 = -999
  let fail = 1
end
let dwm10 = (wum10 - wdm10)*1e12
let dtv[3] = -10
let dwv[3] = dwm10
echo "pfd.dw_m10_ps = $&dwm10"
let wum5 = -999
let wdm5 = -999
meas tran wum5 trig v(um5) val=0.35 rise=1 td=1n targ v(um5) val=0.35 fall=1 td=1n
meas tran wdm5 trig v(dm5) val=0.35 rise=1 td=1n targ v(dm5) val=0.35 fall=1 td=1n
if wum5 = -999
  let fail = 1
end
if wdm5 = -999
  let fail = 1
end
let dwm5 = (wum5 - wdm5)*1e12
let dtv[4] = -5
let dwv[4] = dwm5
echo "pfd.dw_m5_ps = $&dwm5"
let wum2 = -999
let wdm2 = -999
meas tran wum2 trig v(um2) val=0.35 rise=1 td=1n targ v(um2) val=0.35 fall=1 td=1n
meas tran wdm2 trig v(dm2) val=0.35 rise=1 td=1n targ v(dm2) val=0.35 fall=1 td=1n
if wum2 = -999
  let fail = 1
end
if wdm2 = -999
  let fail = 1
end
let dwm2 = (wum2 - wdm2)*1e12
let dtv[5] = -2
let dwv[5] = dwm2
echo "pfd.dw_m2_ps = $&dwm2"
let wup0 = -999
let wdp0 = -999
meas tran wup0 trig v(up0) val=0.35 rise=1 td=1n targ v(up0) val=0.35 fall=1 td=1n
meas tran wdp0 trig v(dp0) val=0.35 rise=1 td=1n targ v(dp0) val=0.35 fall=1 td=1n
if wup0 = -999
  let fail = 1
end
if wdp0 = -999
  let fail = 1
end
let dwp0 = (wup0 - wdp0)*1e12
let dtv[6] = 0
let dwv[6] = dwp0
echo "pfd.dw_p0_ps = $&dwp0"
let wup2 = -999
let wdp2 = -999
meas tran wup2 trig v(up2) val=0.35 rise=1 td=1n targ v(up2) val=0.35 fall=1 td=1n
meas tran wdp2 trig v(dp2) val=0.35 rise=1 td=1n targ v(dp2) val=0.35 fall=1 td=1n
if wup2 = -999
  let fail = 1
end
if wdp2 = -999
  let fail = 1
end
let dwp2 = (wup2 - wdp2)*1e12
let dtv[7] = 2
let dwv[7] = dwp2
echo "pfd.dw_p2_ps = $&dwp2"
let wup5 = -999
let wdp5 = -999
meas tran wup5 trig v(up5) val=0.35 rise=1 td=1n targ v(up5) val=0.35 fall=1 td=1n
meas tran wdp5 trig v(dp5) val=0.35 rise=1 td=1n targ v(dp5) val=0.35 fall=1 td=1n
if wup5 = -999
  let fail = 1
end
if wdp5 = -999
  let fail = 1
end
let dwp5 = (wup5 - wdp5)*1e12
let dtv[8] = 5
let dwv[8] = dwp5
echo "pfd.dw_p5_ps = $&dwp5"
let wup10 = -999
let wdp10 = -999
meas tran wup10 trig v(up10) val=0.35 rise=1 td=1n targ v(up10) val=0.35 fall=1 td=1n
meas tran wdp10 trig v(dp10) val=0.35 rise=1 td=1n targ v(dp10) val=0.35 fall=1 td=1n
if wup10 = -999
  let fail = 1
end
if wdp10 = -999
  let fail = 1
end
let dwp10 = (wup10 - wdp10)*1e12
let dtv[9] = 10
let dwv[9] = dwp10
echo "pfd.dw_p10_ps = $&dwp10"
let wup20 = -999
let wdp20 = -999
meas tran wup20 trig v(up20) val=0.35 rise=1 td=1n targ v(up20) val=0.35 fall=1 td=1n
meas tran wdp20 trig v(dp20) val=0.35 rise=1 td=1n targ v(dp20) val=0.35 fall=1 td=1n
if wup20 = -999
  let fail = 1
end
if wdp20 = -999
  let fail = 1
end
let dwp20 = (wup20 - wdp20)*1e12
let dtv[10] = 20
let dwv[10] = dwp20
echo "pfd.dw_p20_ps = $&dwp20"
let wup30 = -999
let wdp30 = -999
meas tran wup30 trig v(up30) val=0.35 rise=1 td=1n targ v(up30) val=0.35 fall=1 td=1n
meas tran wdp30 trig v(dp30) val=0.35 rise=1 td=1n targ v(dp30) val=0.35 fall=1 td=1n
if wup30 = -999
  let fail = 1
end
if wdp30 = -999
  let fail = 1
end
let dwp30 = (wup30 - wdp30)*1e12
let dtv[11] = 30
let dwv[11] = dwp30
echo "pfd.dw_p30_ps = $&dwp30"
let wup50 = -999
let wdp50 = -999
meas tran wup50 trig v(up50) val=0.35 rise=1 td=1n targ v(up50) val=0.35 fall=1 td=1n
meas tran wdp50 trig v(dp50) val=0.35 rise=1 td=1n targ v(dp50) val=0.35 fall=1 td=1n
if wup50 = -999
  let fail = 1
end
if wdp50 = -999
  let fail = 1
end
let dwp50 = (wup50 - wdp50)*1e12
let dtv[12] = 50
let dwv[12] = dwp50
echo "pfd.dw_p50_ps = $&dwp50"
* least-squares line through (dt, dw)
let nn = 13
let sx = mean(dtv)*nn
let sy = mean(dwv)*nn
let sxx = mean(dtv*dtv)*nn
let sxy = mean(dtv*dwv)*nn
let gain = (nn*sxy - sx*sy)/(nn*sxx - sx*sx)
let off = (sy - gain*sx)/nn
let res = abs(dwv - gain*dtv - off)
let linerr = vecmax(res)
let rsmall = vector(5)
let rsmall[0] = res[3]
let rsmall[1] = res[4]
let rsmall[2] = res[6]
let rsmall[3] = res[8]
let rsmall[4] = res[9]
let linerrs = vecmax(rsmall)
echo "pfd.gain = $&gain"
let gains = (dwp10 - dwm10)/20
echo "pfd.gain_small = $&gains"
echo "pfd.offset_ps = $&off"
echo "pfd.lin_err_ps = $&linerr"
echo "pfd.lin_err_small_ps = $&linerrs"
* least-squares line through the seven points within -10..+10 ps, and the largest deviation from it
let xs = vector(7)
let ys = vector(7)
let xs[0] = dtv[3]
let xs[1] = dtv[4]
let xs[2] = dtv[5]
let xs[3] = dtv[6]
let xs[4] = dtv[7]
let xs[5] = dtv[8]
let xs[6] = dtv[9]
let ys[0] = dwv[3]
let ys[1] = dwv[4]
let ys[2] = dwv[5]
let ys[3] = dwv[6]
let ys[4] = dwv[7]
let ys[5] = dwv[8]
let ys[6] = dwv[9]
let sx7 = mean(xs)*7
let sy7 = mean(ys)*7
let sxx7 = mean(xs*xs)*7
let sxy7 = mean(xs*ys)*7
let g7 = (7*sxy7 - sx7*sy7)/(7*sxx7 - sx7*sx7)
let o7 = (sy7 - g7*sx7)/7
let le7 = vecmax(abs(ys - g7*xs - o7))
echo "pfd.gain_pm10 = $&g7"
echo "pfd.offset_pm10_ps = $&o7"
echo "pfd.lin_err_pm10_ps = $&le7"
* no dead zone: every output pulse of the compared edges (the late one's too) reaches 90 % of the
* supply; pfd.peak_min_frac = the least peak of up and dn over all dt, over the supply
let vsup = -999
meas tran vsup avg v(vdd) from=0.5n to=0.6n
if vsup = -999
  let fail = 1
end
let pk = vector(26)
let pum50 = -999
let pdm50 = -999
meas tran pum50 max v(um50) from=1.1n to=1.36n
meas tran pdm50 max v(dm50) from=1.1n to=1.36n
if pum50 = -999
  let fail = 1
end
if pdm50 = -999
  let fail = 1
end
let pk[0] = pum50
let pk[1] = pdm50
let pum30 = -999
let pdm30 = -999
meas tran pum30 max v(um30) from=1.1n to=1.36n
meas tran pdm30 max v(dm30) from=1.1n to=1.36n
if pum30 = -999
  let fail = 1
end
if pdm30 = -999
  let fail = 1
end
let pk[2] = pum30
let pk[3] = pdm30
let pum20 = -999
let pdm20 = -999
meas tran pum20 max v(um20) from=1.1n to=1.36n
meas tran pdm20 max v(dm20) from=1.1n to=1.36n
if pum20 = -999
  let fail = 1
end
if pdm20 = -999
  let fail = 1
end
let pk[4] = pum20
let pk[5] = pdm20
let pum10 = -999
let pdm10 = -999
meas tran pum10 max v(um10) from=1.1n to=1.36n
meas tran pdm10 max v(dm10) from=1.1n to=1.36n
if pum10 = -999
  let fail = 1
end
if pdm10 = -999
  let fail = 1
end
let pk[6] = pum10
let pk[7] = pdm10
let pum5 = -999
let pdm5 = -999
meas tran pum5 max v(um5) from=1.1n to=1.36n
meas tran pdm5 max v(dm5) from=1.1n to=1.36n
if pum5 = -999
  let fail = 1
end
if pdm5 = -999
  let fail = 1
end
let pk[8] = pum5
let pk[9] = pdm5
let pum2 = -999
let pdm2 = -999
meas tran pum2 max v(um2) from=1.1n to=1.36n
meas tran pdm2 max v(dm2) from=1.1n to=1.36n
if pum2 = -999
  let fail = 1
end
if pdm2 = -999
  let fail = 1
end
let pk[10] = pum2
let pk[11] = pdm2
let pup0 = -999
let pdp0 = -999
meas tran pup0 max v(up0) from=1.1n to=1.36n
meas tran pdp0 max v(dp0) from=1.1n to=1.36n
if pup0 = -999
  let fail = 1
end
if pdp0 = -999
  let fail = 1
end
let pk[12] = pup0
let pk[13] = pdp0
let pup2 = -999
let pdp2 = -999
meas tran pup2 max v(up2) from=1.1n to=1.36n
meas tran pdp2 max v(dp2) from=1.1n to=1.36n
if pup2 = -999
  let fail = 1
end
if pdp2 = -999
  let fail = 1
end
let pk[14] = pup2
let pk[15] = pdp2
let pup5 = -999
let pdp5 = -999
meas tran pup5 max v(up5) from=1.1n to=1.36n
meas tran pdp5 max v(dp5) from=1.1n to=1.36n
if pup5 = -999
  let fail = 1
end
if pdp5 = -999
  let fail = 1
end
let pk[16] = pup5
let pk[17] = pdp5
let pup10 = -999
let pdp10 = -999
meas tran pup10 max v(up10) from=1.1n to=1.36n
meas tran pdp10 max v(dp10) from=1.1n to=1.36n
if pup10 = -999
  let fail = 1
end
if pdp10 = -999
  let fail = 1
end
let pk[18] = pup10
let pk[19] = pdp10
let pup20 = -999
let pdp20 = -999
meas tran pup20 max v(up20) from=1.1n to=1.36n
meas tran pdp20 max v(dp20) from=1.1n to=1.36n
if pup20 = -999
  let fail = 1
end
if pdp20 = -999
  let fail = 1
end
let pk[20] = pup20
let pk[21] = pdp20
let pup30 = -999
let pdp30 = -999
meas tran pup30 max v(up30) from=1.1n to=1.36n
meas tran pdp30 max v(dp30) from=1.1n to=1.36n
if pup30 = -999
  let fail = 1
end
if pdp30 = -999
  let fail = 1
end
let pk[22] = pup30
let pk[23] = pdp30
let pup50 = -999
let pdp50 = -999
meas tran pup50 max v(up50) from=1.1n to=1.36n
meas tran pdp50 max v(dp50) from=1.1n to=1.36n
if pup50 = -999
  let fail = 1
end
if pdp50 = -999
  let fail = 1
end
let pk[24] = pup50
let pk[25] = pdp50
let pkmin = vecmin(pk)/vsup
echo "pfd.peak_min_frac = $&pkmin"
if pkmin < 0.9
  echo "FAIL: an output pulse of the compared edges stays below 90 % of the supply (a dead zone)"
  let fail = 1
end
let rp = wup0*1e12
echo "pfd.reset_pulse_ps = $&rp"
let rpd = wdp0*1e12
echo "pfd.reset_pulse_dn_ps = $&rpd"
let sku = -999
let skd = -999
meas tran sku trig v(ubp0) val=0.35 fall=1 td=1n targ v(up0) val=0.35 rise=1 td=1n
meas tran skd trig v(dbp0) val=0.35 fall=1 td=1n targ v(dp0) val=0.35 rise=1 td=1n
if sku = -999
  let fail = 1
end
if skd = -999
  let fail = 1
end
let skup = sku*1e12
let skdp = skd*1e12
echo "pfd.skew_up_ps = $&skup"
echo "pfd.skew_dn_ps = $&skdp"
let m0u = -999
let m0d = -999
meas tran m0u max v(u0) from=20p to=2n
meas tran m0d max v(d0) from=20p to=2n
if m0u = -999
  let fail = 1
end
if m0d = -999
  let fail = 1
end
let m0 = m0u
if m0d > m0u
  let m0 = m0d
end
echo "pfd.sel0_max_v = $&m0"
let lfmin = -999
let lfdn = -999
let wulf = -999
let wdlf = -999
meas tran lfmin min v(xlf.dbi) from=1.1n to=1.19n
meas tran lfdn max v(dlf) from=1.1n to=1.19n
meas tran wulf trig v(ulf) val=0.35 rise=1 td=1.15n targ v(ulf) val=0.35 fall=1 td=1.15n
meas tran wdlf trig v(dlf) val=0.35 rise=1 td=1.15n targ v(dlf) val=0.35 fall=1 td=1.15n
if lfmin = -999
  let fail = 1
end
if lfdn = -999
  let fail = 1
end
if wulf = -999
  let fail = 1
end
if wdlf = -999
  let fail = 1
end
let lfdw = (wulf - wdlf)*1e12
echo "pfd.latefi_dbi_min_v = $&lfmin"
echo "pfd.latefi_dn_max_v = $&lfdn"
echo "pfd.latefi_dw_ps = $&lfdw"
* the case's premise: fi falls after sel's rise (both at mid-supply), and by how much
let lflate = -999
meas tran lflate trig v(sel) val=0.35 rise=2 targ v(xlf.fi) val=0.35 fall=1 td=1.05n
if lflate = -999
  let fail = 1
end
let lflp = lflate*1e12
echo "pfd.latefi_fi_after_sel_ps = $&lflp"
if lflp < 0
  echo "FAIL: the late-fi case's fi fell before sel rose (no race to test)"
  let fail = 1
end
* the check: DN must not set on the fi that sel found high, and the compared edges must pair as
* in the plain dt = 0 instance (within 1 ps)
if lfdn > vsup/2
  echo "FAIL: the late-fi case set DN at sel's rise (the stale fi)"
  let fail = 1
end
if abs(lfdw - dwp0) > 1
  echo "FAIL: the late-fi case's compared edges differ from the dt = 0 instance by more than 1 ps"
  let fail = 1
end
if fail = 1
  echo "FAIL: a measure failed"
  quit 1
end
quit 0
.endc
.end
