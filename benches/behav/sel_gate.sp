* sel_gate (behavioural, XSPICE): vdd vss last clk ref inj_en sel out
* A set-reset flip-flop, as the transistor gate: set on the rising edge of clk (the ring's y, the mux
* output) while last = 1 and inj_en = 1 (a D flip-flop clocked by clk with D = last AND inj_en),
* reset while ref and out are both high, and held reset while inj_en = 0. Delays of a few ps:
* clk to sel about 2 + 2 + 5/2 ps (bridge, flip-flop, half the output ramp).
.subckt sel_gate vdd vss last clk ref inj_en sel out
aadc [last clk ref inj_en out] [dlast dclk dref den dout] sg_adc
aand [dlast den] dd sg_and
ars [dref dout] dro sg_and
aenn den denn sg_inv
aor [dro denn] drst sg_or
aff dd dclk null drst dsel dselb sg_dff
adac [dsel] [sel] sg_dac
.model sg_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2p fall_delay=2p)
.model sg_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model sg_inv d_inverter(rise_delay=2p fall_delay=2p)
.model sg_and d_and(rise_delay=2p fall_delay=2p)
.model sg_or d_or(rise_delay=2p fall_delay=2p)
.model sg_dff d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=2p fall_delay=2p)
.ends sel_gate
