* lock_sense block bench (rotrak): where each lock-sense flag flips against the time between the
* PFD's inputs, with ideal edges, the real PFD in front; that the flags hold between injections
* and change soon after the reference edge.
*
* Run from a scratch folder that holds header.sp (the corner's models, .temp and
* .param vdd rscale cscale cwire ndiv: a copy of $SIGNOFF_HEADER, for example), with
* SPICE_USERINIT_DIR pointing to a .spiceinit that loads bsimcmg.osdi and sets num_threads=1:
*     cd SCRATCH && cp "$SIGNOFF_HEADER" header.sp && ngspice -b ROOT/benches/blocks/lock_sense.sp
*   (SCRATCH that folder, ROOT the project's checkout)
* The blocks are included relative to this deck (../../circuits/).
*
* Stimulus: ideal ref and fb pulses, 10 ps edges, 400 ps wide, injection cycles at T1..T4 = 0.3, 1.3,
* 2.3, 3.3 ns and T5 = 7.3 ns (4 ns after T4, as at N = 24); fb's edge of cycle k comes dt_k after
* ref's (dt > 0: ref first, UP wider, the ring is slow). sel is high from 35 ps before to 70 ps after
* each T_k (the select gate's timing in lock at N = 24, where sel falls soonest) and low in between.
* Between T4 and T5 (sel low) fb toggles at 6 GHz and ref has one more pulse (at 5.3 ns): no flag
* may change then. Loads as in the core: the pump's switch gates (0.5 fF on upb and on dn) and the
* wire loads on up, upb, dn, dnb and the flags.
* dt_1 = -50 ps (ld_up = 0, ld_dn = 1), dt_2 = dt, dt_3 = +25 ps (ld_up = 1, ld_dn = 0), dt_4 = dt,
* dt_5 = dtc. So cycle 2 samples ld_up from 0 and ld_dn from 1, cycle 4 the other way round.
*
* Control part:
*   1. ld_up: runs at dt = 0 and 40 ps (both starting states must read 0 and 1 there), then two
*      bisections on dt in [0, 40] ps, 8 steps each: one on the flag as read after cycle 2 (from
*      0), one after cycle 4 (from 1).
*   2. ld_dn: the same on dt in [-40, 0] ps.
*   3. Hold and change: dt = +25 ps, dtc = -25 ps, and dt = -25 ps, dtc = +25 ps, to 7.6 ns: each
*      flag after cycle 4 (T4 + 250 ps) must equal its value at T5 - 50 ps (held over 4 ns with
*      sel low), and must change at cycle 5; the change time after T5 is measured (the interface
*      asks for 200 ps at most).
* Printed lines
*   lock_sense.up_threshold_ps = <t>   dt above which ld_up = 1 (mean of the two bisections)
*   lock_sense.up_hysteresis_ps = <t>  difference of the two bisections (the flag keeps its old
*                                      value inside it)
*   lock_sense.dn_threshold_ps = <t>   dt below which ld_dn = 1 (negative: ref lagged)
*   lock_sense.dn_hysteresis_ps = <t>
*   lock_sense.bracket_ps = <t>        width of the final brackets
*   lock_sense.up_rise_ps / up_fall_ps / dn_rise_ps / dn_fall_ps = <t>   T5 to the flag's
*                                      mid-supply crossing
*   lock_sense.hold_ok = 1             every flag held through the 4 ns with sel low
* Exits with code 2 when a transient stops short of its stop time, a measure fails, a range end
* reads wrong or a flag does not hold or change.
.include header.sp
.include ../../circuits/pfd.sp
.include ../../circuits/lock_sense.sp
.param dt=0 dtc=0 tr=10p son=35p soff=70p dta=-50p dtb=25p
.param t1=0.3n t2=1.3n t3=2.3n t4=3.3n t5=7.3n wp=400p
vsup vdd 0 {vdd}
vref ref 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t1+wp-tr/2} {vdd} {t1+wp+tr/2} 0
+ {t2-tr/2} 0 {t2+tr/2} {vdd} {t2+wp-tr/2} {vdd} {t2+wp+tr/2} 0
+ {t3-tr/2} 0 {t3+tr/2} {vdd} {t3+wp-tr/2} {vdd} {t3+wp+tr/2} 0
+ {t4-tr/2} 0 {t4+tr/2} {vdd} {t4+wp-tr/2} {vdd} {t4+wp+tr/2} 0
+ {5.3n-tr/2} 0 {5.3n+tr/2} {vdd} {5.3n+wp-tr/2} {vdd} {5.3n+wp+tr/2} 0
+ {t5-tr/2} 0 {t5+tr/2} {vdd} {t5+wp-tr/2} {vdd} {t5+wp+tr/2} 0)
* fb of the injection cycles (fcy) and the idle 6 GHz toggling (fid), joined by a B source that
* switches between them only where both are low (3.75 ns: fcy's last pulse has ended, fid starts
* at 3.8 ns; 7.08 ns: inside fid's low half, before fcy's cycle-5 edge at 7.25 ns or later)
vfcy fcy 0 PWL(0 0 {t1+dta-tr/2} 0 {t1+dta+tr/2} {vdd} {t1+dta+wp-tr/2} {vdd} {t1+dta+wp+tr/2} 0
+ {t2+dt-tr/2} 0 {t2+dt+tr/2} {vdd} {t2+dt+wp-tr/2} {vdd} {t2+dt+wp+tr/2} 0
+ {t3+dtb-tr/2} 0 {t3+dtb+tr/2} {vdd} {t3+dtb+wp-tr/2} {vdd} {t3+dtb+wp+tr/2} 0
+ {t4+dt-tr/2} 0 {t4+dt+tr/2} {vdd} {t4+dt+wp-tr/2} {vdd} {t4+dt+wp+tr/2} 0
+ {t5+dtc-tr/2} 0 {t5+dtc+tr/2} {vdd} {t5+dtc+wp-tr/2} {vdd} {t5+dtc+wp+tr/2} 0)
vfid fid 0 PULSE(0 {vdd} 3.8n 10p 10p 73.3p 166.67p)
Bfb fb 0 V = ((time > 3.75e-9) && (time < 7.08e-9)) ? v(fid) : v(fcy)
vsel sel 0 PWL(0 0 {t1-son-tr/2} 0 {t1-son+tr/2} {vdd} {t1+soff-tr/2} {vdd} {t1+soff+tr/2} 0
+ {t2-son-tr/2} 0 {t2-son+tr/2} {vdd} {t2+soff-tr/2} {vdd} {t2+soff+tr/2} 0
+ {t3-son-tr/2} 0 {t3-son+tr/2} {vdd} {t3+soff-tr/2} {vdd} {t3+soff+tr/2} 0
+ {t4-son-tr/2} 0 {t4-son+tr/2} {vdd} {t4+soff-tr/2} {vdd} {t4+soff+tr/2} 0
+ {t5-son-tr/2} 0 {t5-son+tr/2} {vdd} {t5+soff-tr/2} {vdd} {t5+soff+tr/2} 0)
Xp vdd 0 ref fb sel up upb dn dnb pfd
Xl vdd 0 ref fb sel up dn ld_up ld_dn lock_sense
Cg_upb upb 0 0.5f
Cg_dn dn 0 0.5f
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_lu ld_up 0 {cwire}
Cw_ld ld_dn 0 {cwire}
.option method=trap
.control
set num_threads=1
set wplot = $curplot
let fail = 0
* the supply from a 10 ps transient from the initial conditions, as every run below starts: the
* operating point of the PFD has no DC solution at ss_cold (docs/failures/lock-sense-design-runs.md)
tran 1p 10p 0 1p uic
let vx = v(vdd)[length(time)-1]
let vh = vx/2
if vx < 0.6
  echo "lock_sense: supply not read ($&vx V)"
  let fail = 1
