* sel_gate characterisation bench (plain ngspice deck).
* Run from any folder:  SPICE_USERINIT_DIR=<folder whose .spiceinit holds
*   "set num_threads=1" and "osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi">  ngspice -b sel_gate.sp
* selm (the mux's line) is loaded by 1 fF and not measured by this deck (its hand-back is
* measured in the hand-back bench).
* Corner: tt, 0.70 V, 25 C (the .include and .temp/.param lines below; for another corner change the
* model file, .temp and .param values). Ideal sources; ring timing of 6.0 GHz, N = 24 (T = 166.67 ps,
* stage delay d = T/6), reference 250 MHz aligned as in lock (its rising edge at the ring's natural
* fb rising edge, 2 d before the injected out edge). Load on sel: 1 fF (mux and PFD gates).
* Prints: sel.t_set_ps (y rising mid-supply to sel rising mid-supply), sel.t_release_ps (later of
* ref and out rising to sel falling), sel.width_ps, sel.t_rise_ps / sel.t_fall_ps (20-80 %),
* sel.hold_min_v (sel held 4 ns with the ring stopped), sel.inj_off_max_v (inj_en = 0),
* sel.extra_pulses (sel pulses beyond one per reference cycle). Exit code 1 on any failed measure.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/sel_gate.sp
.temp 25
.param vdd=0.70 rscale=1.0 cscale=1.0 cwire=0.15f
.param T={1/6e9} d={T/6} N=24 tr=10p
Vdd vdd 0 {vdd}
* A: periodic ring (out rises at k T, y at k T + 2 d), injection each N cycles
Vout out 0 pulse(0 {vdd} 0 {tr} {tr} {3*d-tr} {T})
Vy   y   0 pulse(0 {vdd} {2*d} {tr} {tr} {3*d-tr} {T})
* fb: the natural edge at k T + 4 d, its fall d after out's rise
Vfb  fb  0 pulse(0 {vdd} {4*d} {tr} {tr} {3*d-tr} {T})
Vref ref 0 pulse(0 {vdd} {(N-1)*T+4*d} {tr} {tr} {N*T/2} {N*T})
Vlst lst 0 pulse(0 {vdd} {(N-2)*T+3*d+20p} {tr} {tr} {T-tr} {N*T})
Ven  en  0 {vdd}
Ven0 en0 0 0
XA vdd 0 lst y ref en  sela out fb selma sel_gate
CLMA selma 0 1f
CLA sela 0 1f
* C: the same with inj_en = 0
XC vdd 0 lst y ref en0 selc out fb selmc sel_gate
CLMC selmc 0 1f
CLC selc 0 1f
* B: hold test: sel set at 1.0 ns + d, the ring then stopped (y held high by the mux while ref is
*    low, out low) for 4 ns, ref rising at 5.0 ns, y falling d and out 2 d later
VyB  yB  0 pwl(0 0 {1n+d} 0 {1n+d+tr} {vdd} {5n+d} {vdd} {5n+d+tr} 0)
VouB outB 0 pwl(0 0 5n 0 {5n+2*d} 0 {5n+2*d+tr} {vdd})
VreB refB 0 pwl(0 0 5n 0 {5n+tr} {vdd})
VlsB lstB 0 pwl(0 0 0.9n 0 {0.9n+tr} {vdd} 1.1n {vdd} {1.1n+tr} 0)
VfbB fbB 0 pwl(0 0 {1n+3*d} 0 {1n+3*d+tr} {vdd} {5n+3*d} {vdd} {5n+3*d+tr} 0)
XB vdd 0 lstB yB refB en selb outB fbB selmb sel_gate
CLMB selmb 0 1f
CLB selb 0 1f
.option method=trap
.tran 0.5p 12.2n uic
.control
run
let tstop = 12.2e-9
let tend = time[length(time)-1]
if tend < tstop*0.999
  echo "FAIL: the run stopped short"
  quit 1
end
let nT = 24
let TT = 1/6e9
let dd = TT/6
let hv = 0.35
let tset = -999
let trel = -999
let wid = -999
let trise = -999
let tfall = -999
let holdmin = -999
let offmax = -999
let x4 = -999
let x2 = -999
* second injection: y rising in cycle 2N-1, out rising at 2 N T
let t1 = (2*nT-1)*TT
let t2 = 2*nT*TT - 20p
meas tran tset trig v(y) val=0.35 rise=1 td=t1 targ v(sela) val=0.35 rise=2
meas tran trel trig v(out) val=0.35 rise=1 td=t2 targ v(sela) val=0.35 fall=2
meas tran wid trig v(sela) val=0.35 rise=2 targ v(sela) val=0.35 fall=2
meas tran trise trig v(sela) val=0.14 rise=2 targ v(sela) val=0.56 rise=2
meas tran tfall trig v(sela) val=0.56 fall=2 targ v(sela) val=0.14 fall=2
meas tran holdmin min v(selb) from=1.2n to=5n
meas tran offmax max v(selc) from=0.5n to=12.2n
meas tran x2 when v(sela)=0.35 rise=3
meas tran x4 when v(sela)=0.35 rise=4
let fail = 0
if tset = -999
  let fail = 1
end
if trel = -999
  let fail = 1
end
if wid = -999
  let fail = 1
end
if trise = -999
  let fail = 1
end
if tfall = -999
  let fail = 1
end
if holdmin = -999
  let fail = 1
end
if offmax = -999
  let fail = 1
end
if x2 = -999
  let fail = 1
end
* three reference cycles hold three injections: a fourth sel pulse is an extra one
let extra = 0
if x4 > 0
  let extra = 1
end
print tset*1e12 trel*1e12 wid*1e12 trise*1e12 tfall*1e12
let tset_ps = tset*1e12
let trel_ps = trel*1e12
let wid_ps = wid*1e12
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
echo "sel.t_set_ps = $&tset_ps"
echo "sel.t_release_ps = $&trel_ps"
echo "sel.width_ps = $&wid_ps"
echo "sel.t_rise_ps = $&trise_ps"
echo "sel.t_fall_ps = $&tfall_ps"
echo "sel.hold_min_v = $&holdmin"
echo "sel.inj_off_max_v = $&offmax"
echo "sel.extra_pulses = $&extra"
if fail = 1
  echo "FAIL: a measure failed"
  quit 1
end
quit 0
.endc
.end
