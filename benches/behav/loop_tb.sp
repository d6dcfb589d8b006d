* rotrak behavioural loop deck: the behavioural rotrak_core driven by an ideal 250 MHz reference.
* Band bits (bb0..bb4) and pump-code bits (cb0..cb5) are preset; fmid holds vctrl at 0.40 V until
* trel and is then released; inj_en = inj; nsel = 0: N = 16, 1: N = 24. With inj = 0 and flo or fhi
* held the ring free-runs at the low or high control voltage (the Kd measurement).
* benches/behav/run_behav.py rewrites the .param lines below and the output path, runs it and
* measures it; as written it is the N = 16 case with band 16 and code 40.
.param vdd=0.70 rscale=1 cscale=1 cwire=0.15f
.param nsel=0 inj=1 fmid_on=1 flo_on=0 fhi_on=0
.param bb0=0 bb1=0 bb2=0 bb3=0 bb4=1
.param cb0=0 cb1=0 cb2=0 cb3=1 cb4=0 cb5=1
.param cfix=8f cu=0.24f
.param trel=100n
.include rotrak_core.sp
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 10p 10p {2n-10p} 4n)
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vb4 b4 0 {vdd*bb4}
Vc0 c0 0 {vdd*cb0}
Vc1 c1 0 {vdd*cb1}
Vc2 c2 0 {vdd*cb2}
Vc3 c3 0 {vdd*cb3}
Vc4 c4 0 {vdd*cb4}
Vc5 c5 0 {vdd*cb5}
Vnsel nsel 0 {vdd*nsel}
Vinj inj_en 0 {vdd*inj}
Vben bias_en 0 {vdd}
Vfmid fmid 0 pwl(0 {vdd*fmid_on} {trel} {vdd*fmid_on} {trel+10p} 0)
Vflo flo 0 {vdd*flo_on}
Vfhi fhi 0 {vdd*fhi_on}
Vrstb rstb 0 pwl(0 0 0.5n 0 0.51n {vdd})
X1 vdd 0 ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en bias_en fmid flo fhi rstb rotrak_core cfix={cfix} cu={cu}
Cload clk_out 0 {20f*cscale}
* uic: every node starts at 0 V (the behavioural stages have no DC solution that the operating point
* finds reliably); fmid charges the filter to 0.40 V within a few ns and the ring starts by itself.
.ic v(x1.out)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p 1100n 0 1p uic
wrdata OUTFILE v(clk_out) v(ref) i(vdd) v(x1.vctrl) v(x1.sel)
quit
.endc
.end
