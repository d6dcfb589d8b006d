* ring: draft
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Xb1 vss out b0 b1 b2 b3 b4 cap_bank
Xb2 vss fb b0 b1 b2 b3 b4 cap_bank
Cw_y y vss {cwire}
.ends ring
