# mismatch bench: the slice was not the current design (fixed loads, old band, code and control)

**What failed.** The mismatch bench's ring slice (benches/mismatch.py) had its ring written out in
the deck: fixed 0.8 fF on `out` and `fb` where ring.sp has 9.5 fF, and band 8, pump code 17 and a
0.40 V control, constants from before the band plan, where the loop bench picks band 6 and code 30
at tt, N = 24. Its figure, 34.07 ps (|mean| 5.34 + 3 sigma 9.58 ps, CI run of 2026-12-20 on commit
b71f4de), was therefore not the current design's, and the PFD's reference delay had been sized on
that slice.

**Fix.** The slice takes the ring from ring.sp itself: ring.sp's subcircuit opened at its fb
stage's input (every element that connects both `out` and `fb` takes a new port, outd), and a
second opened copy whose fb stage is driven by the first's `out`, so that `out` carries the ring's
own loads; each cell instance gets its own mismatch draws. Band, pump code and control come from
the bench's own presets, made as the loop bench makes them (the trim calibration, pick_band,
pump_code, and the control where the free ring runs at 6 GHz). e is taken at clk_out, the output
buffer's output, as the loop measures e_k. outd's timing is calibrated on the nominal slice
(mismatch-outd-replay.md says why outd stays a trapezoid).

**Figures** (`signoff sim CONFIG mismatch --corner tt`, CONFIG a scratch design configuration
with this bench and all twelve cells, 2026-12-20, 16:14 to 16:36 UTC): presets band 6, pump code
30, trim code 12, control 0.3812 V; nominal e +1.53 ps at clk_out (+1.50 ps at out; the closed
loop's static phase at tt, N = 24 was 1.54 ps in the CI run of 2026-12-20), static_phase_ps 19.63
(mean -0.23 ps, sigma 6.47 ps), against the stretch limit of 4 ps: still unmet. 20.6 minutes with
the presets (4.8 min), one ngspice at a time, on a machine shared with other runs.
