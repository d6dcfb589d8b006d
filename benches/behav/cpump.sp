* cpump (behavioural): vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out
* Ideal charge pump: UP sources and DN sinks code x iu (iu = 0.5 uA, code = binary c5..c0, smooth
* switches about vdd/2). Both currents are enabled by the bias (a smooth switch of vbn about vbn_on,
* so that bias_en = 0 stops the pump) and roll off within wc of each rail (output compliance).
* upb, dnb and vbp are unused by this model. The node `code` holds the code as a voltage (1 V = 1).
.subckt cpump vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out iu=0.5u w=0.03 wc=0.03 vbn_on=0.15
Bcode code vss V = 0.5*(1+tanh((v(c0,vss)-0.5*v(vdd,vss))/{w})) + 2*0.5*(1+tanh((v(c1,vss)-0.5*v(vdd,vss))/{w})) + 4*0.5*(1+tanh((v(c2,vss)-0.5*v(vdd,vss))/{w})) + 8*0.5*(1+tanh((v(c3,vss)-0.5*v(vdd,vss))/{w})) + 16*0.5*(1+tanh((v(c4,vss)-0.5*v(vdd,vss))/{w})) + 32*0.5*(1+tanh((v(c5,vss)-0.5*v(vdd,vss))/{w}))
Bup vdd out I = {iu}*v(code,vss)*0.5*(1+tanh((v(vbn,vss)-{vbn_on})/{w}))*0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/{w}))*tanh(max(v(vdd,out),0)/{wc})
Bdn out vss I = {iu}*v(code,vss)*0.5*(1+tanh((v(vbn,vss)-{vbn_on})/{w}))*0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/{w}))*tanh(max(v(out,vss),0)/{wc})
.ends cpump
