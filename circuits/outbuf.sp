* outbuf: output buffer from the ring's `out` node to the 20 fF load
*
* Ports: vdd vss in out
* Topology: four static inverters in a chain (even count: out = in), tapered by 3 per stage
*   after the first: 1+2 -> 3 -> 9 -> 27 fins. The first stage is a skewed inverter whose
*   switching threshold sits at the middle of the swing that `out` really has (below).
* (header comments: see below; figures filled in from the runs named there)
* Device count: 8.
.subckt outbuf vdd vss in out
Np1 o1  in  vdd vdd pmos_sram l=20n nfin=1
Nn1 o1  in  vss vss nmos_slvt l=20n nfin=2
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
