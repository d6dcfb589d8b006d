* pfd + cpump characterisation deck (rotrak): net charge per comparison against the time between
* the PFD's inputs, and the input time difference at which it is zero (the static phase error
* that the pair sets in the loop).
*
* Run from a scratch folder that holds header.sp (the corner's models, .temp and
* .param vdd rscale cscale cwire ndiv: a copy of $SIGNOFF_HEADER, for example), with
* SPICE_USERINIT_DIR pointing to a .spiceinit that loads bsimcmg.osdi and sets num_threads=1:
*     cd SCRATCH && cp "$SIGNOFF_HEADER" header.sp && ngspice -b ROOT/benches/blocks/pfd_cpump.sp
*   (SCRATCH that folder, ROOT the project's checkout)
* The blocks are included relative to this deck (../../circuits/). The real bias block feeds the
* pump; out is an ideal source at 0.396 V (the locked control voltage of the tt loop runs).
* ref and fb: ideal pulses, 10 ps edges, every 4 ns, fb dt after ref (dt > 0: ref first, UP
* leads); sel high from 300 ps before the edges to 200 ps after (as the select gate gives it).
* Four comparisons; the last two are integrated.
*
* Printed lines
*   pfdcp.table code <k> dt_ps <t> q_fc <Q>     charge per comparison into out
*   pfdcp.zero_dt_ps_code<k> = <t>              dt of zero charge, by the line through the charges at
*                                               dt = -5 and +5 ps (code 17: -10 and +10 ps)
*   pfdcp.slope_ua_code17 = <I>                 least-squares dQ/dt over -40..+40 ps at code 17
*   pfdcp.resid_ps_code17 = <t>                 worst deviation from that line, as time
* Codes 8, 17 and 40: 17 is the code that the loop bench picks at tt in both modes.
* Exits with code 2 when a measure fails or a transient stops short of its stop time.
.include header.sp
.include ../../circuits/bias.sp
.include ../../circuits/cpump.sp
.include ../../circuits/pfd.sp
.param dt=0 vc5=0 vc4=0 vc3=0 vc2=0 vc1=0 vc0=0
vsup vdd 0 {vdd}
Xb vdd 0 vdd vbn vbp bias
vout out 0 0.396
v5 c5 0 {vc5}
v4 c4 0 {vc4}
v3 c3 0 {vc3}
v2 c2 0 {vc2}
v1 c1 0 {vc1}
v0 c0 0 {vc0}
vref ref 0 PULSE(0 {vdd} 2n 10p 10p 1.9n 4n)
vfb fb 0 PULSE(0 {vdd} {2n+dt} 10p 10p 1.9n 4n)
vsel sel 0 PULSE(0 {vdd} 1.7n 10p 10p 0.5n 4n)
Xp vdd 0 ref fb sel up upb dn dnb pfd
X1 vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out cpump
Cw_up up 0 {cwire}
Cw_dnb dnb 0 {cwire}
.nodeset v(xb.ng)=0.31 v(xb.pg)=0.35
.option method=trap
.control
set num_threads=1
set wplot = $curplot
let fail = 0
op
let vx = v(vdd)
set svdd = "$&vx"
setplot $wplot
foreach code 8 17 40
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
  if cc = 17
    let dts = vector(9)*10 - 40
  else
    let dts = vector(3)*5 - 5
  end
  let qs = dts*0
  let k = 0
  while k < length(dts)
    let dd = dts[k]*1e-12
    alterparam dt = $&dd
    reset
    tran 0.1p 18n 0 0.5p
    let tend = time[length(time)-1]
    set stend = "$&tend"
    let q = -1
    meas tran q integ i(vout) from=10n to=18n
    let qq = q/2*1e15
    set sq = "$&qq"
    setplot $wplot
    if $stend < 17.99e-9
      echo "pfdcp: transient stopped short at $stend (code $code)"
      let fail = 1
    end
    if abs($sq + 0.5e15) < 1
      echo "pfdcp: charge measure failed (code $code)"
      let fail = 1
    end
    let qs[k] = $sq
    let dk = dts[k]
    echo "pfdcp.table code $code dt_ps $&dk q_fc $sq"
    let k = k + 1
  end
  if cc = 17
    let i0 = 3
  else
    let i0 = 0
  end
  let xm = dts[i0]
  let xp = dts[i0+2]
  let qm = qs[i0]
  let qp = qs[i0+2]
  let zd = xm - qm*(xp - xm)/(qp - qm)
  echo "pfdcp.zero_dt_ps_code$code = $&zd"
  if cc = 17
    let mx = mean(dts)
    let my = mean(qs)
    let sxy = mean((dts - mx)*(qs - my))
    let sxx = mean((dts - mx)*(dts - mx))
    let sl = sxy/sxx
    let res = qs - (my + sl*(dts - mx))
    let rmax = vecmax(abs(res))/sl
    let slu = sl*1e3
    echo "pfdcp.slope_ua_code17 = $&slu"
    echo "pfdcp.resid_ps_code17 = $&rmax"
  end
end
if fail > 0
  echo "pfdcp: a measure failed"
  quit 2
end
quit 0
.endc
.end
