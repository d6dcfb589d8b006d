* test input for tests/test_mismatch.py (written for the test): a ring with a port (kp) that the
* mismatch bench's slice does not drive
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y kp
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Nk fb kp vdd vdd pmos_slvt nfin=1 l=20n
.ends ring
