* cpump characterisation deck (rotrak): current per code, UP/DN match, leakage, charge per event.
*
* Run from a scratch folder that holds header.sp (the corner's models, .temp and
* .param vdd rscale cscale cwire ndiv: a copy of $SIGNOFF_HEADER, for example), with
* SPICE_USERINIT_DIR pointing to a .spiceinit that loads bsimcmg.osdi and sets num_threads=1:
*     cd SCRATCH && cp "$SIGNOFF_HEADER" header.sp && ngspice -b ROOT/benches/blocks/cpump.sp
*   (SCRATCH that folder, ROOT the project's checkout)
* The blocks are included relative to this deck (../../circuits/). The pump is biased by the real
* bias block (en = vdd). out is an ideal voltage source; its current is the pump's output current.
* Exits with code 2 when a measure fails or the transient stops short of its stop time.
*
* Printed lines ("name = number" for the summary figures; "cpump.table ..." rows for the tables)
*   cpump.table code <k> out <v> up_ua <I> dn_ua <I>   k = 1 2 4 8 16 24 32 40 48 56 63,
*                                                      out = 0.25, 0.40, 0.55 V
*   cpump.mid_match_worst_pct      max |up/dn - 1| over the codes >= 16 at out = 0.40 V
*   cpump.range_match_worst_pct    the same over out = 0.25, 0.40, 0.55 V
*   cpump.table leak out <v> pa <I>   out current with up = dn = 0, code 63
*   cpump.table servo out <v> dum_minus_out_mv <x>   the dummy node's offset from out (up = dn = 0,
*                                  code 63); cpump.servo_offset_mv the same at 0.40 V (the bench
*                                  fails above 10 mV: the servo does not hold)
*   cpump.table charge dt_ps <t> q_fc <Q>
*                                  charge per event into out at code 40, out = 0.40 V, for an
*                                  UP-DN difference t (ps; t > 0: UP leads): the leading pulse
*                                  starts t earlier, both end together 20 ps (a PFD reset delay)
*                                  after the later one starts; 5 ps edges, upb 5 ps after up;
*                                  events 2 ns apart, each integrated over 2 ns;
*                                  t = -50 -40 -30 -20 -10 -5 -2 0 2 5 10 20 30 40 50
*   cpump.icp40_ua                 code 40 current at 0.40 V, mean of UP and DN
*   cpump.q_slope_ua               least-squares slope dQ/dt over t = -50..50 ps (should be Icp)
*   cpump.q_offset_ps              charge at t = 0 divided by icp40 (the static phase it causes)
*   cpump.q_resid_ps               worst deviation from that line, as time (charge / slope)

.include header.sp
.include ../../circuits/bias.sp
.include ../../circuits/cpump.sp
.param vo=0.4 vu=0 vd=0 vc5=0 vc4=0 vc3=0 vc2=0 vc1=0 vc0=0
vsup vdd 0 {vdd}
Xb vdd 0 vdd vbn vbp bias
vout out 0 {vo}
v5 c5 0 {vc5}
v4 c4 0 {vc4}
v3 c3 0 {vc3}
v2 c2 0 {vc2}
v1 c1 0 {vc1}
v0 c0 0 {vc0}
* DC drive of up/dn (replaced by pulse trains before the transient)
vup up 0 {vu}
vupb upb 0 {vdd-vu}
vdn dn 0 {vd}
vdnb dnb 0 {vdd-vd}
X1 vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out cpump
.nodeset v(xb.ng)=0.31 v(xb.pg)=0.35

