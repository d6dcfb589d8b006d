# loop bench: the whole core has no operating point that ngspice finds

**Seen** (signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=16, 2026-12-18): the first
free-running deck of the whole core (rotrak_core, injection off, fmid forced, supply a DC source)
stopped before its transient: "Dynamic gmin stepping failed", "True gmin stepping failed",
"source stepping failed", "Transient op failed, timestep too small"; ngspice exited 1.

**Cause.** A ring has no stable DC point (its only one is the metastable point), the TSPC
divider's dynamic nodes have none that is unique, and the bias has two (the dead state and the
running one). The `.ic v(xcore.fb)=0` that the skeleton bench used to unbalance the ring did not
help the solver out of the other blocks' trouble.

**Fix.** The loop bench starts every run from all nodes at 0 V (`uic`) and ramps the supply and
every high control level (band and pump bits, nsel, bias_en, inj_en, the force inputs) from 0 to
vdd in 100 ps; the bias start-up circuit and the forced filter then bring the core up as they
would at power-on (bias within about 6 ns, forced filter within 10 ns, their benches). The
free runs are measured from 12 ns; the closed loop releases the filter at 20 ns.
