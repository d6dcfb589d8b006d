* ring: the rotrak three-stage ring (ports: vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y).
* Not a library cell: decks .include this file; it instantiates the leaf cells inj_mux, starved_inv
* and cap_bank by name (they come from the configuration's netlist).
*
* Topology (docs/architecture.md, "Ring and injection timing"):
*   fb  -> inj_mux (a input; ref and sel from outside) -> y
*   y   -> starved_inv Xs1 -> out   (the ring's output: its rising edge is the injected edge)
*   out -> starved_inv Xs2 -> fb    (back to the mux: its rising edge is the natural edge)
* Both stages are starved on their rising edges (starved_inv.sp), so a ring that waited for the
* reference carries little of the wait into the next cycle (docs/failures/ring-incomplete-swing.md).
* `out` and `fb` are the stage nodes themselves, with no buffers (a buffer between fb and the PFD
* would be an offset). `y` is a port too: sel_gate sets `sel` on its rising edge
* (docs/failures/sel-mid-edge-switch.md). A cap bank (same code b0..b4) sits on each of the two
* starved-driven nodes out and fb, so that the banked delay is the one that vctrl controls and S
* changes little from band to band; y (driven by the mux's unstarved inverter) carries no bank.
* Two keepers drive fb and out to the rail once they have switched, so that their level at the
* injected edge no longer depends on how long the ring waited (that level carried about 0.8 of each
* cycle's phase error into the next with the opposite sign; failure notes "hand-back: the injected
* ring carries most of each cycle's phase error into the next with the opposite sign" and
* "hand-back: an fb keeper and an out keeper cut the period-2 memory"):
* fb keeper: outb = NOT out, kb = NAND(fb, outb), PMOS Nkp from vdd to fb, gate kb: on while fb is
*   high and out low; out's injected rise turns it off. Nkp slvt 8 fins; NAND slvt 1 + 1 (PMOS),
*   2 + 2 (series NMOS); out's inverter slvt 1 + 1 (the least load on out).
* out keeper: yb = NOT y, ko = NOR(out, yb), NMOS Nko from out to vss, gate ko: on while out is
*   low and y high (the tail of out's fall through the bank's capacitance); y's fall (the injected
*   edge) turns it off. Nko slvt 8 fins (4 fins left more of the memory at ff); NOR slvt 2 + 2
*   (series PMOS), 1 + 1 (NMOS); y's inverter slvt 1 + 1 (the least load on y).
* Devices: inj_mux 10 + 2 x starved_inv 6 + 2 x cap_bank 20 + the fb keeper 7 + the out
* keeper 7 = 76 transistors.
*
* Band plan (issue "Self-calibrating loop at every corner"; the runs and these reasons at length:
* docs/failures/ring-band-plan-runs.md):
*  The sequencer keeps the slowest band whose count at the forced mid is 6.25 % or more above the
*  target (a count of 85), so 6.0 GHz must lie below band 0's flo-to-fmid reach at ss and ss_cold
*  and 4.0 GHz above band 31 at ff, each with a band on either side and margin for the doubled
*  wire loads.
*  Bank: 31 units of 3.0 fF on each node (cap_bank.sp), 3.8 to 4.3x in period at mid control,
*  wide enough for the ring's spread between ss_cold and ff at one code
*  (docs/failures/ring-corner-bands.md).
*  Cf_out, Cf_fb 6.0 fF: each node's fixed load (with about 18 fF of the bank's off-switch
*  junctions); it sets the fast end, band 0 (docs/failures/ring-band-span.md); cut from 9.5 fF to
*  win back the fast end that the keepers cost. Every device is four times the first cut's width,
*  so that the wire loads and the core's other loads on out and fb are a small share. Cw_y: y's wire.
*  Known limit: a binary bank's relative step is largest at the fast end, where 6.0 GHz sits at
*  ss_cold (about 9 % there against about 3 % near 4.0 GHz at ff); near-geometric bands were tried
*  and did not work in this ring (docs/failures/ring-segment-headroom.md).
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Xb1 vdd vss out b0 b1 b2 b3 b4 cap_bank
Xb2 vdd vss fb b0 b1 b2 b3 b4 cap_bank
Cf_out out vss {6.0f*cscale}
Cf_fb fb vss {6.0f*cscale}
Cw_y y vss {cwire}
* fb keeper
Nkop outb out vdd vdd pmos_slvt nfin=1 l=20n
Nkon outb out vss vss nmos_slvt nfin=1 l=20n
Nkp1 kb fb vdd vdd pmos_slvt nfin=1 l=20n
Nkp2 kb outb vdd vdd pmos_slvt nfin=1 l=20n
Nkn1 kb fb k1 vss nmos_slvt nfin=2 l=20n
Nkn2 k1 outb vss vss nmos_slvt nfin=2 l=20n
Nkp fb kb vdd vdd pmos_slvt nfin=8 l=20n
Cw_outb outb vss {cwire}
Cw_kb kb vss {cwire}
Cw_k1 k1 vss {cwire}
* out keeper
Nkyp yb y vdd vdd pmos_slvt nfin=1 l=20n
Nkyn yb y vss vss nmos_slvt nfin=1 l=20n
Nkop1 ko1 out vdd vdd pmos_slvt nfin=2 l=20n
Nkop2 ko yb ko1 vdd pmos_slvt nfin=2 l=20n
Nkon1 ko out vss vss nmos_slvt nfin=1 l=20n
Nkon2 ko yb vss vss nmos_slvt nfin=1 l=20n
Nko out ko vss vss nmos_slvt nfin=8 l=20n
Cw_yb yb vss {cwire}
Cw_ko ko vss {cwire}
Cw_ko1 ko1 vss {cwire}
.ends ring
