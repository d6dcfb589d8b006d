* starved_inv (behavioural): vdd vss vctrl in out
* Current-limited inverter. The output node is charged (input low) or discharged (input high) by a
* current of magnitude Imax(vctrl) = i0 exp(ks (vctrl - vc0)), switched by a tanh of the input about
* mid-supply (width w) and softly cut off near each rail (width wv), so that the stage delay goes as
* C vdd / (2 Imax): higher vctrl, faster. ks = 1.05 /V gives a relative ring-period sensitivity S of
* about 1 /V (the mux's fixed delay takes a few per cent of it). The pull-up current is drawn from vdd
* and the pull-down current goes to vss, so the supply current is that of a real inverter's charge.
* cself is the stage's own output capacitance; the band capacitance is the cap_bank on the same node.
.subckt starved_inv vdd vss vctrl in out i0=88u ks=1.05 vc0=0.40 w=0.03 wv=0.03 cself=1f
Bup vdd out I = {i0}*exp({ks}*(v(vctrl,vss)-{vc0}))*0.5*(1-tanh((v(in,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(vdd,out)/{wv})
Bdn out vss I = {i0}*exp({ks}*(v(vctrl,vss)-{vc0}))*0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(out,vss)/{wv})
Cs out vss {cself*cscale}
.ends starved_inv
