* starved_inv: current-starved inverter stage of the rotrak ring (ports: vdd vss vctrl in out).
*
* Topology: a plain inverter (Np, Nn) whose pull-down source s reaches vss through two NMOS in
* parallel: the starving device Ns, gate vctrl (higher vctrl, more current, faster), and a floor
* device Nf, gate vdd, that carries a fixed share of the current.  Only the falling edge of `out` is
* starved; the rising edge (Np) is not.
*
* Sizes and their reasons:
*  - Nn: rvt, nfin=2, l=20n.  Minimum length for speed (the fastest band must still reach 6.3 GHz
*    at ss); 2 fins drive the stage node, its cap bank and the loop's loads.
*  - Np: rvt, nfin=3, l=20n.  A strong, unstarved rising edge makes the starved falling edges a
*    larger share of the period, which raises S and widens each band's tuning.  With 2 fins S fell
*    to about 0.85 /V in the slowest band and the narrower bands needed a wider bank span (and so
*    larger band steps) to cover the corners.
*  - Ns: lvt, nfin=3, l=40n.  Twice the minimum length for lower flicker noise (the tool notes:
*    flicker sets a ring's noise); lvt so that it still conducts at the low end of the control range
*    (an rvt fin carries 14 nA at 0.2 V and the ring stopped: docs/failures/ring-rvt-starver.md);
*    3 fins so that at mid control it and Nn share the pull-down (light starving).
*  - Nf: rvt, nfin=1, l=60n, gate at vdd.  The floor current bounds the starving, so the period
*    changes by about 1.5x between 0.2 and 0.6 V rather than 4x, the relative period sensitivity
*    S = (dT/dV)/T at vctrl = 0.40 V is about -1 /V, and the ring keeps running below the range.
*    The long channel keeps the floor small and its flicker low.
*  Measured in the ring (benches/osc.py with a stand-in range 0.20 to 0.60 V, TT 0.70 V 25 C,
*  2026-12-18): S at 0.40 V from -0.99 to -1.24 /V over the 32 codes.
.subckt starved_inv vdd vss vctrl in out
Np out in vdd vdd pmos_rvt nfin=3 l=20n
Nn out in s vss nmos_rvt nfin=2 l=20n
Ns s vctrl vss vss nmos_lvt nfin=3 l=40n
Nf s vdd vss vss nmos_rvt nfin=1 l=60n
Cw_s s vss {cwire}
.ends starved_inv
