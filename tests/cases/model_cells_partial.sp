* Test input of tests/test_model_meas.py (written by hand): leaf cells as the model bench reads
* them, with one device each, where the lpf has no trim ports r0..r4 and there is no lock_sense
* and no rc_cal. The bench must fail on each of them rather than go on without it.
.subckt lpf vdd vss vbn iin vctrl fmid flo fhi
R1 iin vctrl 1k
.ends
.subckt bias vdd vss en vbn vbp
R1 vdd vbn 1k
.ends
.subckt cpump vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out
R1 vdd out 1k
.ends
.subckt inj_mux vdd vss fb ref sel y
R1 fb y 1k
.ends
.subckt starved_inv vdd vss vctrl in out
R1 in out 1k
.ends
.subckt cap_bank vdd vss n b0 b1 b2 b3 b4
R1 n vss 1k
.ends
.subckt divider vdd vss clk nsel rstb div last
R1 clk div 1k
.ends
.subckt sel_gate vdd vss last clk ref inj_en sel out
R1 clk sel 1k
.ends
.subckt pfd vdd vss ref fb sel up upb dn dnb
R1 ref up 1k
.ends
.subckt outbuf vdd vss in out
R1 in out 1k
.ends
