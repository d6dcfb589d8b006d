* starved_inv (behavioural): vdd vss vctrl in out
* Current-starved inverter with a regenerative finish. With s_in = 0.5 (1 + tanh((v(in) - vdd/2)/w))
* and s_out = 0.5 (1 + tanh((v(out) - vdd/2)/ws)), the output node is driven by
*   a starved current  Ir = i0 exp(ks (vctrl - vc0)) toward the rail that the input selects
*                      (vdd while the input is low, vss while it is high), cut off near the rail
*                      as tanh(distance to the rail / wv); and
*   a snap conductance gs, turned on as the node passes mid-supply toward that rail
*                      (p = (1 - s_in) s_out + s_in (1 - s_out)), which takes it the rest of the
*                      way (gs = 0.5 mS on about 12 fF: about 25 ps).
*   I(vdd -> out) = (1 - s_in) (Ir tanh((vdd - v(out))/wv) + gs s_out (vdd - v(out)))
*   I(out -> vss) = s_in (Ir tanh(v(out)/wv) + gs (1 - s_out) v(out))
* So every edge starts from (near) a rail, crosses mid-supply after about C (vdd/2) / Ir plus the
* snap's share (C: the node's cself plus the ring's band capacitance and loads), and keeps almost no
* memory of earlier edges: higher vctrl, faster. S = (dT/dV)/T is ks times the share of the period
* that the starved currents set: ks = 1.3 /V gives about -0.95 /V (measured Kd -239 ps/V at
* 4.0 GHz), near the transistor ring.
* History (failure notes "behavioural ring: triangular swings" and "behavioural ring: edge timing
* quantized by the time step"): a plain current-limited stage ran the ring with triangular swings
* that an injection disturbed for many cycles; a resistive stage swung only 0.1 V; a 2 mS snap
* with a 30 mV input window switched within one 2 ps step, so the ring's period moved with the
* time step (167.6 ps at 2 ps, 168.5 ps at 0.5 ps) and small vctrl changes were lost; with the
* widths here it moves by 0.04 %. A max(.,0) in the rail cut-offs, with the sharp windows, also
* stopped a free run with a singular matrix at out.
* Supply: the pull-up currents are drawn from vdd and the pull-down currents go to vss.
.subckt starved_inv vdd vss vctrl in out i0=70u ks=1.3 vc0=0.40 gs=0.5m w=0.08 ws=0.15 wv=0.03 cself=1f
Bup vdd out I = 0.5*(1-tanh((v(in,vss)-0.5*v(vdd,vss))/{w}))*({i0}*exp({ks}*(v(vctrl,vss)-{vc0}))*tanh(v(vdd,out)/{wv}) + {gs}*0.5*(1+tanh((v(out,vss)-0.5*v(vdd,vss))/{ws}))*v(vdd,out))
Bdn out vss I = 0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/{w}))*({i0}*exp({ks}*(v(vctrl,vss)-{vc0}))*tanh(v(out,vss)/{wv}) + {gs}*0.5*(1-tanh((v(out,vss)-0.5*v(vdd,vss))/{ws}))*v(out,vss))
Cs out vss {cself*cscale}
.ends starved_inv
