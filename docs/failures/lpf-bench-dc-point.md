# lpf bench: the 1 GOhm DC path does not hold the mid control voltage

**Seen** (signoff sim signoff/rotrak.toml filter --corner tt, 2026-12-18): the AC run's operating
point put vctrl at 0.240 V instead of 0.40 V; the bench stopped on its own 5 mV check.

**Cause.** The current leaking out of iin through the forcing gates (160 pA in that cut) dropped
0.16 V across the 1 GOhm resistor that gives iin its DC point.

**Fix.** The bench finds the tied iin voltage that gives vctrl = 0.40 V from the DC sweep, then
corrects the source behind the 1 GOhm from the operating point (at most four op runs) until vctrl is
within 1 mV, and prints the leak (iin_leak_pa). The resistor stays at 1 GOhm so that the integrator's
pole moves by only 0.003 % of wc.
