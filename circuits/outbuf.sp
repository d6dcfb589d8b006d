* outbuf: output buffer from the ring's `out` node to the 20 fF load
*
* Ports: vdd vss in out
* Topology: four static inverters in a chain (even count: out = in), tapered by 3 per stage:
*   1 -> 3 -> 9 -> 27 fins (NMOS = PMOS fins in each stage).
* Sizes: the first stage has 1 + 1 fins, so the ring's `out` node sees 2 fins of gate (the least
*   load on the ring); a taper of 3 per stage up to 27 fins against 20 fF. Among the tapers tried
*   on the bench (tt, 6 GHz, 20 fF, 2026-12-18) 1/3/9/27 gave 33 ps delay, 14.4 ps / 11.7 ps
*   output rise / fall (20-80 %) and 111 uA; 2/5/12/30 gave 29 ps and 13.0 / 10.5 ps for 117 uA
*   but doubles the ring's load; 1/3/8/24 was slower (16 ps rise). All rvt.
* Device count: 8.
.subckt outbuf vdd vss in out
Np1 o1  in  vdd vdd pmos_rvt l=20n nfin=1
Nn1 o1  in  vss vss nmos_rvt l=20n nfin=1
Np2 o2  o1  vdd vdd pmos_rvt l=20n nfin=3
Nn2 o2  o1  vss vss nmos_rvt l=20n nfin=3
Np3 o3  o2  vdd vdd pmos_rvt l=20n nfin=9
Nn3 o3  o2  vss vss nmos_rvt l=20n nfin=9
Np4 out o3  vdd vdd pmos_rvt l=20n nfin=27
Nn4 out o3  vss vss nmos_rvt l=20n nfin=27
* wire load on every local net
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
.ends outbuf
