# flow: the div counter's reset release failed recovery against div

**Seen.** The first run of the stock flow with the constraints of flow/rotrak_ctrl.sdc
(`sh flow/run.sh` in build/flow-t1, 2026-12-22 22:15 UTC, two threads): the floorplan's timing
repair reported 24 endpoints with setup violations, worst -1755 ps, every one a recovery check
of rst_n at a flop of rotrak_divcnt's div domain (`u_cnt.bin[0]/RESETN` first), which the
repair cannot mend.

**Cause.** rst_n reached the div-clocked flops' asynchronous resets straight from the port. Its
input delay (a bus master's 40 % of the reference period, 1600 ps) against div's 1000 ps period
cannot meet a recovery check, and div is asynchronous to clk_ref, so no input delay would be
right. The RTL's comment argued that the release was harmless (every D equal to its reset value
at release), which holds, but it left the release untimed by construction, and a false path to
every div flop is no synchroniser's first stage.

**Fix.** rtl/rotrak_divcnt.sv releases the div domain through a reset synchroniser on div
(rst_d1, rst_div_n: asserted with rst_n at once, released on div's second rising edge); the SDC's
one exception on the reset is the false path from rst_n into those two flops, and the counter's
flops are released by rst_div_n, a div-clocked path timed as it is (met with 804 ps to spare at
the slow corner in the same folder's second run, 22:24 UTC). The logic bench gave failures 0 of
34 cases with it (`sh benches/logic/run.sh`, build/lb, 2026-12-22 22:18 UTC); its structural check
counts 443 flops, 23 on div.
