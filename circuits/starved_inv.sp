* starved_inv: draft
.subckt starved_inv vdd vss vctrl in out
Np out in vdd vdd pmos_rvt nfin=3 l=20n
Nn out in s vss nmos_rvt nfin=3 l=20n
Ns s vctrl vss vss nmos_rvt nfin=4 l=20n
Cw_s s vss {cwire}
.ends starved_inv
