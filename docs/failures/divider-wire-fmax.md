# The divider's highest clock with the doubled wire loads

**What failed.** In `make wire` on commit a387edb (`signoff run signoff/rotrak.toml -D
wire_ff=0.30 -j 8`, 2026-12-20, from 23:11 UTC) the osc bench failed at ss: "the sequencer counts
6.746 GHz, above the divider's 0.0 GHz", so rows band_low, band_high and band_overlap had no
figure there. The divider alone failed at 8 GHz, the lowest frequency of the bench's list (8 to
28 GHz in 2 GHz steps), so the bisection had nothing below it. Its highest clock in that run and
in the CI run at 0.15 fF on the same commit, against the fastest frequency that the sequencer
counts:

| corner | 0.15 fF: divider / fastest count (GHz) | 0.30 fF: divider / fastest count (GHz) |
|---|---|---|
| tt | 14 / 10.49 | 10 / 9.70 |
| ss | 10 / 7.31 | below 8 (7.0 in the scratch runs below) / 6.75 |
| ss_cold | 10 / 7.95 | 8 / 7.33 |
| ff | 18 / 14.22 | 14 / 13.20 |

**Cause.** Scratch runs of the bench's own divider deck (benches/osc.py, divider_run) on that
run's ss header at 0.30 fF, 2026-12-20, 23:35 to 23:45 UTC: the divider divides at 7.0 GHz at
both N and fails at 7.5 GHz on `last`'s width (0.80 of a clock period, the bench asks 1 +- 0.2),
not on its count. RT's stage 1 (NOR(q0, sb), circuits/divider.sp) can only charge rta while ck is
low, through three 1-fin PMOS in series, after q0's fall opens the window: at 7.5 GHz rta reached
0.45 to 0.48 V of 0.665 V by the ck rise, so stage 2 evaluated slowly and `last` rose 40 ps after
the clock edge (13 ps for its fall). With the wire load doubled on every node that stage is the
first to run out of time. At 0.30 fF the margin was 3 % at tt, 4 % at ss, 9 % at ss_cold and 6 %
at ff.

**Tried.** (a) RT's stage 3 with its clocked NMOS next to the output (so that `last` does not
share charge with the inner node while ck is low: it sags from 0.66 to 0.46 V in that phase as
it stands): no faster alone (`last` 0.80 of a period wide at 7.5 GHz at ss, the same; 7.5 to 10 GHz
failed); with (b), at ff with 0.30 fF, `last` rose once in the first 10 ps of the run, before the
reset's release, which the bench's check counts as a wrong first interval (14 to 20 GHz failed
there); not taken. (b) Stage 1's three PMOS at 2 fins (taken, below). With (a) and without it,
(b) held 8 GHz at ss with 0.30 fF.

**Fix.** RT's stage 1 PMOS Npr51..53 at 2 fins (devices unchanged, 115). The same scratch runs
(divider alone, ideal clock, both N, 1 GHz grid, 0.5 GHz at ss_cold with 0.30 fF), highest clock
against the fastest count of the run above:

| corner | 0.15 fF (GHz) | 0.30 fF (GHz) |
|---|---|---|
| tt | 16 (+53 %) | 11 (+13 %) |
| ss | 11 (+51 %) | 8 (+19 %) |
| ss_cold | 12 (+51 %) | 8.5 (+16 %) |
| ff | 20 (+41 %) | 15 (+14 %) |

At ss it still divides a 0.5 GHz clock at both loads (the slow-clock leak of the note "The
divider miscounts with a slow clock at ss"). The bench's list now runs from 4 to 28 GHz in 1 GHz
steps, so a divider slower than 8 GHz gets its figure. Not run with this divider: the divider
ring bench (benches/blocks/divider_ring.py: the ring's real swing) and the whole runs at both
loads (README, "Results", says which runs are of which commit).
