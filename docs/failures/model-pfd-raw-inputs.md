# Loop model: with the mux's measured path difference, a PFD on the raw ref and fb locked 12 ps off

**Seen.** `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=16` on the branch of the
issue "A model that takes every parameter from its corner" (the commit before a87baa4, 2026-12-22
17:40 UTC): the logic set its lock flag at 3758 ns, and the bench failed on "the lock flag is set
but the output is not in lock": every cycle after the flag had e_k between +11.3 and +14.1 ps
(mean +12.1 ps; the criterion is 10 ps), read from the bench's cold-start deck run again alone in
ngspice, its e_k taken with lockmeas.cycle_errors.

**Cause.** osc.va now carries the mux's measured path difference (gref: the injected edge refc ->
y is 11.78 ps faster than the ring's own fb -> y at tt, N = 16, band 13), but pfd.va compared the
raw ref and fb at mid-supply. It balanced where ref and fb cross together, where the injected
edge comes 11.8 ps before the ring's own would: e_k = +11.8 ps. The transistor PFD does not: its
replica front end passes each input through a copy of its mux path (circuits/pfd.sp, "Front end";
docs/architecture.md, "Static phase"), so it balances where the two edges meet at y, and the
closed loop settles at 0.5 to 2 ps.

**Fix.** osc.va gives the PFD the same front end: yr, a copy of its first stage driven by ref at
the injected path's speed, and yf, one driven by fb at the ring path's, inverted onto rc and fc,
which the model PFD compares (benches/lib/model_deck.py, analog_part). The copies carry no wait or
memory (the transistor copies are outside the ring either).
