* ring: the rotrak three-stage ring (ports: vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y).
* Not a library cell: decks .include this file; it instantiates the leaf cells inj_mux, starved_inv
* and cap_bank by name (they come from the configuration's netlist).
*
* Topology (docs/architecture.md, "Ring and injection timing"):
*   fb  -> inj_mux (a input; ref and sel from outside) -> y
*   y   -> starved_inv Xs1 -> out   (the ring's output: its rising edge is the injected edge)
*   out -> starved_inv Xs2 -> fb    (back to the mux: its rising edge is the natural edge)
* Both stages are starved on their rising edges (starved_inv.sp): the node still moving when the
* reference edge comes is `fb`, on its starved rising ramp, and the injected edge pulls it down
* through an unstarved NMOS, so a ring that waited for the reference carries little of the wait
* into the next cycle (docs/failures/ring-incomplete-swing.md).
* `out` and `fb` are the stage nodes themselves, with no buffers (a buffer between fb and the PFD
* would be an offset).  `y` is a port too: sel_gate sets `sel` on its rising edge (the ring's
* falling edge has then passed the mux; docs/failures/sel-mid-edge-switch.md).  A cap bank (same
* code b0..b4) sits on each of the two starved-driven nodes out and fb, so that the banked delay
* is the one that vctrl controls and S changes little from band to band; y (driven by the mux's
* unstarved inverter) carries no bank.
* Devices: inj_mux 10 + 2 x starved_inv 6 + 2 x cap_bank 20 = 62 transistors.
*
* Band plan (issue "Self-calibrating loop at every corner"):
*  What binds: the sequencer keeps the SLOWEST band whose count at the filter's forced mid (4/7 of
*  vdd) is at least 81, i.e. 1.25 % or more above the target, so 6.0 GHz must lie below band 0 at
*  ss and ss_cold (the slowest ring) and 4.0 GHz above band 31 at ff (the fastest), each with a
*  band on either side and margin for the doubled wire loads; band_low / band_high / band_overlap
*  at all four corners.
*  Why the bank is wide: at one code the first cut ran 2.1 to 2.3 times as fast at ff as at
*  ss_cold, more than its 2.6x bank could hold (docs/failures/ring-corner-bands.md): the spread
*  comes from the starving current and from the capacitors (+-10 % each way, 1.22x on the bank's
*  share).  So the ring is less starved and slvt (starved_inv.sp: about half the pull-up current
*  from a long slvt floor, 1.76x between those corners), and the bank spans 3.8 to 4.3x in period
*  at mid control (31 units of 3.0 fF on each node; cap_bank.sp).
*  Cf_out, Cf_fb 9.5 fF: each node's fixed load (with about 18 fF of the bank's off-switch
*  junctions); it sets the fast end, band 0 (the bank unit sets the slow end;
*  docs/failures/ring-band-span.md).  Every device is four times the first cut's width, so that
*  the wire loads and the core's other loads on out and fb are a small share.  Cw_y: y's wire.
*  Known limit: a binary bank changes the period by the same amount at every code, so the
*  relative step is largest at the fast end, which is where 6.0 GHz sits at ss_cold (about 9 %
*  there against about 3 % near 4.0 GHz at ff).  Steps near 3.5 % at every corner would need
*  near-geometric bands (current-scaled top bits); that was tried and did not work in this ring
*  (docs/failures/ring-segment-headroom.md).
*  Measured (every corner, and with the doubled wire loads): docs/failures/ring-band-plan-runs.md.
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Xb1 vdd vss out b0 b1 b2 b3 b4 cap_bank
Xb2 vdd vss fb b0 b1 b2 b3 b4 cap_bank
Cf_out out vss {9.5f*cscale}
Cf_fb fb vss {9.5f*cscale}
Cw_y y vss {cwire}
.ends ring
