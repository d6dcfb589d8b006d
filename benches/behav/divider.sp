* divider (behavioural, XSPICE): vdd vss clk nsel rstb div last
* Counts falling edges of clk (the ring's out): clk is inverted and gated by rstb, and four d_fdiv
* counters run in step on it: /16 and /24 with one count high (`last`) and with half the counts high
* (`div`, a clock at f/N for the logic). nsel = 0 selects N = 16, nsel = 1 N = 24. `last` rises just
* after one falling edge of clk and falls just after the next, once every N falling edges.
* Reset: rstb = 0 gates the clock off, so the counters hold their initial count (i_count = 1) until
* rstb rises; then `last` first rises just after the (N-1)th falling edge of clk and falls just after
* the Nth, as the transistor divider does (its reset leaves one clock edge of uncertainty, N-1 or N).
* With i_count = 0 `last` rose at the release itself, which put the first injection window about
* half a reference period away from where the transistor divider puts it (the failure note
* "behavioural divider: the injection window after reset"). A reset while running does not return
* the count to its start (the decks release rstb once). All digital delays are a few ps (XSPICE
* defaults of 1 ns are overridden).
.subckt divider vdd vss clk nsel rstb div last
aadc [clk nsel rstb] [dclk dnsel drstb] dv_adc
ainv dclk dclkn dv_inv
agate [dclkn drstb] dcnt dv_and
al16 dcnt dl16 dv_l16
al24 dcnt dl24 dv_l24
ad16 dcnt dd16 dv_d16
ad24 dcnt dd24 dv_d24
ansel dnsel dnseln dv_inv
aa1 [dl16 dnseln] dx1 dv_and
aa2 [dl24 dnsel] dx2 dv_and
aa3 [dd16 dnseln] dx3 dv_and
aa4 [dd24 dnsel] dx4 dv_and
ao1 [dx1 dx2] dlast dv_or
ao2 [dx3 dx4] ddiv dv_or
adac [dlast ddiv] [last div] dv_dac
.model dv_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2p fall_delay=2p)
.model dv_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model dv_inv d_inverter(rise_delay=2p fall_delay=2p)
.model dv_and d_and(rise_delay=2p fall_delay=2p)
.model dv_or d_or(rise_delay=2p fall_delay=2p)
.model dv_l16 d_fdiv(div_factor=16 high_cycles=1 i_count=1 rise_delay=4p fall_delay=4p)
.model dv_l24 d_fdiv(div_factor=24 high_cycles=1 i_count=1 rise_delay=4p fall_delay=4p)
.model dv_d16 d_fdiv(div_factor=16 high_cycles=8 i_count=1 rise_delay=4p fall_delay=4p)
.model dv_d24 d_fdiv(div_factor=24 high_cycles=12 i_count=1 rise_delay=4p fall_delay=4p)
.ends divider
