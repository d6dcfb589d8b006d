# hand-back: a block deck with injection on from power-up holds the ring until the second reference edge

**What was seen.** In the hand-back block deck of branch model (benches/lib/handback.py there,
tt, N = 16, its inj_en rising with the supply) the ring gave one output edge at the first
reference edge (3.11 ns) and none until the second (7.11 ns), and ran from there on. It looked
as if the ring with its two keepers did not start by itself.

**Runs.** Three scratch decks written by that branch's `handback.block_deck` on the header and
netlist of the loop bench's tt, N = 16 run of the CI run of 2026-12-20 on a387edb (0.15 fF),
band 13, the control held at 0.39, 0.30 and 0.20 V, reference edges at 3, 7 and 11 ns, the
divider's rstb released at 1.5 ns, inj_en and the bits rising with the supply (ngspice 45,
2026-12-20, 23:40 UTC). At all three controls: `sel` rises 0.095 ns into the run, in the supply's
100 ps ramp, and stays high to 7.10 to 7.16 ns; `last` comes up at 0.69 V in the ramp, sits at
0.46 V from 3.3 to 4.0 ns and falls at 5.06 ns; `out` rises only at 3.10 to 3.18 ns and 7.10 to
7.18 ns, then every 251, 297 and 371 ps.

**Cause.** Not the ring. The divider's retiming flop RT (circuits/divider.sp) is a TSPC flop
with no reset; while its clock (the ring's out) stands still, its output `last` floats. In that
deck `last` floats up in the supply ramp with inj_en already high, so sel_gate sets `sel`, the
mux takes the reference, which is low, and the ring stands still: the divider sees no clock and
`last` stays up. The first reference edge gives one edge; `last`, half driven, only falls with
the falling reference edge after it, and `sel` falls at the second rising one. From then on the
ring runs and is injected every N periods.

**What it means for the product.** The sequencer holds inj_en low from reset
(rtl/rotrak_seq.sv) and raises it only in RUN, after the band search has run the ring free, so
the product starts its ring with the injection off: the loop bench's and the osc bench's free
runs (inj_en = 0), which start from all nodes at 0 V, start at every corner (the CI run of
2026-12-20 on a387edb). The loop bench's closed run and main's hand-back bench raise inj_en with
the supply, as that deck does, and the closed run starts the same way (its edges.csv at tt,
N = 16 in that CI run: one output edge at 2.16 ns, the next at 6.11 ns, then every 245 ps); they
read their figures from later cycles, and the closed runs lock at every corner in that run.
With the injection on, a reference that stops holds the ring at the mux until its next edge:
the output stops with the reference, and `last` then floats. That is no row of the
specification; it is written down here.

**Fix.** None to the design. A deck that wants the ring running before its first reference edge
keeps inj_en low until the ring runs, as the sequencer does; the decks above were not changed.
