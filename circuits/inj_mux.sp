* inj_mux: draft
.subckt inj_mux vdd vss a ref sel y
Nsp selb sel vdd vdd pmos_rvt nfin=1 l=20n
Nsn selb sel vss vss nmos_rvt nfin=1 l=20n
Nan a selb m vss nmos_rvt nfin=2 l=20n
Nap a sel m vdd pmos_rvt nfin=2 l=20n
Nrn ref sel m vss nmos_rvt nfin=2 l=20n
Nrp ref selb m vdd pmos_rvt nfin=2 l=20n
Nyp y m vdd vdd pmos_rvt nfin=2 l=20n
Nyn y m vss vss nmos_rvt nfin=2 l=20n
Cw_selb selb vss {cwire}
Cw_m m vss {cwire}
.ends inj_mux
