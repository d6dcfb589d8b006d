# Behavioural loop: with the transistor PFD swapped in it does not lock at N = 16 (cause not found)

**What failed.** `benches/behav/run_behav.py --ndiv 16 --swap outbuf,bias,lpf,cpump,pfd` (the
behavioural loop of benches/behav with the output buffer, bias, filter, pump and PFD as
transistors; TT header, 2026-12-19, runs recorded in benches/behav/README.md, "Not run, or not
locked") did not lock in either of its two runs: e_k stayed within 0.6 ps in most reference
cycles, but every third to fifth cycle had e_k of -7 to -12 ps to the end of the 420 ns run
(band 26, pump code 42; max abs e_k over the last 20 cycles 11.94 ps with the first PFD, 10.34 ps
with the PFD's full-swing drives). At N = 24 the same swap was in lock only from 346 ns on
(a window short of 200 ns). The whole transistor loop (benches/loop.py) locks with the same PFD
in both modes, and the behavioural loop locks with its own PFD in both modes.

**Cause.** Not found. No run since has isolated it; this note records what is known and why the
search stopped, not a fix.
What the runs show: the error is one-sided (the injected period longer than the others by 7 to
12 ps, i.e. the ring's natural edge about 10 ps before the reference in those cycles) and
intermittent, a pattern of a sampled loop that hops between two states rather than of a static
offset. Two parts of that deck are known to be non-physical and both act on edge timing at the
scale of the error:
- the behavioural ring's edge timing is quantized by the time step (failure note "behavioural
  ring: edge timing quantized by the time step": a +-15 ps limit cycle with the transistor output
  buffer at N = 24);
- the behavioural select gate and divider are XSPICE blocks whose inputs are sampled at time
  points (2 ps), so `sel` and `last` move by a step from cycle to cycle, and the transistor PFD's
  clock gates see `sel` with that jitter.
Neither was taken out one at a time, so neither is shown to be the cause.

**Why the search stopped.** The behavioural loop's purpose, a loop that runs in minutes and takes
the transistor blocks' behaviour, is now served by the loop model (benches/model.py, the
specification's section "Model"), which is continuous-time throughout: its ring (model/osc.va),
PFD (model/pfd.va) and select gate (model/selgate.va) are Verilog-A with no event sampling, and
only the divider and the logic are digital (d_cosim). benches/behav was then retired: once
benches/acq.py built its decks from benches/lib/coredeck.py, no bench used it; its decks, README
and runs remain in the project's history (the commit "Merge the behavioural model", and before).

**Not run.** The swaps after the PFD (select gate, divider, ring), a run with a finer max step to
test the quantization lead, and the PFD swap with a breakpoint-free behavioural select gate.
