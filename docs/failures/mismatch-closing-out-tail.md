# mismatch bench: out's falling tail reached past the ring's closing

**Seen.** With the PFD's replica front end (pfd-replica-front-end.md, "Merged"), the mismatch bench
at tt (`signoff sim signoff/rotrak.toml mismatch --corner tt`, 2026-12-21 23:49 UTC) stopped on
its own premise: "seed 0: out reaches 0.099 V during the closing of the ring at 5.0050 ns (must
stay below 0.070 V)".

**Cause.** The bench closes the ring (outd follows out) CLOSE_AT after each reference edge T,
where out and outd must both be low. out falls with outd, a stage before fb rises, and in lock fb
rises where the static phase puts it: with the static phase near zero (-1.1 ps on the nominal
slice, -3.6 ps before) out's fall ends a few ps later than before, and its tail was still at 0.14
vdd at T + 5 ps.

**Fix.** CLOSE_AT 5 -> 15 ps (benches/mismatch.py): out rises d_ref, about 75 ps at tt, after T,
so the closed span still holds every measured edge; check_closing still fails a run whose out is
not low over the closing ramp. The rerun passed its premises (static_phase_mismatch 12.33 ps).
