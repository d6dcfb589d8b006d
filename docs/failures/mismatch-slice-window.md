# mismatch bench: the first ring slice took too short a charge window and the wrong sel timing

**Symptom.** The first cuts of the mismatch bench's ring slice (benches/mismatch.py, nominal
seed, tt, 2026-12-19) gave a nominal static phase error of -7.6 ps, then -3.3 ps, against +1.4 ps
in the closed loop at tt, N = 24 (CI run of 2026-12-19, docs/plots/lock_24.png: e_k settles
slightly positive; 1.37 ps is |mean e_k|).

**Causes and fixes, in the order found.**
1. The zero of the PFD + pump charge was extrapolated from fb-minus-ref times of -5 and +7.5 ps
   (-21.9 ps); bracketed tightly (-24.8 and -14.7 ps) it was -18.4 ps: the charge is not linear
   that far out (the DN pulse starts at sel when fb's ramp starts before sel). Fix: the bench now
   runs again around the zero until it lies within 1.5 ps of the middle of the two measured times.
2. sel was an ideal pulse from 35 ps before ref: z moved by -7 ps when that was 20 ps and by
   +0.8 ps when it was 50 ps. Fix: the real select gate makes sel, with `last` as the divider
   gives it and `out` high for the ring's out-high time before each edge (measured in each run:
   39 ps; the bench fails when it is more than 5 ps from the deck's value). sel then rises 44.7 ps
   before ref and falls 69.8 ps after it.
3. The charge was integrated over 1.2 ns around each comparison, with comparisons 1.2 ns apart.
   The pump keeps sinking about 12 nA for a while after a comparison (its off-edge tail and
   leakage), which the loop's filter integrates over the whole 4 ns reference period. Fix:
   comparisons 4 ns apart and the charge over a whole reference period; z moved from -17.6 to
   -15.8 ps, the nominal e from -3.3 to -1.4 ps.

**Left.** The nominal e of the slice (-1.36 ps at `out`) is still 2.7 ps from the loop's +1.37 ps;
the cause is not found (see the mismatch bench's docstring for what the slice leaves out).
