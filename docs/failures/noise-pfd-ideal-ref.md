# Noise budget: the PFD on-time deck drove the PFD's reference input from an ideal source

**On main** since 2026-12-22 (second stop): this deck came back from branch i23-bench (docs/failures/issue23-main-cut.md, "Brought back").

**What was wrong.** The noise budget's PFD on-time deck (benches/lib/noise_budget.py,
pump_noise) put an ideal pulse with 10 ps edges straight on the PFD's ref input. In the core that
input is refbuf's branch refc, behind the pin, which the clock buffer drives through its output
resistance (the loop bench's core decks: benches/lib/coredeck.py). Found by reading the deck (the
review of main at 96f7e64, "Block benches with an ideal clock source on ref").

**Fix.** The deck (pfd_on_deck) drives ref as the core's pin is driven: the source through the
kit clock buffer's (BUFx4f) output resistance, measured at the corner in the bench's own run
(benches/lib/bitdrive.py, as the loop bench measures it), onto the pin with its wire, then refbuf;
the PFD takes refc. The on-time is still measured with coincident edges at the PFD's inputs: a
first run gives refc's delay behind the source (mid-supply crossings), a second places fb's edge
there and must show the two within 0.25 ps, or the budget fails.

**Figures** (a scratch probe that runs the budget's filter deck and pump_noise with the code of
HEAD and of the change, build/scratch/pfdprobe.py; tt header as the filter bench writes it, the
cells bias, cpump, pfd, refbuf, lpf; 2026-12-22): at pump code 10 the on-time is 21.51 ps before
(upb 22.7 ps, dn 20.3 ps) and 21.53 ps after (upb 22.5, dn 20.5); at code 31 21.52 ps (22.70,
20.35) before and 21.55 ps (22.57, 20.53) after; refc's edge 11.8 ps behind the source, the clock
buffer 716 ohm. The model bench with the change (`signoff sim signoff/rotrak.toml model --corner
tt --at ndiv=24 --out build/model-tt24`, 2026-12-22, 0.15 fF): pump code 31, on-time 21.5 ps
(upb 22.6, dn 20.5), jitter_ps 2.0423 (the README's CI run on 0457ba5: 2.042).
