# Noise budget: the ISF run's floor and linearity looked poor

**Seen** (benches/lib/noise_budget.py, ring_isf, first version; band 8, vctrl 0.399 V, header of
`signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=24`, 2026-12-19): 66 kicks of 30 aC
gave phase steps of 929 fs rms, but the "floor" (the same step measure on the control run, whose
kicks carry zero charge) was 56 fs rms and 237 fs at worst, and the linearity check (+q and -q
kicks at one phase) differed by up to 9.6 % of the largest ISF value.

**Cause.** Neither was the simulator. (1) The floor was taken against a straight line through
the control run's edges, and the free-running period still settles: 165.766 ps over the first
5 ns after start, 165.721 ps after 40 ns (0.03 %); the difference of the two runs, which the ISF
uses, cancels this drift, but the line did not. (2) The -q kick of each pair was placed four
*guessed* periods (Tref / N = 166.67 ps) after its +q kick; the ring runs at 165.7 ps, so the
pair lay 3.8 ps apart in phase, on edges where the ISF changes by several per cent a picosecond.

**Fix.** The floor is the residual against a smooth curve (a degree-5 polynomial in the edge
index), and a 2.6 ns pre-run measures the period that plans the kicks. Same deck and corner,
2026-12-19: floor 2.78 fs rms (9.45 fs at worst) against steps of 769 fs rms (1838 fs largest),
linearity within 1.83 % of the largest |h|.