end
set svh = "$&vh"
setplot $wplot
destroy all
* ---------------- 1 and 2: bisections
* per flag: runs at the range's two ends (both starting states must read the end's value), then
* 8 bisection steps on the flag from 0 (st 0) and 8 from 1 (st 1)
foreach fl 1 2
  if $fl = 1
    let lo0 = 0
    let hi0 = 40
  else
    let lo0 = -40
    let hi0 = 0
  end
  let lo1 = lo0
  let hi1 = hi0
  let it = 0
  while it lt 18
    if it eq 0
      let mid = lo0
    end
    if it eq 1
      let mid = hi0
    end
    if it ge 2
      if it lt 10
        let mid = (lo0 + hi0)/2
      else
        let mid = (lo1 + hi1)/2
      end
    end
    let dd = mid*1e-12
    alterparam dt = $&dd
    alterparam dtc = 0
    reset
    tran 0.5p 3.6n 0 1p uic
    let tend = time[length(time)-1]
    set stend = "$&tend"
    let c1 = -1
    let c2 = -1
    let c4 = -1
    if $fl = 1
      meas tran c1 find v(ld_up) at=0.55n
      meas tran c2 find v(ld_up) at=1.55n
      meas tran c4 find v(ld_up) at=3.55n
    else
      meas tran c1 find v(ld_dn) at=0.55n
      meas tran c2 find v(ld_dn) at=1.55n
      meas tran c4 find v(ld_dn) at=3.55n
    end
    set s1 = "$&c1"
    set s2 = "$&c2"
    set s4 = "$&c4"
    setplot $wplot
    destroy all
    if $stend < 3.599e-9
      echo "lock_sense: transient stopped short at $stend (flag $fl, dt $&mid ps)"
      let fail = 1
    end
    if $s1 < -0.5 or $s2 < -0.5 or $s4 < -0.5
      echo "lock_sense: a measure failed (flag $fl, dt $&mid ps)"
      let fail = 1
    end
    * after cycle 1 (dt = -50 ps) ld_up = 0 and ld_dn = 1; after cycle 3 the other way round.
    * p0, p1: the flag as read after the cycle that started from 0, from 1 (1 = set)
    let pre = $s1 gt $svh
    if $fl = 1
      let p0 = $s2 gt $svh
      let p1 = $s4 gt $svh
      if pre
        echo "lock_sense: ld_up not 0 after the dt = -50 ps cycle"
        let fail = 1
      end
    else
      let p0 = $s4 gt $svh
      let p1 = $s2 gt $svh
      if pre eq 0
        echo "lock_sense: ld_dn not 1 after the dt = -50 ps cycle"
        let fail = 1
      end
    end
    echo "lock_sense.step flag $fl dt_ps $&mid from0 $&p0 from1 $&p1"
    * range ends: ld_up must read 0 at 0 ps and 1 at 40 ps; ld_dn 1 at -40 ps and 0 at 0 ps
    if it eq 0
      if $fl = 1
        if p0 or p1
          echo "lock_sense: ld_up set at dt = 0"
          let fail = 1
        end
      else
        if p0 eq 0 or p1 eq 0
          echo "lock_sense: ld_dn clear at dt = -40 ps"
          let fail = 1
        end
      end
    end
    if it eq 1
      if $fl = 1
        if p0 eq 0 or p1 eq 0
          echo "lock_sense: ld_up clear at dt = 40 ps"
          let fail = 1
        end
      else
        if p0 or p1
          echo "lock_sense: ld_dn set at dt = 0"
          let fail = 1
        end
      end
    end
    if it ge 2
      if it lt 10
        let pp = p0
      else
        let pp = p1
      end
      * the flag is set on the high side for ld_up and on the low side for ld_dn
      if $fl = 2
        let pp = 1 - pp
      end
      if it lt 10
        if pp
          let hi0 = mid
        else
          let lo0 = mid
        end
      else
        if pp
          let hi1 = mid
        else
          let lo1 = mid
        end
      end
    end
    let it = it + 1
  end
  let th0 = (lo0 + hi0)/2
  let th1 = (lo1 + hi1)/2
  let th = (th0 + th1)/2
  let hy = abs(th1 - th0)
  if $fl = 1
    echo "lock_sense.up_threshold_ps = $&th"
    echo "lock_sense.up_hysteresis_ps = $&hy"
  else
    echo "lock_sense.dn_threshold_ps = $&th"
    echo "lock_sense.dn_hysteresis_ps = $&hy"
  end
  let bw = hi0 - lo0
