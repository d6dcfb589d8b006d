# Loop model: numerical scatter of 0.5 ps on e_k, above the step-settle tolerance

**What failed.** In the preset-code model at N = 24 (band 7, pump code 19, tt, 2026-12-19;
scratch runs of benches/lib/model_loop.run_preset) e_k in lock scattered by +-0.5 ps from cycle
to cycle with the ring's step bound at T/40 and at T/80, and with the PFD's latch time constants
raised from 0.5 to 2 ps and the reference's edges slowed from 13 to 37 ps; the row step_settle
counts from the step until e_k stays within 0.4 ps (2 % of 20 ps). The scatter did not depend
on the crossing level (0.30, 0.35, 0.40 V gave the same e_k), so it was not the crossings'
interpolation: the ring's response to the reference edge moves with where the time steps fall.

**Fix.** A fine pace: from 250 ns before the phase step the ring's step bound is 1 ps
(model/osc.va, port `pace`, with its own kappa); e_k then holds within 0.05 ps (a run with a
1 ps cap: -0.15 +- 0.02 ps over the last 60 ns). The switch of pace moves the ring's frequency by
up to 0.15 % (the kappas differ), a disturbance the loop settles before the step. Elsewhere the
bound stays at T/80 in lock and T/20 while the ring free-runs for the logic's counts, where
kappa20 takes out the integration's systematic error (free runs of osc.va: within 0.02 %).
