* outbuf: output buffer from the ring's `out` node to the 20 fF load
*
* Ports: vdd vss in out
* Topology: four static inverters in a chain (even count: out = in), tapered by 3 per stage
*   after the first: (1 + 2) -> 3 -> 9 -> 27 fins. The first stage is a skewed inverter (a 1-fin
*   sram PMOS, the kit's highest threshold, against a 2-fin slvt NMOS, its lowest) whose
*   switching threshold sits at the middle of the swing that `out` really has; the three
*   stages after it are the first cut's (rvt, NMOS = PMOS fins), sized for a full-swing input.
*
* Why a skewed first stage: `out` never swings to the supply (it is starved on its rising edge
*   and cut off early), and the middle of its swing lies under mid-supply at every band and
*   corner, so the first cut's balanced rvt stage gave clk_out only part of the swing at ss
*   (docs/failures/ring-out-swing-ss.md). The skewed stage's threshold (0.22 to 0.25 V over the
*   corners) lies near the middle of out's least complete swings with 0.18 V or more to either
*   end. Being static it has no start-up, no memory and nothing that settles. A self-biased,
*   AC-coupled stage did not settle within the benches' runs (docs/failures/outbuf-ac-coupled.md);
*   a differential tap (out against fb) would need a second port and a load on fb, the PFD's input.
*   Duty cycle 37 to 54 % over all bands and controls at the four corners: out's share above its
*   middle plus the chain's skew.
*
* Sizes and their reasons (the figures, their runs and these reasons at length:
* docs/failures/outbuf-design-runs.md):
*  - Np1 pmos_sram 1 fin, Nn1 nmos_slvt 2 fins, l = 20 nm: the threshold above, and 3 fins of gate
*    on `out`; of the first stages tried it gave the best duty cycle for the least load.
*  - Np2..Nn4: 3, 9, 27 fins rvt: the first cut's taper of 3 into 20 fF (on the block bench
*    2/5/12/30 was a little faster but doubles the load on `out`, 1/3/8/24 slower); rvt, since
*    their inputs are full-swing edges.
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
