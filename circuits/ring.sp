* ring: the rotrak three-stage ring (ports: vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb).
* Not a library cell: decks .include this file; it instantiates the leaf cells inj_mux, starved_inv
* and cap_bank by name (they come from the configuration's netlist).
*
* Topology (docs/architecture.md, "Ring and injection timing"):
*   fb  -> inj_mux (a input; ref and sel from outside) -> y
*   y   -> starved_inv Xs1 -> out   (the ring's output: its rising edge is the injected edge)
*   out -> starved_inv Xs2 -> fb    (back to the mux: its rising edge is the natural edge)
* `out` and `fb` are the stage nodes themselves, with no buffers (a buffer between fb and the PFD
* would be an offset).  A cap bank (same code b0..b4) sits on each of the two starved-driven nodes
* out and fb, so that the banked delay is the one that vctrl controls and S changes little from band
* to band; y (driven by the mux's unstarved inverter) carries no bank.
* Devices: inj_mux 10 + 2 x starved_inv 4 + 2 x cap_bank 5 = 28 transistors.
*
* How the bank is sized (the two ends first, the step follows):
*  - The top: code 0 at the high end of the control range must still reach 6.3 GHz at ss, where
*    the ring runs about 0.69 times as fast as at tt (this ring, code 0: 6.67 against 9.57 GHz in the
*    sizing runs).  Any speed beyond that only widens the span that the 31 steps must cover, so
*    Cf_out and Cf_fb (0.8 fF each) trim the top to about 9.6 GHz at tt.
*  - The bottom: code 31 at the low end must still reach down to 3.8 GHz at ff, where the ring runs
*    about 1.38 times as fast as at tt (and the caps are 0.90x): the bank unit 0.54 fF (31 units,
*    16.7 fF, on each of out and fb) puts code 31's low end at about 2.63 GHz at tt.
*  - The step: the period at mid control grows by about 5.5 ps a code (binary bank: period close to
*    linear in code, 120 ps at code 0 to 290 ps at code 31 at tt).  The relative step is largest at
*    the fast end: 3.2 % near 6.0 GHz and 2.7 % near 4.0 GHz at tt (limits about 3.5 % and 5 %,
*    so that N*T*delta stays under T/2 on the first injected cycle).  Each band tunes over about
*    1.45 to 1.6x across 0.2 to 0.6 V, so adjacent bands overlap by about 40 %.
*  Measured: benches/osc.py with the stand-in control range 0.20 to 0.60 V (the filter cells did
*  not exist yet), 2026-12-18; tt: band_low 2.634 GHz, band_high 9.561 GHz, overlap 39.6 %.
.subckt ring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb
Xmux vdd vss fb ref sel y inj_mux
Xs1 vdd vss vctrl y out starved_inv
Xs2 vdd vss vctrl out fb starved_inv
Xb1 vss out b0 b1 b2 b3 b4 cap_bank
Xb2 vss fb b0 b1 b2 b3 b4 cap_bank
Cf_out out vss {0.8f*cscale}
Cf_fb fb vss {0.8f*cscale}
Cw_y y vss {cwire}
.ends ring
