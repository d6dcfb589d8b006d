* bias characterisation deck (rotrak): reference currents, off state, start-up.
*
* Run from a scratch folder that holds header.sp (the corner's models, .temp and
* .param vdd rscale cscale cwire ndiv: a copy of $SIGNOFF_HEADER, for example), with
* SPICE_USERINIT_DIR pointing to a .spiceinit that loads bsimcmg.osdi and sets num_threads=1:
*     cd SCRATCH && cp "$SIGNOFF_HEADER" header.sp && ngspice -b ROOT/benches/blocks/bias.sp
*   (SCRATCH that folder, ROOT the project's checkout)
* The block is included relative to this deck (../../circuits/bias.sp).
* Exits with code 2 when a measure fails or the transient stops short of its stop time.
* The settling measures look for the last crossing of both the +2 % and the -2 % level; a current
* that never overshoots has no +2 % crossing, and ngspice then prints "measure ta/tc failed": that
* message is expected and not a failure (the -2 % crossing, tb/td, must exist).
*
* What it measures
*   on  (t = 59 ns, en = 1): current of an nmos_rvt nfin=2 l=40n mirror on vbn and of a pmos_rvt
*        nfin=2 l=40n mirror on vbp, both with the drain at vdd/2; vbn, vbp; supply current.
*   off (t = 99 ns, en = 0 since 60 ns): the same (near zero; vbn near vss, vbp near vdd).
*   The transient: supply ramps 0 -> vdd in 5 ns with en tied to the supply; en falls at 60 ns and rises
*         at 100 ns. Start-up time = first time after which the nmos mirror current stays within 2 %
*         of its final value (from the supply ramp's start, and from en's rising edge).
.include header.sp
.include ../../circuits/bias.sp

vsup vdd 0 pwl(0 0 5n {vdd})
ven en 0 pwl(0 0 5n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
X1 vdd 0 en vbn vbp bias
vmn dn 0 {vdd/2}
Nmn dn vbn 0 0 nmos_rvt nfin=2 l=40n
vmp dp 0 {vdd/2}
Nmp dp vbp vdd vdd pmos_rvt nfin=2 l=40n

.control
set num_threads=1
let fail = 0
* --- transient: supply ramp start-up, en off, en on
tran 0.5p 160n 0 2p
let tend = time[length(time)-1]
if tend < 159.9n
  echo "bias: transient stopped short at $&tend"
  let fail = 1
end
let imn = -i(vmn)
let imp = i(vmp)
let i_final = -1
let ip_final = -1
let i_off = -1
let ip_off = -1
let vbn_off = -1
let vbp_off = -1
let isup_off = -1
let i_final2 = -1
let vbn_on = -1
let vbp_on = -1
let isup_on = -1
meas tran vbn_on find v(vbn) at=59n
meas tran vbp_on find v(vbp) at=59n
meas tran isup_on find i(vsup) at=59n
meas tran i_final find imn at=59n
meas tran ip_final find imp at=59n
meas tran i_off find imn at=99n
meas tran ip_off find imp at=99n
meas tran vbn_off find v(vbn) at=99n
meas tran vbp_off find v(vbp) at=99n
meas tran isup_off find i(vsup) at=99n
meas tran i_final2 find imn at=159n
* settling: the last crossing of the +-2 % band around the final value, within each window
let ta = -1
let tb = -1
let tc = -1
let td = -1
let hi1 = i_final*1.02
let lo1 = i_final*0.98
let hi2 = i_final2*1.02
let lo2 = i_final2*0.98
meas tran ta when imn=hi1 cross=last from=0 to=59n
meas tran tb when imn=lo1 cross=last from=0 to=59n
meas tran tc when imn=hi2 cross=last from=100n to=159n
meas tran td when imn=lo2 cross=last from=100n to=159n
if (tb < 0) | (td < 0)
  echo "bias: settling measure failed"
  let fail = 1
end
let tset = tb
if ta > tb
  let tset = ta
end
let tset2 = td - 100n
if tc > td
  let tset2 = tc - 100n
end
let i_final_ua = i_final*1e6
let ip_final_ua = ip_final*1e6
let i_off_na = i_off*1e9
let ip_off_na = ip_off*1e9
let isup_off_na = -isup_off*1e9
let tset_ns = tset*1e9
let tset2_ns = tset2*1e9
echo "bias.mirror_n_ua = $&i_final_ua"
echo "bias.mirror_p_ua = $&ip_final_ua"
echo "bias.vbn_v = $&vbn_on"
echo "bias.vbp_v = $&vbp_on"
let isup_on_ua = -isup_on*1e6
echo "bias.isup_on_ua = $&isup_on_ua"
echo "bias.off_mirror_n_na = $&i_off_na"
echo "bias.off_mirror_p_na = $&ip_off_na"
echo "bias.off_isup_na = $&isup_off_na"
echo "bias.off_vbn_v = $&vbn_off"
echo "bias.off_vbp_v = $&vbp_off"
echo "bias.startup_ramp_ns = $&tset_ns"
echo "bias.startup_en_ns = $&tset2_ns"
* a started reference carries at least half its current; a dead one does not
if (vbn_on < 0) | (vbp_on < 0) | (vbn_off < 0) | (vbp_off < 0) | (ip_final < 0)
  echo "bias: a measure failed"
  let fail = 1
end
if i_final < 2u
  echo "bias: no start-up after the supply ramp"
  let fail = 1
end
if i_final2 < 2u
  echo "bias: no start-up after en"
  let fail = 1
end
if fail > 0
  quit 2
end
quit 0
.endc
.end
