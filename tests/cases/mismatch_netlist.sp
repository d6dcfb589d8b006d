* test netlist for tests/test_mismatch.py (written for the test): two subcircuits, a comment line,
* a continuation line, a capacitor and devices of 1, 2 and 4 fins
.subckt inva vdd vss a y
* an inverter
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt
+ l=20n nfin=4
Cw y vss {cwire}
.ends inva
.subckt buf2 vdd vss a y
Np1 m a vdd vdd pmos_rvt l=20n nfin=2
Nn1 m a vss vss nmos_rvt l=20n nfin=2
Np2 y m vdd vdd pmos_rvt l=20n nfin=1
Nn2 y m vss vss nmos_rvt l=20n nfin=1
.ends buf2
