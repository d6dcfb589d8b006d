* outbuf (behavioural): vdd vss in out
* Two fast current-limited inverters (non-inverting chain): 200 uA into 2 fF, then 1 mA into the
* output node, which the deck loads with 20 fF. A delay of about 10 ps; the supply current of both
* stages is drawn from vdd (the load's C vdd^2 f is in the supply power).
.subckt outbuf vdd vss in out i1=200u c1=2f i2=1m w=0.03 wv=0.03
B1u vdd m I = {i1}*0.5*(1-tanh((v(in,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(vdd,m)/{wv})
B1d m vss I = {i1}*0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(m,vss)/{wv})
Cm m vss {c1*cscale}
B2u vdd out I = {i2}*0.5*(1-tanh((v(m,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(vdd,out)/{wv})
B2d out vss I = {i2}*0.5*(1+tanh((v(m,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(out,vss)/{wv})
.ends outbuf
