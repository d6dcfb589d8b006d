* ring (behavioural): vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb
* Three inverting stages as on the architecture page: y = NOT(sel ? ref : fb) (inj_mux),
* out = NOT y and fb = NOT out (two starved_inv). Each starved stage's output carries cfix and a
* cap_bank (unit cu), which set the band; cfix and cu are parameters so that a loop deck can place the
* bands where its preset error needs them (defaults: 32 bands, about 3.7 to 6.7 GHz at vctrl = 0.40 V, to be measured).
.include inj_mux.sp
.include starved_inv.sp
.include cap_bank.sp
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb cfix=8f cu=0.24f i0=88u ks=1.05
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv i0={i0} ks={ks}
Xs2 vdd vss vctrl out fb starved_inv i0={i0} ks={ks}
Cf1 out vss {cfix*cscale}
Cf2 fb vss {cfix*cscale}
Xb1 vss out b0 b1 b2 b3 b4 cap_bank cu={cu}
Xb2 vss fb b0 b1 b2 b3 b4 cap_bank cu={cu}
Cw y vss {cwire}
.ends ring
