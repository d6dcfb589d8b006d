* inj_mux: injection multiplexer of the rotrak ring (ports: vdd vss a ref sel y).
*
* y = NOT(sel ? ref : a).  Topology: two inverters in a row make selb (from sel) and seld (from
* selb); two clocked (tristate) inverters drive y: the ring side y = NOT a while sel = 0 (PMOS
* enable at seld, NMOS enable at selb), the reference side y = NOT ref while sel = 1 (PMOS enable
* at selb, NMOS enable at seld).  On the ring side the enable devices sit at the rails and the
* data devices at y; on the reference side the data devices sit at the rails and the enable
* devices at y.
*
* Why clocked inverters and not transmission gates onto a shared node (the cut before this one:
* two transmission gates onto a node m, then an inverter to y): with the gates, `a` (the ring's fb
* node) carried m and the output inverter's gate while the ring side was on and lost them while
* the reference was selected; m sat at the reference's high level (0.70 to 0.75 V) until the
* hand-back and was then connected to fb while fb was falling.  fb rose 35 mV higher in the
* injected cycle than in a free one and fell late, and the first output period after the injected
* edge was about 3.2 ps long at N = 24, tt (docs/failures/handback-fb-dummy-load.md,
* docs/failures/handback-early-handover.md, docs/failures/handback-tg-mux.md).  Here `a` only
* drives two gates whatever sel is, and no node held by the reference is ever connected to it.
* Order in the stacks: ring side enable devices at the rails: with its data devices at the rails
* (the first try of this topology) the node between data and enable device sat at vdd while
* disabled and shared its charge with y at the hand-back, so y rose early and the first period
* came 3.2 ps short (docs/failures/handback-tg-mux.md).  With the enable device at the rail that
* node is cut off from y by the data device at the moment of the hand-back (fb high, the PMOS
* data device off), so nothing is shared.  Reference side the other way round: with its data
* devices at y (the second try) the reference's 10 ps falling edge, two ns after the injection,
* coupled through their gate-drain capacitance straight into y and cut the 12th period after the
* injected edge by 1.5 ps (docs/failures/handback-mux-ref-coupling.md); with the enable devices at
* y it reaches only the inner nodes, which the disabled enable devices cut off from y.  At the
* reference side's enable (sel rising, ref low, y high) its PMOS inner node is at vdd already and
* its NMOS inner node meets a y that is held high by the ring side, so nothing moves y then.
*
* Why both gate lines are buffered (kept from the first cut, docs/failures/ring-mux-path-skew.md):
* each side's enable NMOS gate is held high by a PMOS and its enable PMOS gate low by an NMOS, so
* the two sides see the same circuit.
*
* Sizes and their reasons:
*  - The two clocked inverters have the same devices (rvt, nfin=3, l=20n, all four each); the
*    order differs (above), so the reference side also discharges its inner node on its edge.  3 fins in a two-high stack
*    drive y about as a 1.5-fin inverter; the cut before (2-fin gates before a 2-fin inverter)
*    was about as fast: at one control the free ring runs about 1.7 % slower with this mux
*    (band 8, tt, scratch runs of the handback bench's deck, 2026-12-19).
*  - selb and seld inverters: rvt nfin=2, l=20n (unchanged).
* Device count: 12 (10 before).
.subckt inj_mux vdd vss a ref sel y
Nsp selb sel vdd vdd pmos_rvt nfin=2 l=20n
Nsn selb sel vss vss nmos_rvt nfin=2 l=20n
Ndp seld selb vdd vdd pmos_rvt nfin=2 l=20n
Ndn seld selb vss vss nmos_rvt nfin=2 l=20n
* ring side: y = NOT a while sel = 0
Nae  ap  seld vdd vdd pmos_rvt nfin=3 l=20n
Nap  y   a    ap  vdd pmos_rvt nfin=3 l=20n
Nan  y   a    an  vss nmos_rvt nfin=3 l=20n
Nane an  selb vss vss nmos_rvt nfin=3 l=20n
* reference side: y = NOT ref while sel = 1 (data devices at the rails, enable devices at y)
Nrp  rp  ref  vdd vdd pmos_rvt nfin=3 l=20n
Nre  y   selb rp  vdd pmos_rvt nfin=3 l=20n
Nrne y   seld rn  vss nmos_rvt nfin=3 l=20n
Nrn  rn  ref  vss vss nmos_rvt nfin=3 l=20n
* wire load on every local net
Cw_selb selb vss {cwire}
Cw_seld seld vss {cwire}
Cw_ap   ap   vss {cwire}
Cw_an   an   vss {cwire}
Cw_rp   rp   vss {cwire}
Cw_rn   rn   vss {cwire}
.ends inj_mux
