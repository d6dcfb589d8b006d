* lpf (behavioural): vdd vss vbn iin vctrl fmid flo fhi
* Integrating capacitor C0 on iin, then a unity-gain Sallen-Key biquad around an ideal follower:
* R1 iin->m, R2 m->p, C1 m->vctrl, C2 p->vss, vctrl = p. Its transfer from the current into iin to
* vctrl is F(s) = 1/(s[(C0+C2) + s((R1+R2)C0C2 + R2C1C2) + s^2 C0R1R2C1C2]). Matching
* F(s) = (4.2144 wc^3/alpha)/(s(s^2 + 4.2677 wc s + 6.9529 wc^2)), wc = 2 pi 10 MHz,
* alpha = 2.0e-5 A/V, with K = 4.2144 wc^3/alpha = 5.2268e28:
*   C0 + C2 = 6.9529 wc^2/K = 525.15 fF,
*   (R1+R2)C0C2 + R2C1C2 = 4.2677 wc/K,  C0R1R2C1C2 = 1/K.
* With C2 = 100 fF (below its limit 4.2677^2 wc^2/(8K) = 172 fF for real R) and R1 = R2 = R:
* C0 = 425.15 fF, 2 C0 C2 R^2 - (4.2677 wc/K) R + 1/(K C0) = 0, larger root R = 49.681 kOhm,
* C1 = 1/(K R^2 C0 C2) = 182.32 fF. (The smaller root, 10.65 kOhm with C1 = 3.97 pF, also fits but
* needs 20 times the capacitance.)
* fmid, flo, fhi force iin, m and p (hence vctrl) through 1 mS to 0.40/0.70, 0.30/0.70 and
* 0.50/0.70 of vdd; released, they leave the filter at rest at that voltage. vbn is unused here.
.subckt lpf vdd vss vbn iin vctrl fmid flo fhi c0f=425.15f c1f=182.32f c2f=100f r1=49.681k r2=49.681k gf=1m w=0.03
C0 iin vss {c0f*cscale}
R1 iin m {r1*rscale}
R2 m p {r2*rscale}
C1 m vctrl {c1f*cscale}
C2 p vss {c2f*cscale}
Ef vctrl vss p vss 1
Bsel fv vss V = 0.5*(1+tanh((v(fmid,vss)-0.5*v(vdd,vss))/{w}))*(0.40/0.70)*v(vdd,vss) + 0.5*(1+tanh((v(flo,vss)-0.5*v(vdd,vss))/{w}))*(0.30/0.70)*v(vdd,vss) + 0.5*(1+tanh((v(fhi,vss)-0.5*v(vdd,vss))/{w}))*(0.50/0.70)*v(vdd,vss)
Ben fe vss V = 0.5*(1+tanh((v(fmid,vss)-0.5*v(vdd,vss))/{w})) + 0.5*(1+tanh((v(flo,vss)-0.5*v(vdd,vss))/{w})) + 0.5*(1+tanh((v(fhi,vss)-0.5*v(vdd,vss))/{w}))
Bf0 vss iin I = {gf}*(v(fv,vss) - v(fe,vss)*v(iin,vss))
Bf1 vss m I = {gf}*(v(fv,vss) - v(fe,vss)*v(m,vss))
Bf2 vss p I = {gf}*(v(fv,vss) - v(fe,vss)*v(p,vss))
Cw1 m vss {cwire}
* 1 TOhm gives iin a DC path for the operating point (a leak of 0.4 pA at 0.4 V, negligible).
Rdc iin vss 1T
.ends lpf
