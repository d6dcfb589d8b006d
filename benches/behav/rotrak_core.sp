* rotrak_core (behavioural): vdd vss ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en
*   bias_en fmid flo fhi rstb
* The analog top wired as in docs/architecture.md, on the behavioural blocks of benches/behav/:
* the divider counts the ring's out; sel_gate is clocked by the ring's fb; the PFD compares ref with
* fb while sel is high; the pump drives the filter's iin; the filter's vctrl tunes the ring; the
* buffer takes out to clk_out. Each local net carries {cwire}. Ring parameters (cfix, cu, i0, ks)
* pass through so that a deck can place the bands.
.include ring.sp
.include divider.sp
.include sel_gate.sp
.include pfd.sp
.include cpump.sp
.include lpf.sp
.include bias.sp
.include outbuf.sp
.subckt rotrak_core vdd vss ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en bias_en fmid flo fhi rstb
+ cfix=8f cu=0.24f i0=88u ks=1.05
Xbias vdd vss bias_en vbn vbp bias
Xring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb ring cfix={cfix} cu={cu} i0={i0} ks={ks}
Xdiv vdd vss out nsel rstb div last divider
Xsel vdd vss last fb ref inj_en sel out sel_gate
Xpfd vdd vss ref fb sel up upb dn dnb pfd
Xcp vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump
Xlpf vdd vss vbn iin vctrl fmid flo fhi lpf
Xob vdd vss out clk_out outbuf
Cw1 vbn vss {cwire}
Cw2 vbp vss {cwire}
Cw3 vctrl vss {cwire}
Cw4 sel vss {cwire}
Cw5 out vss {cwire}
Cw6 fb vss {cwire}
Cw7 last vss {cwire}
Cw8 up vss {cwire}
Cw9 upb vss {cwire}
Cw10 dn vss {cwire}
Cw11 dnb vss {cwire}
Cw12 iin vss {cwire}
.ends rotrak_core
