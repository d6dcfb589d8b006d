* inj_mux (behavioural): vdd vss a ref sel y
* y = NOT(sel ? ref : a). A smooth select s = 0.5 (1 + tanh((sel - vdd/2)/w)) mixes the two inputs,
* vmix = s ref + (1 - s) a, and a fast current-limited inverter (im into cy) drives y, so that both
* paths have the same delay of a few ps (about cy vdd / (2 im) = 3.5 ps plus the input slope).
.subckt inj_mux vdd vss a ref sel y im=200u cy=1f w=0.03 wv=0.03
Bmix mix vss V = 0.5*(1+tanh((v(sel,vss)-0.5*v(vdd,vss))/{w}))*v(ref,vss) + 0.5*(1-tanh((v(sel,vss)-0.5*v(vdd,vss))/{w}))*v(a,vss)
Bup vdd y I = {im}*0.5*(1-tanh((v(mix,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(vdd,y)/{wv})
Bdn y vss I = {im}*0.5*(1+tanh((v(mix,vss)-0.5*v(vdd,vss))/{w}))*tanh(v(y,vss)/{wv})
Cy y vss {cy*cscale}
Cw mix vss {cwire}
.ends inj_mux