.control
set num_threads=1
set wplot = $curplot
let fail = 0
let mid_worst = 0
let rng_worst = 0
op
let vx = v(vdd)
set svdd = "$&vx"
setplot $wplot
* --- DC current per code, UP and DN, at three output voltages
foreach code 1 2 4 8 16 24 32 40 48 56 63
  let cc = $code
  let b5 = floor(cc/32)
  let b4 = floor(cc/16) - 2*floor(cc/32)
  let b3 = floor(cc/8) - 2*floor(cc/16)
  let b2 = floor(cc/4) - 2*floor(cc/8)
  let b1 = floor(cc/2) - 2*floor(cc/4)
  let b0 = cc - 2*floor(cc/2)
  let b5v = b5*$svdd
  alterparam vc5 = $&b5v
  let b4v = b4*$svdd
  alterparam vc4 = $&b4v
  let b3v = b3*$svdd
  alterparam vc3 = $&b3v
  let b2v = b2*$svdd
  alterparam vc2 = $&b2v
  let b1v = b1*$svdd
  alterparam vc1 = $&b1v
  let b0v = b0*$svdd
  alterparam vc0 = $&b0v
  foreach v 0.25 0.40 0.55
    alterparam vo = $v
    alterparam vu = $svdd
    alterparam vd = 0
    reset
    op
    let iu = i(vout)*1e6
    set siu = "$&iu"
    alterparam vu = 0
    alterparam vd = $svdd
    reset
    op
    let idn = -i(vout)*1e6
    set sid = "$&idn"
    setplot $wplot
    echo "cpump.table code $code out $v up_ua $siu dn_ua $sid"
    let iu = $siu
    let idn = $sid
    if (iu < 0.1) | (idn < 0.1)
      echo "cpump: no current at code $code out $v"
      let fail = 1
    else
      let dev = abs(iu/idn - 1)*100
      if cc >= 16
        if dev > rng_worst
          let rng_worst = dev
        end
        if abs($v - 0.40) < 0.01
          if dev > mid_worst
            let mid_worst = dev
          end
        end
      end
    end
  end
end
echo "cpump.mid_match_worst_pct = $&mid_worst"
echo "cpump.range_match_worst_pct = $&rng_worst"
* --- leakage with up = dn = 0 (code 63: all DAC branches on)
alterparam vu = 0
alterparam vd = 0
foreach v 0.25 0.40 0.55
  alterparam vo = $v
  reset
  op
  let il = i(vout)*1e12
  set sil = "$&il"
  setplot $wplot
  echo "cpump.table leak out $v pa $sil"
end
* --- the servo's hold: v(dum) - v(out) with up = dn = 0 (code 63); the pump's charge offset
* moves by the switched nodes' capacitance times it
foreach v 0.25 0.40 0.55
  alterparam vo = $v
  reset
  op
  let dmo = (v(x1.dum) - v(out))*1e3
  set sdmo = "$&dmo"
  setplot $wplot
  echo "cpump.table servo out $v dum_minus_out_mv $sdmo"
  if abs($v - 0.40) < 0.01
    echo "cpump.servo_offset_mv = $sdmo"
    if abs($sdmo) > 10
      echo "cpump: the servo does not hold dum at out (out 0.40 V)"
      let fail = 1
    end
  end
end
* --- code 40 currents at mid, for the charge scale
alterparam vc5 = $svdd
alterparam vc4 = 0
alterparam vc3 = $svdd
alterparam vc2 = 0
alterparam vc1 = 0
alterparam vc0 = 0
alterparam vo = 0.40
alterparam vu = $svdd
alterparam vd = 0
reset
op
let iu = i(vout)
set siu = "$&iu"
alterparam vu = 0
alterparam vd = $svdd
reset
op
let idn = -i(vout)
set sid = "$&idn"
setplot $wplot
let icp = ($siu + $sid)/2
set sicp = "$&icp"
* --- charge per event against the UP-DN time difference (code 40, out = 0.40 V)
* event k at tk = 1n + 2n*k, for dt(k) in ps; leading pulse from tk, the other from tk + |dt|,
* both fall at tk + |dt| + 20p; 5 ps edges
alterparam vu = 0
alterparam vd = 0
reset
let dts = vector(15)
let dts[0] = -50
let dts[1] = -40
let dts[2] = -30
let dts[3] = -20
let dts[4] = -10
let dts[5] = -5
let dts[6] = -2
let dts[7] = 0
let dts[8] = 2
let dts[9] = 5
let dts[10] = 10
let dts[11] = 20
let dts[12] = 30
let dts[13] = 40
let dts[14] = 50
let q = 0*dts
set nev = 15
set pu = "0 0"
set pd = "0 0"
let k = 0
while k < 15
  let tk = 1e-9 + 2e-9*k
  let dt = dts[k]*1e-12
  let tu = tk
  let td = tk
  if dt > 0
    let td = tk + dt
  else
    let tu = tk - dt
  end
  let tf = tk + abs(dt) + 20e-12
  let a1 = tu
  let a2 = tu + 5e-12
  let a3 = tf
  let a4 = tf + 5e-12
  let e1 = td
  let e2 = td + 5e-12
  set pu = "$pu $&a1 0 $&a2 $svdd $&a3 $svdd $&a4 0"
  set pd = "$pd $&e1 0 $&e2 $svdd $&a3 $svdd $&a4 0"
  let k = k + 1
