# behavioural ring: edge timing quantized by the time step

**Seen** (2026-12-19, behavioural loop with the transistor output buffer, N = 24, band 2 preset
0.58 % slow, 2 ps max step): not locked. e_k stayed at 9 to 13 ps for about 80 ns and then swung
by +-15 ps with a period of about 14 reference cycles to the end of the run. Meanwhile vctrl rose
steadily from 0.405 to 0.410 V, yet the ring's free period (the mean of the 22 periods before each
injected edge) stayed at 167.1 to 167.2 ps, where Kd (-160 ps/V) asked for 0.8 ps less. The
e_k values came in steps of about 2.1 ps (2 ps x 24/23).

**Cause.** The stage's switching was too abrupt for the 2 ps step: the snap (2 mS on about 10 fF) and
the input's switching window (+-30 mV) each acted within one time step, so where an edge fell
depended on where the time points fell. The free period of one ring at fmid was 167.63 ps at a
2 ps max step and 168.46 ps at 0.5 ps: the model's timing did not converge at the step the loop
runs at, and small changes of vctrl were lost in the step grid (a dead zone, which the integrating
filter turned into a limit cycle).

**Fix.** A softer stage: input switching width 80 mV, snap 0.5 mS with its indicator's width
0.15 V. The same free run then gave 197.55 ps at 2 ps and 197.62 ps at 0.5 ps (0.04 %). The current
(70 uA) and cfix (8.8 fF) were set again for the bands.
