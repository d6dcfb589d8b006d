* ring (behavioural): vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y
* Three inverting stages, as in the architecture page ("Ring and injection timing"):
*   y = NOT(sel ? ref : fb)   (inj_mux), out = NOT y and fb = NOT out (two starved_inv).
* y is a port: the select gate is clocked by its rising edge (as the transistor ring).
* Each starved stage's output carries cfix and a cap_bank (unit cu); they set the bands. With the
* defaults, at vctrl = 0.40 V (run_behav.py's band search, all blocks behavioural): code 3 at
* 6.054 GHz, code 4 at 5.935, code 8 at 5.481, code 24 at 4.157 GHz; about 3.6 ps of period a code.
* The leaf cells (inj_mux, starved_inv, cap_bank) are included by the deck, so that the ring's
* parts come from the same folder as the ring (behavioural here, circuits/ when the ring is
* swapped to transistors).
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y cfix=8.8f cu=0.24f i0=70u ks=1.3
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv i0={i0} ks={ks}
Xs2 vdd vss vctrl out fb starved_inv i0={i0} ks={ks}
Cf1 out vss {cfix*cscale}
Cf2 fb vss {cfix*cscale}
Xb1 vss out b0 b1 b2 b3 b4 cap_bank cu={cu}
Xb2 vss fb b0 b1 b2 b3 b4 cap_bank cu={cu}
Cw y vss {cwire}
.ends ring
