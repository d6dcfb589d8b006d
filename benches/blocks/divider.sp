* divider characterisation bench (plain ngspice deck).
* Run from a scratch folder that holds header.sp (the corner's models, .temp and
* .param vdd rscale cscale cwire ndiv: a copy of $SIGNOFF_HEADER, for example), with
* SPICE_USERINIT_DIR pointing to a .spiceinit that loads bsimcmg.osdi and sets num_threads=1:
*     cd SCRATCH && cp "$SIGNOFF_HEADER" header.sp && ngspice -b ROOT/benches/blocks/divider.sp
*   (SCRATCH that folder, ROOT the project's checkout)
* (the cell is included relative to this deck, ../../circuits/divider.sp).  Any corner: the header
* sets it.  The osc bench (benches/osc.py) repeats the frequency search at each corner and holds
* the band search against it. Ideal square clock with 10 ps edges, rstb low until 0.30 ns
* (10 ps ramp), 0.5 fF on div and on last. One run per (clock frequency, nsel) of the list below,
* each over 3 N + 3 clock periods after the reset; the start (uic, counter in reset) needs no
* operating point.
* Checks per run: the spacing of the first three `last` rising edges is N clock periods, the first
* `last` width is one clock period within 20 %, the div period is N clock periods, and the number
* of clock falling edges from the reset release to the first `last` is N-1 or N.
* Prints per run (g = GHz, n = N):  divider.ok_<g>g_n<N> (1 when every check holds),
*   divider.first_edges_<g>g_n<N> (falling edges from the release to the first `last` rise),
*   divider.t_last_rise_ps_<g>g_n<N> / divider.t_last_fall_ps_<g>g_n<N> (clk falling edge to `last`
*   rising / falling edge, mid-supply), divider.last_width_ps_<g>g_n<N>;
* then divider.fmax_ghz = the highest clock of the list up to which every run, both modes, holds.
* Exit code 1 on a run that stops short or a failed measure in the runs at 8 GHz and below (above
* 8 GHz a failed measure is a failing division: it ends the frequency search).
.include header.sp
.include ../../circuits/divider.sp
.param f=8g nsel=0 tr=10p
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/f-tr} {1/f})
Vns nsel 0 {nsel*vdd}
Vr rstb 0 pwl(0 0 300p 0 310p {vdd})
X1 vdd 0 clk nsel rstb div last divider
Cl1 div 0 0.5f
Cl2 last 0 0.5f
.option method=trap
.tran 1p 1n uic
.control
* frequency list (Hz) and modes; each frequency is run in both modes
let fl = vector(13)
let fl[0] = 4e9
let fl[1] = 6e9
let fl[2] = 8e9
let fl[3] = 10e9
let fl[4] = 12e9
let fl[5] = 14e9
let fl[6] = 16e9
let fl[7] = 18e9
let fl[8] = 20e9
let fl[9] = 22e9
let fl[10] = 24e9
let fl[11] = 26e9
let fl[12] = 28e9
let nf = 13
let trr = 10e-12
let trel = 305e-12
let fmax = 0
let searching = 1
let hardfail = 0
let i = 0
while i < nf
  let fx = fl[i]
  let gx = fx/1e9
  let allok = 1
  let m = 0
  while m < 2
    let nn = 16 + 8*m
    alterparam f = $&fx
    alterparam nsel = $&m
    reset
    let tstop = trel + (3*nn + 3)/fx
    tran 1p $&tstop uic
    let tend = time[length(time)-1]
    if tend < tstop*0.999
      echo "FAIL: the run at $&gx GHz, N = $&nn stopped short"
      quit 1
    end
    let l1 = -999
    let l2 = -999
    let l3 = -999
    let lf1 = -999
    let d1 = -999
    let d2 = -999
    meas tran l1 when v(last)=0.35 rise=1
    meas tran l2 when v(last)=0.35 rise=2
    meas tran l3 when v(last)=0.35 rise=3
    meas tran lf1 when v(last)=0.35 fall=1 td=l1
    meas tran d1 when v(div)=0.35 rise=2
    meas tran d2 when v(div)=0.35 rise=3
    let ok = 1
    if l1 = -999
      let ok = 0
    end
    if l2 = -999
      let ok = 0
    end
    if l3 = -999
      let ok = 0
    end
    if lf1 = -999
      let ok = 0
    end
    if d1 = -999
      let ok = 0
    end
    if d2 = -999
      let ok = 0
    end
    if ok = 0
      if fx < 8.5e9
        let hardfail = 1
      end
      echo "divider: a measure failed at $&gx GHz, N = $&nn"
    end
    if ok = 1
      let tp = 1/fx
      if abs((l2 - l1)/(nn*tp) - 1) > 1e-3
        let ok = 0
      end
      if abs((l3 - l2)/(nn*tp) - 1) > 1e-3
        let ok = 0
      end
      if abs((d2 - d1)/(nn*tp) - 1) > 1e-3
        let ok = 0
      end
      let wid = lf1 - l1
      if abs(wid/tp - 1) > 0.2
        let ok = 0
      end
* clk falling mid-supply crossings are at (k + 0.5)/f + tr/2
      let kl = floor((l1 - trr/2)*fx - 0.5)
      let kr = floor((trel - trr/2)*fx - 0.5) + 1
      let edges = kl - kr + 1
      if edges < nn - 1
        let ok = 0
      end
      if edges > nn
        let ok = 0
      end
      let tclk = (kl + 0.5)*tp + trr/2
      let dlr = (l1 - tclk)*1e12
      let kf = floor((lf1 - trr/2)*fx - 0.5)
      let dlf = (lf1 - ((kf + 0.5)*tp + trr/2))*1e12
      let widp = wid*1e12
      echo "divider.first_edges_$&gx""g_n$&nn = $&edges"
      echo "divider.t_last_rise_ps_$&gx""g_n$&nn = $&dlr"
      echo "divider.t_last_fall_ps_$&gx""g_n$&nn = $&dlf"
      echo "divider.last_width_ps_$&gx""g_n$&nn = $&widp"
    end
    echo "divider.ok_$&gx""g_n$&nn = $&ok"
    if ok = 0
      let allok = 0
      if fx < 8.5e9
        let hardfail = 1
      end
    end
    destroy all
    let m = m + 1
  end
  if searching = 1
    if allok = 1
      let fmax = gx
    end
    if allok = 0
      let searching = 0
    end
  end
  let i = i + 1
end
echo "divider.fmax_ghz = $&fmax"
if hardfail = 1
  echo "FAIL: the divider fails at 8 GHz or below"
  quit 1
end
quit 0
.endc
.end