end
alter @vup[pwl] = [ $pu ]
alter @vdn[pwl] = [ $pd ]
* complements: vdd minus the true signal; upb 5 ps after up (the PFD makes upb = NOT up one gate
* later), dnb with dn (the PFD makes dn and dnb from dnx in parallel)
set pub = "0 $svdd"
set pdb = "0 $svdd"
let k = 0
while k < 15
  let tk = 1e-9 + 2e-9*k
  let dt = dts[k]*1e-12
  let tu = tk
  let td = tk
  if dt > 0
    let td = tk + dt
  else
    let tu = tk - dt
  end
  let tf = tk + abs(dt) + 20e-12
  let a1 = tu
  let a2 = tu + 5e-12
  let a3 = tf
  let a4 = tf + 5e-12
  let e1 = td
  let e2 = td + 5e-12
  let g1 = a1 + 5e-12
  let g2 = a2 + 5e-12
  let g3 = a3 + 5e-12
  let g4 = a4 + 5e-12
  set pub = "$pub $&g1 $svdd $&g2 0 $&g3 0 $&g4 $svdd"
  set pdb = "$pdb $&e1 $svdd $&e2 0 $&a3 0 $&a4 $svdd"
  let k = k + 1
end
alter @vupb[pwl] = [ $pub ]
alter @vdnb[pwl] = [ $pdb ]
tran 0.2p 31n 0 1p
set tplot = $curplot
let tend = time[length(time)-1]
set stend = "$&tend"
let iout = i(vout)
let k = 0
while k < 15
  let t0 = 0.5e-9 + 2e-9*k
  let t1 = t0 + 2e-9
  let qk = -1
  meas tran qk integ iout from=$&t0 to=$&t1
  let qf = qk*1e15
  set sqf = "$&qf"
  set sk = "$&k"
  setplot $wplot
  let q[$sk] = $sqf
  if abs($sqf + 1e15) < 1
    echo "cpump: charge measure failed at event $sk"
    let fail = 1
  end
  let dtv = dts[$sk]
  echo "cpump.table charge dt_ps $&dtv q_fc $sqf"
  setplot $tplot
  let k = k + 1
end
setplot $wplot
if $stend < 30.99e-9
  echo "cpump: transient stopped short at $stend"
  let fail = 1
end
* least-squares line q = a + b dt (dt in ps, q in fC: b in fC/ps = 1e3 uA)
let n = 15
let sx = mean(dts)*n
let sy = mean(q)*n
let sxx = mean(dts*dts)*n
let sxy = mean(dts*q)*n
let b = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let a = (sy - b*sx)/n
let res = q - (a + b*dts)
let resmax = 0
let k = 0
while k < 15
  if abs(res[k]) > resmax
    let resmax = abs(res[k])
  end
  let k = k + 1
end
let slope_ua = b*1e3
let icp_ua = $sicp*1e6
let q0 = q[7]
let off_ps = q0*1e-15/$sicp*1e12
let resid_ps = resmax/b
echo "cpump.icp40_ua = $&icp_ua"
echo "cpump.q_slope_ua = $&slope_ua"
echo "cpump.q_offset_ps = $&off_ps"
echo "cpump.q_resid_ps = $&resid_ps"
if fail > 0
  quit 2
end
quit 0
.endc
.end
