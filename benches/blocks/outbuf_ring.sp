* outbuf_ring: the output buffer driven by the real ring (plain ngspice deck).
* Run from any folder:
*   SPICE_USERINIT_DIR=<folder whose .spiceinit holds "set num_threads=1" and
*   "osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi">  SIGNOFF_HEADER=<corner header>  ngspice -b outbuf_ring.sp
* The corner comes from the header file named by SIGNOFF_HEADER, in the form that signoff writes
* for a corner of signoff/rotrak.limits.toml: the model file, .temp and .param vdd rscale cscale
* cwire (ngspice stops when the variable is unset). For ss that is:
*   .include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
*   .temp 105
*   .param vdd=0.665 rscale=1.15 cscale=1.10 cwire=0.15f
* (tt: 7nm_TT, 25 C, 0.70 V, 1.0, 1.0; ss_cold: 7nm_SS, 0 C, 0.665 V, 1.15, 1.10; ff: 7nm_FF, 0 C,
* 0.735 V, 0.85, 0.90; cwire 0.15f, 0.30f in the doubled-load rerun.)
*
* What it runs: the ring (circuits/ring.sp and its cells) free-running (sel = 0, ref = 0) with
* the loads that it has in rotrak_core, as the osc bench wires them: the divider (clocked by out,
* N = 16), the select gate (inj_en = 0), the PFD (sel = 0), the wire loads of out and fb, and
* the output buffer (its own supply source Vbuf, so that its current is measured alone) driving
* 20 fF. Bands 0, 8, 16, 24, 31 at control voltages 0.28, 0.40 and 0.53 V: 0.28 V lies under
* the filter's forced low level (flo) at every corner and 0.53 V above its forced high level
* (fhi) at every corner (flo / fhi: tt 0.302 / 0.496, ss 0.289 / 0.472, ss_cold 0.286 / 0.470,
* ff 0.317 / 0.521 V: the osc bench runs of docs/failures/ring-band-plan-runs.md), so every band is
* taken over the whole range that the sequencer forces, at the fast and at the slow end, where
* out's swing is least complete. One transient a point: trap, max step 1 ps, 2.5 ns (band 0),
* 4 ns (band 8), 5 ns (band 16) or 7 ns (bands 24 and 31), enough for five rising edges of out
* after T0 = 1.2 ns at the slowest corner; measured over the four ring periods after T0.
*
* Prints a line a point:
*   outbuf_ring band B vctrl V: out MIN to MAX clk_out MIN to MAX f GHz duty % delay ps i uA
* where out's swing and clk_out's are over the four periods; duty is clk_out's high time
* (mid-supply crossings) over its period; delay runs from out's rising crossing of the middle
* of its own swing ((MIN + MAX) / 2) to clk_out's rising mid-supply crossing; i is the mean
* current of the buffer's supply over the four periods (the 20 fF load's share included).
* A point passes when clk_out's period equals out's within 0.5 % (one clk_out edge a ring cycle)
* and in each of the four periods clk_out comes within 10 % of vdd of both rails. Then the
* summary: outbuf_ring.points, outbuf_ring.failed, outbuf_ring.duty_min_pct,
* outbuf_ring.duty_max_pct, outbuf_ring.delay_max_ps, outbuf_ring.clk_low_max_v (the highest
* per-period minimum of clk_out), outbuf_ring.clk_high_min_v (the lowest per-period maximum).
* Exit code 1 on any failed point, failed measure or run that stops short.
.include $SIGNOFF_HEADER
.include ../../circuits/inj_mux.sp
.include ../../circuits/starved_inv.sp
.include ../../circuits/cap_bank.sp
.include ../../circuits/divider.sp
.include ../../circuits/sel_gate.sp
.include ../../circuits/pfd.sp
.include ../../circuits/ring.sp
.include ../../circuits/outbuf.sp
Vdd vdd 0 PWL(0 0 20p {vdd})
Vbuf vddb 0 PWL(0 0 20p {vdd})
Vc vctrl 0 0.40
Vref ref 0 0
Vsel sel 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Xring vdd 0 vctrl ref sel b0 b1 b2 b3 b4 out fb y ring
* the ring's loads in rotrak_core (as in the osc bench): divider and select gate (inj_en = 0),
* PFD (sel = 0), the buffer into 20 fF, the wire loads of out and fb
Xdiv vdd 0 out 0 vdd div last divider
Xsel vdd 0 last y ref 0 selx out fb selmx sel_gate
Xpfd vdd 0 ref fb 0 up upb dn dnb pfd
Xbuf vddb 0 out clk_out outbuf
Cload clk_out 0 20f
Cw_out out 0 {cwire}
Cw_fb fb 0 {cwire}
.csparam vddc={vdd}
.option method=trap
.control
set num_threads=1
save v(out) v(clk_out) i(vbuf)
let vv = vddc
set vddv = "$&vv"
set npts = 0
set nfail = 0
set dmin = 999
set dmax = -999
set dlmax = -999
set lowmax = -999
set highmin = 999
foreach code 0 8 16 24 31
  foreach vc 0.28 0.40 0.53
    let c = $code
    let x4 = $vddv * floor(c / 16)
    let x3 = $vddv * (floor(c / 8) - 2 * floor(c / 16))
    let x2 = $vddv * (floor(c / 4) - 2 * floor(c / 8))
    let x1 = $vddv * (floor(c / 2) - 2 * floor(c / 4))
    let x0 = $vddv * (c - 2 * floor(c / 2))
    alter vb0 dc = $&x0
    alter vb1 dc = $&x1
    alter vb2 dc = $&x2
    alter vb3 dc = $&x3
    alter vb4 dc = $&x4
    alter vc dc = $vc
    set tstop = 7e-9
    if c < 24
      set tstop = 5e-9
    end
    if c < 16
      set tstop = 4e-9
    end
    if c < 8
      set tstop = 2.5e-9
    end
    tran 0.5p $tstop 0 1p
    let t0 = 1.2e-9
    let tend = time[length(time) - 1]
    if tend < $tstop * 0.999
      echo "FAIL: band $code vctrl $vc: the run stopped short"
      quit 1
    end
    let vh = $vddv / 2
    let omax = -999
    let omin = 999
    meas tran omax max v(out) from=1.2e-9 to=$tstop
    meas tran omin min v(out) from=1.2e-9 to=$tstop
    let omid = (omax + omin) / 2
    let r1 = -999
    let r5 = -999
    meas tran r1 when v(out)=$&omid rise=1 td=1.2e-9
    meas tran r5 when v(out)=$&omid rise=5 td=1.2e-9
    let c1 = -999
    let c5 = -999
    let f1 = -999
    meas tran c1 when v(clk_out)=$&vh rise=1 td=$&r1
    meas tran c5 when v(clk_out)=$&vh rise=5 td=$&r1
    meas tran f1 when v(clk_out)=$&vh fall=1 td=$&c1
    let ia = -999
    meas tran ia avg i(vbuf) from=$&r1 to=$&r5
    if r1 = -999 | r5 = -999 | c1 = -999 | c5 = -999 | f1 = -999 | ia = -999
      echo "FAIL: band $code vctrl $vc: a measure failed (no clk_out edge)"
      quit 1
    end
    let tper = (r5 - r1) / 4
    let cper = (c5 - c1) / 4
    let ok = 1
    if abs(cper / tper - 1) > 0.005
      let ok = 0
    end
    * the swing of clk_out in each of the four periods of out
    let k = 1
    let lo = -999
    let hi = 999
    while k <= 4
      let ka = -999
      let kb = -999
      meas tran ka when v(out)=$&omid rise=$&k td=1.2e-9
      let k1 = k + 1
      meas tran kb when v(out)=$&omid rise=$&k1 td=1.2e-9
      let pmax = -999
      let pmin = 999
      meas tran pmax max v(clk_out) from=$&ka to=$&kb
      meas tran pmin min v(clk_out) from=$&ka to=$&kb
      if ka = -999 | kb = -999 | pmax = -999 | pmin = 999
        echo "FAIL: band $code vctrl $vc: a measure failed (period $&k)"
        quit 1
      end
      if pmax < hi
        let hi = pmax
      end
      if pmin > lo
        let lo = pmin
      end
      let k = k + 1
    end
    if hi < 0.9 * $vddv | lo > 0.1 * $vddv
      let ok = 0
    end
    let fg = 1e-9 / tper
    let duty = 100 * (f1 - c1) / cper
    let dly = (c1 - r1) * 1e12
    let iua = -ia * 1e6
    let tmp = $npts + 1
    set npts = "$&tmp"
    if ok = 0
      let tmp = $nfail + 1
      set nfail = "$&tmp"
      echo "FAILED POINT: band $code vctrl $vc"
    end
    if duty < $dmin
      set dmin = "$&duty"
    end
    if duty > $dmax
      set dmax = "$&duty"
    end
    if dly > $dlmax
      set dlmax = "$&dly"
    end
    if lo > $lowmax
      set lowmax = "$&lo"
    end
    if hi < $highmin
      set highmin = "$&hi"
    end
    echo "outbuf_ring band $code vctrl $vc: out $&omin to $&omax clk_out $&lo to $&hi f $&fg GHz duty $&duty % delay $&dly ps i $&iua uA"
    destroy all
  end
end
echo "outbuf_ring.points = $npts"
echo "outbuf_ring.failed = $nfail"
echo "outbuf_ring.duty_min_pct = $dmin"
echo "outbuf_ring.duty_max_pct = $dmax"
echo "outbuf_ring.delay_max_ps = $dlmax"
echo "outbuf_ring.clk_low_max_v = $lowmax"
echo "outbuf_ring.clk_high_min_v = $highmin"
if $nfail > 0
  quit 1
end
quit 0
.endc
.end
