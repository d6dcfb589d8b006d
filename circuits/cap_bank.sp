* cap_bank: draft
.subckt cap_bank vss node b0 b1 b2 b3 b4
N0 node b0 x0 vss nmos_rvt nfin=1 l=20n
N1 node b1 x1 vss nmos_rvt nfin=2 l=20n
N2 node b2 x2 vss nmos_rvt nfin=4 l=20n
N3 node b3 x3 vss nmos_rvt nfin=8 l=20n
N4 node b4 x4 vss nmos_rvt nfin=16 l=20n
C0 x0 vss {0.10f*cscale}
C1 x1 vss {0.35f*cscale}
C2 x2 vss {0.85f*cscale}
C3 x3 vss {1.85f*cscale}
C4 x4 vss {3.85f*cscale}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
.ends cap_bank
