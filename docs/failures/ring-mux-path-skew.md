# ring: mux paths unequal when one gate line is driven by sel itself

**Seen.** First cut of `inj_mux`: the ref-gate NMOS and the a-gate PMOS were driven by `sel`, the
other two gates by one 1-fin inverter (`selb`). Path delays with identical ideal-ramp drivers and one
starved_inv load (TT, 0.70 V, 25 C, 2026-12-18, deck /tmp/ring/mux_tb.sp): a->y 9.66 / 8.96 ps
(y rising / falling), ref->y 9.06 / 9.67 ps: the ref path 0.6 ps faster on one edge and 0.7 ps
slower on the other. Cause: the swing of m couples through the on-gate's gate capacitance into the
gate line; the sel line is held by an ideal source, selb by a 1-fin inverter, so the two paths'
on-gates are held differently.

**Fix.** Both gate lines from inverters of one size (sel -> selb -> seld, 2 fins each): each path's
NMOS gate is then held high by a PMOS and its PMOS gate low by an NMOS. Difference now below 0.02 ps
on both edges; sel-to-y 18.7 ps (path delay 9.3 ps).
