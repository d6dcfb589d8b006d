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

**Seen next** (the same bench with 16 uniformly spread +30 aC kicks a node and two pairs a node;
`signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=16 --out build/noise16`,
2026-12-19): the linearity pairs differed by up to 18.0 % of the largest |h|, on y at 0.315 of
the cycle (-93.5 against -74.7 ps/fC); at N = 24 the same plan gave 1.38 %. The ring's share rose
from 2.12 ps (golden-ratio phases) to 2.53 ps (uniform phases) at N = 16, and from 1.95 to 2.08 ps
at N = 24.

**Cause.** y is driven by the mux's unstarved inverter: a fast edge on a small node, whose ISF is a
peak about 0.06 of the cycle wide and 1e5 s/C high at 4 GHz. 30 aC there is tens of mV, beyond the
linear range, and 16 phases a cycle resolve the peak poorly (the result moved with the phases).

**Fix.** Kicks of 8 aC on y (20 aC on out and fb), 12 uniform kicks a node plus 6 dense kicks
around each of the node's two crossings (found in the pre-run), the linearity pairs at the
crossings and averaged; the budget prints the white rate that the uniform kicks alone give
against all of them, as a check of the resolution.

**Seen then** (the plan above, `signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=24
--out build/noise`, 2026-12-19, 14:18 UTC): kicks at one phase did not agree: on fb at 0.251 of
the cycle a dense kick early in the run gave 21.1 ps/fC, the linearity pair there, 38 ns into
the run, -0.1 and -0.7 ps/fC; on y at 0.35, -40.9 against -8.2 and -9.3. A scratch run of 12
kicks near those phases (q and q/4 against a control run, same deck) gave a smooth ISF there
(fb 22.8 to 18.1 ps/fC over 0.235 to 0.271; y -63.6 to -23.9 over 0.336 to 0.373; q/4 within
about 10 % of q).

**Cause.** The kick's phase was taken on the control run's edges. The kicks before it had shifted
the kicked ring by their summed steps (-8.67 ps by 38 ns, 0.052 of the cycle), so the pair landed
at 0.304 of the kicked ring's cycle, where fb's ISF crosses zero, not at 0.251. Every phase of
that and the earlier runs carried this bias, growing along the run.

**Fix.** isf_from_edges takes each kick's phase on the kicked run's own edges (the last one
before the kick); the test of synthetic edges checks it. The pair at fb then lies at 0.304,
consistent with the dense kicks around it.