end
echo "lock_sense.bracket_ps = $&bw"
* ---------------- 3: hold and change
let holdok = 1
foreach sgn 1 -1
  let dd = $sgn*25e-12
  let dc = 0 - dd
  alterparam dt = $&dd
  alterparam dtc = $&dc
  reset
  tran 0.5p 7.6n 0 1p uic
  let tend = time[length(time)-1]
  set stend = "$&tend"
  let a4 = -1
  let b4 = -1
  let a5 = -1
  let b5 = -1
  let a6 = -1
  let b6 = -1
  let tu = -1
  let tdn = -1
  meas tran a4 find v(ld_up) at=3.55n
  meas tran b4 find v(ld_dn) at=3.55n
  meas tran a5 find v(ld_up) at=7.25n
  meas tran b5 find v(ld_dn) at=7.25n
  meas tran a6 find v(ld_up) at=7.55n
  meas tran b6 find v(ld_dn) at=7.55n
  meas tran tu when v(ld_up)=$svh cross=1 td=7.3n
  meas tran tdn when v(ld_dn)=$svh cross=1 td=7.3n
  set sa4 = "$&a4"
  set sb4 = "$&b4"
  set sa5 = "$&a5"
  set sb5 = "$&b5"
  set sa6 = "$&a6"
  set sb6 = "$&b6"
  let tup = (tu - 7.3e-9)*1e12
  let tdp = (tdn - 7.3e-9)*1e12
  set stu = "$&tup"
  set std = "$&tdp"
  setplot $wplot
  destroy all
  if $stend < 7.599e-9
    echo "lock_sense: hold run stopped short at $stend"
    let fail = 1
  end
  if $sa4 < -0.5 or $sb4 < -0.5 or $sa5 < -0.5 or $sb5 < -0.5 or $sa6 < -0.5 or $sb6 < -0.5
    echo "lock_sense: a hold measure failed"
    let fail = 1
  end
  if $stu < 0 or $std < 0
    echo "lock_sense: a flag did not change at cycle 5 (sign $sgn)"
    let fail = 1
  end
  * expected: sgn = 1: after cycle 4 ld_up = 1, ld_dn = 0; after cycle 5 the other way
  let e4u = $sgn gt 0
  let e4d = $sgn lt 0
  let g4u = $sa4 gt $svh
  let g4d = $sb4 gt $svh
  let g5u = $sa5 gt $svh
  let g5d = $sb5 gt $svh
  let g6u = $sa6 gt $svh
  let g6d = $sb6 gt $svh
  if g4u ne e4u or g4d ne e4d or g5u ne e4u or g5d ne e4d or g6u eq e4u or g6d eq e4d
    echo "lock_sense: flags wrong in the hold run (sign $sgn): $sa4 $sb4 / $sa5 $sb5 / $sa6 $sb6"
    let holdok = 0
    let fail = 1
  end
  echo "lock_sense.hold sign $sgn after4 $sa4 $sb4 before5 $sa5 $sb5 after5 $sa6 $sb6"
  if $sgn > 0
    echo "lock_sense.up_fall_ps = $stu"
    echo "lock_sense.dn_rise_ps = $std"
  else
    echo "lock_sense.up_rise_ps = $stu"
    echo "lock_sense.dn_fall_ps = $std"
  end
end
echo "lock_sense.hold_ok = $&holdok"
if fail > 0
  echo "lock_sense: a check failed"
  quit 2
end
quit 0
.endc
.end
