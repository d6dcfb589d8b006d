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
* How the bank is sized (the two ends first, the step follows):
*  - The top: code 0 at the high end of the control range must still reach 6.3 GHz at ss, where
*    the ring runs about 0.69 times as fast as at tt (this ring, code 0: 6.67 against 9.57 GHz in the
*    sizing runs).  Any speed beyond that only widens the span that the 31 steps must cover, so
*    Cf_out and Cf_fb (0.8 fF each) trim the top to about 9.6 GHz at tt.
*  - The bottom: code 31 at the low end must still reach down to 3.8 GHz at ff, where the ring runs
*    about 1.38 times as fast as at tt (and the caps are 0.90x), i.e. about 2.75 GHz or lower at
*    tt.  The first sizing (NMOS-only switches, 0.54 fF unit) put it at 2.63 GHz; behind
*    transmission gates the whole capacitor counts over the whole swing, and a 0.155 fF unit (plus
*    the switches' junctions, cap_bank.sp) puts it at 2.42 GHz.
*  - The step: the period at mid control grows by about 5.6 ps a code on average (110.6 ps at code 0
*    in the core's loads, about 285 ps at code 31, tt).  The relative step is largest at the fast
*    end (aim: about 3.5 % near 6.0 GHz and 5 % near 4.0 GHz, so that N*T*delta stays within the
*    select window's margin on the first injected cycles, docs/architecture.md).  Each band tunes
*    over about 1.6x across 0.2 to 0.6 V (rising-edge starving through the 1:3 mirror tunes
*    harder than the first cut's), so adjacent bands overlap by 70 % or more.
*  Measured: the osc bench in `signoff run signoff/rotrak.toml` (run by `.ci/run` on a clean clone;
*  the control range that the filter reaches, 0.037 to 0.658 V; the core's loads on out and fb),
*  tt, 2026-12-19: band_low 1.978 GHz, band_high 10.121 GHz, least overlap 72.6 %; S at mid control
*  -1.8 to -2.0 /V; nearest band to 4.0 GHz code 22 (-0.71 %), to 6.0 GHz code 8 (+0.66 %).  Known
*  limit: the steps are uneven (the junctions of the 1-fin switches of bits 0 and 1 are a large
*  share of those bits), so the largest relative step near 6 GHz is 5.4 %, above the 3.5 % aimed
*  at (3.4 % near 4 GHz); the corners stage must even them out (cap_bank.sp).
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Xb1 vdd vss out b0 b1 b2 b3 b4 cap_bank
Xb2 vdd vss fb b0 b1 b2 b3 b4 cap_bank
Cf_out out vss {0.8f*cscale}
Cf_fb fb vss {0.8f*cscale}
Cw_y y vss {cwire}
.ends ring
