* bias (behavioural, ideal): vdd vss en vbn vbp
* vbn = vbias and vbp = vdd - vbias while en is high (smooth switch about vdd/2), 0 and vdd while low.
.subckt bias vdd vss en vbn vbp vbias=0.30 w=0.03
Bn vbn vss V = {vbias}*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/{w}))
Bp vbp vss V = v(vdd,vss) - {vbias}*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/{w}))
.ends bias
