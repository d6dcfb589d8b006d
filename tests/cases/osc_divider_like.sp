* Test input for tests/test_osc.py (clock_stage): a divider-like cell, written for the test.
* Its clock pin clk drives an inverter (ck); ck gates two devices of a flip-flop stage; the
* rest never sees the clock.
.subckt divlike vdd vss clk nsel rstb div last
Npck  ck  clk vdd vdd pmos_rvt l=20n nfin=2
Nnck  ck  clk vss vss nmos_rvt l=20n nfin=3
Np1   qa  ck  qx  vdd pmos_rvt l=20n nfin=1
Nn1   qb  ck  vss vss nmos_rvt l=20n nfin=4
Nn2   qx  qa  qb  vss nmos_rvt l=20n nfin=2
Np9   div qb  vdd vdd pmos_rvt l=20n nfin=1
Nn9   last nsel rstb vss nmos_rvt l=20n nfin=1
Cw_ck  ck  vss {cwire}
Cw_qa  qa  vss {cwire}
.ends divlike

* the clock pin on a pass gate's channel: not a gate load
.subckt passlike vdd vss clk nsel rstb div last
Npck  ck  clk vdd vdd pmos_rvt l=20n nfin=2
Nt1   clk nsel ck vss nmos_rvt l=20n nfin=1
.ends passlike

* no device has the clock pin as its gate
.subckt noclk vdd vss clk nsel rstb div last
Nn1   div nsel vss vss nmos_rvt l=20n nfin=1
Cclk  clk vss 1f
.ends noclk
